Cascade tuned bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial={vdd} supply_ramp=1n reset_release=40n start_time=100n tone_amplitude=0
.include $ROOT/benches/include/cascade_fixture.inc
.include $ROOT/benches/include/solver.inc
.include $ROOT/benches/include/cascade_search.control
.include $ROOT/benches/include/tuning.control
.include $ROOT/benches/include/response.control
.include $ROOT/benches/include/cascade_loop_gain.control
.end
