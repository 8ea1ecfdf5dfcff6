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
     - covered; the row is out of reach for the input stack (D5, listed)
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
     - lv units switched at their gates under one cascode. DAC2 uses an npn cascode (Nx=2) for its
       small collector capacitance; DAC1 (1.5 mA at most) keeps an hv nmos cascode, because an npn
       there would see 1.6 V of VCE with the DAC off at ff.
     - ``eye_height`` at every corner; own rows ``dac1_capacitance`` and ``dac2_capacitance``
     - covered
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
     - own row ``trim_residual`` (the ``trim`` command bench at every corner)
     - covered; met since revision 3 (1.48 mV at most, D6)
   * - 7
     - Q2's VCE passes 1.5 V at VBIAS1 low, VBIAS2 high, ss, cold, trims 0.
     - high
     - B referred to VBIAS2 by the loop; follower collector resistor; ``vce_peak`` at both VBIAS2
       extremes.
     - ``vce_peak`` row (both VBIAS2 extremes, every corner)
     - covered; met since the loop repairs of the first cut's review (R1, R2): 1.460 V worst
       (ff_cold, VBIAS2 = 1.615 V) in revision 3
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
     - ``make powerup-staggered``, recorded in ``doc/powerup.rst``
     - covered
   * - 11
     - A 1.2 us power-up bench at the eye's time step costs up to two hours a corner.
     - medium
     - Rails ramp in 100 ns; powerup and idle use a 1 ns step; stress stays within 60 ns.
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
     - fixed by the two-actuator loop of the first cut's review (R2)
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
     - Q1 fixed; the row is out of reach for the input stack and missed by the bias loop at the
       EN edge (D5, listed)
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
in the two tables that follow. The status column gives the run of revision 3 named under "Review
of the built IP" below.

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
     - While disabled the error amplifier's output is held at a replica level below the lowest operating point, and a replica of the header's timing releases NB and the tail once the header conducts, so B restarts above its final level.
     - ``vce_peak``; own row ``b_dip`` (lowest pair-base common mode after EN against its final
       value, at most 50 mV below)
     - fixed: ``vce_peak`` 1.460 V worst (ff_cold, VBIAS2 = 1.615 V), ``b_dip`` 24.4 mV worst
       (ss_cold)
   * - R2
     - The B-level loop had 5 to 16 dB of DC gain, was railed at every rail crossing, and a pmos
       limiter held the inbuf tail at 4.7 mA where about 10 mA was needed (B +233 mV at ss_hot
       with 2.625 V and 1.615 V).
     - high
     - A degenerated npn error pair with an hv pmos mirror drives the inbuf tail first, then a
       1/30 replica of the tail lifts the header gate past about 6 mA, with no limiter. The target
       was VBIAS2 - 0.475 V, half of IREF through an rppd hanging from VBIAS2, and since revision
       3 is VBIAS2 less a VBE over one rppd mirrored through an rppd and an rsil.
     - own rows ``b_level`` (-50 to 0 mV at the four rail crossings of every corner) and
       ``loop_gain``, ``loop_phase_margin``, ``loop_gain_margin`` (``lstb``)
     - fixed: B -37.3 to -18.9 mV, loop gain 50.1 dB or more, phase margin 60.7 degrees or more,
       gain margin 20.0 dB or more
   * - R3
     - The core tail carried 7.4 to 8.8 mA against 9 mA and DAC2 2.6 to 3.0 mA against 3.2 mA at
       mid code, because the L = 0.2 um units sat at 0.4 V against a 0.6 V diode.
     - medium
     - The NB diode sits under an hv cascode that holds its drain at the pair-emitter level. The 0.3 mA branch mirrored from IREF still runs at 0.40 V of drain voltage against the master's 0.67 V at ss_cold.
     - ``blevel`` prints each tail, sink and DAC current; own rows hold each within 5 %
     - fixed by revision 3 (D6): -2.3 to +2.7 % at every corner
   * - R4
     - The inbuf pair's VCB reached -0.44 V while enabled at the ss_cold crossing and its cascode
       -0.31 V at tt, because VCI divided the rail difference instead of following VBIAS2.
     - medium
     - VCI is a diode over a node 0.2 V below VBIAS2, clamped a few tens of millivolts below VBIAS1, and one microamp VBE above VBIAS2 when disabled.
     - own row ``vcb_forward``
     - out of reach (D5): the input stack is 0.36 to 0.47 V forward while enabled (listed, three
       attempts). Q2 is 0.23 to 0.31 V forward at T2 = 15 with 2 mA of photocurrent
   * - R5
     - After EN fell, the follower-sink drains reached 2.04 V, the pair emitters 1.36 V and HDR
       rose above VBIAS1. While disabled the inbuf cascodes were 0.72 V forward.
     - high
     - B is parked at a copy of its target through the followers, the follower sinks have hv cascodes, and the tail pass is break-before-make with a fast hold at disable.
     - own rows ``lv_voltage``, ``vcb_forward``, ``vce_disabled``, ``lv_voltage_disabled`` (the
       last two with and without photocurrent)
     - fixed except ``vcb_forward`` (D5): ``vce_disabled`` 1.214 V and ``lv_voltage_disabled``
       1.26 V with and without photocurrent, ``lv_voltage`` 1.312 V (ss_hot, VBIAS2 = 1.785 V)
   * - R6
     - ``stab`` kicked only the differential mode and looked 1 to 3 ns later, while the B-level
       loop settles in about 18 ns, so no loop was excited.
     - medium
     - ``stab`` adds a 1 mA common-mode step into both pair bases and a window 20 to 30 ns after it; ``lstb`` breaks the loop at its sense inputs.
     - ``stability`` and its own late-window row; ``lstb``
     - fixed: 0.08 mV late ringing worst (ss_cold)
   * - R7
     - The README gave 69.5 GHz of bandwidth at tt, which was the ff_cold figure (27.9 GHz at tt,
       18.4 GHz at ss_hot). The resonance of the pads with the junction fills the roll-off into a
       shelf within 0.5 dB of -3 dB from 28 to 60 GHz.
     - low
     - ``ac`` also prints the in-band ripple, and the README gives the figures per corner.
     - ``bandwidth`` (stretch)
     - fixed: 26.0 GHz at tt, 17.9 GHz at ss_hot, 65.3 GHz at ff_cold on the drawn core
       (stretch, printed)
   * - R8
     - Cn was 6.3 fF against 14.7 fF of Cbc(Q2). DAC1's cascode added 7.7 fF to OUT1 and DAC2's
       10.7 fF to OUT2, and DAC1's cascode node floated at code 0.
     - low
     - Cn and B1's pad are 3 um by 3 um (14 fF), and DAC1's cascode node has a microamp keeper.
     - own rows ``dac_capacitance`` (at most 10 fF an output); eye rows
     - fixed: the DAC paths add 8.0 fF (DAC1) and 8.5 fF (DAC2) at most, with DAC2's cascode at Nx=2
   * - R9
     - Six raw-reader tests read case files that ``.gitignore`` kept out of the repository, so
       they passed on a missing file. Five single changes to the measurements went through the
       tests: overshoot counted on the first excursion only, drift as the last value less the
       first, lv voltage across drain and source only or without the gate pairs, and a negative
       correlation accepted.
     - medium
     - The case files are committed under names that are not ignored, the tests assert the error each must give, and a known-answer case catches each of the five changes.
     - ``tests/``
     - fixed: each change was applied to a scratch copy and made a new test fail
   * - R10
     - The documents disagreed with the netlists: the pair's Nx, four values of the parking level,
       the VCE an npn would see on DAC1, and the inbuf current a side. Project files cited a plan
       that is not in the repository.
     - low
     - Each figure was taken again from the netlists and the runs, and the reasons are stated
       where the plan was cited. The README says how to run one bench at one corner.
     - reading the README, the netlists and the documents once more against the final run
     - fixed for the documents read once more against the netlists

