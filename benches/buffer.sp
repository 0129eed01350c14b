buffer: hold buffer at +20 nA then -20 nA, common mode and error at end of hold
* ============================================================================
* buffer.sp   sample-and-hold buffer over two conversions
* ============================================================================

.include $ROOT/spice/shbuf.spice

* ----------------------------------------------------------------------------
* Supplies, references, bias
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vref   vref_s 0      0.8
rref   vref_s vref   100
vcm    vcm_s  0      {vdd/2}
rcm    vcm_s  vcm    100
vpd    pd_s   0      0
rpd    pd_s   pd     1k
xbias  vdd 0 pd nbias pbias vaz vbp bias
caz    vaz    0      50f

* ----------------------------------------------------------------------------
* Integrator output, a ramp over ticks 43 to 143 of each cycle
* ----------------------------------------------------------------------------

* The first cycle ramps up by 0.4 V, the second down by 0.4 V. Each ramp is
* flat for a tick after s1 falls, then resets to vref.
vin    in_s   0      pwl(0 0.8  43.27u 0.8  143.27u 1.2  144.27u 1.2
+                        145.27u 0.8  193.27u 0.8  293.27u 0.4
+                        294.27u 0.4  295.27u 0.8)
rin    in_s   in     3k

* ----------------------------------------------------------------------------
* Clock and controls through 1 kOhm, 5 ns edges
* ----------------------------------------------------------------------------

* Controls move 20 ns after a clock edge, as from the sequencer. The bench
* opens with the plates on vref and the buffer sampling vbp, so the first
* cycle needs no held conversion before it.
vclk   clk_s  0      pulse(0 {vdd} 0.25u 5n 5n 495n 1u)
rclk   clk_s  clk    1k
vpre   pre_s  0      pwl(0 {vdd}  39.27u {vdd}  39.275u 0
+                        188.27u 0  188.275u {vdd}  189.27u {vdd}  189.275u 0)
rpre   pre_s  pre    1k
vs0    s0_s   0      pwl(0 0  39.27u 0  39.275u {vdd}  43.27u {vdd}  43.275u 0
+                        189.27u 0  189.275u {vdd}  193.27u {vdd}  193.275u 0)
rs0    s0_s   s0     1k
vs1    s1_s   0      pwl(0 0  39.27u 0  39.275u {vdd}  143.27u {vdd}  143.275u 0
+                        189.27u 0  189.275u {vdd}  293.27u {vdd}  293.275u 0)
rs1    s1_s   s1     1k
vhold  hold_s 0      pwl(0 0  144.27u 0  144.275u {vdd}  188.27u {vdd}
+                        188.275u 0  294.27u 0  294.275u {vdd})
rhold  hold_s hold   1k

* ----------------------------------------------------------------------------
* Buffer and next stage
* ----------------------------------------------------------------------------

xbuf   vdd 0 in vref vcm vbp clk pd pre s0 s1 hold outp outn nbias pbias shbuf
cnp    outp   0      2p
cnn    outn   0      2p

.save v(outp) v(outn) v(vcm) v(xbuf.inp) v(xbuf.inn) v(in) v(vbp)

.control
tran 10n 338.5u

* last tick of each hold, ideal V1 - V0 of +0.4 V and -0.4 V
let ocm = (v(outp) + v(outn))/2 - v(vcm)
let odiff = v(outp) - v(outn)
let icm = (v(xbuf.inp) + v(xbuf.inn))/2
meas tran cm1 avg ocm from=187.3u to=188.25u
meas tran cm2 avg ocm from=337.3u to=338.25u
meas tran dd1 avg odiff from=187.3u to=188.25u
meas tran dd2 avg odiff from=337.3u to=338.25u
meas tran ic1 avg icm from=187.3u to=188.25u
meas tran ic2 avg icm from=337.3u to=338.25u

let cmerr = cm1
if abs(cm2) > abs(cm1)
  let cmerr = cm2
end
let cmerr = cmerr*1e3
let derr1 = (dd1 - 0.4)*1e3
let derr2 = (dd2 + 0.4)*1e3
let derr = derr1
if abs(derr2) > abs(derr1)
  let derr = derr2
end

* The -20 nA hold sits highest, nearest the pair's upper limit.
let icmax = ic1
if ic2 > ic1
  let icmax = ic2
end

echo "cm_error_mv = $&cmerr"
echo "hold_cm_in_v = $&icmax"
echo "diff_error_mv = $&derr"
echo "diff_error_pos_mv = $&derr1"
echo "diff_error_neg_mv = $&derr2"
.endc

.end
