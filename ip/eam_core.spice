.include dac4.spice
.subckt eam_core out1 out2 b1 b2 vcas vcd1 vcd2 nb nk t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0
+ vbias1 vbias2 vdd12 vss

* LOADS
* 50 Ohm each: 10u wide for current density and matching
xrl1 vbias1 out1 vss rppd w=10u l=1.65u
xrl2 vbias2 out2 vss rppd w=10u l=1.65u

* SWITCHING PAIR AND CASCODE
* Nx=8: 1.1 mA a finger when on, below the tables' fT peak (2.56 mA a finger)
xq1 c1 b1 te vss npn13G2 Nx=8
xq2 out2 b2 te vss npn13G2 Nx=8
* base at VBIAS1 - 0.35 V splits the forward bias between Q1 and the cascode at a rail crossing
xqc out1 vcas c1 vss npn13G2 Nx=8

* TAIL
* 90 units of 0.1 mA. A unit (3u/0.2u, 33 uA/um) sits between gm/ID 5 and 10 of the sizing
* tables, with VDSAT near 0.2 V; the pair emitters stay above 0.4 V at tt
xmt te nb vss vss sg13_lv_nmos w=3u l=0.2u m=90 as=0.9p ad=0.9p ps=6.6u pd=6.6u
* keeper: holds the emitters up when disabled, so that Q2 never sees the whole VBIAS2
xmkt te nk vss vss sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* NEUTRALIZATION
* Cn(OUT1 -> B2) about Cbc of Q2 (14 fF at Nx=8); Q1's Miller is small under its cascode, so B1
* gets a pad of the same size
xcn2 out1 b2 cap_cmim w=3u l=3u
xcp1 vss b1 cap_cmim w=3u l=3u

* DACS
* DAC1 corrects imbalance only, DAC2 restores the junction
xsink1 out1 vcd1 t1_3 t1_2 t1_1 t1_0 nb nk vdd12 vss dacsink1
xsink2 out2 vcd2 t2_3 t2_2 t2_1 t2_0 nb nk vdd12 vss dacsink2
.ends eam_core
