Filter op-amp headroom in the heaviest lossy integrator

.include $ROOT/benches/include/opamp_fixture.inc

* Device probes need the schematic: an extracted netlist renames its devices.
.control
set num_threads=1

* Operating point
op
* Headroom of the stacked devices
let tail_mv = (abs(@n.xdut.xmpt.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmpt.nsg13_lv_pmos[vdss]))*1000
let pair_mv = (abs(@n.xdut.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp1.nsg13_lv_pmos[vdss]))*1000
let driver_mv = (abs(@n.xdut.xmn1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn1.nsg13_lv_nmos[vdss]))*1000
let source_mv = (abs(@n.xdut.xmpl1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmpl1.nsg13_lv_pmos[vdss]))*1000
echo "tail_headroom_mv = $&tail_mv"
echo "pair_headroom_mv = $&pair_mv"
echo "driver_headroom_mv = $&driver_mv"
echo "source_headroom_mv = $&source_mv"

.endc

.end
