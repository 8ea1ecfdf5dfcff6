.subckt dac4 dn t3 t2 t1 t0 nb vdd12 vss lsb=1

* BIT SWITCHES
xsw3 t3 nb g3 vdd12 vss dacbit
xsw2 t2 nb g2 vdd12 vss dacbit
xsw1 t1 nb g1 vdd12 vss dacbit
xsw0 t0 nb g0 vdd12 vss dacbit

* UNIT SINKS
* 0.1 mA a unit, the tail's density (3u/0.2u); lsb counts units
xmu3 dn g3 vss vss sg13_lv_nmos w=3u l=0.2u m={8*lsb} as=0.9p ad=0.9p ps=6.6u pd=6.6u
xmu2 dn g2 vss vss sg13_lv_nmos w=3u l=0.2u m={4*lsb} as=0.9p ad=0.9p ps=6.6u pd=6.6u
xmu1 dn g1 vss vss sg13_lv_nmos w=3u l=0.2u m={2*lsb} as=0.9p ad=0.9p ps=6.6u pd=6.6u
xmu0 dn g0 vss vss sg13_lv_nmos w=3u l=0.2u m={lsb} as=0.9p ad=0.9p ps=6.6u pd=6.6u

.ends dac4

* Gate switch of one bit: NB through a transmission gate when T is high, VSS otherwise
.subckt dacbit t nb g vdd12 vss
xmpi tb t vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmni tb t vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmnp nb t g vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpp nb tb g vdd12 sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnd g tb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends dacbit

* DAC1 SINK WITH ITS CASCODE
* 0.1 mA LSB
.subckt dacsink1 out vcd t3 t2 t1 t0 nb nk vdd12 vss
xdac dn t3 t2 t1 t0 nb vdd12 vss dac4 lsb=1
* hv nmos: an npn here would see about 1.6 V of VCE at code 0 at ff_cold
xmc out vcd dn vss sg13_hv_nmos w=20u l=0.45u ng=2 as=3.3p ad=1.8p ps=23.2u pd=12u
* keeper: at code 0 the cascode source would float
xmk dn nk vss vss sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends dacsink1

* DAC2 SINK WITH ITS CASCODE
* 0.4 mA LSB, 6 mA at full scale
.subckt dacsink2 out vcd t3 t2 t1 t0 nb nk vdd12 vss
xdac dn t3 t2 t1 t0 nb vdd12 vss dac4 lsb=4
* npn for its small collector capacitance. Nx=2 runs 3 mA a finger at full scale, past the fT
* peak, which does not matter for a DC sink.
xqc out vcd dn vss npn13G2 Nx=2
xmk dn nk vss vss sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends dacsink2
