Bondwire sweep
==============

Each EAM lead is bonded to its pad with a wire that the transistor benches take as 200 pH (the
``lbond`` parameter of ``eam_load``). With the pad, ESD and junction capacitances it forms an LC
network inside the eye's bandwidth, so the eye depends on it. We sweep it on the Verilog-A model,
fitted at each corner from that corner's block benches (``measure.model``), at 40 Gb/s with 2 mA of
photocurrent, both trims at mid code and the corner's rails.

Every step runs one period of PRBS15 and 160 bits, because a model run takes 42 s of CPU at most.
The first 127 bits are left out, and the eye folds the rest (32,788 bits).

There was no sign-off report of soutx, so every corner was run (tt, ss_hot, ss_cold, ff_cold).

Run
---

The figures below come from the model, made by ``make bondwire`` on 2026-12-21. At every corner its
parameters were fitted from the schematic of inbuf, predrv and bias and the extracted eam_core at
that corner.

Results
-------

Over the sweep the height runs from 0.739 V (200 pH) to 0.828 V (300 pH) at tt, from 0.661 V (250
pH) to 0.693 V (300 pH) at ss_hot, from 0.667 V (250 pH) to 0.727 V (300 pH) at ss_cold and from
0.816 V (100 pH) to 0.847 V (250 pH) at ff_cold, and none of the 20 eyes has a bit error.

=======  =============  ==========  ==========  ======  ======
corner   bondwire (pH)  height (V)  width (UI)  errors  status
=======  =============  ==========  ==========  ======  ======
tt       100            0.7622      0.9876      0       ok    
tt       150            0.7683      0.9861      0       ok    
tt       200            0.7391      0.9922      0       ok    
tt       250            0.8032      0.9809      0       ok    
tt       300            0.8284      0.979       0       ok    
ss_hot   100            0.6749      0.9771      0       ok    
ss_hot   150            0.6846      0.9774      0       ok    
ss_hot   200            0.6748      0.9815      0       ok    
ss_hot   250            0.661       0.9866      0       ok    
ss_hot   300            0.6926      0.9825      0       ok    
ss_cold  100            0.6923      0.9813      0       ok    
ss_cold  150            0.7017      0.9808      0       ok    
ss_cold  200            0.6859      0.9854      0       ok    
ss_cold  250            0.6666      0.9855      0       ok    
ss_cold  300            0.7273      0.9822      0       ok    
ff_cold  100            0.8159      0.9922      0       ok    
ff_cold  150            0.8324      0.9898      0       ok    
ff_cold  200            0.8455      0.9893      0       ok    
ff_cold  250            0.8466      0.9777      0       ok    
ff_cold  300            0.8448      0.9754      0       ok    
=======  =============  ==========  ==========  ======  ======

The height is the worst of some 32,800 sampled bits, so it follows the simulator's time step.
Halving the step moved it by 4 mV at tt and 40 Gb/s in a run by hand on 2026-12-21.

CPU time
--------

ngspice's CPU time in seconds. The fit runs the block benches on the transistors, and each step runs
the model.

=======  ====  ======  ======  ======  ======  ======  =====
corner   fit   100 pH  150 pH  200 pH  250 pH  300 pH  total
=======  ====  ======  ======  ======  ======  ======  =====
tt       37.7  31.9    38.1    39.2    37.4    40.5    225  
ss_hot   31.2  32.7    33.8    36.6    35.4    36.7    206  
ss_cold  44.4  36.6    31.7    34.2    33      30.5    210  
ff_cold  39    41.7    39.9    41.4    36.9    33      232  
=======  ====  ======  ======  ======  ======  ======  =====

Failures
--------

Every run gave an eye.

Plots
-----

.. figure:: plots/bondwire.png

   Eye height and width against bondwire inductance at 40 Gb/s (model, ``make bondwire``, 2026-12-21)
