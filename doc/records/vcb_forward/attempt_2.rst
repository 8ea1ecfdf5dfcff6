vcb_forward, attempt 2: inbuf cascode base on a node 0.2 V below VBIAS2
=======================================================================

Change (2026-12-20): the diode that makes VCI was moved onto a node about 0.2 V below VBIAS2 (its
resistor to VBIAS2 halved from 15 um to 7.9 um of length), so that the input pair's collectors sit
lower and the pair's share of the input stack's forward bias falls, while the cascodes' share
rises.

Run: ``signoff sim signoff/soutx.toml stress`` at tt, ss_cold, ss_hot and ff_cold with VBIAS2 at
1.615 V and 1.785 V, schematic of every block, 2026-12-20.

Result: the largest forward VCB fell from 0.52 V to 0.41 V, on the inbuf pair at ss_cold with
VBIAS2 = 1.785 V, and an inbuf cascode reached 0.47 V at ff_cold with VBIAS2 = 1.615 V. At the low
rail crossing VCI is clamped a few tens of millivolts below VBIAS1, which leaves the two junctions
more than 0.6 V to share. No split of that voltage puts both below 0.3 V.

Outcome: kept, as the split that brings the larger of the two shares down the most. The row stayed
unmet.
