* ============================================================================
* model_blocks.spice   static integrator and buffer for the model's parameters
* ============================================================================

* The model bench puts the title, the corner's header and the cell netlist
* ahead of this file, and replaces each @CODE...@ line with the trim bits.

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
vlow   low    0      0
vhigh  high   0      {vdd}

* ----------------------------------------------------------------------------
* Electrode, 20 pF, its own noise left to the model
* ----------------------------------------------------------------------------

vel    el     0      0.7
rel    we     edl    100k   noisy=0
cdl    edl    el     20p
cpad   we     0      2p
iin    we     el     dc 0 ac 1

* ----------------------------------------------------------------------------
* Integrator in the integrate phase, C_H1 on out
* ----------------------------------------------------------------------------

vrst   rst    0      0
vazi   azi    0      {vdd}
vazs   azs    0      {vdd}
vt0    t0     0      0
vt1    t1     0      0
vt2    t2     0      0
vt3    t3     0      0
vt4    t4     0      0
vt5    t5     0      0
xint   vdd 0 we inn vref out az aza nbias pbias rst azi azs t0 t1 t2 t3
+      t4 t5 integrator_core
vinj   inn    we     dc 0 ac 0

* Autozero first with aza on az, then aza held at that level, as C_OFF
* holds it. 1 GOhm across C_F keeps the summing node's DC level.
raz    az     aza    1      noisy=0
rhold  hold   aza    1e15   noisy=0
vhold  hold   0      dc 0.6 ac 0
rdc    we     out    1g     noisy=0

xs1    vdd 0 out a1 high tgate_ci
xch1   b1 a1 sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1
xsb1   vdd 0 b1 vbp high tgate_ci
xpre1  vdd 0 a1 vref low tgate
xs0    vdd 0 out a0 low tgate_ci

* ----------------------------------------------------------------------------
* Hold buffer flipped, a source in series with each hold capacitor
* ----------------------------------------------------------------------------

xbota  vdd 0 hinp hinn houtp houtn hcmc hcmref nbias pbias fd_ota
xhch0  hinp ha0 sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1
xhch1  hinn ha1 sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1
vser0  ha0    hx0    dc 0 ac 0
vser1  ha1    hx1    dc 0 ac 0
xhf0   vdd 0 hx0 houtn high tgate
xhf1   vdd 0 hx1 houtp high tgate
xhb0   vdd 0 hinp vbp low tgate_ci
xhb1   vdd 0 hinn vbp low tgate_ci
xhsh   vdd 0 houtp houtn low tgate
chp    houtp  0      2p
chn    houtn  0      2p

* The floating inputs and the common-mode control have no DC path in a
* static circuit, so noiseless 1 GOhm paths set their levels.
ehin   hin    0      vol = 'v(vbp) + v(vcm) - v(vref)'
rhinp  hin    hinp   1g     noisy=0
rhinn  hin    hinn   1g     noisy=0
ehcm   hcm    0      vol = 'v(hcmref) + (v(houtp) + v(houtn))/2 - v(vcm)'
rhcm   hcm    hcmc   1g     noisy=0

* ----------------------------------------------------------------------------
* Sampled capacitors at their drawn sizes
* ----------------------------------------------------------------------------

xcph   ph     0      sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1
vph    ph     0      dc 0 ac 1
xcpo   po     0      sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
vpo    po     0      dc 0 ac 1

.control
save all

* autozero level
op
let az_level = v(aza)
echo "model_az_level $&az_level"

alter vazi dc = 0
alter vazs dc = 0
alter raz = 1e15
alter rhold = 1
alter vhold dc = $&az_level

* ----------------------------------------------------------------------------
* C_F at three codes, from the imaginary part so that rdc drops out
* ----------------------------------------------------------------------------

@CODE0@
ac lin 1 1k 1k
let cf = imag(1/v(out))/(2*pi*1e3)
echo "model_cf 0 $&cf"
@CODE63@
ac lin 1 1k 1k
let cf = imag(1/v(out))/(2*pi*1e3)
echo "model_cf 63 $&cf"
@CODE@
ac lin 1 1k 1k
let cf = imag(1/v(out))/(2*pi*1e3)
echo "model_cf @NUMBER@ $&cf"

* ----------------------------------------------------------------------------
* Sampled capacitors, auxiliary ratio and buffer gain at the model's code
* ----------------------------------------------------------------------------

let chold = mag(i(vph))/(2*pi*1e3)
let coff  = mag(i(vpo))/(2*pi*1e3)
echo "model_hold_f $&chold"
echo "model_offset_f $&coff"

alter iin acmag = 0
alter vinj acmag = 1
ac lin 1 1k 1k
let main_gain = mag(v(out))
set main_text = "$&main_gain"
alter vinj acmag = 0
alter vhold acmag = 1
ac lin 1 1k 1k
let ratio = $main_text/mag(v(out))
echo "model_aux_ratio $&ratio"
alter vhold acmag = 0

alter vser0 acmag = -0.5
alter vser1 acmag = 0.5
ac lin 1 1k 1k
let gain = mag(v(houtp) - v(houtn))
echo "model_buffer_gain $&gain"
alter vser0 acmag = 0
alter vser1 acmag = 0

* ----------------------------------------------------------------------------
* Noise gain and OTA noise, referred to the inverting input
* ----------------------------------------------------------------------------

alter vinj acmag = 1
ac dec 20 100 100meg
let transfer = mag(v(a1) - v(b1))
let hertz = real(frequency)
wrdata model_transfer.txt hertz transfer
alter vinj acmag = 0

* The noise analysis needs a fresh operating point to start from. The
* OTA's density is referred from out, so that the noise of vbp, which
* reaches V1 - V0 directly and not through the electrode, is taken apart.
op
noise v(out) vinj dec 20 1 100meg 1
setplot previous
wrdata model_inoise.txt inoise_spectrum
noise v(vbp) vinj dec 20 1 100meg 1
setplot previous
wrdata model_plate.txt onoise_spectrum
.endc

.end
