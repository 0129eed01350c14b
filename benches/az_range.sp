az_range: correction window of the autozero loop, code 32
* ============================================================================
* az_range.sp   offset range that one autozero can correct
* ============================================================================

* A source in series with the OTA's inverting input stands for the offset
* before autozero. At each step the autozero operating point sets az, and the
* integrate-phase operating point with az held gives the offset left. The
* window ends where the offset left has moved by 20 uV from its value at
* zero. Both ends are printed as offsets before autozero, that is with the
* circuit's own offset added, so that they compare with offset_pre_uv.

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
* Integrator, code 32, offset source on the inverting input
* ----------------------------------------------------------------------------

vrst   rst    0      0
vazi   azi    0      {vdd}
vazs   azs    0      {vdd}
vlow   low    0      0
vhigh  high   0      {vdd}
xint   vdd 0 we inn vref out az aza nbias pbias rst azi azs low low low
+      low low high integrator_core
vos    we     inn    dc 0

* In autozero aza follows az through 1 Ohm. With SW_AZ open, aza is held by
* vhold as C_OFF holds it, and 1 GOhm across C_F sets the summing node's DC
* level in place of the reset switch.
raz    az     aza    1
rhold  hold   aza    1e15
vhold  hold   0      0.8
rdc    we     out    1g

* next stage at rest
xs0    vdd 0 out a0 low tgate_ci
xs1    vdd 0 out a1 low tgate_ci
xch0   vbp a0 sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1
xch1   vbp a1 sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1

.control
save v(we) v(vref) v(aza) v(vdd)

* ----------------------------------------------------------------------------
* Own offset before autozero, C_OFF at vref
* ----------------------------------------------------------------------------

op
let supply = v(vdd)
set supply_text = "$&supply"
alter vazi dc = 0
alter vazs dc = 0
alter raz = 1e15
alter rhold = 1
op
let own = v(we) - v(vref)
set own_text = "$&own"

* ----------------------------------------------------------------------------
* Both ends of the window, 0.5 mV steps
* ----------------------------------------------------------------------------

* The offset left is read once at zero, then outward on each side until it
* has moved by more than 20 uV.
set residual_zero = 0
foreach side 0 1 -1
  set step = 0
  set inside = 1
  set last_offset = 0
  set last_az = 0
  while $inside eq 1
    let shift = $side*$step*0.5e-3
    set shift_text = "$&shift"
    alter vos dc = $shift_text
    alter vazi dc = $supply_text
    alter vazs dc = $supply_text
    alter raz = 1
    alter rhold = 1e15
    op
    let level = v(aza)
    set level_text = "$&level"
    alter vazi dc = 0
    alter vazs dc = 0
    alter raz = 1e15
    alter rhold = 1
    alter vhold dc = $level_text
    op
    let residual = v(we) - v(vref)
    if $side eq 0
      set residual_zero = "$&residual"
      set inside = 0
    else
      if abs(residual - $residual_zero) gt 20e-6 or $step gt 40
        set inside = 0
      else
        set last_offset = "$shift_text"
        set last_az = "$level_text"
        let next = $step + 1
        set step = "$&next"
      end
    end
  end
  if $side eq 1
    let edge = ($own_text + $last_offset)*1e3
    echo "az_range_high_mv = $&edge"
    echo "az_range_az_high_v = $last_az"
  end
  if $side eq -1
    let edge = ($own_text + $last_offset)*1e3
    echo "az_range_low_mv = $&edge"
    echo "az_range_az_low_v = $last_az"
  end
end

let own_uv = $own_text*1e6
echo "az_range_own_uv = $&own_uv"
.endc

.end
