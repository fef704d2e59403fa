Cascade start-up bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial=0 supply_ramp=5u reset_release=5.5u start_time=6u tone_amplitude=0
.include $ROOT/benches/include/cascade_fixture.inc
.include $ROOT/benches/include/solver.inc
.include $ROOT/benches/include/cascade_search.control
.include $ROOT/benches/include/cascade_outputs.control
.control
set num_threads=1
* 5 us ramp of supply, bias and reference from 0 V, then a search
set tune_stop = 10e-6
set tune_whole_window
unset search_reltol
.endc
.include $ROOT/benches/include/tuning.control
.include $ROOT/benches/include/cascade_startup.control
.end
