chain: whole readout and sequencer, wake-up, +20, -20 and 0 nA, power-down
* ============================================================================
* chain.sp   whole readout and sequencer at trim code 32
* ============================================================================

.param cel    = 20p
.param trim   = 32
.param en_off = 375u

.include $ROOT/benches/fixture.spice

* Positive current leaves the we pin. Each step falls inside autozero, where
* SW_XS holds we on vref.
isig   we     el     pwl(0 0  10u 0  10.1u 20n  170.25u 20n  170.35u -20n
+                        320.25u -20n  320.35u 0)

.control
save v(outp) v(outn) v(valid) v(en) i(vdd)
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
meas tran out_p20  find vdiff at=$&t_read1
meas tran out_m20  find vdiff at=$&t_read2
meas tran out_zero find vdiff at=$&t_read3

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

echo "v_p20_mv = $&v_p20_mv"
echo "v_m20_mv = $&v_m20_mv"
echo "v_zero_mv = $&v_zero_mv"
echo "fs_error_pct = $&fs_error_pct"
echo "zero_error_pa = $&zero_error_pa"
echo "idd_ua = $&idd_ua"
echo "ipd_ua = $&ipd_ua"
echo "first_valid_us = $&first_valid_us"
.endc

.end
