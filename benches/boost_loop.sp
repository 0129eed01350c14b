boost_loop: step response of the OTA's two gain-boost loops, integrate phase
* ============================================================================
* boost_loop.sp   gain-boost loops of the OTA, fold-node current step
* ============================================================================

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

* ----------------------------------------------------------------------------
* Electrode: 100 kOhm and C_dl to vref - 0.1 V, 2 pF of pad
* ----------------------------------------------------------------------------

vel    el     0      0.7
rel    we     edl    100k
cdl    edl    el     {cel}
cpad   we     0      2p

* ----------------------------------------------------------------------------
* Integrator in the integrate phase, code 32
* ----------------------------------------------------------------------------

vlow   low    0      0
vhigh  high   0      {vdd}
xint   vdd 0 we we vref out az az nbias pbias low low low low low low low
+      low high integrator_core
rdc    we     out    1g
rhold  az     vref   1g

* ----------------------------------------------------------------------------
* Next stage: C_H1 through s1, buffer-side plate on vbp
* ----------------------------------------------------------------------------

xs1    vdd 0 out a1 high tgate_ci
xch1   b1 a1 sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1
xsb1   vdd 0 b1 vbp high tgate_ci
xpre1  vdd 0 a1 vref low tgate
xs0    vdd 0 out a0 low tgate_ci

* ----------------------------------------------------------------------------
* Fold-node current step
* ----------------------------------------------------------------------------

* Equal steps into both fold nodes cancel at the output, so the main loop
* stays still and each booster answers its own step alone. 0.2 uA is about
* a tenth of the cascode current.
istepa 0 xint.xota_fa pulse(0 0.2u 1u 1n 1n 10u 20u)
istepb 0 xint.xota_fb pulse(0 0.2u 1u 1n 1n 10u 20u)

.control
save v(xint.xota_ga) v(xint.xota_gb) v(xint.xota_fa) v(xint.xota_fb) v(out)
tran 2n 6u

foreach side a b
  let gate = v(xint.xota_g$side)
  meas tran start_$side find gate at=0.99u
  meas tran final_$side find gate at=6u
  let swing_$side = final_$side - start_$side
  if swing_$side gt 0
    meas tran peak_$side max gate from=1u to=6u
  else
    meas tran peak_$side min gate from=1u to=6u
  end
  let over_$side = (peak_$side - final_$side)/swing_$side*100
  let band_$side = start_$side + 0.99*swing_$side
  if swing_$side gt 0
    meas tran t99_$side when gate=band_$side rise=1 from=1u
  else
    meas tran t99_$side when gate=band_$side fall=1 from=1u
  end
  let settle_ns_$side = (t99_$side - 1e-6)*1e9
  let fold_mv_$side = (final_$side - start_$side)*1e3
end

let overshoot_pct = over_a
if over_b gt over_a
  let overshoot_pct = over_b
end
let rise_ns = settle_ns_a
if settle_ns_b gt settle_ns_a
  let rise_ns = settle_ns_b
end
echo "overshoot_a_pct = $&over_a"
echo "overshoot_b_pct = $&over_b"
echo "overshoot_pct = $&overshoot_pct"
echo "gate_step_a_mv = $&fold_mv_a"
echo "gate_step_b_mv = $&fold_mv_b"
echo "rise_ns = $&rise_ns"
.endc

.end
