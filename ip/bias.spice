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

* HEADER GATE
* pulled down through 2 kOhm when enabled, so that the loop's second actuator can lift it
xmhgo hdrg enh vbias1 vbias1 sg13_hv_pmos w=10u l=0.45u m=4 as=3p ad=3p ps=20.6u pd=20.6u
xmhgd hdrg enh hgr vss sg13_hv_nmos w=10u l=0.45u m=4 as=3p ad=3p ps=20.6u pd=20.6u
xrhg hgr vss vss rppd w=2u l=15u

* HEADER TIMING REPLICA
* HSEQ falls with the header gate's time constant; the tails and the NB line wait for it
xmsqo hseq enh vbias1 vbias1 sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmsqd hseq enh sqr vss sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrsq sqr vss vss rppd w=0.5u l=8u
xcsq hseq vss cap_cmim w=10u l=10u
* inverters with a high threshold: the tail starts as the header begins to conduct
xmsbp hseqb hseq vbias1 vbias1 sg13_hv_pmos w=6u l=0.45u as=1.8p ad=1.8p ps=13.2u pd=13.2u
xmsbn hseqb hseq vss vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsdp hseqd hseqb vbias1 vbias1 sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsdn hseqd hseqb vss vss sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsep hseqe hseqd vbias1 vbias1 sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsen hseqe hseqd vss vss sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* DISTRIBUTION
* 0.3 mA intermediate branch, on only when enabled, charges the NB line in about 1 ns
xm1 n1 nk vss vss sg13_lv_nmos w=1.5u l=0.2u m=6 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xmen1 p1 en n1 vss sg13_lv_nmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u
xmp1 p1 p1 vdd12 vdd12 sg13_lv_pmos w=5u l=0.4u m=12 as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmp2 nb p1 vdd12 vdd12 sg13_lv_pmos w=5u l=0.4u m=12 as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmpu p1 en vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* NB diode: three units of the tail under an hv cascode that holds their drain at the level of
* the pair emitters, so that the short units mirror without channel-length error
xm2 dref nb vss vss sg13_lv_nmos w=3u l=0.2u m=3 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xm2c nb vcgn dref vss sg13_hv_nmos w=10u l=0.45u m=2 as=3p ad=3p ps=20.6u pd=20.6u
xmnbo nb enb vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnbh nb hseqd vss vss sg13_hv_nmos w=10u l=0.45u m=2 as=3p ad=3p ps=20.6u pd=20.6u

* NB CASCODE GATE
* the parking copy of the B target less one VBE plus one Vgs, switched by ENH so that it is
* ready before NB; disabled, it is cut off at both ends
xqcg vbias2 refp ecg vss npn13G2 Nx=1
xpcgn tcgn enhb vbias2 vbias2 sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrcgn tcgn vcgn vss rppd w=0.5u l=70u
xhcgo vcgn enhb vss vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmcgd vcgn vcgn ecg vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhcgs ecg enh scgs vss sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmcgs scgs nk vss vss sg13_lv_nmos w=1.5u l=0.2u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* CASCODE BASE
* about VBIAS1 - 0.35 V: 1.3 kOhm carrying three units, and the cascode's base current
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
xrcd2 vbias2 vcd2 vss rppd w=0.5u l=8.8u
xccd2 vcd2 vss cap_cmim w=10u l=10u
xhcd2 vcd2 vdd12 scd2 vss sg13_hv_nmos w=10u l=0.45u as=3p ad=3p ps=20.6u pd=20.6u
xmcd2 scd2 nb vss vss sg13_lv_nmos w=3u l=0.2u as=0.9p ad=0.9p ps=6.6u pd=6.6u

* B TARGET
* VBIAS2 - 0.47 V: half of IREF through an rppd hanging from VBIAS2
xrref vbias2 ref vss rppd w=0.5u l=48.3u
xhref ref vdd12 sref vss sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmref sref nk vss vss sg13_lv_nmos w=0.75u l=0.2u as=0.23p ad=0.23p ps=2.1u pd=2.1u

* ERROR AMPLIFIER
* pair-base common mode
xrs1 b1 bcm vss rppd w=0.5u l=9.6u
xrs2 b2 bcm vss rppd w=0.5u l=9.6u
* degenerated npn pair, 0.4 mA, with an hv pmos mirror on VBIAS1
xqa eaa bcm ea vss npn13G2 Nx=1
xqb eout ref eb vss npn13G2 Nx=1
xrea ea ee vss rppd w=0.5u l=2u
xreb eb ee vss rppd w=0.5u l=2u
xmee ee nb vss vss sg13_lv_nmos w=3u l=0.2u m=4 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xmkee ee nk vss vss sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xpla eaa eaa vbias1 vbias1 sg13_hv_pmos w=10u l=0.45u m=3 as=3p ad=3p ps=20.6u pd=20.6u
xplb eout eaa vbias1 vbias1 sg13_hv_pmos w=10u l=0.45u m=3 as=3p ad=3p ps=20.6u pd=20.6u
* until NB is up the mirror carries only the keeper and EAA would sit one small VSG under
* VBIAS1, which is 1.55 V of VCE on the pair at ff; a few microamps more meanwhile
xhsa eaa hseqd sa vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhsb sa vdd12 sb vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsa sb nk vss vss sg13_lv_nmos w=0.3u l=0.2u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* dominant pole
xcc eout vss cap_cmim w=85u l=85u

