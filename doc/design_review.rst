Design review
=============

The plan was reviewed before any circuit existed, by reading it against the specification and
working concrete cases through it. Each finding is listed with its failing case, its severity,
the fix (or the reason for none) and the test or run that covers it. A finding counts as covered
only where that run exists in the sign-off configuration and was run; the others say "not yet".

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The VBIAS1 arm has no room for Q1 and its cascode: with 2.4 mA of DAC1 and the cascode base
       at VBIAS1 - 0.17 V, OUT1 falls to 1.85 V and the cascode's VCB reaches -0.48 V, which the
       VBIC card barely shows.
     - high
     - DAC1 corrects imbalance only (mid 0.8 mA); cascode base at VBIAS1 - 0.35 V; B referred to
       VBIAS2. In the stress bench Q1 stays within -0.20 V and the cascode within -0.26 V at every
       corner and both VBIAS2 extremes.
     - ``stress`` prints the largest forward VCB of every npn13G2 (own row ``vcb_forward``)
     - covered; the row is missed by other devices (listed)
   * - 2
     - Cross-coupled OUT2 -> B1 capacitance is positive feedback, because Q1's Cbc faces the quiet
       cascode emitter.
     - medium
     - Cn(OUT1 -> B2) only; B1 padded with an equal capacitor to VSS.
     - ``stability`` row (``stab``), ``eye_width``
     - covered
   * - 3
     - An hv nmos DAC switch for 4.5 mA adds 25 to 65 fF to each output.
     - high
     - lv units switched at their gates under one cascode. DAC2 uses an npn cascode (Nx=4) for its
       small collector capacitance; DAC1 (1.5 mA at most) keeps an hv nmos cascode, because an npn
       there would see 1.6 V of VCE with the DAC off at ff.
     - ``eye_height`` at every corner; no bench yet prints the capacitance a DAC adds
     - partly: the capacitance print is not built yet
   * - 4
     - The inbuf stack must absorb about 0.6 V of forward bias across two junctions.
     - medium
     - Cascode base at VBIAS2 + 0.65 V, about 0.3 V each.
     - ``stress`` VCB print; eye rows at ss_cold
     - covered
   * - 5
     - The inbuf numbers disagree and the lv tail triodes at ss_cold.
     - high
     - B = VBIAS2 - 0.45 V held by the B-level loop; tail sized for VDS >= 0.15 V.
     - eye rows at ss_cold; no own print of the tail VDS yet
     - partly: the VDS print is not built yet
   * - 6
     - The photocurrent budget left out the EAM's 40 Ohm.
     - medium
     - DAC2 LSB 0.4 mA (0 to 6 mA), DAC1 LSB 0.1 mA.
     - a trim-search run at every corner (datasheet)
     - not yet
   * - 7
     - Q2's VCE passes 1.5 V at VBIAS1 low, VBIAS2 high, ss, cold, trims 0.
     - high
     - B referred to VBIAS2 by the loop; follower collector resistor; ``vce_peak`` at both VBIAS2
       extremes.
     - ``vce_peak`` row (both VBIAS2 extremes, every corner)
     - covered; missed at ss_cold with VBIAS2 = 1.785 V (1.567 V), finding 14 (listed)
   * - 8
     - The disabled state as written either lets the followers conduct milliamps or floats B onto
       the lv sinks.
     - high
     - hv pmos header opened when disabled; follower bases parked at VBIAS1 - 0.7 V, and microamp
       keepers, so that B sits near 1.1 to 1.3 V.
     - ``idle_current`` row; ``idle`` prints VCE and lv voltages (own rows ``vce_disabled``,
       ``lv_voltage_disabled``)
     - covered
   * - 9
     - Mirroring 32 mA from 50 uA puts a slow pole on the mirror line.
     - medium
     - A 0.3 mA enabled branch drives the NB line; the master diode stays biased.
     - ``enable_time`` row
     - covered
   * - 10
     - Either rail order at power-up forward-biases a junction.
     - medium
     - The datasheet states the sequence; staggered power-up runs outside CI.
     - a make target of staggered power-up runs
     - not yet
   * - 11
     - A 1.2 us power-up bench at the eye's time step costs up to two hours a corner.
     - medium
     - Rails ramp in 100 ns; powerup and idle use a 1 ns step; stress stays at 60 ns.
     - the sign-off wall time recorded in the README
     - covered
   * - 12
     - An eye fold that starts at a bit edge reads a width near 0 UI.
     - medium
     - The fold is centred on the eye centre.
     - known-answer tests of ``measure.eye``
     - covered
   * - 13
     - The stage bandwidths compose to 23 to 28 GHz, below the 30 GHz stretch row.
     - low
     - None; the row stays a printed stretch row.
     - ``bandwidth`` stretch row
     - covered

