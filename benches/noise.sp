noise: input-referred noise per sample, .noise of both phases plus sampled kT/C
* ============================================================================
* noise.sp   integrator and hold-buffer noise, an estimate from .noise
* ============================================================================

* ngspice has no periodic noise analysis, so the figure is an estimate from
* .noise. Each phase is taken as a static circuit: the integrator in the
* integrate phase and the buffer in hold. The post script weights the first
* by the V1 - V0 kernel, integrates the second plainly, adds kT/C of every
* sampled capacitor and a bound on the CMFB, and refers all of it to the
* input through the transimpedance measured here at the trimmed code.

.include $ROOT/spice/integrator.spice

.param cel = 20p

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
* Electrode: 100 kOhm and C_dl to vref - 0.1 V, 2 pF of pad
* ----------------------------------------------------------------------------

vel    el     0      0.7
rel    we     edl    100k
cdl    edl    el     {cel}
cpad   we     0      2p
iin    we     el     dc 0 ac 1

* ----------------------------------------------------------------------------
* Integrator, trim code set by the control section
* ----------------------------------------------------------------------------

vrst   rst    0      0
vazi   azi    0      {vdd}
vazs   azs    0      {vdd}
vt0    t0     0      0
vt1    t1     0      0
vt2    t2     0      0
vt3    t3     0      0
vt4    t4     0      0
vt5    t5     0      {vdd}
xint   vdd 0 we inn vref out az aza nbias pbias rst azi azs t0 t1 t2 t3
+      t4 t5 integrator_core
vinj   inn    we     dc 0 ac 0

* The first operating point is taken in autozero with aza tied to az. The
* integrate phase then holds aza at that level, as C_OFF does, and its kT/C
* is added by the post script. 1 GOhm across C_F keeps the summing node's
* DC level against leakage; it is noiseless and its pole near 30 Hz lies
* where the V1 - V0 kernel is below 4e-4.
raz    az     aza    1      noisy=0
rhold  hold   aza    1e15   noisy=0
vhold  hold   0      dc 0.6 ac 0
rdc    we     out    1g     noisy=0

* next stage in the integrate phase: C_H1 through s1, its other plate on vbp
xs1    vdd 0 out a1 high tgate_ci
xch1   b1 a1 sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1
xsb1   vdd 0 b1 vbp high tgate_ci
xpre1  vdd 0 a1 vref low tgate
xs0    vdd 0 out a0 low tgate_ci

* ----------------------------------------------------------------------------
* Hold buffer in hold, zero signal
* ----------------------------------------------------------------------------

xbota  vdd 0 hinp hinn houtp houtn hcmc hcmref nbias pbias fd_ota
xhch0  hinp ha0 sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1
xhch1  hinn ha1 sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1
xhf0   vdd 0 ha0 houtn high tgate
xhf1   vdd 0 ha1 houtp high tgate
xhb0   vdd 0 hinp vbp low tgate_ci
xhb1   vdd 0 hinn vbp low tgate_ci
xhsh   vdd 0 houtp houtn low tgate
chp    houtp  0      2p
chn    houtn  0      2p

* The floating inputs and the switched-capacitor CMFB have no DC path in a
* static circuit. Noiseless 1 GOhm paths set their levels, with the inputs
* at vbp + vcm - vref as after a zero-signal flip.
ehin   hin    0      vol = 'v(vbp) + v(vcm) - v(vref)'
rhinp  hin    hinp   1g     noisy=0
rhinn  hin    hinn   1g     noisy=0
ehcm   hcm    0      vol = 'v(hcmref) + (v(houtp) + v(houtn))/2 - v(vcm)'
rhcm   hcm    hcmc   1g     noisy=0

* ----------------------------------------------------------------------------
* Sampled capacitors, sized as in the circuit, for their kT/C
* ----------------------------------------------------------------------------

xcph   ph     0      sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1
vph    ph     0      dc 0 ac 1
xcpo   po     0      sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
vpo    po     0      dc 0 ac 1
xcpc   pc     0      sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1
vpc    pc     0      dc 0 ac 1

.control
save v(out) v(aza) v(vdd) v(houtp) v(houtn) i(vph) i(vpo) i(vpc)

* autozero level of the auxiliary input
op
let az_level = v(aza)
let supply = v(vdd)
set supply_text = "$&supply"
echo "noise_az_level_v = $&az_level"

* integrate phase, aza held
alter vazi dc = 0
alter vazs dc = 0
alter raz = 1e15
alter rhold = 1
alter vhold dc = $&az_level

* ----------------------------------------------------------------------------
* Trim code from C_F at 1 kHz
* ----------------------------------------------------------------------------

