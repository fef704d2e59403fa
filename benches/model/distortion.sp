Model bench, op-amp large-signal transfer at one corner
* The script fills in the corner's header and the configured cells.
.include @header@
.include @netlist@

* Op-amp in the heaviest lossy integrator, with its next stage and the port as load
.include @root@/benches/include/opamp_fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Differential input steps about vcm, an operating point each
* Tight tolerances: the op-amp's input is a few hundred microvolts.
option reltol=1e-6 vntol=1e-9
op
let level = v(vref)
set vcm_level = $&level
echo "transfer input output"
foreach drive -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4
  let level_a = $vcm_level + $drive / 2
  let level_b = $vcm_level - $drive / 2
  alter vsa dc = $&level_a
  alter vsb dc = $&level_b
  op
  let input = v(inp) - v(inn)
  let output = v(oap) - v(oan)
  echo "transfer $&input $&output"
end
.endc
.end