Second review
-------------

A second reading of the plan found four more cases. Each was run on the schematic with the
shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 14
     - The B-level loop runs out of range when VBIAS1 and VBIAS2 move apart in opposite
       directions. At VBIAS1 = 2.375 V with VBIAS2 = 1.785 V the buffer loads may drop only about
       0.1 V, and at 2.625 V with 1.615 V they must drop over 0.6 V. The eye rows use tracking
       rails only, so they pass.
     - high
     - Not fixed. The loop's tail range was widened to about 2 to 8.5 mA and the reference became a
       ratio of VBIAS2, which brought B from -216 mV to -79 mV at the low crossing. The rest is
       out of reach of any loop on this stack: the buffer outputs must sit at B + VBE = VBIAS2 +
       0.5 V, so at VBIAS1 - VBIAS2 = 0.59 V and 0 C the loads and header may drop only 0.09 V,
       and a loop on the header would leave the buffer about 0.3 Vppd of swing. It needs a
       predriver that shifts the level down, or a narrower rail difference. Until then Q2 reaches
       1.567 V of VCE at ss_cold with VBIAS2 = 1.785 V, and ``vce_peak`` is pending there.
     - own row ``b_level`` (``blevel`` operating point at the four rail crossings, every corner)
     - open, listed
   * - 15
     - The planned power-down leaves Q2 with 1.7 V and the followers with 2.5 V of VCE once the
       disabled state has settled.
     - high
     - The follower bases are parked at about VBIAS1 - 0.65 V and microamp keepers hold the
       follower outputs and the pair emitters, so every VCE stays below 1.5 V when disabled.
     - own row ``vce_disabled`` (``idle`` at 95 C, every corner); ``vce_peak`` covers the
       disabling edge in ``stress``
     - fixed
   * - 16
     - With the cascode base at VBIAS1 - 0.45 V, Q1's collector junction is forward-biased by
       0.46 V at VBIAS1 = 2.375 V, VBIAS2 = 1.785 V, 0 C, and nothing fails on it.
     - high
     - Cascode base at VBIAS1 - 0.35 V. In the stress bench at ss_cold with VBIAS2 = 1.785 V,
       Q1's VCB stays above -0.20 V and the cascode's above -0.24 V. The own row ``vcb_forward``
       fails the stress bench on any npn13G2 forward-biased beyond 0.3 V, at both VBIAS2
       extremes, which includes this crossing at ss_cold.
     - own row ``vcb_forward``
     - Q1 fixed; the row is still missed, by the input stage when disabled and at the enabling
       edge, and by Q2 where B sits high (listed)
   * - 17
     - The bloop overshoot figure reads 1000 % for a good loop with a monotonic return, and is
       undefined for a short kick.
     - medium
     - The bench injects a current step, and ``measure.bloop`` takes the excursion beyond the final
       value on the side opposite the initial peak, over the initial peak's distance from the final
       value.
     - ``bias_loop_stability`` row; known-answer tests in ``tests/test_bloop.py``
     - fixed

Review of the first cut
-----------------------

