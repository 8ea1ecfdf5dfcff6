vcb_forward, attempt 1: inbuf cascode base at VBIAS2 + 0.45 V
=============================================================

Change (2026-12-20, before the first cut was signed off): the base of the inbuf cascodes, VCI, was
made by a diode over VBIAS2 - 0.3 V fed from VBIAS1 and switched by ENH, so that VCI sat about
0.45 V above VBIAS2 while enabled. The aim was to give the input pair more collector voltage than
the earlier divider from VBIAS1 did.

Run: ``signoff sim signoff/soutx.toml stress`` at tt, ss_cold, ss_hot and ff_cold with VBIAS2 at
1.615 V and 1.785 V, schematic of every block, 2026-12-20.

Result: the largest forward VCB was 0.52 V, on the inbuf pair. Raising VCI takes collector voltage
from the cascodes and gives it to the pair, so it moves the forward bias from one junction to the
other. The pair and its cascodes share VCI - VBE - (VBIAS2 - 0.45 V + VBE) less the buffer's low
output, about 0.7 V at every rail combination, whatever VCI is.

Outcome: kept in part. VCI was lowered again in attempt 2, and the forward VCB of the input stack
stayed above 0.3 V.
