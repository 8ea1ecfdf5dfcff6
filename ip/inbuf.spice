.subckt inbuf inp inn outp outn lp ln hdr hdrg nit nk vci vbias1 vbias2 vss

* TERMINATIONS
xrtp inp vbias2 vss rppd w=10u l=1.65u
xrtn inn vbias2 vss rppd w=10u l=1.65u

* PAIR AND CASCODES
* INP high pulls OUTN low; the cascodes hold the pair's VCE near 0.6 V. Nx=3 at 2.9 mA a side
* (the loop's tail at tt) is 1 mA a finger, above the 80 % fT point of the sizing tables
* (0.73 mA a finger)
xqa ca inp ea vss npn13G2 Nx=3
xqb cb inn eb vss npn13G2 Nx=3
xqca outn vci ca vss npn13G2 Nx=3
xqcb outp vci cb vss npn13G2 Nx=3
xrea ea tail vss rppd w=10u l=0.8u
xreb eb tail vss rppd w=10u l=0.8u

* TAIL
* set by the B-level loop through NIT, 1.8 to 7.7 mA over the rail crossings and 5.8 mA at tt
xmt tail nit vss vss sg13_lv_nmos w=3u l=0.2u m=60 as=0.9p ad=0.9p ps=6.6u pd=6.6u
* keeper: below a microamp keeps the pair biased when disabled, because the npn's self-heating
* network stalls the simulator at zero current; any more would pull the parked collectors down
xmkt tail nk vss vss sg13_lv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* the tail gate rises by half a volt in a fraction of a nanosecond at enable; this capacitor
* keeps the gate-drain coupling from lifting the pair emitters past what the lv sink allows
xct tail vss cap_cmim w=25u l=25u

* LOADS
xrla outn lp vss rppd w=6u l=2u
xrlb outp ln vss rppd w=6u l=2u

* HEADER
* 20 Ohm on; opens when disabled. The capacitor keeps the header gate's swing from kicking HDR
* above VBIAS1 as it opens
xmh hdr hdrg vbias1 vbias1 sg13_hv_pmos w=10u l=0.45u m=40 as=3p ad=3p ps=20.6u pd=20.6u
xch hdr vss cap_cmim w=30u l=30u
.ends inbuf
