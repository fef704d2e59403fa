Cascade IM3 bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial={vdd} supply_ramp=1n reset_release=40n start_time=100n tone_amplitude=0
.include $ROOT/benches/include/cascade_fixture.inc
.include $ROOT/benches/include/solver.inc
.include $ROOT/benches/include/cascade_search.control

* tone level of the two-tone transient after the search
.param im3_amplitude=0.1
vim3_level im3_level 0 dc {im3_amplitude}

.control
* tones at a 4 ns step
* A 4 ns step read IM3 within 0.01 dB of 2 ns at tt and fast (-81.76 and -68.71 dBc,
* commits e1981c0 and 6cf2dd3 against 42c0ecd).
set im3_step = 4e-9
.endc
.include $ROOT/benches/include/tuning.control
.include $ROOT/benches/include/tones.control
.end
