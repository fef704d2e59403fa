Filter op-amp in the heaviest lossy integrator

.include $ROOT/benches/include/opamp_fixture.inc

.control
set num_threads=1

* Input noise of the op-amp alone
alter vnoise acmag=1
noise v(onp,onn) vnoise lin 2 1meg 1.001meg
setplot noise1
let noise_nv = inoise_spectrum[0]*1e9
echo "noise_nv = $&noise_nv"

* Operating point
op
let vout_cm = (v(oap)+v(oan))/2 - v(vref)
let vout_cm_mv = vout_cm*1000
echo "vout_cm_mv = $&vout_cm_mv"
let vin_cm = (v(inp)+v(inn))/2
echo "vin_cm_v = $&vin_cm"

* Supply current after settling
tran 1n 300n
meas tran idd_a avg i(vdda) from=200n to=300n
let idd_ma = -idd_a*1000
echo "idd_ma = $&idd_ma"

* Loaded open-loop gain in place
alter vsa acmag=0.5
alter vsb acmag=0.5
alter vsb acphase=180
ac dec 40 100 3g
let gain = (v(oap)-v(oan))/(v(inp)-v(inn))
let gain_mag = mag(gain)
let gain_db = db(gain)
let gain_ph = cph(gain)*180/pi
let inv_real = -real(1/gain)*100
meas ac dc_gain_db find gain_db at=100
meas ac a4m_db find gain_db at=4e6
meas ac a4m_phase_deg find gain_ph at=4e6
meas ac inv_a_real_pct find inv_real at=4e6
meas ac gbw_hz when gain_mag=1 fall=1
let gbw_mhz = gbw_hz/1e6
echo "gbw_mhz = $&gbw_mhz"
alter vsa acmag=0
alter vsb acmag=0

* Differential loop gain, voltage then current injection
alter vprobea acmag=1
alter vprobeb acmag=1
alter vprobeb acphase=180
ac dec 40 100 3g
let vxa = (v(oap)-v(oan))/2
let vya = (v(outp)-v(outn))/2
set dm_voltage_plot = $curplot
alter vprobea acmag=0
alter vprobeb acmag=0
alter iprobea acmag=1
alter iprobeb acmag=1
alter iprobeb acphase=180
ac dec 40 100 3g
let idm = (i(vprobea)-i(vprobeb))/2
let tv = -{$dm_voltage_plot}.vxa/{$dm_voltage_plot}.vya
let ti = (1+idm)/(-idm)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_mag = mag(loop)
let loop_ph = cph(loop)*180/pi
meas ac dm_ugf_hz when loop_mag=1 fall=1
meas ac dm_ph find loop_ph at=dm_ugf_hz
let pm_deg = 180 + dm_ph
echo "pm_deg = $&pm_deg"
alter iprobea acmag=0
alter iprobeb acmag=0

* Common-mode loop gain from the CMFB reference
* The error pair sees vcm - cms, so with AC on vcm alone the loop gain is cms/(vcm - cms).
alter vref acmag=1
ac dec 40 100 3g
let sense = v(sense)
let cm_loop = sense/(v(vref)-sense)
let cm_mag = mag(cm_loop)
let cm_ph = cph(cm_loop)*180/pi
meas ac cm_ugf_hz when cm_mag=1 fall=1
meas ac cm_ph_ugf find cm_ph at=cm_ugf_hz
let cm_pm_deg = 180 + cm_ph_ugf
echo "cm_pm_deg = $&cm_pm_deg"
alter vref acmag=0

.endc

.end
