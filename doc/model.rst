Behavioural model
=================

``model/soutx.va`` is a Verilog-A model of the whole macro with the ports of ``soutx``, for runs too
long for the transistors: PRBS15 eyes, the bondwire sweep and system simulations. It is
continuous-time only (``ddt`` and plain expressions, no events), so OpenVAF compiles it and ngspice
loads it as an OSDI device. ``make model`` writes ``build/model/soutx.osdi``, and
``model/soutx_model.spice`` wraps it in a subcircuit ``soutx_model`` with the ports of ``soutx``,
so that a deck swaps one for the other by the subcircuit name. The parameters sit in a ``.model
soutx_fit soutx_va ...`` card that the model bench writes for each corner.

Equations
---------

The model has five parts, each a labelled section of the source:

- Input port. Each input sees ``rin`` in parallel with ``cin`` to VBIAS2.
- Limiting gain. The normalised drive is ``x = tanh(gm (vid - voff) / itail)``, where
  ``vid = v(inp) - v(inn)``. Its small-signal gain is ``gm`` and its limit is ``itail``.
- Pole pair. ``y'' + (wn / q) y' + wn^2 y = wn^2 x`` with ``wn = 2 pi fn``, solved with two
  internal states.
- Output stage. OUT1 sinks ``itail (1 - y) / 2 + idac1 + lsb1 T1`` and OUT2 sinks
  ``itail (1 + y) / 2 + idac2 + lsb2 T2``, both gated by EN. The ports have ``rl1`` to VBIAS1 and
  ``rl2`` to VBIAS2 with ``cout1`` and ``cout2`` to VSS. Because the loads hang from unequal rails,
  the unbalanced-load offset and the photocurrent's path through the loads and the EAM's series
  resistance come out of the circuit equations, with the EAM bench load outside the model.
- Rails. VBIAS1, VBIAS2 and VDD12 draw ``iq1``, ``iq2`` and ``iq12`` besides the output ports when
  enabled, and IREF sees ``riref`` to VSS.

EN and the trim pins switch at half of VDD12 through a ``tanh`` of 30 mV width, which keeps the
model free of events.

Parameters from block benches
-----------------------------

The sign-off's command bench ``model`` (``measure/model.py``) takes every parameter from block
benches of the corner it runs at, on the netlist that the sign-off simulates. No parameter is typed
in. The benches are:

- An operating point of the IP on its EAM load with 2 mA of photocurrent at mid code, for a static
  '1' and '0'. It gives the mean output levels, the rail currents and the IREF pin voltage.
- The signal path with both outputs held at those mean levels by voltage sources. A DC sweep of the
  input gives the transfer of the held currents, fitted with the ``tanh`` for ``gm``, ``itail``
  and ``voff``. The small-signal transfer from the input pins to the held currents, from 0.1 to
  150 GHz, is fitted with a pole pair and a pure delay for ``fn`` and ``q`` (the delay is dropped,
  since it does not change an eye). The admittances of the input and of each held output between
  1 and 30 GHz give ``rin``, ``cin``, ``rl1``, ``rl2``, ``cout1`` and ``cout2``.
- Each DAC at codes 0, 1, 2, 4, 8 and 15 with the tail steered to the other output, fitted with a
  straight line for its step. ``idac1`` and ``idac2`` are the sinks at code 0 that give the held
  outputs their measured currents at balance and mid code, so they also carry the arms' imbalance.

The fits are in ``measure/modelfit.py``. A fit that does not converge, or that leaves a parameter
at a bound, fails the bench. The bench then runs the model's 40 Gb/s PRBS7 eye in the sign-off's
``eye40`` deck with the model swapped in, and the same deck on the transistors, and prints both
heights and ``eye_err_pct``, which the specification bounds at 10 % at the typical corner.

Agreement
---------

The figures below come from ``signoff sim signoff/soutx.toml model --corner tt --samples 0`` and
the same command at ``ss_hot,ss_cold,ff_cold`` (2026-12-21, on revision 3 of the bias). The
transistor heights are those of the schematics of inbuf, predrv and bias with the drawn eam_core
extracted. The model heights come from the model with the parameters fitted at that corner.

=========  ===========  ===========  ========  =========  =========  ========  ======
corner     model eye    transistors  error     gm         itail      fn        q
=========  ===========  ===========  ========  =========  =========  ========  ======
tt         0.763 V      0.796 V      4.08 %    220 mA/V   9.37 mA    54.0 GHz  0.69
ss_hot     0.723 V      0.689 V      4.90 %    159 mA/V   9.25 mA    41.8 GHz  0.59
ss_cold    0.777 V      0.768 V      1.27 %    198 mA/V   9.34 mA    46.6 GHz  0.62
ff_cold    0.793 V      0.758 V      4.65 %    279 mA/V   9.34 mA    64.8 GHz  0.85
=========  ===========  ===========  ========  =========  =========  ========  ======

The sign-off judges the typical corner alone. The other corners were run to see that every fit
converges there, since the PRBS15 and bondwire runs fit the model at each corner.

The model leaves out the predriver's and the pair's large-signal slewing. Its edges are those of
the small-signal pole pair behind an instant limiter, so its eye is within about 5 % of the
transistors' rather than equal to it.

The model fault
---------------

The planted fault ``tests/faults/nb_diode_twelve_units.patch`` draws one unit of the NB diode in
the bias block with m=7, so that the diode has twelve tail units in place of six, which halves
every current mirrored from NB. On a patched copy, the model bench at tt (``signoff sim
signoff/soutx.toml model --corner tt``, 2026-12-21, schematic) fitted ``itail`` at 4.87 mA against
9.38 mA, ``lsb2`` at 0.223 mA against 0.413 mA, and a model eye of 0.400 V against 0.421 V for the
transistors (5.12 % apart). The power-up bench on the same copy (``signoff sim signoff/soutx.toml
powerup``, 2026-12-21, schematic) gave a junction step after power-up of 0.40 to 0.47 V at the four
corners, below the 0.6 V bound of the ``startup`` row, which is the row that the sign-off's
``[[fault]]`` entry expects to fail.
