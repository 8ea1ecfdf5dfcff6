Design failures
===============

Each failure met while building the first cut, with its cause and fix. Figures are from the
schematic at tt unless a corner is named.

Error amplifier with no headroom
--------------------------------
The first B-level loop used an npn pair with an sg13_hv pmos mirror load on VBIAS2. The hv pmos
needs about 1.2 V of VSG at 25 uA, so the mirror node sat at 0.47 V, the reference-side npn
saturated and the loop never regulated (B common mode 1.21 V against a 1.26 V reference).
Fix: resistive loads to VBIAS2, whose collectors sit near 1.4 V, and an hv nmos follower into the
tail line.

Cascode-base divider loaded by its own switch
---------------------------------------------
VCI came out at 2.08 V instead of about 2.35 V because the hv pmos switch at the top of the
dividers dropped 0.2 V. Fix: a switch four times wider, and later one of its own.

Shared divider top leaked from VBIAS2 when disabled
---------------------------------------------------
With the VCD1 divider and the inbuf cascode-base divider on one switched node, the disabled
state had a path from VBIAS2 through both dividers to ground, and the idle current was
207.6 uA at 95 C against the 200 uA limit. Fix: a separate switch for each divider (81.3 uA).

Error pair forward-biased when disabled
---------------------------------------
Pulling the error amplifier's output low in power-down forward-biased the reference-side npn's
collector junction by 0.88 V. Fix: the loads stay on VBIAS2, and the follower that drives the
tail line loses its drain instead.

Parking level too low
---------------------
The power-down parking level for the follower bases came out at VBIAS1 - 0.91 V at 95 C, which
left Q1 with 1.50 V of VCE in the disabled state. Fix: a shorter parking resistor (VBIAS1 -
0.72 V, Q1 at 1.31 V).

Simulator stall at enable
-------------------------
The enable bench stopped with 'timestep too small' in the inbuf pair 4 ns after EN rose, and one
stress run stopped the same way. The npn13G2's self-heating network stalls at zero current, and
the inbuf pair, the error pair and the DAC2 cascode carried none when disabled. Fix: microamp
keepers from the always-on NK line at each of those emitter nodes.

Inbuf tail overshoot at enable
------------------------------
At enable the error amplifier starts with its output at VBIAS2, so the follower drove the inbuf
tail to well over 20 mA. The buffer outputs collapsed, B fell, and a follower reached 1.93 V of
VCE in the stress bench at tt with VBIAS2 at 1.615 V. Fix: the tail line takes a fixed 0.375 mA
plus at most about 0.4 mA from the loop, so that the inbuf tail stays within about 4 to 8 mA.

Input pair without cascodes
---------------------------
A first cut of the input buffer left out the common-base cascodes. With the collectors at
VBIAS2 + 0.45 V and the emitters a VBE below VBIAS2, the pair's VCE reached 1.45 V at tt, and the
colder corners would pass 1.5 V. Fix: the cascodes of the plan, based at VBIAS2 + 0.65 V, which
leave the pair near 0.6 V.
