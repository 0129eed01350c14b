offset: input offset before and after one autozero, from the reset state
* ============================================================================
* offset.sp   integrator offset before and after a 30-tick autozero
* ============================================================================

.param cel    = 20p

.include $ROOT/spice/integrator.spice

* ----------------------------------------------------------------------------
* Supplies, bias and references
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vpd    pd     0      0
xbias  vdd 0 pd nbias pbias vbp bias
vref   vref_s 0      0.8
rref   vref_s vref   100

* ----------------------------------------------------------------------------
* Electrode: 100 kOhm and C_dl to vref - 0.1 V, 2 pF of pad
* ----------------------------------------------------------------------------

vel    el     0      0.7
rel    we     edl    100k
cdl    edl    el     {cel}
cpad   we     0      2p

* ----------------------------------------------------------------------------
* Controls through 1 kOhm, 5 ns edges, 1 us ticks
* ----------------------------------------------------------------------------

* reset to 8 us, autozero ticks 0 to 29, C_OFF held at tick 30, reset again
* from tick 31
vrst   rst_s  0      pwl(0 {vdd}  8u {vdd}  8.005u 0  39u 0  39.005u {vdd})
rrst   rst_s  rst    1k
vazi   azi_s  0      pwl(0 0  8u 0  8.005u {vdd}  39u {vdd}  39.005u 0)
razi   azi_s  azi    1k
vazs   azs_s  0      pwl(0 0  8u 0  8.005u {vdd}  38u {vdd}  38.005u 0)
razs   azs_s  azs    1k

* ----------------------------------------------------------------------------
* Integrator and its next stage at rest
* ----------------------------------------------------------------------------

.param bit0 = {trim - 2*floor(trim/2)}
.param bit1 = {floor(trim/2) - 2*floor(trim/4)}
.param bit2 = {floor(trim/4) - 2*floor(trim/8)}
.param bit3 = {floor(trim/8) - 2*floor(trim/16)}
.param bit4 = {floor(trim/16) - 2*floor(trim/32)}
.param bit5 = {floor(trim/32) - 2*floor(trim/64)}
vt0    t0     0      {vdd*bit0}
vt1    t1     0      {vdd*bit1}
vt2    t2     0      {vdd*bit2}
vt3    t3     0      {vdd*bit3}
vt4    t4     0      {vdd*bit4}
vt5    t5     0      {vdd*bit5}

xint   vdd 0 we vref out nbias pbias rst azi azs t0 t1 t2 t3 t4 t5
+      integrator

vlow   low    0      0
xs0    vdd 0 out a0 low tgate_ci
xs1    vdd 0 out a1 low tgate_ci
xch0   vbp a0 sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1
xch1   vbp a1 sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1

* C_OFF starts near the auxiliary pair's reference, which is vref. .ic takes
* no parameter here, so the small rest of az - vref is taken out of
* offset_pre_uv through the 1/60 auxiliary ratio.
.ic v(xint.az)=0.8

.control
save v(we) v(vref) v(out) v(xint.az)
tran 10n 49u

meas tran we_pre   avg v(we)   from=5u  to=8u
meas tran ref_pre  avg v(vref) from=5u  to=8u
* read over ticks 38 to 40, the last of the reset before the integrator
* integrates
meas tran we_post  avg v(we)   from=46u to=49u
meas tran ref_post avg v(vref) from=46u to=49u
meas tran az_pre   avg v(xint.az) from=5u to=8u
meas tran out_az   find v(out) at=37.9u

let offset_pre_uv = (we_pre - ref_pre + (az_pre - ref_pre)/60)*1e6
let offset_uv     = (we_post - ref_post)*1e6
echo "offset_pre_uv = $&offset_pre_uv"
echo "offset_uv = $&offset_uv"
let az_out_v = out_az
echo "az_out_v = $&az_out_v"
.endc

.end
