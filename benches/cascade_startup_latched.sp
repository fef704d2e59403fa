Cascade start-up bench from the third-order section's latched state
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial={vdd} supply_ramp=1n reset_release=1.5u start_time=2u tone_amplitude=0
.include $ROOT/benches/include/cascade_fixture.inc
.include $ROOT/benches/include/solver.inc

* input common mode at the supply for the first microsecond
* It must come after the fixture, whose defaults it replaces.
.param input_common_pull=0.6 input_common_release=1u

* latched state of the third-order section at t = 0, as its own bench sets it
* Its outputs near vdd drive the fifth-order section's input, which must not latch.
.ic v(xdut.xlpf.out1p)={vdd - 0.07} v(xdut.xlpf.out1n)={vdd - 0.07}
.ic v(xdut.xlpf.out2p)={vdd - 0.07} v(xdut.xlpf.out2n)={vdd - 0.07}
.ic v(xdut.midp)={vdd - 0.07} v(xdut.midn)={vdd - 0.07}
.ic v(xdut.xlpf.inp1)={0.68 * vdd} v(xdut.xlpf.inn1)={0.68 * vdd}
.ic v(xdut.xlpf.inp2)={0.68 * vdd} v(xdut.xlpf.inn2)={0.68 * vdd}
.ic v(xdut.xlpf.inp3)={0.68 * vdd} v(xdut.xlpf.inn3)={0.68 * vdd}
.ic v(xdut.xlpf.xopamp1.x1)=0.05 v(xdut.xlpf.xopamp1.x2)=0.05
.ic v(xdut.xlpf.xopamp2.x1)=0.05 v(xdut.xlpf.xopamp2.x2)=0.05
.ic v(xdut.xlpf.xopamp3.x1)=0.05 v(xdut.xlpf.xopamp3.x2)=0.05

.include $ROOT/benches/include/cascade_search.control
.include $ROOT/benches/include/cascade_outputs.control
.control
set num_threads=1
* release at 1 us, then a search
set tune_stop = 4.6e-6
set tune_whole_window
unset search_reltol
.endc
.include $ROOT/benches/include/tuning.control
.control
* highest common mode of the fifth-order section's first op-amp while the input is held,
* and of the third-order section's outputs that drive it
setplot tran1
let cm_fifth1 = (v(xdut.xlpf5.out1p) + v(xdut.xlpf5.out1n)) / 2
let cm_third3 = (v(xdut.midp) + v(xdut.midn)) / 2
meas tran held_third max cm_third3 from=0 to=1e-6
meas tran held_fifth max cm_fifth1 from=0 to=1e-6
let held_third_mv = held_third * 1e3
let held_fifth_mv = held_fifth * 1e3
echo "held_third_mv = $&held_third_mv"
echo "held_fifth_mv = $&held_fifth_mv"
.endc
.include $ROOT/benches/include/cascade_startup.control
.end
