vcb_forward, attempt 3: longer error-pair mirror
================================================

Change (2026-12-20): the forward VCB after EN then came from the error amplifier's npn pair,
0.71 V at tt with VBIAS2 = 1.615 V in the first nanosecond after EN, while B starts above its
target and the mirror diode of the pair still sits one small VSG under VBIAS1. The hv pmos mirror
on VBIAS1 went from three 10 um / 0.45 um devices a side to one 10 um / 0.9 um device, six times
less W/L, so that its diode drops more and the pair's collectors start lower.

Run: ``signoff sim signoff/soutx.toml stress`` at tt, ss_cold, ss_hot and ff_cold with VBIAS2 at
1.615 V and 1.785 V, and ``signoff sim signoff/soutx.toml blevel`` at ss_hot, schematic of every
block, 2026-12-20.

Result: the largest forward VCB rose to 0.73 V at ff_cold, and the B-level loop railed at ss_hot
with VBIAS1 = 2.375 V and VBIAS2 = 1.785 V, because the longer mirror left the error amplifier's
output no room to reach the tail's operating level.

Outcome: undone. The mirror went back to the short devices with a larger hold current while HSEQD
holds the loop.
