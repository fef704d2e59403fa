Cascade IM3 bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial={vdd} supply_ramp=1n reset_release=40n start_time=100n tone_amplitude=0.1
.include $ROOT/benches/include/cascade_fixture.inc
.include $ROOT/benches/include/solver.inc
.include $ROOT/benches/include/cascade_search.control
.include $ROOT/benches/include/tuning.control
.control
* hold the clock, whose edges only cut the time steps now
alter @vclock[pulse] = [ 0 0 0 1n 1n 1 2 ]

* tones with the code held
* 2 us settling and a 5 us window, whole periods of both tones and of their 200 kHz
* spacing, as the third-order bench. A 4 ns step read IM3 within 0.01 dB of 2 ns at tt and
* fast (-81.76 and -68.71 dBc, commits e1981c0 and 6cf2dd3 against 42c0ecd).
if $?im3_step
else
  set im3_step = 4e-9
end
tran $im3_step 7u 2u $im3_step
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata im3.txt vout
.endc
.end
