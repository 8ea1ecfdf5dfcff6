.subckt bias iref en b1 b2 nb nk nit hdrg vcas vci vcd1 vcd2 vpark vbias1 vbias2 vdd12 vss

* MASTER
* IREF flows whether or not EN is high, so NK is always live for the keepers
xm0 iref iref vss vss sg13_lv_nmos w=1.5u l=0.2u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xcnk nk vss cap_cmim w=5u l=5u
xrnk iref nk vss rppd w=1u l=2u

* ENABLE
xmpi enb en vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmni enb en vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* level shifter to the VBIAS1 domain: ENH high when enabled, ENHB its complement
* the nmos must overpower the pmos with only 1.2 V of gate drive: 30u against 3u
xmls1 enhb en vss vss sg13_hv_nmos w=10u l=0.45u m=3 as=3p ad=3p ps=20.6u pd=20.6u
xmls2 enh enb vss vss sg13_hv_nmos w=10u l=0.45u m=3 as=3p ad=3p ps=20.6u pd=20.6u
xmls3 enhb enh vbias1 vbias1 sg13_hv_pmos w=3u l=0.45u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xmls4 enh enhb vbias1 vbias1 sg13_hv_pmos w=3u l=0.45u as=0.9p ad=0.9p ps=6.6u pd=6.6u

* DISTRIBUTION
* 0.3 mA intermediate branch, on only when enabled, charges the NB line in about 1 ns
xm1 n1 nk vss vss sg13_lv_nmos w=3u l=0.2u m=3 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xmen1 p1 en n1 vss sg13_lv_nmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u
xmp1 p1 p1 vdd12 vdd12 sg13_lv_pmos w=5u l=0.2u m=4 as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmp2 nb p1 vdd12 vdd12 sg13_lv_pmos w=5u l=0.2u m=4 as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmpu p1 en vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* NB diode: three units of the tail
xm2 nb nb vss vss sg13_lv_nmos w=3u l=0.2u m=3 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xmnbo nb enb vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* and held off until the header is on: the header gate's fall couples into the parked buffer
* outputs, and the follower sinks would drag B down with them
xmnbh nb hdrg vss vss sg13_hv_nmos w=10u l=0.45u m=2 as=3p ad=3p ps=20.6u pd=20.6u

* CASCODE BASE
* about VBIAS1 - 0.35 V: 1.3 kOhm carrying three units, and the cascode's base current. This
* splits the forward bias between Q1 and the cascode (near -0.2 V each at the low rail crossing)
xrcas vbias1 vcas vss rppd w=2u l=10u
xccas vcas vbias1 cap_cmim w=20u l=20u
xhcas vcas vdd12 scas vss sg13_hv_nmos w=20u l=0.45u ng=2 as=3.3p ad=1.8p ps=23.2u pd=12u
xmcas scas nb vss vss sg13_lv_nmos w=3u l=0.2u m=3 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* DAC CASCODE BASES
* VCD1: switched divider from VBIAS1, about 1.6 V, and 0 V when disabled so that no lv unit
* under the hv cascode sees more than 1.2 V
xmsd vtop enhb vbias1 vbias1 sg13_hv_pmos w=10u l=0.45u m=4 as=3p ad=3p ps=20.6u pd=20.6u
xrd1 vtop vcd1 vss rppd w=0.5u l=16u
xrd2 vcd1 vss vss rppd w=0.5u l=32u
xccd1 vcd1 vss cap_cmim w=10u l=10u
* VCD2: VBIAS2 - 0.45 V, so that the DAC2 npn keeps VCE below 1.45 V
xrcd2 vbias2 vcd2 vss rppd w=0.5u l=9.8u
xccd2 vcd2 vss cap_cmim w=10u l=10u
xhcd2 vcd2 vdd12 scd2 vss sg13_hv_nmos w=10u l=0.45u as=3p ad=3p ps=20.6u pd=20.6u
xmcd2 scd2 nb vss vss sg13_lv_nmos w=3u l=0.2u as=0.9p ad=0.9p ps=6.6u pd=6.6u

