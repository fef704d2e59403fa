Start-up bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial=0 supply_ramp=5u reset_release=5.5u start_time=6u tone_amplitude=0
.include $ROOT/benches/include/fixture.inc
.control
set num_threads=1
* 5 us supply ramp from 0 V, then a search
set tune_stop = 10e-6
set extra_saves = ( v(xdut.xlpf.out1p) v(xdut.xlpf.out1n) v(xdut.xlpf.out2p) v(xdut.xlpf.out2n) )
.endc
.include $ROOT/benches/include/tuning.control
.control
* output common mode of each op-amp against vcm at the end
setplot tran1
let vcm_end = v(vcm)[last]
let error1 = abs((v(xdut.xlpf.out1p)[last] + v(xdut.xlpf.out1n)[last]) / 2 - vcm_end)
let error2 = abs((v(xdut.xlpf.out2p)[last] + v(xdut.xlpf.out2n)[last]) / 2 - vcm_end)
let error3 = abs((v(outp)[last] + v(outn)[last]) / 2 - vcm_end)
let worst = error1
if error2 gt worst
  let worst = error2
end
if error3 gt worst
  let worst = error3
end
let cm_error_mv = worst * 1e3
let vcm_mv = vcm_end * 1e3
echo "vcm_mv = $&vcm_mv"
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
