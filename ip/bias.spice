.subckt bias iref en b1 b2 nb nk nit hdrg vcas vci vcd1 vcd2 vpark vbias1 vbias2 vdd12 vss

* MASTER
* IREF flows whether or not EN is high, so NK is always live for the keepers
xm0 iref iref vss vss sg13_lv_nmos w=8u l=4u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xcnk nk vss cap_cmim w=5u l=5u
xrnk iref nk vss rppd w=1u l=2u

* DISTRIBUTION
* 0.6 mA branch: twelve master units as four devices under an hv cascode
xm1a n1 nk vss vss sg13_lv_nmos w=8u l=4u m=3 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xm1b n1 nk vss vss sg13_lv_nmos w=8u l=4u m=3 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xm1c n1 nk vss vss sg13_lv_nmos w=8u l=4u m=3 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xm1d n1 nk vss vss sg13_lv_nmos w=8u l=4u m=3 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xh1 e1 vcn n1 vss sg13_hv_nmos w=20u l=0.45u m=6 as=6p ad=6p ps=40.6u pd=40.6u
* branch switch
xhen1 pc enh e1 vss sg13_hv_nmos w=20u l=0.45u as=6p ad=6p ps=40.6u pd=40.6u
* the NK mirrors that switch with EN release charge onto NK, which recovers over tens of
* nanoseconds, so a gate of about a third of their area, driven the other way, takes it back
* an inverter in the 1.2 V domain moves that gate within a nanosecond either way
xdmpi dd en vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xdmni dd en vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmd dd nk dd vss sg13_lv_nmos w=38.8u l=4u as=11.64p ad=11.64p ps=78.2u pd=78.2u
* always-on copy of IREF for the cascode-gate feeds
xmfa sfa nk vss vss sg13_lv_nmos w=0.8u l=4u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xhfa pfa vdd12 sfa vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpfa pfa pfa vbias1 vbias1 sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* branch cascode gate, always on
xpfn vcn pfa vbias1 vbias1 sg13_hv_pmos w=2u l=2u m=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* the cascode runs at a few hundred millivolts of VDS, so it needs 0.1 V more of VGS than its diode
xrvno vcn vcnd vss rppd w=0.5u l=19.2u
xhvn vcnd vcnd dvn vss sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmvn dvn dvn vss vss sg13_lv_nmos w=1.6u l=4u as=0.48p ad=0.48p ps=3.8u pd=3.8u
xcvn vcn vss cap_cmim w=15u l=15u
* cascoded hv pmos mirror on VBIAS1
* the input current through 0.5 kOhm sets the cascode gate 0.3 V under the diode
xp1 x1 pg vbias1 vbias1 sg13_hv_pmos w=20u l=1u m=12 as=6p ad=6p ps=40.6u pd=40.6u
xp1c pg pc x1 vbias1 sg13_hv_pmos w=20u l=0.45u m=12 as=6p ad=6p ps=40.6u pd=40.6u
xrpc pg pc vss rppd w=2u l=3.85u
xp2 x2 pg vbias1 vbias1 sg13_hv_pmos w=20u l=1u m=12 as=6p ad=6p ps=40.6u pd=40.6u
xp2c nbt pc x2 vbias1 sg13_hv_pmos w=20u l=0.45u m=12 as=6p ad=6p ps=40.6u pd=40.6u
* mirror off when disabled
xppg pg enh vbias1 vbias1 sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* NB diode: six tail units as separate devices, their drain held at the pair emitters' level
xm2a dref nb vss vss sg13_lv_nmos w=3u l=0.2u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xm2b dref nb vss vss sg13_lv_nmos w=3u l=0.2u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xm2c dref nb vss vss sg13_lv_nmos w=3u l=0.2u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xm2d dref nb vss vss sg13_lv_nmos w=3u l=0.2u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xm2e dref nb vss vss sg13_lv_nmos w=3u l=0.2u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xm2f dref nb vss vss sg13_lv_nmos w=3u l=0.2u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xh2 nbt vcgn dref vss sg13_hv_nmos w=10u l=0.45u m=3 as=3p ad=3p ps=20.6u pd=20.6u
* NB follower: the cascode keeps 1 V of VDS and the line charges from VBIAS1
xhnf vbias1 nbt nb vss sg13_hv_nmos w=10u l=0.45u as=3p ad=3p ps=20.6u pd=20.6u
xmnf nb nk vss vss sg13_lv_nmos w=3u l=0.2u m=2 as=0.9p ad=0.9p ps=6.6u pd=6.6u
* the units' drain lifts NB while the cascode gate is up and NB still low
xmdc dref dref nb vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* damps the follower loop at EN, whose NB line is far heavier than its high node
xcnbt nbt nb cap_cmim w=26u l=26u
* disabled, NBT is tied to NB before it is held low, so the capacitor cannot pull NB below ground
xmnbo nb enb vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xhnbo nbt enhb nb vss sg13_hv_nmos w=10u l=0.45u m=2 as=3p ad=3p ps=20.6u pd=20.6u
xhnbh nbt hseqd vss vss sg13_hv_nmos w=10u l=0.45u m=2 as=3p ad=3p ps=20.6u pd=20.6u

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
xmhgo hdrg enh vbias1 vbias1 sg13_hv_pmos w=10u l=0.45u m=8 as=3p ad=3p ps=20.6u pd=20.6u
xmhgd hdrg enh hgr vss sg13_hv_nmos w=10u l=0.45u m=4 as=3p ad=3p ps=20.6u pd=20.6u
xrhg hgr vss vss rppd w=2u l=15u