* The law through codes 0 and 63 gives a first code, and the nearest of it and
* its two neighbours to 5.00 pF is taken, as the trim procedure does.
alter vt5 dc = 0
ac lin 1 1k 1k
let cf = 1/(2*pi*1e3*mag(v(out)))
set cf_zero = "$&cf"
alter vt0 dc = $supply_text
alter vt1 dc = $supply_text
alter vt2 dc = $supply_text
alter vt3 dc = $supply_text
alter vt4 dc = $supply_text
alter vt5 dc = $supply_text
ac lin 1 1k 1k
let cf = 1/(2*pi*1e3*mag(v(out)))
let first = floor((5e-12 - $cf_zero)/((cf - $cf_zero)/63) + 0.5)
let first = first*(first gt 0)
let first = first + (63 - first)*(first gt 63)
set first_code = "$&first"
set best_code = "$&first"
set best_error = 1

foreach delta -1 0 1
  let code = $first_code + $delta
  if code ge 0 and code le 63
    let level = $supply_text*(floor(code/1) - 2*floor(code/2))
    alter vt0 dc = $&level
    let level = $supply_text*(floor(code/2) - 2*floor(code/4))
    alter vt1 dc = $&level
    let level = $supply_text*(floor(code/4) - 2*floor(code/8))
    alter vt2 dc = $&level
    let level = $supply_text*(floor(code/8) - 2*floor(code/16))
    alter vt3 dc = $&level
    let level = $supply_text*(floor(code/16) - 2*floor(code/32))
    alter vt4 dc = $&level
    let level = $supply_text*(floor(code/32) - 2*floor(code/64))
    alter vt5 dc = $&level
    set code_text = "$&code"
    ac lin 1 1k 1k
    let error = abs(1/(2*pi*1e3*mag(v(out))) - 5e-12)
    if error lt $best_error
      set best_error = "$&error"
      set best_code = "$code_text"
    end
  end
end

let code = $best_code
let level = $supply_text*(floor(code/1) - 2*floor(code/2))
alter vt0 dc = $&level
let level = $supply_text*(floor(code/2) - 2*floor(code/4))
alter vt1 dc = $&level
let level = $supply_text*(floor(code/4) - 2*floor(code/8))
alter vt2 dc = $&level
let level = $supply_text*(floor(code/8) - 2*floor(code/16))
alter vt3 dc = $&level
let level = $supply_text*(floor(code/16) - 2*floor(code/32))
alter vt4 dc = $&level
let level = $supply_text*(floor(code/32) - 2*floor(code/64))
alter vt5 dc = $&level
echo "noise_code = $best_code"

* ----------------------------------------------------------------------------
* Transimpedance and sampled capacitors at the chosen code
* ----------------------------------------------------------------------------

ac lin 1 1k 1k
let ohms  = mag(v(out))
let chold = mag(i(vph))/(2*pi*1e3)
let coff  = mag(i(vpo))/(2*pi*1e3)
let ccmfb = mag(i(vpc))/(2*pi*1e3)
set coff_text = "$&coff"
echo "noise_transfer 1e3 $&ohms"
echo "noise_sampled $&chold 1"
echo "noise_sampled $&chold 1"

* Each 25 fF CMFB capacitor brings its kT/C charge onto its buffer output at
* every connection. Taken as a step on the 2 pF next stage alone (chp, chn),
* with no credit for the loop settling it before the read, it bounds the
* CMFB's share of the result.
let cmfb_ratio = 2e-12/ccmfb
echo "noise_cmfb $&ccmfb $&cmfb_ratio"
echo "noise_cmfb $&ccmfb $&cmfb_ratio"

* main over auxiliary gain, both seen at the output
alter iin acmag = 0
alter vinj acmag = 1
ac lin 1 1k 1k
let main_gain = mag(v(out))
set main_text = "$&main_gain"
alter vinj acmag = 0
alter vhold acmag = 1
ac lin 1 1k 1k
let ratio = $main_text/mag(v(out))
echo "noise_aux_ratio = $&ratio"
echo "noise_sampled $coff_text $&ratio"
alter vhold acmag = 0
alter iin acmag = 1

* ----------------------------------------------------------------------------
* Noise of both phases
* ----------------------------------------------------------------------------

* The noise analysis gives up where op finds its point by gmin stepping, so
* an op first leaves it a starting point. It runs only with every vector
* saved.
save all
op

* C_H1 in the integrate phase. What V0 and V1 keep is the voltage across the
* hold capacitor, so the noise of out above the corner of the switch and
* C_H1 does not reach it. The electrode's own share is written apart.
noise v(a1,b1) iin dec 20 1 100meg 1
setplot previous
wrdata noise_integrator.txt onoise_spectrum
wrdata noise_electrode.txt onoise_rel

* buffer output in hold
noise v(houtp,houtn) iin dec 20 100 100meg
setplot previous
wrdata noise_buffer.txt onoise_spectrum
.endc

.end
