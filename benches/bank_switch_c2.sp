Bank switch check of bank_c2

* Bank between an output at 0.3 vdd and a virtual ground 25 mV above it
vsupply vdd 0 {vdd}
vtop top 0 dc {0.3*vdd} ac 1
vground ground 0 {0.3*vdd + 0.025}
vmeter bottom ground 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
xbank top bottom code0 code1 code2 code3 0 bank_c2

.include $ROOT/benches/include/bank_switch.control
.end