* HEADER TIMING REPLICA
* HSEQ falls with the header gate's time constant, and the tails and the NB line wait for it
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

* B TARGET
* REF = VBIAS2 - VBE/R1 * (Rtop + Rsil) + IP * Rtop. The rsil share cancels VBE's temperature
* drift and IP, a mirrored current, cancels what is left of the resistor corner
xp4 x4 pg vbias1 vbias1 sg13_hv_pmos w=16.2u l=1u m=4 as=6p ad=6p ps=40.6u pd=40.6u
xp4c tm pc x4 vbias1 sg13_hv_pmos w=16.2u l=0.45u m=4 as=6p ad=6p ps=40.6u pd=40.6u
xrtop vbias2 tm vss rppd w=2u l=8u
xrsil tm ref vss rsil w=1u l=222u
* VBE over R1, four npns as separate devices
xht ref tg tx vss sg13_hv_nmos w=20u l=0.45u m=2 as=6p ad=6p ps=40.6u pd=40.6u
xrx tx vss vss rppd w=2u l=23u
xqt1 tc tx vss vss npn13G2 Nx=1
xqt2 tc tx vss vss npn13G2 Nx=1
xqt3 tc tx vss vss npn13G2 Nx=1
xqt4 tc tx vss vss npn13G2 Nx=1
xhtc tg vcn tc vss sg13_hv_nmos w=20u l=0.45u as=6p ad=6p ps=40.6u pd=40.6u
xp3 tg pg vbias1 vbias1 sg13_hv_pmos w=20u l=1u m=2 as=6p ad=6p ps=40.6u pd=40.6u
xctg tg vss cap_cmim w=5u l=5u
xhtg tg enhb vss vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* ERROR AMPLIFIER
* pair-base common mode
xrs1 b1 bcm vss rppd w=2u l=38u
xrs2 b2 bcm vss rppd w=2u l=38u
* npn pair, 0.2 mA a side over four separate devices, with an hv pmos mirror on VBIAS1
xqa1 eaa bcm ea vss npn13G2 Nx=1
xqa2 eaa bcm ea vss npn13G2 Nx=1
xqa3 eaa bcm ea vss npn13G2 Nx=1
xqa4 eaa bcm ea vss npn13G2 Nx=1
xqb1 eout ref eb vss npn13G2 Nx=1
xqb2 eout ref eb vss npn13G2 Nx=1
xqb3 eout ref eb vss npn13G2 Nx=1
xqb4 eout ref eb vss npn13G2 Nx=1
xrea ea ee vss rppd w=2u l=7.7u
xreb eb ee vss rppd w=2u l=7.7u
xmee ee nb vss vss sg13_lv_nmos w=3u l=0.2u m=4 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xmkee ee nk vss vss sg13_lv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xpla eaa eaa vbias1 vbias1 sg13_hv_pmos w=20u l=0.6u m=3 as=6p ad=6p ps=40.6u pd=40.6u
xplb eout eaa vbias1 vbias1 sg13_hv_pmos w=20u l=0.6u m=3 as=6p ad=6p ps=40.6u pd=40.6u
* a few microamps through the mirror diode until NB is up, or the pair sees 1.55 V of VCE at ff
xhsa eaa hseqd sa vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhsb sa vdd12 sb vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsa sb nk vss vss sg13_lv_nmos w=0.15u l=0.2u as=0.045p ad=0.045p ps=0.9u pd=0.9u
* a master unit's share on each side of the mirror while EN is high, so that the diode side
* cannot float up towards VBIAS1 when the pair is steered
xhbsa eaa en sbsa vss sg13_hv_nmos w=6u l=0.45u as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmbsa sbsa nk vss vss sg13_lv_nmos w=8u l=4u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xhbsb eout en sbsb vss sg13_hv_nmos w=6u l=0.45u as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmbsb sbsb nk vss vss sg13_lv_nmos w=8u l=4u as=2.4p ad=2.4p ps=16.6u pd=16.6u
* dominant pole
xcc eout vss cap_cmim w=104u l=104u

