Filter op-amp in the heaviest lossy integrator

* Supplies and bias
.param vcm = {0.4*vdd}
vdda vdda 0 {vdd}
vss vss 0 0
ibias ib vss 10u
vref vref 0 {vcm}
vground vground 0 {vcm}

* Device under test
xdut inp inn oap oan vref sense sense ib vdda vss opamp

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

* Operating point
op
let vout_cm = (v(oap)+v(oan))/2 - v(vref)
let vout_cm_mv = vout_cm*1000
echo "vout_cm_mv = $&vout_cm_mv"
let vin_cm = (v(inp)+v(inn))/2
echo "vin_cm_v = $&vin_cm"

* Headroom of the stacked devices
let tail_mv = (abs(@n.xdut.xmpt.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmpt.nsg13_lv_pmos[vdss]))*1000
let pair_mv = (abs(@n.xdut.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp1.nsg13_lv_pmos[vdss]))*1000
let driver_mv = (abs(@n.xdut.xmn1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn1.nsg13_lv_nmos[vdss]))*1000
let source_mv = (abs(@n.xdut.xmpl1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmpl1.nsg13_lv_pmos[vdss]))*1000
echo "tail_headroom_mv = $&tail_mv"
echo "pair_headroom_mv = $&pair_mv"
echo "driver_headroom_mv = $&driver_mv"
echo "source_headroom_mv = $&source_mv"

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
