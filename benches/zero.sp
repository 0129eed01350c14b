zero: one zero-current conversion after wake-up, code 32
* ============================================================================
* zero.sp   zero-current conversion of the whole readout
* ============================================================================

.param cel    = 20p
.param trim   = 32
.param en_off = 330u

.include $ROOT/benches/fixture.spice

isig   we     el     pwl(0 0  10u 0)

.control
save v(outp) v(outn) v(valid)
set xtrtol=5
tran 0.2u 320u
let vdiff = v(outp) - v(outn)

* the second conversion, so the wake-up cycle is not the one read
let t_valid = -1
meas tran t_valid when v(valid)=0.9 rise=2
if t_valid > 0
  let t_read = t_valid + 0.7e-6
  meas tran out_zero find vdiff at=$&t_read
  let zero_mv = out_zero*1e3
  let zero_error_pa = abs(out_zero)/20e6*1e12
  echo "zero_mv = $&zero_mv"
  echo "zero_error_pa = $&zero_error_pa"
end
.endc

.end
