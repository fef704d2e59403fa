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

* Operating point and supply current
* The current comes from the operating point: a transient here crawls at femtosecond
* steps with the extracted op-amp, from the noise fixture's 1 H and 1 F elements.
op
let vout_cm_mv = ((v(oap) + v(oan)) / 2 - v(vref)) * 1000
echo "vout_cm_mv = $&vout_cm_mv"
let idd_ma = -i(vdda) * 1000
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
let loop_real = real(loop)
let loop_imag = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata loop_differential_integrator.txt loop_real loop_imag
alter iprobea acmag=0
alter iprobeb acmag=0

* Common-mode loop gain, voltage then current injection
* measure.loop_gain reads the margins of both tables.
alter vcmprobe acmag=1
ac dec 40 100 3g
let cm_voltage = -v(sense) / v(cmfb)
set cm_voltage_plot = $curplot
alter vcmprobe acmag=0
alter icmprobe acmag=1
ac dec 40 100 3g
let cm_current = i(vcmprobe)
let cm_voltage = {$cm_voltage_plot}.cm_voltage
let cm_current = cm_current / (1 - cm_current)
let loop = (cm_voltage * cm_current - 1) / (cm_voltage + cm_current + 2)
let loop_real = real(loop)
let loop_imag = imag(loop)
wrdata loop_common_integrator.txt loop_real loop_imag
alter icmprobe acmag=0

.endc

.end