* PRESET
* disabled, EOUT sits one VBE over a tail replica below its lowest operating point, so that B
* restarts above its final level
xrpre vbias2 vpre vss rppd w=0.5u l=160u
xqpre vpre vpre vfl vss npn13G2 Nx=1
xmpre vfl vfl vss vss sg13_lv_nmos w=0.6u l=0.2u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xhpre eout hseqd vpre vss sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xppre eout hseqb vpre vbias1 sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* TAIL ACTUATOR
* follower from EOUT onto the inbuf tail gate, connected once the header is on
* the collector resistor keeps the follower's VCE below 1.5 V while NIT is pulled down
xrfol vbias2 cfol vss rppd w=0.5u l=2u
xqfol cfol eout fe vss npn13G2 Nx=1
xmfol fe nb vss vss sg13_lv_nmos w=0.6u l=0.2u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmkfol fe nk vss vss sg13_lv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* takes up what ENH couples into FE through the pass switch
xcfe fe vss cap_cmim w=8u l=8u
* pass in series and hold in parallel: at disable both act at once, at enable the pass waits
* for the header
xhpass fe enh fp vss sg13_hv_nmos w=10u l=0.45u m=2 as=3p ad=3p ps=20.6u pd=20.6u
xhpase fp hseqe nit vss sg13_hv_nmos w=10u l=0.45u m=2 as=3p ad=3p ps=20.6u pd=20.6u
xmnito nit hseqd vss vss sg13_hv_nmos w=10u l=0.45u m=2 as=3p ad=3p ps=20.6u pd=20.6u
xmnitf nit enhi vss vss sg13_hv_nmos w=10u l=0.45u m=2 as=3p ad=3p ps=20.6u pd=20.6u
* a local inverter of ENH, because ENHB rises 2 ns late under its load
xmfip enhi enh vbias1 vbias1 sg13_hv_pmos w=6u l=0.45u as=1.8p ad=1.8p ps=13.2u pd=13.2u
xmfin enhi enh vss vss sg13_hv_nmos w=3u l=0.45u as=0.9p ad=0.9p ps=7.2u pd=7.2u

* HEADER ACTUATOR
* 1/30 replica of the inbuf tail into 5 kOhm, whose drop past about 6 mA of tail turns on the
* pmos that lifts the header gate
xmrep rpd nit vss vss sg13_lv_nmos w=3u l=0.2u m=2 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xhrep hx vdd12 rpd vss sg13_hv_nmos w=10u l=0.45u as=3p ad=3p ps=20.6u pd=20.6u
xrhx vbias1 hx vss rppd w=1u l=23u
* low-pass of about 100 ns: the header path must stay well below the tail path's crossover
xrhf hx hxf vss rppd w=0.5u l=380u
xchf hxf vbias1 cap_cmim w=20u l=20u
xphx hdrg hxf vbias1 vbias1 sg13_hv_pmos w=10u l=0.45u m=6 as=3p ad=3p ps=20.6u pd=20.6u
* disabled, the low-pass returns to VBIAS1 within nanoseconds, so that every enable starts
* with the header open, however short the disable
xphr hxf enh vbias1 vbias1 sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* NB CASCODE GATE
* the parking copy of the B target, less one VBE and plus one VGS, switched by ENH and up
* before NB
xqcg vbias2 refp ecg vss npn13G2 Nx=1
xpcgn tcgn enhb vbias2 vbias2 sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrcgn tcgn vcgn vss rppd w=0.5u l=70u
xhcgo vcgn enhb vss vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmcgd vcgn vcgn ecg vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhcgs ecg enh scgs vss sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmcgs scgs nk vss vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* UNIT CASCODE GATE
* followers from both pair bases: EUF sits a VBE under the higher one, as the pair emitters do
xqufa vbias2 b1 euf vss npn13G2 Nx=1
xqufb vbias2 b2 euf vss npn13G2 Nx=1
* a share always on, so that the line does not move at EN
xmuk euf nk vss vss sg13_lv_nmos w=2.4u l=4u as=0.72p ad=0.72p ps=5.8u pd=5.8u
xmub euf nb vss vss sg13_lv_nmos w=3u l=0.2u m=2 as=0.9p ad=0.9p ps=6.6u pd=6.6u
* hv diode at the cascodes' density: the DAC1 and follower-sink cascodes put their sources at
* the tail units' drain level
xpfu vcd1 pfa vbias1 vbias1 sg13_hv_pmos w=2u l=2u m=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* the cascodes run at a lower VDS than the diode, so they need about 0.1 V more of VGS
xrvo vcd1 vud vss rppd w=0.5u l=12u
xhud vud vud euf vss sg13_hv_nmos w=0.33u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xccd1 vcd1 vss cap_cmim w=20u l=20u
* disabled, the line is held to one pmos VSG over VDD12, because B may park well above its
* operating level and the lv sinks under these cascodes would follow
xpvuc vuc enh vcd1 vcd1 sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xpvud vdd12 vdd12 vuc vuc sg13_lv_pmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u

