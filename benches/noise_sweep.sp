Noise sweep bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial={vdd} supply_ramp=1n reset_release=40n start_time=100n tone_amplitude=0
.include $ROOT/benches/include/fixture.inc
.include $ROOT/benches/include/tuning.control
.control
* input-referred density from 1 kHz to 10 MHz, an estimate for the clocked tuner
noise v(outp, outn) vsignal dec 40 1k 10meg
setplot noise1
let input_density = inoise_spectrum
let output_density = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt input_density output_density
.endc
.end
