az_loop: autozero loop phase margin through the auxiliary pair
* ============================================================================
* az_loop.sp   autozero loop gain in the autozero phase
* ============================================================================

.param cel = 20p

.include $ROOT/spice/integrator.spice

* ----------------------------------------------------------------------------
* Supplies, bias and references
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vpd    pd     0      0
xbias  vdd 0 pd nbias pbias vbp bias
vref   vref_s 0      0.8
rref   vref_s vref   100
vcm    vcm_s  0      {vdd/2}
rcm    vcm_s  vcm    100

* ----------------------------------------------------------------------------
* Electrode: 100 kOhm and C_dl to vref - 0.1 V, 2 pF of pad
* ----------------------------------------------------------------------------

vel    el     0      0.7
rel    we     edl    100k
cdl    edl    el     {cel}
cpad   we     0      2p

* ----------------------------------------------------------------------------
* Integrator in autozero, azi and azs high
* ----------------------------------------------------------------------------

* Code 0 puts the least capacitance on out, so the loop crosses over highest.
vlow   low    0      0
vhigh  high   0      {vdd}
xint   vdd 0 we we vref out az aza nbias pbias low high high low low low
+      low low low integrator_core

* Voltage injection into the auxiliary gate, which draws no current.
vinj   aza    az     dc 0 ac 1

* ----------------------------------------------------------------------------
* Next stage in hold: s0 and s1 open, integrator-side plates on the outputs
* ----------------------------------------------------------------------------

xs0    vdd 0 out a0 low tgate_ci
xs1    vdd 0 out a1 low tgate_ci
xpre0  vdd 0 a0 vref low tgate
xpre1  vdd 0 a1 vref low tgate
xch0   b0 a0 sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1
xch1   b1 a1 sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1
xf0    vdd 0 a0 vcm high tgate
xf1    vdd 0 a1 vcm high tgate
xb0    vdd 0 b0 vbp high tgate_ci
xb1    vdd 0 b1 vbp high tgate_ci

.control
save v(az) v(aza)
ac dec 40 100 1g

let tloop = -v(az)/v(aza)
let tdb   = db(tloop)
let tph   = 180/pi*cph(tloop)
meas ac ugf   when tdb=0 fall=1
meas ac phase find tph at=ugf

let pm_deg  = 180 + phase
let ugf_khz = ugf/1e3
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
.endc

.end
