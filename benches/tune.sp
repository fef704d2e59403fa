Tune bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial={vdd} supply_ramp=1n reset_release=40n start_time=100n tone_amplitude=0
.include $ROOT/benches/include/fixture.inc
.include $ROOT/benches/include/solver.inc
.include $ROOT/benches/include/tuning.control
.include $ROOT/benches/include/response.control

* unit cell of the bank of integrators 1 and 3, for the nominal bank capacitance
vunit unit_top 0 dc 0 ac 1
xunit unit_top 0 cap_cmim w=11.32u l=11.32u
.control
save v(xdut.xtuner.vc) i(vunit)
.endc
.include $ROOT/benches/include/replica.control
.end
