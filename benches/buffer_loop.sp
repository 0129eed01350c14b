buffer_loop: differential loop gain of the hold buffer in hold, both signs of full scale
* ============================================================================
* buffer_loop.sp   hold buffer loop gain, Tian injection
* ============================================================================

* V0 stays at vref and V1 takes each end of full scale in turn. The -20 nA
* hold (V1 = 0.4 V) puts the fd_ota input common mode highest.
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
xbias  vdd 0 pd nbias pbias vbp bias

* ----------------------------------------------------------------------------
* Hold configuration of shbuf
* ----------------------------------------------------------------------------

* The flip switches are on and the sampling switches off. The CMFB clock is
* stopped in hold, so both of its phases rest open and only the sense
* capacitors close the common-mode loop.
vflip  flip_s 0      {vdd}
rflip  flip_s flip   1k
vsamp  samp_s 0      0
rsamp  samp_s samp   1k
vph1   ph1_s  0      0
rph1   ph1_s  ph1    1k
vph1b  ph1b_s 0      {vdd}
rph1b  ph1b_s ph1b   1k
vph2   ph2_s  0      0
rph2   ph2_s  ph2    1k
vph2b  ph2b_s 0      {vdd}
rph2b  ph2b_s ph2b   1k

xota   vdd 0 inp inn yp yn cmc cmref nbias pbias fd_ota
xcmfb  vdd 0 outp outn vcm cmref cmc ph1 ph1b ph2 ph2b sc_cmfb

xch0   inp    a0     sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xch1   inn    a1     sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xf0    vdd 0 a0 outn flip tgate
xf1    vdd 0 a1 outp flip tgate
xb0    vdd 0 inp vbp samp tgate_ci
xb1    vdd 0 inn vbp samp tgate_ci
xsh    vdd 0 outp outn samp tgate

* wire loads as in shbuf
cw_a0    a0     0    8f
cw_a1    a1     0    8f
cw_inp   inp    0    4f
cw_inn   inn    0    4f
cw_outp  outp   0    10f
cw_outn  outn   0    10f
cw_vbp   vbp    0    10f

* next stage
cnp    outp   0      2p
cnn    outn   0      2p

* ----------------------------------------------------------------------------
* DC point from the held charges
* ----------------------------------------------------------------------------

* Each hold capacitor keeps the voltage that it sampled, so a source of that
* value in series with 1 GOhm sits across it. The branch carries no current
* at DC and is open above a few hundred hertz. The CMFB sense capacitors get vcm - cmref,
* the charge that phase 1 leaves on them.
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
iinjn  0      outn   dc 0 ac 0 180

.control
save outp outn yp yn vinjp#branch
let pm_worst  = 1000
let ugf_worst = 0
let pass      = 0
let good      = 0

foreach vhold 0.4 1.2
  alterparam v1 = $vhold
  reset
  let pass = pass + 1

  * voltage injection
  alter vinjp acmag = 1
  alter vinjn acmag = 1
  alter iinjp acmag = 0
  alter iinjn acmag = 0
  ac dec 40 1k 1g
  let tv = -v(yp)/v(outp)
  set vplot = $curplot

  * current injection
  alter vinjp acmag = 0
  alter vinjn acmag = 0
  alter iinjp acmag = 1
  alter iinjn acmag = 1
  ac dec 40 1k 1g
  let ti = i(vinjp)/(1 - i(vinjp))
  let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)

  * crossover and margin
  let fu = -1
  meas ac fu when tdb=0 fall=1
  if fu gt 0
    let ph = 1000
    meas ac ph find tph at=$&fu
    if ph lt 1000
      let pm = 180 + ph
      let good = good + 1
      if pm lt pm_worst
        let pm_worst  = pm
        let ugf_worst = fu/1e6
      end
      if pass = 1
        let pm_m20_deg = pm
        let ugf_m20_mhz = fu/1e6
        echo "pm_m20_deg = $&pm_m20_deg"
        echo "ugf_m20_mhz = $&ugf_m20_mhz"
      else
        let pm_p20_deg = pm
        let ugf_p20_mhz = fu/1e6
        echo "pm_p20_deg = $&pm_p20_deg"
        echo "ugf_p20_mhz = $&ugf_p20_mhz"
      end
    end
  end
  let low_db = tdb[0]
  if pass = 1
    echo "loop_1khz_m20_db = $&low_db"
  else
    echo "loop_1khz_p20_db = $&low_db"
  end
end

if good = 2
  echo "pm_deg = $&pm_worst"
  echo "ugf_mhz = $&ugf_worst"
end
.endc

.end
