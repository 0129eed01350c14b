buffer: hold buffer at +20 nA then -20 nA, output common mode and held V1 - V0
* ============================================================================
* buffer.sp   sample-and-hold buffer over two conversions
* ============================================================================

.include $ROOT/spice/shbuf.spice

* Local tick k starts 20 ns after the clock edge at k + 0.25 us, where the
* sequencer would move its outputs. A conversion whose pre tick is b has s0
* and s1 closed from b + 1, s0 open at b + 5 (tick 43), s1 open at b + 25 and
* hold from b + 26 for 44 ticks (ticks 144 to 37). The integrate window is cut
* from 100 ticks to 20 to hold the bench to one minute, because the buffer
* only tracks during it. Conversions start at b = 41 and b = 111.
.param tk0 = 0.27u
.param b1  = 41
.param b2  = 111

* The operating point leaves the CMFB capacitors with an arbitrary charge
* (0.46 V of common-mode error at ss_cold), and the loop removes about 11% of
* it per clock. The first conversion therefore starts 40 ticks in, as it
* starts a whole conversion after wake-up in the readout.

* The result is read where the chain reads it, 0.7 us after valid rises at
* tick 149, five ticks after hold. The settled value is read at the same
* clock phase in the last tick of hold, so the difference between the two is
* the drift of the held result. The CMFB clock is stopped in hold, so no
* refresh falls between them.
.csparam read1 = {tk0+(b1+31)*1u+0.7u}
.csparam read2 = {tk0+(b2+31)*1u+0.7u}
.csparam last1 = {tk0+(b1+69)*1u+0.7u}
.csparam last2 = {tk0+(b2+69)*1u+0.7u}

* The plate node is read as s0 and s1 start to fall. The second conversion
* follows the first one's hold, so its plates return from the +20 nA hold
* common mode.
.csparam v0t1 = {tk0+(b1+5)*1u}
.csparam v1t1 = {tk0+(b1+25)*1u}
.csparam v0t2 = {tk0+(b2+5)*1u}
.csparam v1t2 = {tk0+(b2+25)*1u}

* windows of the hold input common mode and the supply current
.csparam hold1 = {tk0+(b1+69)*1u+0.03u}
.csparam hend1 = {tk0+(b1+70)*1u-0.02u}
.csparam hold2 = {tk0+(b2+69)*1u+0.03u}
.csparam tend  = {tk0+(b2+70)*1u-0.02u}
.csparam tbeg  = {tk0+(b1-1)*1u+0.98u}

* ----------------------------------------------------------------------------
* Supplies, references, bias
* ----------------------------------------------------------------------------

* shbuf gets its own supply source, so its current can be read alone
vdd    vdd    0      {vdd}
vddb   vddb   0      {vdd}
vref   vref_s 0      0.8
rref   vref_s vref   100
vcm    vcm_s  0      {vdd/2}
rcm    vcm_s  vcm    100
vpd    pd_s   0      0
rpd    pd_s   pd     1k
xbias  vdd 0 pd nbias pbias vbp bias

* ----------------------------------------------------------------------------
* Integrator output through 10 kOhm
* ----------------------------------------------------------------------------

* The output ramps from tick 41 at the real slope of 20 nA (4 mV per tick),
* which sets the switch lag at both samples. The middle of the window is
* crossed nine times faster, so V1 - V0 is 400 mV with 20 ticks. The output
* stays a tick after s1 opens, then resets to vref.
.param slope = 0.004
.param rise  = {0.4 - 10*slope}
vin    in_s   0      pwl(0 0.8
+  {tk0+(b1+3)*1u}  0.8
+  {tk0+(b1+7)*1u}  {0.8+4*slope}
+  {tk0+(b1+17)*1u} {0.8+4*slope+rise}
+  {tk0+(b1+25)*1u} {0.8+12*slope+rise}
+  {tk0+(b1+27)*1u} {0.8+12*slope+rise}
+  {tk0+(b1+28)*1u} 0.8
+  {tk0+(b2+3)*1u}  0.8
+  {tk0+(b2+7)*1u}  {0.8-4*slope}
+  {tk0+(b2+17)*1u} {0.8-4*slope-rise}
+  {tk0+(b2+25)*1u} {0.8-12*slope-rise}
+  {tk0+(b2+27)*1u} {0.8-12*slope-rise}
+  {tk0+(b2+28)*1u} 0.8)
rin    in_s   in     10k

* ----------------------------------------------------------------------------
* Clock and phase controls through 1 kOhm, 5 ns edges
* ----------------------------------------------------------------------------

