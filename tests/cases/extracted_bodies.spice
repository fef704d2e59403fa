* two resistors, each body on a floating net held by signoff's 1e15 ohm, and a MOS finger
.subckt divider top middle vss
X0 top middle vss rppd l=10u w=1u
X1 middle vss vss rppd l=10u w=1u
X2 middle top vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
C0 middle vss 2f
C1 body_a vss 3f
C2 body_a middle 0.1f
C3 body_b vss 3f
Rfloat0 body_a 0 1e15
Rfloat1 body_b 0 1e15
.ends divider
