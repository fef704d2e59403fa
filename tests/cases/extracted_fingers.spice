* three fingers of one device, one drawn the other way round, a dummy and a capacitor
.subckt amp in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=2u l=0.5u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.5u pre_layout=0
X4 out in vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=0.5u pre_layout=0
C0 out vss 1.5f
.ends amp