Review of the revised plan
--------------------------

The revised plan was read once more against the first cut's levels before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 33 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Disabled with 2 mA of photocurrent, OUT2 sits 0.1 V above VBIAS2, and Q2 sees about 1.8 V
       of VCE if B is pulled low.
     - high
     - B parked near its operating level and the pair emitters held.
     - ``vce_disabled`` and ``lv_voltage_disabled`` at 0 and 2 mA
   * - V2
     - Q2's window: VCE <= 1.5 V at trims 0 needs B at least VBIAS2 - 0.42 V at 0 C, and
       VCB >= -0.3 V at T2 = 15 needs B at most VBIAS2 - 0.35 V.
     - high
     - One-sided B window of -50 to 0 mV against VBIAS2 - 0.45 V.
     - ``b_level``, ``vce_peak``, ``vcb_forward``
   * - V3
     - VCI = VBIAS2 + 0.6 V lies above VBIAS1 at the low rail crossing.
     - medium
     - VCI tracks VBE from VBIAS2 and is clamped below VBIAS1.
     - ``vcb_forward`` (listed)
   * - V4
     - Mirror units with L >= 0.5 um would multiply the tail's gate area by about 6 and break the
       enable time.
     - high
     - The units keep L = 0.2 um and the NB diode gets a replica drain.
     - ``enable_time``, mirror rows
   * - V5
     - An hv nmos DAC2 cascode for 6 mA would add 50 to 90 fF to OUT2.
     - medium
     - DAC2 keeps an npn cascode, now Nx=2.
     - ``dac2_capacitance``

