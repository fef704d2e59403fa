IM3 bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial={vdd} supply_ramp=1n reset_release=40n start_time=100n tone_amplitude=0.1
.include $ROOT/benches/include/fixture.inc
.include $ROOT/benches/include/tuning.control
.control
* tones again with the held code
* The tones restart at 0 s from the operating point, so the filter settles for 2 us and
* only the 5 us window after it is kept: one period of the 200 kHz tone spacing.
set im3_step = 2e-9
set im3_settle = 2e-6
set im3_stop = 7e-6
save v(outp) v(outn)
tran $im3_step $im3_stop $im3_settle $im3_step

* write the window on a uniform grid
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata im3.txt vout
.endc
.end
