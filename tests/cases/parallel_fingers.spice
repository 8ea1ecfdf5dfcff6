* fingers case for the parallel merge
.subckt core out tail nb vss
X0 tail nb vss vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.2u
X1 vss nb tail vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.2u
X2 tail nb vss vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.2u
X3 tail nb vss vss sg13_lv_nmos ad=1.02p pd=3.38u as=0.57p ps=3.38u w=3u l=0.2u
X4 vss nb tail vss sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=3.38u w=3u l=0.2u
X5 out nb tail vss sg13_hv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.45u
X6 out nb tail vss sg13_hv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.45u
X7 out tail vss vss npn13G2 nx=8
X8 out tail vss vss npn13G2 nx=8
C0 out vss 1.5e-15
.ends core