Trial of the revised plan
-------------------------

A trial of the loop changes on a copy of the first cut (schematic, 2026-12-20) gave four more
cases.

.. list-table::
   :header-rows: 1
   :widths: 4 40 34 22

   * - #
     - What the trial showed
     - Consequence
     - Covered by
   * - P1
     - The start-up fix removed the dip of B after EN, but Q2 still reached 1.523 V at the EN
       edge from B parked 380 mV low.
     - B parked near its operating level.
     - ``vce_peak``
   * - P2
     - A reference of 0.735 VBIAS2 erred by +27 and -17 mV at the VBIAS2 extremes.
     - A target that follows VBIAS2 with a slope of 1.
     - ``b_level``
   * - P3
     - The loop gain fell to 14 to 16 dB at the low crossings, and the two actuators overlapped at
       ff_cold.
     - A tail actuator with gain at its floor, and the actuators in sequence.
     - ``bloop_gain``, ``b_level``
   * - P4
     - A loop starting from zero needed about 50 ns at the high crossing.
     - The loop is preset near its final state at enable.
     - ``enable_time``, ``b_dip``

Review of the built IP
----------------------

The IP as built up to revision 2 (eam_core drawn and extracted, the rest schematic) was run again
from a clean clone and probed where its margins were thin. Revision 3 of the bias answers D1 to D3
and D5 to D7. D4 belongs to the drawn signal path, which comes after it. The status column gives
the run of revision 3: ``signoff sim signoff/soutx.toml`` with every bench of the sign-off and five
mismatch samples (2026-12-21, the drawn core extracted), unless it names another.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - The B target moved by +99, +64 and -45 mV in three of five mismatch samples at ss_cold with
       VBIAS1 = 2.375 V and VBIAS2 = 1.785 V, and the eye fell to 0.342 V in the worst. Its current
       came from a 0.75 um / 0.2 um lv nmos mirroring NK from a 1.5 um / 0.2 um master.
     - high
     - A matching budget from the kit's mismatch models (``make tables``). The master and a 0.6 mA
       branch are 8 um / 4 um devices, the branch feeds a cascoded hv pmos mirror on VBIAS1, and
       the target is VBIAS2 less a VBE over one rppd, mirrored through an rppd and an rsil. The
       error pair has four npns a side under a long hv pmos mirror.
     - own rows ``eye_height_mismatch_crossing`` and ``function_mismatch_crossing`` (five samples
       at that crossing), ``b_level_mismatch`` (five samples at the rail crossings of ss_cold and
       ff_cold)
     - fixed: the eye 0.636 to 0.681 V over the five samples, no bit error, B -28.1 to -15.0 mV
   * - D2
     - No bench ramped the rails. With 10 us ramps at tt, VBIAS1 5 us ahead took the predriver
       followers to 1.86 V of VCE (EN low) and 2.50 V (EN tied).
     - high
     - A supported sequence: VBIAS1 - VBIAS2 between 0 and 1.5 V at every instant, ramps of 10 us
       or slower, EN low until the rails are in range or tied while VBIAS1 leads by 1 V at most.
       While disabled the parking level is held within one VSG of VBIAS1 by a clamp that a
       VBIAS2-gated hv pmos enables only while VBIAS1 leads.
     - own rows ``powerup_vce``, ``powerup_lv_voltage``, ``powerup_eam_forward``
       (``powerup_sequence``, three sequences at every corner); ``make powerup-staggered``
       outside CI
     - fixed: 1.302 V of VCE (ss_cold, VBIAS1 1.5 V ahead), 1.297 V on an lv MOS (ff_cold), no
       forward current in the EAM
   * - D3
     - The low rail crossing had no margin: 0.600 V at ss_cold and 0.608 V at ss_hot with 2.375 V
       and 1.785 V, because Q1 and its cascode shared about 0.67 V of forward VCB there.
     - medium
     - The Q1 cascode base sits midway between the rails, so it follows the rail difference.
     - ``eye_height_crossings`` (0.6 V, aim 0.63 V)
     - met: 0.629 V at ss_hot and 0.664 V at ss_cold with 2.375 V and 1.785 V, 1 mV short of the
       aim at ss_hot
   * - D4
     - The core stage sets the bandwidth: at ss_hot its gain falls 4.4 dB by 25 GHz, with about
       110 fF a side on 50 Ohm and no output shunt peaking.
     - medium
     - Not in revision 3: output shunt peaking comes with the drawn signal path.
     - ``bandwidth`` (stretch), ``eye_height`` at ss_hot
     - open: 17.9 GHz at ss_hot (stretch, printed)
   * - D5
     - ``vcb_forward`` cannot be met by a cascoded input pair: the pair and its cascode share the
       buffer's low output less one VBE less the input, about -0.7 V at every rail combination,
       so one of the two junctions is at least 0.35 V forward.
     - medium
     - None: the row stays printed as unmet, with this analysis and three recorded attempts
       (``out_of_reach``).
     - own row ``vcb_forward``
     - out of reach: 0.703 V at ss_hot with VBIAS2 = 1.785 V, on the error pair 7 ns after EN
       (listed); 0.36 to 0.47 V on the input stack while enabled
   * - D6
     - Mirrors ran 13 to 17 % low at ss, and the trim residual was 31.8 mV, because the 0.3 mA
       branch's drain sat at 0.40 V against its master's 0.67 V.
     - medium
     - The cascoded hv pmos mirror on VBIAS1 of D1, with the branch under an hv cascode, the NB
       diode under a cascode, and the sinks' cascodes on a line that follows the pair bases.
     - own rows ``mirror_core``, ``mirror_dac1``, ``mirror_dac2``, ``mirror_sink``,
       ``trim_residual``
     - fixed: -2.3 to +2.7 %, trim residual 1.48 mV at most (ss_hot)
   * - D7
     - CI took 27 minutes and 165 CPU-minutes on a clean clone, near CI's 120 minutes on a 2-core
       machine before any new row.
     - medium
     - ``stress`` and ``enable`` shortened to the events they need, short benches for rows that
       need no PRBS eye, and a budget of 120 CPU-minutes.
     - the README's recorded time of ``.ci/run`` on a clean clone
     - fixed: 13 minutes 49 seconds and 74 CPU-minutes, and 15 minutes 1 second and 81
       CPU-minutes, in two clean-clone runs with 8 cores (2026-12-21)

