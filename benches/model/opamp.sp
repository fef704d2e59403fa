Model bench, op-amp gain at one corner
* The script fills in the corner's header and the configured cells.
.include @header@
.include @netlist@

* Op-amp in the heaviest lossy integrator, with its next stage and the port as load
.include @root@/benches/include/opamp_fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Op-amp gain, output over input, in its closed loop
alter @vsa[acmag] = 0.5
alter @vsb[acmag] = 0.5
alter @vsb[acphase] = 180
ac dec 20 10k 200meg
let gain_re = real((v(oap) - v(oan)) / (v(inp) - v(inn)))
let gain_im = imag((v(oap) - v(oan)) / (v(inp) - v(inn)))
wrdata opamp_gain.txt gain_re gain_im
alter @vsa[acmag] = 0
alter @vsb[acmag] = 0
.endc
.end
