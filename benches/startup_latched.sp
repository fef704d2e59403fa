Start-up bench from the latched state
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial={vdd} supply_ramp=1n reset_release=1.5u start_time=2u tone_amplitude=0
.include $ROOT/benches/include/fixture.inc
.include $ROOT/benches/include/solver.inc

* input common mode at the supply for the first microsecond
* It must come after the fixture, whose defaults it replaces.
.param input_common_pull=0.6 input_common_release=1u

* latched state of the first cut at t = 0
* Outputs near vdd, inputs at 0.68 vdd (0.81 V at 1.2 V), first-stage outputs low.
* A supply ramp with the input common mode at the supply alone left the first op-amp's
* outputs at 0.68 V at tt, far from vdd, so the state is set by initial conditions.
.ic v(xdut.xlpf.out1p)={vdd - 0.07} v(xdut.xlpf.out1n)={vdd - 0.07}
.ic v(xdut.xlpf.out2p)={vdd - 0.07} v(xdut.xlpf.out2n)={vdd - 0.07}
.ic v(outp)={vdd - 0.07} v(outn)={vdd - 0.07}
.ic v(xdut.xlpf.inp1)={0.68 * vdd} v(xdut.xlpf.inn1)={0.68 * vdd}
.ic v(xdut.xlpf.inp2)={0.68 * vdd} v(xdut.xlpf.inn2)={0.68 * vdd}
.ic v(xdut.xlpf.inp3)={0.68 * vdd} v(xdut.xlpf.inn3)={0.68 * vdd}
.ic v(xdut.xlpf.xopamp1.x1)=0.05 v(xdut.xlpf.xopamp1.x2)=0.05
.ic v(xdut.xlpf.xopamp2.x1)=0.05 v(xdut.xlpf.xopamp2.x2)=0.05
.ic v(xdut.xlpf.xopamp3.x1)=0.05 v(xdut.xlpf.xopamp3.x2)=0.05

.control
set num_threads=1
* release at 1 us, then a search
set tune_stop = 4.6e-6
set tune_whole_window
set extra_saves = ( v(xdut.xlpf.out1p) v(xdut.xlpf.out1n) v(xdut.xlpf.out2p) v(xdut.xlpf.out2n) )
.endc
.include $ROOT/benches/include/tuning.control
.control
* output common mode of each op-amp over time
setplot tran1
let cm1 = (v(xdut.xlpf.out1p) + v(xdut.xlpf.out1n)) / 2
let cm2 = (v(xdut.xlpf.out2p) + v(xdut.xlpf.out2n)) / 2
let cm3 = (v(outp) + v(outn)) / 2

* highest at the start
let initial = cm1[0]
if cm2[0] gt initial
  let initial = cm2[0]
end
if cm3[0] gt initial
  let initial = cm3[0]
end
let initial_cm_mv = initial * 1e3
echo "initial_cm_mv = $&initial_cm_mv"

* highest while the input is held at the supply
meas tran held1 find cm1 at=0.9e-6
meas tran held2 find cm2 at=0.9e-6
meas tran held3 find cm3 at=0.9e-6
let held = held1
if held2 gt held
  let held = held2
end
if held3 gt held
  let held = held3
end
let held_cm_mv = held * 1e3
echo "held_cm_mv = $&held_cm_mv"
.endc
.include $ROOT/benches/include/startup.control
.end
