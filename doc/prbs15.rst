PRBS15 eyes of the model
========================

The sign-off judges the eye on PRBS7, whose longest run is seven bits. PRBS15 (x^15 + x^14 + 1,
32767 bits) holds a level for up to 15 bits and contains far more bit sequences. A whole period is
some 65 times as long as the run of the transistor eye bench, so we run the Verilog-A model instead,
fitted at each corner from that corner's block benches (``measure.model``). The model holds the
limiting gain, the pole pair, the port admittances and the DACs, but no slow loop, so these eyes
show what the longer pattern does to the signal path and the EAM load, not to the bias loops.

Each run places the ``soutx_model`` subcircuit with the fitted card where the ``eye40`` bench places
the IP: on the EAM load with 200 pH bondwires and 2 mA of photocurrent, with both trims at mid code
and the corner's rails. The source gives 400 mVppd of EMF from 50 Ohm a side, with 10 ps edges at 40
Gb/s and 8 ps at 50 Gb/s. One period and 160 bits are simulated. As for PRBS7, the first 127 bits
are left out, and the eye folds the rest (32,788 bits, so at least one whole period).

Run
---

The figures below come from the model, made by ``make prbs15`` on 2026-12-21. At every corner its
parameters were fitted from the schematic of inbuf, predrv and bias and the extracted eam_core at
that corner.

Results
-------

The lowest eye heights are 0.722 V at 40 Gb/s (ss_hot) and 0.618 V at 50 Gb/s (ss_hot), and none of
the 8 eyes has a bit error.

=======  ====  ==========  ==========  ======  ======
corner   Gb/s  height (V)  width (UI)  errors  status
=======  ====  ==========  ==========  ======  ======
tt       40    0.7624      0.9884      0       ok    
tt       50    0.7355      0.979       0       ok    
ss_hot   40    0.7219      0.976       0       ok    
ss_hot   50    0.6175      0.9612      0       ok    
ss_cold  40    0.7762      0.9801      0       ok    
ss_cold  50    0.6837      0.969       0       ok    
ff_cold  40    0.7931      0.9884      0       ok    
ff_cold  50    0.7981      0.9842      0       ok    
=======  ====  ==========  ==========  ======  ======

The height is the worst of some 32,800 sampled bits, so it follows the simulator's time step.
Halving the step moved it by 4 mV at tt and 40 Gb/s in a separate run on 2026-12-21.

CPU time
--------

ngspice's CPU time in seconds. The fit runs the block benches on the transistors, and each step runs
the model.

=======  ====  =======  =======  =====
corner   fit   40 Gb/s  50 Gb/s  total
=======  ====  =======  =======  =====
tt       21.5  13.4     13.3     48.3 
ss_hot   22.5  12.6     10.4     45.5 
ss_cold  23.1  12.6     11.5     47.2 
ff_cold  27.9  15.2     13.4     56.6 
=======  ====  =======  =======  =====

Failures
--------

Every run gave an eye.

Plots
-----

.. figure:: plots/prbs15_tt.png

   PRBS15 eye at 40 Gb/s across the junction, tt (model, ``make prbs15``, 2026-12-21)

.. figure:: plots/prbs15_ss_hot.png

   PRBS15 eye at 40 Gb/s across the junction, ss_hot (model, ``make prbs15``, 2026-12-21)

.. figure:: plots/prbs15_ss_cold.png

   PRBS15 eye at 40 Gb/s across the junction, ss_cold (model, ``make prbs15``, 2026-12-21)

.. figure:: plots/prbs15_ff_cold.png

   PRBS15 eye at 40 Gb/s across the junction, ff_cold (model, ``make prbs15``, 2026-12-21)