Review of revision 3
--------------------

The plan's revision 3 was read once more before it was built. S1 and S2 belong to the modes,
which come after this revision.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - CTLE switches at the inbuf emitters cannot turn on: the emitters sit at 0.65 to 0.90 V,
       where a 100 um lv nmos gated from 1.14 V is 276 Ohm to 147 kOhm.
     - high
     - Cs split into series halves, with an lv switch from the midpoint to VSS.
     - not built yet (listed)
     - open
   * - S2
     - A DCC current added at the inbuf load nodes comes out of the loop-set tail, and the eye at
       the low crossing falls to about 0.55 V.
     - high
     - DCC steers a coded fraction of the tail, so it is current-neutral.
     - not built yet (listed)
     - open
   * - S3
     - The mismatch rows would not fit B's window with sigma(B) = 8.5 mV, and the kit's dL and dW
       drawn once per instance rule out a 1 % ratio at L = 0.2 um.
     - high
     - sigma(B) within 4 mV and centred, long-L reference devices, the per-instance draws in the
       mismatch table, B not parked at the bottom.
     - the mismatch table of ``make tables``; ``b_level_mismatch``
     - fixed: B's sigma 2.7 to 2.9 mV over five samples at each rail crossing of ss_cold and
       ff_cold, with nominal levels of -26.1 to -18.9 mV
   * - S4
     - No parking level protects VBIAS1 up with VBIAS2 absent: Q2's collector junction clamps B2,
       and the B2 follower sees 1.52 to 1.88 V of VCE.
     - high
     - The supported sequence keeps VBIAS1 - VBIAS2 between 0 and 1.5 V at every instant.
     - ``powerup_sequence``; ``make powerup-staggered`` records the orders outside it
     - fixed within the supported sequence (D2)
   * - S5
     - A 90 CPU-minute budget cannot hold with DCC eyes at 16 codes and four corners.
     - medium
     - Budget of 120 CPU-minutes; DCC on a short clock-pattern bench.
     - the README's recorded time of ``.ci/run``
     - budget held for revision 3 (D7); the DCC bench comes with the modes

