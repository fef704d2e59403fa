Bank switch check at the slow-cold crossing

* Bank between an output at vcm and a virtual ground at vcm + 25 mV
vsupply vdd 0 {vdd}
vtop top 0 dc {0.3*vdd} ac 1
vground ground 0 {0.3*vdd + 0.025}
vmeter bottom ground 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
xbank top bottom code0 code1 code2 code3 0 bank_c13

.control
set num_threads=1
set omega = 6.283185307e8

* Take every bit off for the reference admittance
op
let vdd_level = v(vdd)
set vdd_level = $&vdd_level
ac lin 1 100meg 100meg
let y_real = real(i(vmeter))
let y_imag = imag(i(vmeter))
set y_off_real = $&y_real
set y_off_imag = $&y_imag

* Turn on bit 0 alone
alter vcode0 dc = $vdd_level
op
let gate_source = @n.xbank.xswitch0.nsg13_lv_nmos[vgs]
let threshold = @n.xbank.xswitch0.nsg13_lv_nmos[vth]
let overdrive_mv = (gate_source - threshold)*1e3
echo "overdrive_bit0_mv = $&overdrive_mv"
ac lin 1 100meg 100meg
let y_real = real(i(vmeter)) - $y_off_real
let y_imag = imag(i(vmeter)) - $y_off_imag
let c_bit_ff = y_imag/$omega*1e15
let ron_c_ns = y_real/($omega*y_imag)*1e9
let ron_ohm = ron_c_ns*1e6/c_bit_ff
echo "c_bit0_ff = $&c_bit_ff"
echo "ron_bit0_ohm = $&ron_ohm"
echo "ron_c_bit0_ns = $&ron_c_ns"

* Turn on bit 1 alone
alter vcode0 dc = 0
alter vcode1 dc = $vdd_level
op
let gate_source = @n.xbank.xswitch1.nsg13_lv_nmos[vgs]
let threshold = @n.xbank.xswitch1.nsg13_lv_nmos[vth]
let overdrive_mv = (gate_source - threshold)*1e3
echo "overdrive_bit1_mv = $&overdrive_mv"
ac lin 1 100meg 100meg
let y_real = real(i(vmeter)) - $y_off_real
let y_imag = imag(i(vmeter)) - $y_off_imag
let c_bit_ff = y_imag/$omega*1e15
let ron_c_ns = y_real/($omega*y_imag)*1e9
let ron_ohm = ron_c_ns*1e6/c_bit_ff
echo "c_bit1_ff = $&c_bit_ff"
echo "ron_bit1_ohm = $&ron_ohm"
echo "ron_c_bit1_ns = $&ron_c_ns"

* Turn on bit 2 alone
alter vcode1 dc = 0
alter vcode2 dc = $vdd_level
op
let gate_source = @n.xbank.xswitch2.nsg13_lv_nmos[vgs]
let threshold = @n.xbank.xswitch2.nsg13_lv_nmos[vth]
let overdrive_mv = (gate_source - threshold)*1e3
echo "overdrive_bit2_mv = $&overdrive_mv"
ac lin 1 100meg 100meg
let y_real = real(i(vmeter)) - $y_off_real
let y_imag = imag(i(vmeter)) - $y_off_imag
let c_bit_ff = y_imag/$omega*1e15
let ron_c_ns = y_real/($omega*y_imag)*1e9
let ron_ohm = ron_c_ns*1e6/c_bit_ff
echo "c_bit2_ff = $&c_bit_ff"
echo "ron_bit2_ohm = $&ron_ohm"
echo "ron_c_bit2_ns = $&ron_c_ns"

* Turn on bit 3 alone
alter vcode2 dc = 0
alter vcode3 dc = $vdd_level
op
let gate_source = @n.xbank.xswitch3.nsg13_lv_nmos[vgs]
let threshold = @n.xbank.xswitch3.nsg13_lv_nmos[vth]
let overdrive_mv = (gate_source - threshold)*1e3
echo "overdrive_bit3_mv = $&overdrive_mv"
ac lin 1 100meg 100meg
let y_real = real(i(vmeter)) - $y_off_real
let y_imag = imag(i(vmeter)) - $y_off_imag
let c_bit_ff = y_imag/$omega*1e15
let ron_c_ns = y_real/($omega*y_imag)*1e9
let ron_ohm = ron_c_ns*1e6/c_bit_ff
echo "c_bit3_ff = $&c_bit_ff"
echo "ron_bit3_ohm = $&ron_ohm"
echo "ron_c_bit3_ns = $&ron_c_ns"
.endc
.end
