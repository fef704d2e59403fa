IM3 bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial={vdd} supply_ramp=1n reset_release=40n start_time=100n tone_amplitude=0.1
.include $ROOT/benches/include/fixture.inc
.include $ROOT/benches/include/solver.inc
.include $ROOT/benches/include/tuning.control
.control
* hold the clock, whose edges only cut the time steps now
* After done the clock reaches nothing but the idle search logic's input bridge, so its
* edges change no node of the filter.
alter @vclock[pulse] = [ 0 0 0 1n 1n 1 2 ]

* tones with the code held
* 2 us settling and a 5 us window, whole periods of both tones and of their 200 kHz spacing.
* A 2 ns step reads IM3 within 0.05 dB of 1 ns at tt, slow and fast, and 1 ns within
* 0.03 dB of 0.25 ns at tt.
tran 2n 7u 2u 2n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata im3.txt vout
.endc
.end
