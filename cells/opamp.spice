* Filter op-amp
.subckt opamp inp inn outp outn vcm cms cmg ib vdd vss

* Bias mirror from ib
* 2 fingers of 3u/0.5u carry 10 uA at gm/ID 12
xmpb ib ib vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2
* 28 fingers, 140 uA tail for gm1 of 1.05 mS and the noise budget
xmpt tail ib vdd vdd sg13_lv_pmos w=84u l=0.5u ng=28
* 8 fingers, 40 uA CMFB tail
xmpc ctail ib vdd vdd sg13_lv_pmos w=24u l=0.5u ng=8

* Input pair
* gm/ID 15 at L = 1 um for noise and threshold, 70 uA a side
xmp1 x1 inp tail tail sg13_lv_pmos w=144u l=1u ng=12
xmp2 x2 inn tail tail sg13_lv_pmos w=144u l=1u ng=12

* Start-up clamp (the CMMB elliptic filter paper, Section 3.2)
* A high input common mode starves the pair, and the outputs would then latch at vdd.
* These conduct only when the tail node nears vdd and lift x1 and x2 by 5 uA.
xmk1 x1 ib tail tail sg13_lv_pmos w=3u l=0.5u
xmk2 x2 ib tail tail sg13_lv_pmos w=3u l=0.5u

* First-stage loads
* The CMFB drives the whole load, so a starved pair cannot hold the outputs at vdd.
* 14 fingers of 1u/1u, 70 uA at 3.5 times the CMFB diode
xml1 x1 cmc vss vss sg13_lv_nmos w=14u l=1u ng=14
xml2 x2 cmc vss vss sg13_lv_nmos w=14u l=1u ng=14
* Cross-coupled pair cancels about 65% of the conductance at x1 and x2 for 56 dB of DC gain.
* It shares L and VGS with the output stage, so its current tracks that mirror over corners.
* Full cancellation would latch the first stage, so keep it well short of the loads' gds.
xmx1 x1 x2 vss vss sg13_lv_nmos w=0.95u l=0.25u
xmx2 x2 x1 vss vss sg13_lv_nmos w=0.95u l=0.25u

* Output stage
* gm2 of 6 mS at gm/ID 18.75 puts p2 near the GBW
xmn1 outp x1 vss vss sg13_lv_nmos w=128u l=0.25u ng=16
xmn2 outn x2 vss vss sg13_lv_nmos w=128u l=0.25u ng=16
* 64 mirror fingers, 320 uA a side for the resistive load
xmpl1 outp ib vdd vdd sg13_lv_pmos w=192u l=0.5u ng=64
xmpl2 outn ib vdd vdd sg13_lv_pmos w=192u l=0.5u ng=64

* Split Miller network
* Above Rz's zero the loop gain stays flat at beta gm1 (Rz - 1/gm2) up to p2, so Rz sets
* the gain margin. 1.25 kohm held it near -2 dB from 300 to 565 MHz and left 4.0 dB of
* margin at fast_slow_passives.
* Rz of 470 ohm holds that stretch near -11 dB, with its zero above p2
xrz1 x1 z1 vss rppd w=1u l=1.6u
xrz2 x2 z2 vss rppd w=1u l=1.6u
* CC1 and CC2 each 1.79 pF, twice the plain Cc of 0.89 pF
* Without the zero's lift the crossing sits at p2/2.2, for 52.5 degrees alone at fast
xcc11 z1 m1 cap_cmim w=34.5u l=34.5u
xcc21 m1 outp cap_cmim w=34.5u l=34.5u
xcc12 z2 m2 cap_cmim w=34.5u l=34.5u
xcc22 m2 outn cap_cmim w=34.5u l=34.5u
* R1 of 1.88 kohm sets the crossing 1/(2 pi R1 CC1) at 48 MHz, 12 times the cutoff
* A larger R1 buys phase margin and costs -Re(1/A) at 4 MHz: 0.65% at slow.
xr11 m1 mid vss rppd w=1u l=7u
xr12 m2 mid vss rppd w=1u l=7u
* R2 of 20 kohm, shared, so only the common mode sees 2 R2 >> R1
xr2 mid vss vss rppd w=1u l=77u

* Common-mode sensing
* The sensing node cms and the error amplifier's gate cmg are two pins, joined outside
* through the stability bench's loop-break point.
* 4 unit resistors a side, 38.4 kohm, light against the 2.0 kohm load
xrsp1 outp sp1 vss unit_res
xrsp2 sp1 sp2 vss unit_res
xrsp3 sp2 sp3 vss unit_res
xrsp4 sp3 cms vss unit_res
xrsn1 outn sn1 vss unit_res
xrsn2 sn1 sn2 vss unit_res
xrsn3 sn2 sn3 vss unit_res
xrsn4 sn3 cms vss unit_res
* 0.3 pF across each side, a zero at 13.8 MHz, below the common-mode loop's crossing
* of 40 to 75 MHz, where it buys the 55 degrees that 0.1 pF missed at slow
xcsp outp cms cap_cmim w=14.2u l=14.2u
xcsn outn cms cap_cmim w=14.2u l=14.2u

* CMFB error amplifier
* PMOS pair, 20 uA a side, inputs sit at vcm like the main pair
* Three 4 um fingers, as the first cut's single 8 um finger read 0.44 V of threshold where
* a single 40 um finger read 0.58 V. A wider pair keeps more headroom on the CMFB tail but
* raises the loop's crossing: 16 um kept 48.4 degrees extracted at ss, 125 C with fast
* passives, and 8 um left the CMFB tail 27.7 mV at slow.
xmc1 cmc cmg ctail ctail sg13_lv_pmos w=12u l=0.5u ng=3
xmc2 cmd vcm ctail ctail sg13_lv_pmos w=12u l=0.5u ng=3
* diodes of 4 load fingers
xmd1 cmc cmc vss vss sg13_lv_nmos w=4u l=1u ng=4
xmd2 cmd cmd vss vss sg13_lv_nmos w=4u l=1u ng=4
.ends opamp