* PRESET
* while disabled EOUT is held one VBE above a replica of the tail below its lowest operating
* point, so that the tail restarts low and B starts above its final level
xrpre vbias2 vpre vss rppd w=0.5u l=160u
xqpre vpre vpre vfl vss npn13G2 Nx=1
xmpre vfl vfl vss vss sg13_lv_nmos w=2.4u l=0.2u as=0.72p ad=0.72p ps=5.6u pd=5.6u
xhpre eout hseqd vpre vss sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xppre eout hseqb vpre vbias1 sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* TAIL ACTUATOR
* follower from EOUT onto the inbuf tail gate, connected once the header is on
* the collector resistor keeps the follower's VCE below 1.5 V while NIT is pulled down
xrfol vbias2 cfol vss rppd w=0.5u l=2u
xqfol cfol eout fe vss npn13G2 Nx=1
xmfol fe nb vss vss sg13_lv_nmos w=0.6u l=0.2u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmkfol fe nk vss vss sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* the pass is two switches in series and the hold two in parallel: when EN falls the pass opens
* and the hold closes at once, and at enable the pass waits for the header
xhpass fe enh fp vss sg13_hv_nmos w=10u l=0.45u m=2 as=3p ad=3p ps=20.6u pd=20.6u
xhpase fp hseqe nit vss sg13_hv_nmos w=10u l=0.45u m=2 as=3p ad=3p ps=20.6u pd=20.6u
xmnito nit hseqd vss vss sg13_hv_nmos w=10u l=0.45u m=2 as=3p ad=3p ps=20.6u pd=20.6u
xmnitf nit enhi vss vss sg13_hv_nmos w=10u l=0.45u m=2 as=3p ad=3p ps=20.6u pd=20.6u
* a local inverter of ENH, because ENHB rises 2 ns late under its load
xmfip enhi enh vbias1 vbias1 sg13_hv_pmos w=6u l=0.45u as=1.8p ad=1.8p ps=13.2u pd=13.2u
xmfin enhi enh vss vss sg13_hv_nmos w=3u l=0.45u as=0.9p ad=0.9p ps=7.2u pd=7.2u

* HEADER ACTUATOR
* a 1/30 replica of the inbuf tail drops across 5 kOhm from VBIAS1; past about 6 mA of tail
* the drop turns on a pmos that lifts the header gate
xmrep rpd nit vss vss sg13_lv_nmos w=3u l=0.2u m=2 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xhrep hx vdd12 rpd vss sg13_hv_nmos w=10u l=0.45u as=3p ad=3p ps=20.6u pd=20.6u
xrhx vbias1 hx vss rppd w=1u l=23u
* low-pass of about 100 ns: the header path must stay well below the tail path's crossover
xrhf hx hxf vss rppd w=0.5u l=380u
xchf hxf vbias1 cap_cmim w=20u l=20u
xphx hdrg hxf vbias1 vbias1 sg13_hv_pmos w=10u l=0.45u m=6 as=3p ad=3p ps=20.6u pd=20.6u

* INBUF CASCODE BASE
* enabled: a diode over a node about 0.2 V below VBIAS2, fed by 0.1 mA from VBIAS1. ENH switches
* it over cascodes on VDD12, so that VCI is up before the tail starts. The 5 kOhm beside the pmos
* source takes over at the low rail crossing and leaves VCI a few tens of millivolts below VBIAS1
xhpcd pcg enh tpcd vss sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xhpcc tpcd vdd12 spcd vss sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmpcd spcd nk vss vss sg13_lv_nmos w=3u l=0.2u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xpcd pcg pcg vbias1 vbias1 sg13_hv_pmos w=10u l=0.45u as=3p ad=3p ps=20.6u pd=20.6u
xpci vci pcg vbias1 vbias1 sg13_hv_pmos w=10u l=0.45u as=3p ad=3p ps=20.6u pd=20.6u
xpcr vtci enhb vbias1 vbias1 sg13_hv_pmos w=10u l=0.45u m=2 as=3p ad=3p ps=20.6u pd=20.6u
xrcr vtci vci vss rppd w=0.5u l=9.6u
xqci vci vci mci vss npn13G2 Nx=1
xrmci vbias2 mci vss rppd w=4u l=7.9u
xhmci mci enh tmci vss sg13_hv_nmos w=10u l=0.45u m=2 as=3p ad=3p ps=20.6u pd=20.6u
xhmcc tmci vdd12 smci vss sg13_hv_nmos w=10u l=0.45u m=2 as=3p ad=3p ps=20.6u pd=20.6u
xmmci smci nk vss vss sg13_lv_nmos w=3u l=0.2u m=4 as=0.9p ad=0.9p ps=6.6u pd=6.6u
* disabled: one VBE at a microamp above VBIAS2, which shares the forward bias between the input
* pair and its cascodes
xrcik vbias1 vci vss rppd w=0.5u l=290u
xqcik vci vci vbias2 vss npn13G2 Nx=1
xcci vci vss cap_cmim w=20u l=20u

* POWER-DOWN PARKING LEVEL
* a copy of the B target one VBE lower than VPARK, so the parked followers put B near its
* operating level, or up to 0.25 V higher where the clamp below takes over
xrpk vbias2 refp vss rppd w=0.5u l=48.3u
xhpk refp vdd12 spk vss sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpk spk nk vss vss sg13_lv_nmos w=0.75u l=0.2u as=0.23p ad=0.23p ps=2.1u pd=2.1u
xqpk vpark vpark refp vss npn13G2 Nx=1
xrpkt vbias1 vpark vss rppd w=0.5u l=190u
* clamp: while disabled an lv pmos diode holds VPARK within one VSG of VBIAS1, so that B stays
* within about 1.3 V of VBIAS1 while VBIAS1 leads VBIAS2 by up to 1.5 V at power-up
xpkc pks enh vbias1 vbias1 sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xpkd vpark vpark pks pks sg13_lv_pmos w=10u l=0.13u m=4 as=3p ad=3p ps=20.6u pd=20.6u
.ends bias