The first transistor cut was reviewed by simulation (schematic, 2026-12-20): one bench at one
corner at a time, with the rail crossings and a loop-break run added, and by reading its
netlists. The circuit was then mended along the revised plan, whose own review and trial are
in the two tables that follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - ``vce_peak`` reached 1.567 V (Q2, ss_cold, VBIAS2 = 1.785 V) 8.9 ns after EN, with the trims
       still at mid code. The loop's share of the inbuf tail was released while its error
       amplifier was still unbiased, and B sat at 1.02 to 1.07 V for 5 ns.
     - high
     - @R1FIX@
     - ``vce_peak``; own row ``b_dip`` (lowest pair-base common mode after EN against its final
       value, at most 50 mV below)
     - @R1STATUS@
   * - R2
     - The B-level loop had 5 to 16 dB of DC gain, was railed at every rail crossing, and a pmos
       limiter held the inbuf tail at 4.7 mA where about 10 mA was needed (B +233 mV at ss_hot
       with 2.625 V and 1.615 V).
     - high
     - @R2FIX@
     - own rows ``b_level`` (-50 to 0 mV at the four rail crossings of every corner) and
       ``loop_gain``, ``loop_phase_margin``, ``loop_gain_margin`` (``lstb``)
     - @R2STATUS@
   * - R3
     - The core tail carried 7.4 to 8.8 mA against 9 mA and DAC2 2.6 to 3.0 mA against 3.2 mA at
       mid code, because the L = 0.2 um units sat at 0.4 V against a 0.6 V diode.
     - medium
     - @R3FIX@
     - ``blevel`` prints each tail, sink and DAC current; own rows hold each within 5 %
     - @R3STATUS@
   * - R4
     - The inbuf pair's VCB reached -0.44 V while enabled at the ss_cold crossing and its cascode
       -0.31 V at tt, because VCI divided the rail difference instead of following VBIAS2.
     - medium
     - @R4FIX@
     - own row ``vcb_forward``
     - @R4STATUS@
   * - R5
     - After EN fell, the follower-sink drains reached 2.04 V, the pair emitters 1.36 V and HDR
       rose above VBIAS1. While disabled the inbuf cascodes were 0.72 V forward.
     - high
     - @R5FIX@
     - own rows ``lv_voltage``, ``vcb_forward``, ``vce_disabled``, ``lv_voltage_disabled`` (the
       last two with and without photocurrent)
     - @R5STATUS@
   * - R6
     - ``stab`` kicked only the differential mode and looked 1 to 3 ns later, while the B-level
       loop settles in about 18 ns, so no loop was excited.
     - medium
     - @R6FIX@
     - ``stability`` and its own late-window row; ``lstb``
     - @R6STATUS@
   * - R7
     - The README gave 69.5 GHz of bandwidth at tt, which was the ff_cold figure (27.9 GHz at tt,
       18.4 GHz at ss_hot). The resonance of the pads with the junction fills the roll-off into a
       shelf within 0.5 dB of -3 dB from 28 to 60 GHz.
     - low
     - ``ac`` also prints the in-band ripple, and the README gives the figures per corner.
     - ``bandwidth`` (stretch)
     - @R7STATUS@
   * - R8
     - Cn was 6.3 fF against 14.7 fF of Cbc(Q2). DAC1's cascode added 7.7 fF to OUT1 and DAC2's
       10.7 fF to OUT2, and DAC1's cascode node floated at code 0.
     - low
     - Cn and B1's pad are 3 um by 3 um (14 fF), and DAC1's cascode node has a microamp keeper.
     - own rows ``dac_capacitance`` (at most 10 fF an output); eye rows
     - @R8STATUS@
   * - R9
     - Six raw-reader tests read case files that ``.gitignore`` kept out of the repository, so
       they passed on a missing file. Five single changes to the measurements went through the
       tests: overshoot counted on the first excursion only, drift as the last value less the
       first, lv voltage across drain and source only or without the gate pairs, and a negative
       correlation accepted.
     - medium
     - @R9FIX@
     - ``tests/``
     - @R9STATUS@
   * - R10
     - The documents disagreed with the netlists: the pair's Nx, four values of the parking level,
       the VCE an npn would see on DAC1, and the inbuf current a side. Project files cited a plan
       that is not in the repository.
     - low
     - Each figure was taken again from the netlists and the runs, and the reasons are stated
       where the plan was cited. The README says how to run one bench at one corner.
     - reading the README, the netlists and the documents once more against the final run
     - @R10STATUS@
