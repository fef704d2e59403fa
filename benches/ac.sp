AC bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial={vdd} supply_ramp=1n reset_release=40n start_time=100n tone_amplitude=0
.include $ROOT/benches/include/fixture.inc
* KLU solver and the usual truncation tolerance
* KLU factors the filter's 2,200 equations in a third of Sparse's time. ngspice drops trtol
* from 7 to 1 where XSPICE devices are present, which gives the search 45% more time points
* and changed no code or cutoff in 33 runs; xtrtol keeps 7.
.options klu xtrtol=7
.include $ROOT/benches/include/tuning.control
.include $ROOT/benches/include/response.control
.end
