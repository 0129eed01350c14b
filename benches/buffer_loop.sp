buffer_loop: differential loop gain of the hold buffer in hold
* ============================================================================
* buffer_loop.sp   hold buffer loop gain, Tian injection
* ============================================================================

* Full-scale hold at -20 nA (V1 = vref - 0.4 V), where the input common mode
* of the fd_ota is highest.
.param v0 = 0.8
.param v1 = 0.4

* ----------------------------------------------------------------------------
* Supplies, references, bias
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vcm    vcm_s  0      {vdd/2}
rcm    vcm_s  vcm    100
vpd    pd_s   0      0
rpd    pd_s   pd     1k
xbias  vdd 0 pd nbias pbias vaz vbp bias
caz    vaz    0      50f

* ----------------------------------------------------------------------------
* Hold configuration
* ----------------------------------------------------------------------------

* Hold is asserted, so the flip switches are on and the sampling switches off.
* The CMFB rests in phase 2 with its switched capacitors across the sense pair.
vhold  hold_s 0      {vdd}
rhold  hold_s hold   1k
vsamp  samp_s 0      0
rsamp  samp_s samp   1k
vph1   ph1_s  0      0
rph1   ph1_s  ph1    1k
vph1b  ph1b_s 0      {vdd}
rph1b  ph1b_s ph1b   1k
vph2   ph2_s  0      {vdd}
rph2   ph2_s  ph2    1k
vph2b  ph2b_s 0      0
rph2b  ph2b_s ph2b   1k

xota   vdd 0 inp inn yp yn cmc cmref nbias pbias fd_ota
xcmfb  vdd 0 outp outn vcm cmref cmc ph1 ph1b ph2 ph2b sc_cmfb

xch0   inp    a0     sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xch1   inn    a1     sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xf0    vdd 0 a0 outn hold tgate
xf1    vdd 0 a1 outp hold tgate
xb0    vdd 0 inp vbp samp tgate_ci
xb1    vdd 0 inn vbp samp tgate_ci
xsh    vdd 0 outp outn samp tgate

* next stage
cnp    outp   0      2p
cnn    outn   0      2p

* ----------------------------------------------------------------------------
* DC point from the held charges
* ----------------------------------------------------------------------------

* Each held capacitor keeps the voltage it sampled, so a source of that value
* in series with 1 GOhm sits across it. The branch carries no current at DC
* and is open above a few hertz. The CMFB capacitors get the same treatment
* with vcm - cmref, which is the charge that phase 1 leaves on them.
vs0    v0s    0      {v0}
vs1    v1s    0      {v1}
eh0    a0     th0    v0s    vbp    1
rh0    th0    inp    1g
eh1    a1     th1    v1s    vbp    1
rh1    th1    inn    1g
ecp    outp   tcp    vcm    cmref  1
rcp    tcp    cmc    1g
ecn    outn   tcn    vcm    cmref  1
rcn    tcn    cmc    1g

* ----------------------------------------------------------------------------
* Loop break at the fd_ota outputs, injected in antiphase
* ----------------------------------------------------------------------------

vinjp  outp   yp     dc 0 ac 1
vinjn  outn   yn     dc 0 ac 1 180
iinjp  0      outp   dc 0 ac 0
iinjn  0      outn   dc 0 ac 0

.control
op
let ocm = (v(outp) + v(outn))/2
let icm = (v(inp) + v(inn))/2
print ocm icm v(cmc) v(cmref) v(vbp)

* voltage injection
ac dec 40 10k 1g
let tv = -v(yp)/v(outp)

* current injection
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 40 10k 1g
let ti = i(vinjp)/(1 - i(vinjp))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)

let fu = -1
meas ac fu when tdb=0 fall=1
if fu > 0
  let ph = 0
  meas ac ph find tph at=$&fu
  let pm = 180 + ph
  let fumhz = fu/1e6
  echo "pm_deg = $&pm"
  echo "unity_mhz = $&fumhz"
end
let dcdb = tdb[0]
echo "loop_dc_db = $&dcdb"
.endc

.end
