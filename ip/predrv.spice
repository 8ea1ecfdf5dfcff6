.subckt predrv inp inn outp outn nb nk vcg vpark vbias1 vss

* FOLLOWERS
* the bypassed 70 Ohm drops 0.28 V, which keeps VCE below 1.5 V at the VBIAS1-high crossing
* with B held at its target
xrcp vbias1 colp vss rppd w=10u l=2.3u
xrcn vbias1 coln vss rppd w=10u l=2.3u
xcbp colp vss cap_cmim w=20u l=20u
xcbn coln vss cap_cmim w=20u l=20u
* Nx=3: 1.3 mA a finger at 4 mA, half the tables' fT peak current; a larger
* device would load the buffer outputs
xqfp colp inp outp vss npn13G2 Nx=3
xqfn coln inn outn vss npn13G2 Nx=3

* SINKS
* 4 mA each under an hv cascode, so that no lv sink sees the parked level of B
* 60 Ohm leaves the cascode about 0.5 V of VDS
xrep outp cp vss rppd w=5u l=1.1u
xren outn cn vss rppd w=5u l=1.1u
* gate from the unit cascode line; two fingers round a shared drain halve the junction on B
xhcp cp vcg sp vss sg13_hv_nmos w=10u l=0.45u ng=2 m=13 as=1.65p ad=0.9p ps=11.6u pd=6u
xhcn cn vcg sn vss sg13_hv_nmos w=10u l=0.45u ng=2 m=13 as=1.65p ad=0.9p ps=11.6u pd=6u
xmsp sp nb vss vss sg13_lv_nmos w=3u l=0.2u m=40 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xmsn sn nb vss vss sg13_lv_nmos w=3u l=0.2u m=40 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* POWER-DOWN KEEPERS
* inputs parked at VPARK and microamp sinks from the always-on line keep the followers biased
* when disabled, and the sinks sit under the cascodes, where the enabled level suits an lv device
xmkp sp nk vss vss sg13_lv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmkn sn nk vss vss sg13_lv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrkp inp vpark vss rppd w=0.5u l=38u
xrkn inn vpark vss rppd w=0.5u l=38u
.ends predrv
