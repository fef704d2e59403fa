Tuned filter bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial={vdd} supply_ramp=1n reset_release=40n start_time=100n tone_amplitude=0
.include $ROOT/benches/include/fixture.inc
.include $ROOT/benches/include/solver.inc

* tone level of the two-tone transient
* The search runs without tones, as the power reading needs. The control block reads this
* level once the code is held and gives it to both tone sources.
.param im3_amplitude=0.1
vim3_level im3_level 0 dc {im3_amplitude}

.control
set num_threads=1

* whole search window, for the power reading
set extra_saves = ( i(vsupply) )
set tune_whole_window
.endc
.include $ROOT/benches/include/tuning.control
.include $ROOT/benches/include/power.control
.include $ROOT/benches/include/response.control
.include $ROOT/benches/include/noise.control
.include $ROOT/benches/include/loop_gain.control
.include $ROOT/benches/include/tones.control
.end
