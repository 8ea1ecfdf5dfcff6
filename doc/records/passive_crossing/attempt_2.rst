Passive crossing, attempt 2: half of the 1/R correction
=======================================================

Change (2026-12-22, on a copy of the netlist): as attempt 1, with half the correction, the NB
diode's current raised by 5.4 % with rppd at bcs and lowered by 4.7 % with rppd at wcs.

Run: as attempt 1, 2026-12-22.

Result: with rppd at bcs the eye was 0.609 V at ss_cold with VBIAS1 2.375 V and VBIAS2 1.785 V
(0.590 V without the correction) and 0.563 V at ss_hot with the same rails and rppd and cmim at
bcs (0.543 V). With rppd at wcs it was 0.663 V at ss_hot, 0.606 V at ss_hot with VBIAS1 2.375 V
and VBIAS2 1.785 V, and 0.638 V at ss_cold with those rails. The core tail at ss_hot, -2.0 % of
9 mA today, would stand near -6.7 %, outside ``mirror_core``'s 5 %.

Outcome: not kept. It lifts one of the two cases over 0.6 V, but leaves the other at 0.563 V and
takes ``mirror_core`` out of its bound at ss_hot.
