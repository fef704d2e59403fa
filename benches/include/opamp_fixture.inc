* Filter op-amp in the heaviest lossy integrator, fixture

* Supplies and bias
* bias_current is the op-amp's ib, 10 uA in the third-order section and 7.5 to 8.9 uA in
* the fifth-order section.
.param vcm = {0.3*vdd} bias_current=10u
vdda vdda 0 {vdd}
vss vss 0 0
ibias ib vss {bias_current}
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
ibiasn ibn vss {bias_current}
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
