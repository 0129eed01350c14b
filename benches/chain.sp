chain: whole readout and sequencer, wake-up, +20, -20 and 0 nA, power-down
* ============================================================================
* chain.sp   whole readout and sequencer at trim code 32
* ============================================================================

.param cel    = 20p
.param trim   = 32
.param en_off = 375u

* With repeat = 1 every conversion takes the first current, so the first one
* after wake-up can be compared with the third (make wake). With order = 1
* the first two currents swap, so the zero-current conversion follows +20 nA.
.param repeat = 0
.param order  = 0
.param i1     = {20n - 40n*order}
.param i2     = {i1*(2*repeat - 1)}
.param i3     = {i1*repeat}
.csparam repeat_all = {repeat}
.csparam order_all  = {order}

.include $ROOT/benches/fixture.spice

* Positive current leaves the we pin. Each step falls inside autozero, where
* SW_XS holds we on vref.
isig   we     el     pwl(0 0  10u 0  10.1u {i1}  170.25u {i1}  170.35u {i2}
+                        320.25u {i2}  320.35u {i3})

.control
save v(outp) v(outn) v(valid) v(en) v(s0) v(s1) v(xdut.xbuf.vbx) i(vdd)
tran 20n 500u

* results, read in tick 149 of each cycle
meas tran t_en     when v(en)=0.9 rise=1
meas tran t_valid1 when v(valid)=0.9 rise=1
meas tran t_valid2 when v(valid)=0.9 rise=2
meas tran t_valid3 when v(valid)=0.9 rise=3
let t_read1 = t_valid1 + 0.7e-6
let t_read2 = t_valid2 + 0.7e-6
let t_read3 = t_valid3 + 0.7e-6
let vdiff    = v(outp) - v(outn)
meas tran out_c1   find vdiff at=$&t_read1
meas tran out_c2   find vdiff at=$&t_read2
meas tran out_zero find vdiff at=$&t_read3
let out_p20 = out_c1
let out_m20 = out_c2
if order_all gt 0.5
  let out_p20 = out_c2
  let out_m20 = out_c1
end

* Plate node at V0 and V1 of each conversion. It is read 20 ns before s0 or
* s1 crosses mid-rail, because the switch edges kick it by 0.5 mV.
let x0_c1 = 1e9
let x1_c1 = 1e9
let x0_c2 = 1e9
let x1_c2 = 1e9
let x0_c3 = 1e9
let x1_c3 = 1e9
meas tran t_v0c1 when v(s0)=0.9 fall=1
meas tran t_v1c1 when v(s1)=0.9 fall=1
meas tran t_v0c2 when v(s0)=0.9 fall=2
meas tran t_v1c2 when v(s1)=0.9 fall=2
meas tran t_v0c3 when v(s0)=0.9 fall=3
meas tran t_v1c3 when v(s1)=0.9 fall=3
let t_x0c1 = t_v0c1 - 20n
let t_x1c1 = t_v1c1 - 20n
let t_x0c2 = t_v0c2 - 20n
let t_x1c2 = t_v1c2 - 20n
let t_x0c3 = t_v0c3 - 20n
let t_x1c3 = t_v1c3 - 20n
meas tran x0_c1 find v(xdut.xbuf.vbx) at=$&t_x0c1
meas tran x1_c1 find v(xdut.xbuf.vbx) at=$&t_x1c1
meas tran x0_c2 find v(xdut.xbuf.vbx) at=$&t_x0c2
meas tran x1_c2 find v(xdut.xbuf.vbx) at=$&t_x1c2
meas tran x0_c3 find v(xdut.xbuf.vbx) at=$&t_x0c3
meas tran x1_c3 find v(xdut.xbuf.vbx) at=$&t_x1c3

* supply over cycle 2, and in power-down with clk running
meas tran i_cycle  avg i(vdd) from=165.25u to=315.25u
meas tran i_pd     avg i(vdd) from=475u to=500u

let v_p20_mv       = out_p20*1e3
let v_m20_mv       = out_m20*1e3
let v_zero_mv      = out_zero*1e3
let error_p20      = abs(out_p20/0.4 - 1)*100
let error_m20      = abs(out_m20/(-0.4) - 1)*100
let fs_error_pct   = error_p20
if error_m20 > error_p20
  let fs_error_pct = error_m20
end
let zero_error_pa  = abs(out_zero)/20e6*1e12
let idd_ua         = -i_cycle*1e6
let ipd_ua         = -i_pd*1e6
let first_valid_us = (t_valid1 - t_en)*1e6
let vbp_step_p20_uv  = (x1_c1 - x0_c1)*1e6
let vbp_step_m20_uv  = (x1_c2 - x0_c2)*1e6
if order_all gt 0.5
  let vbp_step_p20_uv = (x1_c2 - x0_c2)*1e6
  let vbp_step_m20_uv = (x1_c1 - x0_c1)*1e6
end
let vbp_step_zero_uv = (x1_c3 - x0_c3)*1e6
let plates_found = x0_c1 lt 1e8 and x1_c1 lt 1e8 and x0_c2 lt 1e8
let plates_found = plates_found and x1_c2 lt 1e8 and x0_c3 lt 1e8 and x1_c3 lt 1e8

echo "v_p20_mv = $&v_p20_mv"
echo "v_m20_mv = $&v_m20_mv"
echo "v_zero_mv = $&v_zero_mv"
echo "fs_error_pct = $&fs_error_pct"
echo "zero_error_pa = $&zero_error_pa"
echo "idd_ua = $&idd_ua"
echo "ipd_ua = $&ipd_ua"
echo "first_valid_us = $&first_valid_us"
if repeat_all gt 0.5
  let wake_repeat_uv = (out_c1 - out_zero)*1e6
  echo "wake_repeat_uv = $&wake_repeat_uv"
end
if plates_found
  echo "vbp_step_p20_uv = $&vbp_step_p20_uv"
  echo "vbp_step_m20_uv = $&vbp_step_m20_uv"
  echo "vbp_step_zero_uv = $&vbp_step_zero_uv"
end
.endc

.end
