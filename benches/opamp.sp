Filter op-amp in the heaviest lossy integrator

* Supplies and bias
.param vcm = {0.3*vdd}
vdda vdda 0 {vdd}
vss vss 0 0
ibias ib vss 10u
vref vref 0 {vcm}
vground vground 0 {vcm}

* Device under test
xdut inp inn oap oan vref sense cmfb ib vdda vss opamp

* Common-mode loop-break point, from the sensing node to the CMFB gate
vcmprobe cmfb sense 0
icmprobe 0 cmfb 0

* Integrator sources at vcm
vsa sa 0 {vcm}
vsb sb 0 {vcm}

* Input and damped feedback, p side
xrina sa inn vss unit_res
xrfa outp inn vss unit_res
xcfa outp inn cap_cmim w=68.8u l=68.8u
* Input and damped feedback, n side
xrinb sb inp vss unit_res
xrfb outn inp vss unit_res
xcfb outn inp cap_cmim w=68.8u l=68.8u

* Loop-breaking probes at both outputs
vprobea outp oap 0
iprobea 0 oap 0
vprobeb outn oan 0
iprobeb 0 oan 0

* Next stage, p side: two unit resistors and the coupling capacitor
xrla1 outp vground vss unit_res
xrla2 outp vground vss unit_res
xcca outp vground cap_cmim w=23.5u l=23.5u
* Next stage, n side
xrlb1 outn vground vss unit_res
xrlb2 outn vground vss unit_res
xccb outn vground cap_cmim w=23.5u l=23.5u

* Port load and wire estimates
rport outp outn 10k
cporta outp 0 1p
cportb outn 0 1p
cwirea outp 0 50f
cwireb outn 0 50f
cwireia inn 0 20f
cwireib inp 0 20f

* Op-amp alone for noise, DC feedback through large inductors
vddn vddn 0 {vdd}
ibiasn ibn vss 10u
xnoise np nn onp onn vref nsense nsense ibn vddn vss opamp
lfbp onp nn 1
lfbn onn np 1
vnoise nsrc 0 0
cinp nsrc np 1
cinn nn 0 1
rnp onp vground 1.667k noisy=0
rnn onn vground 1.667k noisy=0
cnp onp 0 2.3p
cnn onn 0 2.3p

.control
set num_threads=1

* Input noise of the op-amp alone
alter vnoise acmag=1
noise v(onp,onn) vnoise lin 2 1meg 1.001meg
setplot noise1
let noise_nv = inoise_spectrum[0]*1e9
echo "noise_nv = $&noise_nv"

* Headroom of every stacked device, input common mode at vcm and vcm +-50 mV
* The integrator sources move the input common mode, and the virtual grounds follow by half.
op
set common_mode = "$&v(vref)"
setplot const
let headroom_least = 1e3
let vout_cm_worst = 0
foreach offset -0.05 0 0.05
  let source_level = $common_mode + $offset
  alter vsa dc = $&source_level
  alter vsb dc = $&source_level
  op

  * offset of the output common mode from vcm
  let vout_cm = ((v(oap) + v(oan)) / 2 - v(vref)) * 1000
  let vin_cm = (v(inp) + v(inn)) / 2
  echo "input offset $offset V: virtual ground $&vin_cm V, output common mode $&vout_cm mV from vcm"
  if abs(vout_cm) gt abs(const.vout_cm_worst)
    let const.vout_cm_worst = vout_cm
  end

  * Vds above Vdsat, in mV
  foreach device xmpt xmpc xmp1 xmp2 xmc1 xmc2 xmpl1 xmpl2
    let headroom = (abs(@n.xdut.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_pmos[vdss])) * 1000
    echo "  $device headroom $&headroom mV"
    if headroom lt const.headroom_least
      let const.headroom_least = headroom
    end
  end
  foreach device xml1 xml2 xmx1 xmx2 xmd1 xmd2 xmn1 xmn2
    let headroom = (abs(@n.xdut.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_nmos[vdss])) * 1000
    echo "  $device headroom $&headroom mV"
    if headroom lt const.headroom_least
      let const.headroom_least = headroom
    end
  end
  setplot const
end
echo "vout_cm_mv = $&vout_cm_worst"
echo "headroom_mv = $&headroom_least"

* Restore the sources to vcm
alter vsa dc = $common_mode
alter vsb dc = $common_mode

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
