Passive crossing, attempt 1: core tail and sinks in proportion to 1/R
=====================================================================

Change (2026-12-22, on a copy of the netlist): the current into the NB diode, which sets the core
tail, the DACs and the follower sinks, was raised by 11 % with rppd at bcs and lowered by 9 % with
rppd at wcs, by an ideal current source beside the mirror's output. It stands for a reference that
makes the NB line follow 1/R, so that the swing at the outputs, tail current times load, stops
following the rppd corner. No such reference was built, because the figures below bound what one
could reach.

Run: ``signoff sim`` of the ``eye40`` deck on that copy, with the corners of ``bench/outside.toml``
and the sign-off's ss_hot at VBIAS1 2.375 V and VBIAS2 1.785 V, schematics of inbuf, predrv and bias
with the drawn eam_core extracted, 2026-12-22.

Result: with rppd at bcs the eye rose from 0.607 to 0.658 V (ss_hot with rppd bcs), from 0.611 to
0.663 V (ss_hot with rppd and cmim bcs), from 0.590 to 0.628 V (ss_cold, VBIAS1 2.375 V, VBIAS2
1.785 V, rppd bcs) and from 0.543 to 0.584 V (ss_hot, VBIAS1 2.375 V, VBIAS2 1.785 V, rppd and cmim
bcs). With rppd at wcs it fell from 0.689 to 0.639 V at ss_hot and from 0.629 to 0.584 V at ss_hot
with VBIAS1 2.375 V and VBIAS2 1.785 V, the sign-off's own row ``eye_height_crossings``, which
needs 0.6 V. The tail then also leaves ``mirror_core``'s 5 % of 9 mA at both resistor corners.

Outcome: not kept. The eye follows the rppd sheet as R^0.6 at ss_hot, so a swing held at its
typical value leaves ss_hot's low rail crossing near 0.58 V at either resistor corner.
