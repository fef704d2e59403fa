IM3 bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial={vdd} supply_ramp=1n reset_release=40n start_time=100n tone_amplitude=0.1
.include $ROOT/benches/include/fixture.inc
.control
set num_threads=1
* tones run through the search, then 2 us settling and a 5 us window
set tune_stop = 9.7e-6
set tune_step = 0.25e-9
.endc
.include $ROOT/benches/include/tuning.control
.control
setplot tran1
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata im3.txt vout
.endc
.end
