Replica node capacitance against a filter bank
* Supplies and references
vsupply vdd 0 {vdd}
vreference vref 0 0.8
ibias vdd bias_diode 10u
xbiasdiode bias_diode bias_diode 0 0 sg13_lv_nmos w=4u l=2u
xbiasmirror ib bias_diode 0 0 sg13_lv_nmos w=4u l=2u

* Replica with its comparator and gate drivers, held between searches
* Integrate and dis are low, so only the probe sets the node's level
vbit0 trial0 0 0
vbit1 trial1 0 0
vbit2 trial2 0 0
vbit3 trial3 0 0
vdischarge dis 0 0
vintegrate integrate 0 0
vlatch latch 0 0
xgate0 gate0 trial0 dis vdd 0 sg13g2_or2_1
xgate1 gate1 trial1 dis vdd 0 sg13g2_or2_1
xgate2 gate2 trial2 dis vdd 0 sg13g2_or2_1
xgate3 gate3 trial3 dis vdd 0 sg13g2_or2_1
xdisdrive dis_gate dis vdd 0 sg13g2_buf_1
xintdrive integrate_gate integrate vdd 0 sg13g2_buf_1
xlatchdrive latch_gate latch vdd 0 sg13g2_buf_1
xreplica vref vc gate0 gate1 gate2 gate3 dis_gate integrate_gate vdd 0 replica
xthreshold vref vth 0 threshold
xcomparator vc vth latch_gate decision ib vdd 0 comparator

* Probes: the node sits at the threshold through 1 Gohm, and a unit cell gives dC
rprobe vc probe_bias 1G
vprobe_bias probe_bias 0 dc 0.5
iprobe 0 vc dc 0 ac 1
vunit unit_top 0 dc 0 ac 1
xunit unit_top 0 cap_cmim w=11.27u l=11.27u

.control
set num_threads=1
save v(vc) i(vunit)
let supply = @vsupply[dc]
set supply_level = $&supply

* Measure each code at 1 MHz
* A filter bank has C0 = 23.72 units plus n units
* Code 0
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 0
ac lin 1 1e6 1e6
let creplica = imag(1 / v(vc)) / (2 * pi * 1e6) * 1e15
let unit = -imag(i(vunit)) / (2 * pi * 1e6) * 1e15
let cbank = (5.475e-12 / 230.8e-15 + 0) * unit
let difference = creplica - cbank
echo "creplica_code0_ff = $&creplica"
echo "cbank_code0_ff = $&cbank"
echo "difference_code0_ff = $&difference"

* Code 7
alter vbit0 dc = $supply_level
alter vbit1 dc = $supply_level
alter vbit2 dc = $supply_level
alter vbit3 dc = 0
ac lin 1 1e6 1e6
let creplica = imag(1 / v(vc)) / (2 * pi * 1e6) * 1e15
let unit = -imag(i(vunit)) / (2 * pi * 1e6) * 1e15
let cbank = (5.475e-12 / 230.8e-15 + 7) * unit
let difference = creplica - cbank
echo "creplica_code7_ff = $&creplica"
echo "cbank_code7_ff = $&cbank"
echo "difference_code7_ff = $&difference"

* Code 15
alter vbit0 dc = $supply_level
alter vbit1 dc = $supply_level
alter vbit2 dc = $supply_level
alter vbit3 dc = $supply_level
ac lin 1 1e6 1e6
let creplica = imag(1 / v(vc)) / (2 * pi * 1e6) * 1e15
let unit = -imag(i(vunit)) / (2 * pi * 1e6) * 1e15
let cbank = (5.475e-12 / 230.8e-15 + 15) * unit
let difference = creplica - cbank
echo "creplica_code15_ff = $&creplica"
echo "cbank_code15_ff = $&cbank"
echo "difference_code15_ff = $&difference"

echo "unit_ff = $&unit"
.endc
.end
