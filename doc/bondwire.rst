Bondwire sweep
==============

Each EAM lead is bonded to its pad with a wire that the transistor benches take as 200 pH (the
``lbond`` parameter of ``eam_load``). With the pad, ESD and junction capacitances it forms an LC
network inside the eye's bandwidth, so the eye depends on it. We sweep it on the Verilog-A model,
fitted at each corner from that corner's block benches (``measure.model``), at 40 Gb/s with 2 mA of
photocurrent, both trims at mid code and the corner's rails.

Every step runs one period of PRBS15 and 160 bits, because a model run takes 14 s of CPU at most.
The first 127 bits are left out, and the eye folds the rest (32,788 bits).

The corners are tt and ss_hot, the corner with the lowest eye height (0.689 V) in the last sign-off
report of soutx (2026-12-21).

Run
---

The figures below come from the model, made by ``make bondwire`` on 2026-12-21. At every corner its
parameters were fitted from the schematic of inbuf, predrv and bias and the extracted eam_core at
that corner.

Results
-------

Over the sweep the height runs from 0.762 V (200 pH) to 0.855 V (300 pH) at tt and from 0.710 V (250
pH) to 0.732 V (300 pH) at ss_hot, and none of the 10 eyes has a bit error.

======  =============  ==========  ==========  ======  ======
corner  bondwire (pH)  height (V)  width (UI)  errors  status
======  =============  ==========  ==========  ======  ======
tt      100            0.7827      0.984       0       ok    
tt      150            0.7897      0.9829      0       ok    
tt      200            0.7624      0.9884      0       ok    
tt      250            0.8073      0.9788      0       ok    
tt      300            0.8553      0.9763      0       ok    
ss_hot  100            0.7181      0.9719      0       ok    
ss_hot  150            0.7293      0.9722      0       ok    
ss_hot  200            0.7219      0.976       0       ok    
ss_hot  250            0.7104      0.9809      0       ok    
ss_hot  300            0.7322      0.9775      0       ok    
======  =============  ==========  ==========  ======  ======

The height is the worst of some 32,800 sampled bits, so it follows the simulator's time step.
Halving the step moved it by 4 mV at tt and 40 Gb/s in a separate run on 2026-12-21.

CPU time
--------

ngspice's CPU time in seconds. The fit runs the block benches on the transistors, and each step runs
the model.

======  ====  ======  ======  ======  ======  ======  =====
corner  fit   100 pH  150 pH  200 pH  250 pH  300 pH  total
======  ====  ======  ======  ======  ======  ======  =====
tt      26.6  14.4    13.1    13.4    12.7    13.2    93.3 
ss_hot  25.4  12.3    11.8    11.5    11.1    11.5    83.5 
======  ====  ======  ======  ======  ======  ======  =====

Failures
--------

Every run gave an eye.

Plots
-----

.. figure:: plots/bondwire.png

   Eye height and width against bondwire inductance at 40 Gb/s (model, ``make bondwire``, 2026-12-21)
