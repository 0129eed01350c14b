loop: integrator phase margin in the integrate phase at one trim code
* ============================================================================
* loop.sp   integrate-phase loop gain of the integrator
* ============================================================================

.param trim = 32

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
* Integrator in the integrate phase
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

vlow   low    0      0
vhigh  high   0      {vdd}
xint   vdd 0 we inn vref out az az nbias pbias low low low t0 t1 t2 t3 t4
+      t5 integrator_core

* Voltage injection into the OTA gate, which draws no current, so the loop
* gain is -v(we)/v(inn) directly.
vinj   inn    we     dc 0 ac 1

* The summing node has no DC path in this phase. 1 GOhm across C_F holds the
* reset operating point and adds a pole near 30 Hz, far below crossover.
rdc    we     out    1g

* C_OFF is isolated as well. 1 GOhm to vref holds it where a settled
* autozero leaves it at zero offset.
rhold  az     vref   1g

* ----------------------------------------------------------------------------
* Next stage: C_H1 through s1, buffer-side plate on vbp
* ----------------------------------------------------------------------------

xs1    vdd 0 out a1 high tgate_ci
xch1   b1 a1 sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1
xsb1   vdd 0 b1 vbp high tgate_ci
xpre1  vdd 0 a1 vref low tgate
xs0    vdd 0 out a0 low tgate_ci

.control
save v(we) v(inn) v(out)
ac dec 40 1k 1g

let tloop = -v(we)/v(inn)
let tdb   = db(tloop)
let tph   = 180/pi*cph(tloop)
meas ac ugf   when tdb=0 fall=1
meas ac phase find tph at=ugf

let pm_deg  = 180 + phase
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc

.end
