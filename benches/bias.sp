* bias test
vdd vdd 0 {vdd}
ven en 0 {vdd}
va a 0 0.5
rb b 0 100k
.include $ROOT/spice/trialinc.spice
xd a 0 dummyx
xt vdd 0 a b en tgate
.control
op
let i = -i(va)*1e6
print i
echo "settle_us = 3.0"
.endc
.end
