* ============================================================================
* model_levels.spice   levels of we over one cycle and a half
* ============================================================================

* The model bench puts the title, the corner's header, the cell netlist and
* the trim parameter ahead of this file. Tick 0 of the first cycle starts at
* 10 us, ticks are 1 us, and 10 nA flows from tick 40.5 on, inside the reset
* that ends before the first window.

.include $ROOT/spice/integrator.spice

* ----------------------------------------------------------------------------
* Supplies, bias and references
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vpd    pd     0      0
xbias  vdd 0 pd nbias pbias vbp bias
vref   vref_s 0      0.8
rref   vref_s vref   100
vlow   low    0      0

* ----------------------------------------------------------------------------
* Electrode, 20 pF
* ----------------------------------------------------------------------------

vel    el     0      0.7
rel    we     edl    100k
cdl    edl    el     20p
cpad   we     0      2p
isig   we     el     pwl(0 0  50.5u 0  50.6u 10n)

* ----------------------------------------------------------------------------
* Phases through 1 kOhm, 5 ns edges
* ----------------------------------------------------------------------------

* rst: ticks 31 to 40 and 144 to 149; azi: ticks 0 to 30; azs: ticks 0 to 29
vrst   rst_s  0      pwl(0 {vdd}  10u {vdd}  10.005u 0  41u 0  41.005u {vdd}
+      51u {vdd}  51.005u 0  154u 0  154.005u {vdd}  160u {vdd}  160.005u 0
+      191u 0  191.005u {vdd})
rrst   rst_s  rst    1k
vazi   azi_s  0      pwl(0 0  10u 0  10.005u {vdd}  41u {vdd}  41.005u 0
+      160u 0  160.005u {vdd}  191u {vdd}  191.005u 0)
razi   azi_s  azi    1k
vazs   azs_s  0      pwl(0 0  10u 0  10.005u {vdd}  40u {vdd}  40.005u 0
+      160u 0  160.005u {vdd}  190u {vdd}  190.005u 0)
razs   azs_s  azs    1k

* hold plates: pre at tick 38, s0 to tick 42, s1 to tick 142
vpre   pre_s  0      pwl(0 0  48u 0  48.005u {vdd}  49u {vdd}  49.005u 0)
rpre   pre_s  pre    1k
vs0    s0_s   0      pwl(0 0  49.02u 0  49.025u {vdd}  53u {vdd}  53.005u 0)
rs0    s0_s   s0     1k
vs1    s1_s   0      pwl(0 0  49.02u 0  49.025u {vdd}  153u {vdd}  153.005u 0)
rs1    s1_s   s1     1k

* ----------------------------------------------------------------------------
* Integrator and its hold capacitors, buffer side on vbp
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

xpre0  vdd 0 a0 vref pre tgate
xpre1  vdd 0 a1 vref pre tgate
xs0    vdd 0 out a0 s0 tgate_ci
xs1    vdd 0 out a1 s1 tgate_ci
xch0   vbp a0 sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1
xch1   vbp a1 sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1

.ic v(xint.az)=0.8 v(we)=0.8 v(edl)=0.8

.control
save v(we) v(vref) v(out) v(edl)
tran 20n 201u
let dwe = v(we) - v(vref)
let dedl = v(edl) - v(vref)

* zero current: reset after autozero, ticks 35 to 37 of the first cycle,
* before the hold plates are precharged and connected
meas tran level_offset avg dwe from=45u  to=48u
* 10 nA: window, then autozero and reset of the second cycle
meas tran level_window avg dwe from=70u  to=150u
meas tran level_autozero avg dwe from=170u to=189u
meas tran level_reset avg dwe from=195u to=198u
echo "model_level offset $&level_offset"
echo "model_level window $&level_window"
echo "model_level autozero $&level_autozero"
echo "model_level reset $&level_reset"
wrdata model_levels.txt dwe v(out) dedl
.endc

.end
