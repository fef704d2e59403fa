Cascade noise bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial={vdd} supply_ramp=1n reset_release=40n start_time=100n tone_amplitude=0
.include $ROOT/benches/include/cascade_fixture.inc
* the usual truncation tolerance, without KLU, which ngspice's noise analysis refuses
.options xtrtol=7
.include $ROOT/benches/include/cascade_search.control
.include $ROOT/benches/include/tuning.control
.include $ROOT/benches/include/noise.control
.control
* the third-order section's share, input-referred at its own output
* The fifth-order section adds the rest; its own input noise is that rest over the
* third-order section's gain, which is 0 dB at 1 MHz.
noise v(xdut.midp, xdut.midn) vsignal dec 10 1meg 2meg
setplot noise3
let third_nv = inoise_spectrum[0] * 1e9
if third_nv ge noise1.input_nv
  echo "error: the third-order section's share $&third_nv nV is not below the cascade's"
  quit 1
end
let fifth_nv = sqrt(noise1.input_nv ^ 2 - third_nv ^ 2)
let fifth_share_pct = 100 * fifth_nv ^ 2 / noise1.input_nv ^ 2
echo "third_nv = $&third_nv"
echo "fifth_nv = $&fifth_nv"
echo "fifth_share_pct = $&fifth_share_pct"
.endc
.end
