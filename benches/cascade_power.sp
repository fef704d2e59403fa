Cascade power bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial={vdd} supply_ramp=1n reset_release=40n start_time=100n tone_amplitude=0
.include $ROOT/benches/include/cascade_fixture.inc
.include $ROOT/benches/include/solver.inc
.include $ROOT/benches/include/cascade_search.control
.control
set num_threads=1

* whole search window at the deck's own tolerance, for the power reading
set extra_saves = ( i(vsupply) )
set tune_whole_window
unset search_reltol
.endc
.include $ROOT/benches/include/tuning.control
.include $ROOT/benches/include/power.control
.end
