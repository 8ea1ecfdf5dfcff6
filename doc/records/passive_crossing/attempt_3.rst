Passive crossing, attempt 3: more headroom for Q1 at the low rail crossing
==========================================================================

Change (2026-12-22, on a copy of the netlist): the Q1 cascode's base divider was moved from the
middle of VBIAS1 and VBIAS2 to 40 % of their difference below VBIAS1 (12 um and 18 um of rppd in
place of 15 um each), so that Q1 keeps more collector voltage at VBIAS1 2.375 V and VBIAS2 1.785 V,
where Q1 and its cascode are both forward.

Run: as attempt 1, 2026-12-22.

Result: 0.543 V at ss_hot with VBIAS1 2.375 V, VBIAS2 1.785 V and rppd and cmim at bcs (0.543 V
before), 0.589 V at ss_cold with those rails and rppd at bcs (0.590 V), and 0.629 V at ss_hot with
those rails (0.629 V). The forward bias moves from Q1 to its cascode, and the eye does not change.

Outcome: not kept.