* B-LEVEL LOOP
* reference 0.735 VBIAS2, which is VBIAS2 - 0.45 V at 1.7 V: a ratio of two rppd, so that it
* does not move with the resistor corner; within 25 mV of VBIAS2 - 0.45 V over the rail range
xrref1 vbias2 ref vss rppd w=0.5u l=12u
xrref2 ref refb vss rppd w=0.5u l=34u
xmref refb enh vss vss sg13_hv_nmos w=10u l=0.45u as=3p ad=3p ps=20.6u pd=20.6u
* pair-base common mode
xrs1 b1 bcm vss rppd w=0.5u l=9.6u
xrs2 b2 bcm vss rppd w=0.5u l=9.6u
* error pair, 0.1 mA tail, 7.5 kOhm loads: the output swings 0.75 V, enough to turn the follower
* off, while the collectors stay within 0.3 V below the bases
xrla vbias2 eaa vss rppd w=0.5u l=14.4u
xrlb vbias2 eab vss rppd w=0.5u l=14.4u
xqa eaa bcm ee vss npn13G2 Nx=1
xqb eab ref ee vss npn13G2 Nx=1
* the hv device keeps the lv tail below 0.6 V when disabled, when the emitters follow VBIAS2
xhea ee vdd12 sea vss sg13_hv_nmos w=10u l=0.45u as=3p ad=3p ps=20.6u pd=20.6u
xmea sea nb vss vss sg13_lv_nmos w=3u l=0.2u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xmkea sea nk vss vss sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* dominant pole
xcc eab vbias2 cap_cmim w=40u l=40u
* NIT diode: 0.225 mA fixed from VDD12 plus 0 to 0.6 mA from the loop, so the inbuf tail stays
* within about 2 to 8.5 mA, at enable too
xmp3 nit p1 vdd12 vdd12 sg13_lv_pmos w=5u l=0.2u m=3 as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmnit nit nit vss vss sg13_lv_nmos w=3u l=0.2u m=6 as=0.9p ad=0.9p ps=6.6u pd=6.6u
* BCM up -> EAB up -> more loop current -> more inbuf tail -> B down
xmf ftop eab nit vss sg13_hv_nmos w=10u l=0.45u m=4 as=3p ad=3p ps=20.6u pd=20.6u
* drain switch, sized to limit the loop current to about 0.6 mA; open when disabled
xmftop ftop enhb vbias2 vbias2 sg13_hv_pmos w=9u l=0.45u as=2.7p ad=2.7p ps=18.6u pd=18.6u
* the header gate itself holds the inbuf tail off, so the tail never runs before the header
* is on (at enable) or after it is off (at disable); either way the buffer outputs would move
* by a volt
xmnito nit hdrg vss vss sg13_hv_nmos w=10u l=0.45u m=4 as=3p ad=3p ps=20.6u pd=20.6u

* HEADER GATE
* the header gate is about 1 pF: fast both ways, so that the header is on before the inbuf tail
* and off before the parked level is reached
xmhg hdrg enh vss vss sg13_hv_nmos w=10u l=0.45u m=6 as=3p ad=3p ps=20.6u pd=20.6u
xmhgo hdrg enh vbias1 vbias1 sg13_hv_pmos w=10u l=0.45u m=4 as=3p ad=3p ps=20.6u pd=20.6u

* INBUF CASCODE BASE
* about VBIAS2 + 0.68 V from a divider between the rails, so that the pair and its cascode
* each take about 0.3 V of forward bias. The switch is at the VBIAS2 end: disabled, VCI rises to
* VBIAS1 and holds the cascode emitters high while the buffer outputs float up after the tail
* turns off
xrci1 vbias1 vci vss rppd w=1u l=1.8u
xrci2 vci cibot vss rppd w=1u l=10u
xmsci vbias2 enhb cibot vbias1 sg13_hv_pmos w=10u l=0.45u m=2 as=3p ad=3p ps=20.6u pd=20.6u
xcci vci vss cap_cmim w=20u l=20u

* POWER-DOWN PARKING LEVEL
* about VBIAS1 - 0.75 V at 10 uA: parks the follower bases so that the followers and the pair
* stay below 1.5 V of VCE when disabled. Hot, with VBIAS1 high, B comes within 10 mV of the
* 1.32 V that the lv follower sinks allow
xrpk vbias1 vpark vss rppd w=0.5u l=95u
xhpk vpark vdd12 spk vss sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpk spk nk vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends bias
