Cascade power bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial={vdd} supply_ramp=1n reset_release=40n start_time=100n tone_amplitude=0
.include $ROOT/benches/include/cascade_fixture.inc
.include $ROOT/benches/include/solver.inc
.include $ROOT/benches/include/cascade_search.control
.control
set num_threads=1
set extra_saves = ( i(vsupply) )
set tune_whole_window
.endc
.include $ROOT/benches/include/tuning.control
.control
* average over the search and after it
setplot tran1
meas tran supply_current avg i(vsupply) from=$&t_start to=$tune_stop
meas tran idle_current avg i(vsupply) from=$&t_done to=$tune_stop
let total_mw = -supply_current * supply * 1e3
let idle_mw = -idle_current * supply * 1e3
echo "total_mw = $&total_mw"
echo "idle_mw = $&idle_mw"
.endc
.end