* DAC2 CASCODE BASE
* an npn diode over EUF, plus the difference of the two npn densities
xpvd tvd enhb vbias2 vbias2 sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrvd tvd vcd2 vss rppd w=1u l=12u
xrvs vcd2 vdb vss rppd w=2u l=13u
xqvd vdb vdb evd vss npn13G2 Nx=1
xhvd evd enh euf vss sg13_hv_nmos w=10u l=0.45u as=3p ad=3p ps=20.6u pd=20.6u
xmkvd evd nk vss vss sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* disabled, the base rises to VBIAS2, which keeps the DAC2 npn's VCE low while photocurrent
* lifts OUT2 above VBIAS2
xpvu vcd2 enh vbias2 vbias2 sg13_hv_pmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xccd2 vcd2 vss cap_cmim w=10u l=10u

* Q1 CASCODE BASE
* midway between the rails, so that Q1 and its cascode share the forward bias at any rail
* difference
xrca1 vbias1 vcas vss rppd w=2u l=15u
xrca2 vcas tca vss rppd w=2u l=15u
* disabled, the switch opens and the base rises to VBIAS1
xpca vbias2 enhb tca tca sg13_hv_pmos w=10u l=0.45u as=3p ad=3p ps=20.6u pd=20.6u
xccas vcas vbias1 cap_cmim w=20u l=20u

* INBUF CASCODE BASE
* enabled: a diode over a node about 0.2 V below VBIAS2, fed with 0.1 mA from VBIAS1 and
* switched by ENH, so that VCI is up before the tail starts
xhpcd pcg enh tpcd vss sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xhpcc tpcd vdd12 spcd vss sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmpcd spcd nk vss vss sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xpcd pcg pcg vbias1 vbias1 sg13_hv_pmos w=10u l=0.45u as=3p ad=3p ps=20.6u pd=20.6u
xpci vci pcg vbias1 vbias1 sg13_hv_pmos w=10u l=0.45u as=3p ad=3p ps=20.6u pd=20.6u
* at the low rail crossing this 5 kOhm leaves VCI a few tens of millivolts below VBIAS1
xpcr vtci enhb vbias1 vbias1 sg13_hv_pmos w=10u l=0.45u m=2 as=3p ad=3p ps=20.6u pd=20.6u
xrcr vtci vci vss rppd w=0.5u l=9.6u
xqci vci vci mci vss npn13G2 Nx=1
xrmci vbias2 mci vss rppd w=4u l=7.9u
xhmci mci enh tmci vss sg13_hv_nmos w=10u l=0.45u m=2 as=3p ad=3p ps=20.6u pd=20.6u
xhmcc tmci vdd12 smci vss sg13_hv_nmos w=10u l=0.45u m=2 as=3p ad=3p ps=20.6u pd=20.6u
xmmci smci nk vss vss sg13_lv_nmos w=16u l=1u as=4.8p ad=4.8p ps=32.6u pd=32.6u
* disabled: one VBE at a microamp above VBIAS2, which shares the forward bias between the input
* pair and its cascodes
xrcik vbias1 vci vss rppd w=0.5u l=290u
xqcik vci vci vbias2 vss npn13G2 Nx=1
xcci vci vss cap_cmim w=20u l=20u

* POWER-DOWN PARKING LEVEL
* a copy of the B target from IREF one VBE lower than VPARK, so the parked followers put B near
* its operating level
xrpk vbias2 refp vss rppd w=0.5u l=44u
xhpk refp vdd12 spk vss sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpk spk nk vss vss sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xqpk vpark vpark refp vss npn13G2 Nx=1
xrpkt vbias1 vpark vss rppd w=0.5u l=190u
* clamp: disabled, and with VBIAS1 a threshold or more above VBIAS2, VPARK stays within two
* VSG of VBIAS1, so that B follows VBIAS1 when it leads at power-up
xpkc pkt enh vbias1 vbias1 sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xpkv pks vbias2 pkt pkt sg13_hv_pmos w=8u l=0.45u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xpkd vpark vpark pks pks sg13_lv_pmos w=10u l=0.13u m=4 as=3p ad=3p ps=20.6u pd=20.6u
.ends bias
