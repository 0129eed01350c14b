ota_gain: open-loop gain of the integrator OTA over its output range
* ============================================================================
* ota_gain.sp   OTA open-loop gain from 0.30 V to 1.30 V output
* ============================================================================

.include $ROOT/spice/integrator.spice

* ----------------------------------------------------------------------------
* Supplies, bias and references
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vpd    pd     0      0
xbias  vdd 0 pd nbias pbias vbp bias
vref   vref_s 0      dc 0.8 ac 1
rref   vref_s vref   100

* ----------------------------------------------------------------------------
* OTA with its output held at a level
* ----------------------------------------------------------------------------

* The inverting input follows out - level through a 1 TOhm, 1 F filter, so
* the output sits at level in the operating point while the loop is open far
* below 0.1 Hz. The auxiliary input rests at vref, where autozero leaves it
* with no correction.
vlevel level  0      0.8
vmid   mid    0      0.8
rfilt  out    outf   1e12
cfilt  outf   0      1
einn   inn    0      vol = 'v(mid) + v(outf) - v(level)'
xota   vdd 0 vref inn vref out nbias pbias ota
xch1   out 0 sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1

.control
save v(out)
set lowest = 1e3

foreach level 0.30 0.40 0.55 0.80 1.05 1.20 1.30
  alter vlevel dc = $level
  op
  ac lin 1 0.1 0.1
  let gain = db(mag(v(out)))
  echo "ota_gain_$level gain $&gain"
  if gain lt $lowest
    set lowest = "$&gain"
  end
end

echo "aol_min_db = $lowest"
.endc

.end