* The bench opens with the plates on vref and the buffer sampling vbp.
vclk   clk_s  0      pulse(0 {vdd} 0.25u 5n 5n 495n 1u)
rclk   clk_s  clk    1k
vpre   pre_s  0      pwl(0 {vdd}
+  {tk0+(b1+1)*1u} {vdd}  {tk0+(b1+1)*1u+5n} 0
+  {tk0+b2*1u}     0      {tk0+b2*1u+5n}     {vdd}
+  {tk0+(b2+1)*1u} {vdd}  {tk0+(b2+1)*1u+5n} 0)
rpre   pre_s  pre    1k
vs0    s0_s   0      pwl(0 0
+  {tk0+(b1+1)*1u} 0      {tk0+(b1+1)*1u+5n} {vdd}
+  {tk0+(b1+5)*1u} {vdd}  {tk0+(b1+5)*1u+5n} 0
+  {tk0+(b2+1)*1u} 0      {tk0+(b2+1)*1u+5n} {vdd}
+  {tk0+(b2+5)*1u} {vdd}  {tk0+(b2+5)*1u+5n} 0)
rs0    s0_s   s0     1k
vs1    s1_s   0      pwl(0 0
+  {tk0+(b1+1)*1u}  0      {tk0+(b1+1)*1u+5n}  {vdd}
+  {tk0+(b1+25)*1u} {vdd}  {tk0+(b1+25)*1u+5n} 0
+  {tk0+(b2+1)*1u}  0      {tk0+(b2+1)*1u+5n}  {vdd}
+  {tk0+(b2+25)*1u} {vdd}  {tk0+(b2+25)*1u+5n} 0)
rs1    s1_s   s1     1k
vhold  hold_s 0      pwl(0 0
+  {tk0+(b1+26)*1u} 0      {tk0+(b1+26)*1u+5n} {vdd}
+  {tk0+(b1+70)*1u} {vdd}  {tk0+(b1+70)*1u+5n} 0
+  {tk0+(b2+26)*1u} 0      {tk0+(b2+26)*1u+5n} {vdd}
+  {tk0+(b2+70)*1u} {vdd}  {tk0+(b2+70)*1u+5n} 0)
rhold  hold_s hold   1k

* ----------------------------------------------------------------------------
* Buffer and next stage
* ----------------------------------------------------------------------------

xbuf   vddb 0 in vref vcm vbp clk pd pre s0 s1 hold outp outn nbias pbias shbuf
cnp    outp   0      2p
cnn    outn   0      2p

.control
save outp outn vcm vbp xbuf.vbx xbuf.vbq xbuf.inp xbuf.inn vddb#branch
tran 100n 181.5u

let ocm  = (v(outp) + v(outn))/2 - v(vcm)
let odif = v(outp) - v(outn)
let icm  = (v(xbuf.inp) + v(xbuf.inn))/2

* A failed measure keeps this value, and then nothing is printed.
let cm_p20  = 1e9
let cm_m20  = 1e9
let dif_p20 = 1e9
let dif_m20 = 1e9
let end_p20 = 1e9
let end_m20 = 1e9
let ic_p20  = 1e9
let ic_m20  = 1e9
let i_buf   = 1e9
let x0_c1   = 1e9
let x1_c1   = 1e9
let x0_c2   = 1e9
let x1_c2   = 1e9

* valid-time read
meas tran cm_p20  find ocm  at=$&read1
meas tran cm_m20  find ocm  at=$&read2
meas tran dif_p20 find odif at=$&read1
meas tran dif_m20 find odif at=$&read2

* last tick of each hold
meas tran end_p20 find odif   at=$&last1
meas tran end_m20 find odif   at=$&last2
meas tran ic_p20  avg icm     from=$&hold1 to=$&hend1
meas tran ic_m20  avg icm     from=$&hold2 to=$&tend
meas tran i_buf   avg i(vddb) from=$&tbeg  to=$&tend

* plate node at V0 and V1
meas tran x0_c1 find v(xbuf.vbx) at=$&v0t1
meas tran x1_c1 find v(xbuf.vbx) at=$&v1t1
meas tran x0_c2 find v(xbuf.vbx) at=$&v0t2
meas tran x1_c2 find v(xbuf.vbx) at=$&v1t2

let found = cm_p20 lt 1e8 and cm_m20 lt 1e8 and dif_p20 lt 1e8 and dif_m20 lt 1e8
let found = found and end_p20 lt 1e8 and end_m20 lt 1e8
let found = found and ic_p20 lt 1e8 and ic_m20 lt 1e8 and i_buf lt 1e8
let found = found and x0_c1 lt 1e8 and x1_c1 lt 1e8 and x0_c2 lt 1e8 and x1_c2 lt 1e8

* worst common-mode error by magnitude, with its sign
let cm_error_mv = cm_p20*1e3
if abs(cm_m20) gt abs(cm_p20)
  let cm_error_mv = cm_m20*1e3
end
let vout_p20_mv  = dif_p20*1e3
let vout_m20_mv  = dif_m20*1e3
let settle_p20_mv = (dif_p20 - end_p20)*1e3
let settle_m20_mv = (dif_m20 - end_m20)*1e3
let idd_shbuf_ua = -i_buf*1e6
let vbp_step_p20_uv = (x1_c1 - x0_c1)*1e6
let vbp_step_m20_uv = (x1_c2 - x0_c2)*1e6

if found
  echo "cm_error_mv = $&cm_error_mv"
  echo "hold_cm_p20_v = $&ic_p20"
  echo "hold_cm_m20_v = $&ic_m20"
  echo "vout_p20_mv = $&vout_p20_mv"
  echo "vout_m20_mv = $&vout_m20_mv"
  echo "settle_p20_mv = $&settle_p20_mv"
  echo "settle_m20_mv = $&settle_m20_mv"
  echo "idd_shbuf_ua = $&idd_shbuf_ua"
  echo "vbp_step_p20_uv = $&vbp_step_p20_uv"
  echo "vbp_step_m20_uv = $&vbp_step_m20_uv"
end
.endc

.end
