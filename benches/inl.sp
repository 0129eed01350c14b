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

* ngspice cuts trtol to 1 when XSPICE devices are present, which more than
* doubles the run time. At 5, V1 - V0 moved by less than 0.05 mV against 3.
* At 7, rejected steps sent the Icarus shim back in time at ff_hot.
set xtrtol=5
tran 0.2u 1370u
let vdiff = v(outp) - v(outn)

* negative values in parentheses, or compose reads "20 -15" as a difference
compose currents values 0 20 (-15) 6 (-20) 11 (-4) 15 (-9)
let cycle = 1
while cycle <= 9
  let t_valid = -1
  meas tran t_valid when v(valid)=0.9 rise=$&cycle
  if t_valid > 0
    let t_read = t_valid + 0.7e-6
    meas tran out find vdiff at=$&t_read
    let current = currents[cycle - 1]
    echo "inl_point $&current $&out"
  end
  let cycle = cycle + 1
end
.endc

.end