Findings on the built IP
------------------------

Cases found by running the built IP outside its sign-off benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - B1
     - A 5 ns disable put 2.29 V of VCE on a follower (ff_cold).
     - high
     - HXF reset while disabled, standing share in the error mirror.
     - own row ``vce_reenable``
     - fixed: 1.41 V
   * - B2
     - The eye at ss_hot was 6 % above its final height 21 ns after EN.
     - high
     - Dummy gate on NK switched with the branch.
     - own row ``enable_time_crossings``; ``enable_time``
     - fixed: 17.9 ns
   * - B3
     - ss_hot, 2.375 V / 1.785 V, rppd and cmim bcs: eye 0.543 V.
     - high
     - None kept: a 1/R tail moves the loss to rppd wcs.
     - ``make crossings``
     - open: listed with three attempts
   * - B4
     - Documents allowed VDD12 and IREF after the bias rails, overstressing npn13G2 and lv MOS, and
       did not say where 200 mVppd holds.
     - medium
     - VDD12 and IREF with the rails or ahead, input at the pins.
     - none
     - documents only
   * - B5
     - Enable took 21.2 ns at ff, 95 C, and 24.3 ns after a short disable at ss_hot's low
       crossing.
     - high
     - NK's dummy gate driven both ways from EN, sized for all switched NK mirrors.
     - ``make enable-data``
     - fixed: 12.0 ns
   * - B6
     - Documents called the ss_hot eyes with rppd at bcs met: 0.607 and 0.611 V at the eye bench's
       1 ps step, under 0.6 V at finer steps.
     - medium
     - Both listed as unmet with the other two.
     - ``make crossings``
     - open: listed with three attempts
