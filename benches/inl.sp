inl: nine currents of one conversion each, unequal steps, code 32
* ============================================================================
* inl.sp   transfer over nine single-cycle conversions
* ============================================================================

.param cel    = 20p
.param trim   = 32
.param en_off = 1500u

.include $ROOT/benches/fixture.spice

* Steps of 20, -35, 21, -26, 31, -15, 19 and -24 nA, each inside tick 5 of a
* cycle, so that any memory of the last conversion shows as a bend.
isig   we     el     pwl(0 0  10u 0  10.1u 0
+   170.25u 0     170.35u 20n
+   320.25u 20n   320.35u -15n
+   470.25u -15n  470.35u 6n
+   620.25u 6n    620.35u -20n
+   770.25u -20n  770.35u 11n
+   920.25u 11n   920.35u -4n
+  1070.25u -4n  1070.35u 15n
+  1220.25u 15n  1220.35u -9n)

.control
save v(outp) v(outn) v(valid)
tran 20n 1370u

compose currents values 0 20 -15 6 -20 11 -4 15 -9
let cycle = 1
while cycle <= 9
  let t_valid = -1
  meas tran t_valid when v(valid)=0.9 rise=$&cycle
  if t_valid > 0
    let t_read = t_valid + 0.7e-6
    meas tran out find v(outp,outn) at=$&t_read
    let current = currents[cycle - 1]
    echo "inl_point $&current $&out"
  end
  let cycle = cycle + 1
end
.endc

.end
