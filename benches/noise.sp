Noise bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial={vdd} supply_ramp=1n reset_release=40n start_time=100n tone_amplitude=0
.include $ROOT/benches/include/fixture.inc
* the usual truncation tolerance, without KLU
* ngspice's noise analysis refuses KLU. ngspice drops trtol from 7 to 1 where XSPICE
* devices are present; xtrtol keeps 7, as in the other filter benches.
.options xtrtol=7
.include $ROOT/benches/include/tuning.control
.control
* input-referred density at 1 MHz, an estimate for the clocked tuner
noise v(outp, outn) vsignal dec 10 1meg 2meg
setplot noise1
let input_nv = inoise_spectrum[0] * 1e9
let output_nv = onoise_spectrum[0] * 1e9
echo "input_nv = $&input_nv"
echo "output_nv = $&output_nv"
.endc
.end
