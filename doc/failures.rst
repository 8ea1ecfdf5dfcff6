Design failures
===============

Each failure met while building the IP, with its cause and fix. The first notes' figures are from
the schematic at tt unless a corner is named, and the later groups say where theirs come from. The
notes from "Mirrors short of headroom at ss" on belong to revision 3 of the bias. Their figures come
from ``signoff sim signoff/soutx.toml BENCH`` at the corners named, on 2026-12-21, with the
schematics of inbuf, predrv and bias and the drawn eam_core extracted.

Error amplifier with no headroom
--------------------------------
The first B-level loop used an npn pair with an sg13_hv pmos mirror load on VBIAS2. The hv pmos
needs about 1.2 V of VSG at 25 uA, so the mirror node sat at 0.47 V, the reference-side npn
saturated and the loop never regulated (B common mode 1.21 V against a 1.26 V reference).
Fix: resistive loads to VBIAS2, whose collectors sit near 1.4 V, and an hv nmos follower into the
tail line.

Cascode-base divider loaded by its own switch
---------------------------------------------
VCI came out at 2.08 V instead of about 2.35 V because the hv pmos switch at the top of the
dividers dropped 0.2 V. Fix: a switch four times wider, and later one of its own.

Shared divider top leaked from VBIAS2 when disabled
---------------------------------------------------
With the VCD1 divider and the inbuf cascode-base divider on one switched node, the disabled
state had a path from VBIAS2 through both dividers to ground, and the idle current was
207.6 uA at 95 C against the 200 uA limit. Fix: a separate switch for each divider (81.3 uA).

Error pair forward-biased when disabled
---------------------------------------
Pulling the error amplifier's output low in power-down forward-biased the reference-side npn's
collector junction by 0.88 V. Fix: the loads stay on VBIAS2, and the follower that drives the
tail line loses its drain instead.

Parking level too low
---------------------
The power-down parking level for the follower bases came out at VBIAS1 - 0.91 V at 95 C, which
left Q1 with 1.50 V of VCE in the disabled state. Fix: a shorter parking resistor (VBIAS1 -
0.72 V, Q1 at 1.31 V).

Simulator stall at enable
-------------------------
The enable bench stopped with 'timestep too small' in the inbuf pair 4 ns after EN rose, and one
stress run stopped the same way. The npn13G2's self-heating network stalls at zero current, and
the inbuf pair, the error pair and the DAC2 cascode carried none when disabled. Fix: microamp
keepers from the always-on NK line at each of those emitter nodes.

Inbuf tail overshoot at enable
------------------------------
At enable the error amplifier starts with its output at VBIAS2, so the follower drove the inbuf
tail to well over 20 mA. The buffer outputs collapsed, B fell, and a follower reached 1.93 V of
VCE in the stress bench at tt with VBIAS2 at 1.615 V. Fix: the tail line takes a fixed 0.375 mA
plus at most about 0.4 mA from the loop, so that the inbuf tail stays within about 4 to 8 mA.

Input pair without cascodes
---------------------------
A first cut of the input buffer left out the common-base cascodes. With the collectors at
VBIAS2 + 0.45 V and the emitters a VBE below VBIAS2, the pair's VCE reached 1.45 V at tt, and the
colder corners would pass 1.5 V. Fix: common-base cascodes, based at VBIAS2 + 0.65 V, which
leave the pair near 0.6 V.

Enabling edge ahead of the header
---------------------------------
The NB line and the inbuf tail came up about 1 ns before the header, which has a 1 pF gate. The
tail pulled the buffer outputs down to 0.6 V, B followed, and a follower reached 1.74 V of VCE in
the stress bench at tt. Wider drivers on the header gate alone still left a dip, because the gate's
fall couples into the parked buffer outputs. Fix: the header gate itself holds NIT and NB low, so
the tail and the follower sinks start only once the header is on (1.51 V, then 1.43 V with the
parking level below).

Disabling edge above VBIAS1
---------------------------
When EN fell, the tail stopped before the header opened, the buffer outputs rose to VBIAS1, and
the header gate's last 0.6 V of swing kicked them further, to 2.74 V. VCI meanwhile fell to VBIAS2,
so an input cascode reached 1.70 V of VCE at ff_cold. Fix: 1.3 pF on HDR, and the VCI divider's
switch at its VBIAS2 end, so that VCI rises to VBIAS1 when disabled.

Reference that moved with the resistor corner
---------------------------------------------
VBIAS2 - 0.45 V made as a mirrored current through an rppd came out at VBIAS2 - 0.39 V at ss_cold.
Fix: a ratio of two rppd, 0.735 VBIAS2, within 25 mV of VBIAS2 - 0.45 V over the rail range.

Loop range too high at the bottom
---------------------------------
At ss_cold the B-level loop sat at its lowest tail current, 3.7 mA, with B 48 mV below the
reference. Fix: 0.225 mA fixed plus up to 0.6 mA from the loop on the NIT diode (about 2 to
8.5 mA of tail), and 7.5 kOhm error-pair loads, whose swing turns the follower fully off.

Operating point at ss_hot
-------------------------
After the reference and VCI changes the enabled operating point at ss_hot stopped converging,
with a NaN in an npn's self-heating network. Fix: rshunt = 1e12 in the sign-off's SPICE options.
The disabled operating point with 2 mA of photocurrent did not converge at ss_hot either. Fix: the
enable bench ramps the photocurrent in over the first 2 ns, while the driver is still disabled.

Thin eye margin at ss_hot
-------------------------
With Q1, Q2 and the cascode at Nx=6 the eye at ss_hot was 0.609 V against the 0.6 V limit. Nx=4
gave 0.553 V and Nx=8 0.633 V, so the stage uses Nx=8. A 10 mA tail gave 0.655 V, but the
specification sets the tail at 9 mA.

Overshoot read from the level before the step
---------------------------------------------
At ss_cold, where the loop then sat at the end of its range, ``measure.bloop`` took the level just
before the step as the initial peak and read 31 %. Fix: the initial peak is the largest excursion
from the pre-step level, and a response that only creeps towards its final value reads 0 %.

DAC2 cascode over its capacitance budget
----------------------------------------
The first ``dac_capacitance`` bench held both outputs of the whole IP at their mean levels and
took the admittance at 20 GHz with each DAC's cascode in place and then scaled to a millionth.
DAC2 with its Nx=4 npn cascode added 13.0 fF (ff_cold) to 15.2 fF (ss_hot) to OUT2, against
10 fF in the budget, while DAC1 with its hv nmos cascode added 7.8 to 7.9 fF to OUT1. That bench
also scaled the cascodes by instance name, which fails on the extracted core.

Fix: the DAC2 cascode is an Nx=2 npn13G2. Each DAC now forms one subcircuit with its cascode and
keeper (``dacsink1``, ``dacsink2`` in ``ip/dac4.spice``), and the bench holds these two alone,
with NB, NK and VCD1 made as the bias block makes them and VCD2 at VBIAS2 - 0.3 V behind its
resistor. With the Nx=4 cascode and VCD2 at the old VBIAS2 - 0.45 V, the new bench reads 14.1 fF
at tt and 15.2 fF at ss_hot, where the first one read 14.0 and 15.2 fF. The figures below are
the DAC paths' schematic devices (``signoff sim signoff/soutx.toml dac_capacitance --corner X``,
2026-12-20). The drawn wiring is not in them.

=========  ==============  ================  ==============  ================
corner     DAC1 mid (fF)   DAC1 max (code)   DAC2 mid (fF)   DAC2 max (code)
=========  ==============  ================  ==============  ================
tt         7.82            7.94 (15)         7.64            7.68 (15)
ss_hot     7.72            7.78 (15)         8.46            8.49 (11)
ss_cold    7.82            7.89 (15)         8.08            8.10 (7)
ff_cold    7.89            8.03 (15)         7.05            7.09 (15)
=========  ==============  ================  ==============  ================

On the extracted core the whole IP's eye went from 0.602 V to 0.612 V at ss_hot and from
0.760 V to 0.771 V at tt (``signoff sim signoff/soutx.toml eye40 --corner ss_hot --samples 0``,
and the same at tt, 2026-12-20). The extraction puts 8.1 fF of wiring on OUT2, where it put
8.5 fF before. At the ss_hot rail crossing with VBIAS1 = 2.375 V and VBIAS2 = 1.785 V the eye is
0.595 V, still under the 0.6 V of ``eye_height_crossings``, against 0.586 V with the Nx=4 core.

The smaller cascode costs DAC2 full-scale current, because its larger VBE leaves the unit sinks
less drain voltage. At code 15, with OUT2 held at VBIAS2 - 0.3 V and VCD2 at VBIAS2 - 0.3 V,
DAC2 sinks 4.14 mA at ss_hot where Nx=4 sinks 4.57 mA, and 5.28 against 5.44 mA at tt (a scratch
deck on the schematic sinks, 2026-12-20). The trim search below loses range with it.

DAC2 range short at the slow corners
------------------------------------
The trim search restores the mean junction bias at 2 mA of photocurrent to its value with no
photocurrent and both DACs at 0 within 0.3 mV at tt and 0.9 mV at ff_cold, with DAC2 at code 15
and 13. At ss_hot and ss_cold DAC2 runs out at code 15 with the bias still 28 and 31 mV low.
Fix: open. DAC2 needs about two more codes of range at the slow corners.

With the Nx=2 DAC2 cascode (above) and the extracted core, DAC2 runs out at code 15 at tt,
ss_hot and ss_cold with the bias still 7.9, 50.3 and 47.3 mV low. At ff_cold the search ends
0.16 mV off, at codes 5 and 15 (``signoff sim signoff/soutx.toml trim --corner X``, 2026-12-20).
The Nx=4 core, run the same way, gave 28.0 mV at ss_hot. VCD2 is still VBIAS2 - 0.45 V in these
runs, and raising it gives the unit sinks back some of the drain voltage.

Staggered power-up
------------------
With VBIAS1 and VBIAS2 ramped 1 us apart, the inbuf pair reaches 1.86 V (EN low) and 2.12 V (EN
tied high) of VCE at tt when VBIAS1 comes first, and up to 2.19 V at ff_cold. When VBIAS2 comes
first, the EAM junction is forward biased by 0.84 V with 4.2 to 6.9 mA. With EN held low, Q1
reaches 1.62 V of VCE at tt even when the rails ramp together, and EN's later edge puts 1.61 to
1.83 V across a follower sink. Ramped together with EN tied to VDD12, the IP stays within 1.5 V of
VCE and 1.32 V on every lv MOS at tt and ff_cold, but not at ss_cold (1.56 V of VCE). Forward VCB
stays above 0.3 V in every run, as in the stress bench. So no sequence is supported at every
corner, and the first cut's sequence (VBIAS1 not later than VBIAS2, EN low until the rails are
up) is not supported at any. Fix: open. ``doc/powerup.rst`` holds the runs.

Follower sink at the enable edge
--------------------------------
When EN rises in 1 ns after the rails are up, the predriver's follower sink (xmsn) sees 1.73 V
from drain to source at tt, with either rail order. The cause is not traced yet. The same device
is the worst of the stress bench at the disable edge (the ``lv_voltage`` row). Fix: open.

Cascode node split in two by the layout
---------------------------------------
The first drawn core placed each half of the cascode above its own half of Q1 and joined
nothing else, so LVS found two c1 nets and six npn13G2 where the schematic has four once
parallel units are merged. Fix: the two halves of c1 are joined by a Metal5 strap across the
cascode row.

B1's pad capacitor on the wrong plate
-------------------------------------
The schematic had B1 on the top plate of its pad capacitor, while the drawn pad mirrors Cn and
puts B1 on the bottom plate, as Cn puts B2. LVS reported the plates exchanged. Fix: the pad is
written as ``xcp1 vss b1`` in the schematic. The eye at ss_hot stayed at 0.626 V.

Small pads and a short gate bar
-------------------------------
The first DRC run found Metal1 pads under the 0.09 um2 minimum area (M1.d) at the DAC1 cascode
gate and at the keeper drains, and the tail gate bar ending 0.02 um past its outer contacts
(Cnt.d asks for 0.07 um). Fix: larger pads and a bar 0.1 um longer at each end. A taller gate
pad on the DAC1 cascode then came within 0.16 um of the source strips (M1.b), so that pad is
widened sideways instead.

Output wiring on the extracted core
-----------------------------------
With the first drawn core the whole IP's eye at ss_hot fell from 0.626 V to 0.597 V. Lumped
capacitors in a copy of the schematic showed that the outputs alone explain the loss (0.597 V
with 10 fF on each output), while 10 fF on each base changed nothing. The extraction gave
11.6 fF on OUT1 and 11.0 fF on OUT2, and about 2 fF of each sits in the 10 um wide heads of the
load resistors, which no wiring change can remove. Fix: the collector strips are contacted by
via stacks in place of Metal1 stubs, the OUT1 bus is a 0.4 um Metal4 line clear of the capacitor
plates and of the cascode emitters, the Q2 collectors join on Metal3 away from the VCAS bus, and
RL2 sits straight above the DAC2 cascode. The extraction then gave 10.9 fF on OUT1 and 8.5 fF on
OUT2, and the eye at ss_hot came back to 0.602 V (``signoff sim signoff/soutx.toml eye40 --corner
ss_hot --samples 0``, 2026-12-20).

Device probes on the extracted core
-----------------------------------
The idle and stress benches save every device node of the schematic through the hierarchy, for
example ``xdut.xcore.xdac1.g0``. The extracted core is one flat subcircuit whose nets keep the
schematic names with underscores (``xdac1_g0``), so 16 DAC nodes went unsaved, ``measure.devices``
stopped and the idle run gave no figures. The stage's own nets (``c1``, ``te``, ``dn1``) keep
their names and are found. Since the DAC sinks became subcircuits, the DAC nodes inside the
extracted core are ``xsink1_dn``, ``xsink1_xdac_g0`` to ``xsink1_xdac_g3`` and
``xsink1_xdac_xsw0_tb`` to ``xsink1_xdac_xsw3_tb``, and the same under ``xsink2``, 18 in all.
Fix: ``measure.devices`` takes the drawn cells (``--drawn eam_core``) and names every net of a
subcircuit inside them the way the extraction does, for the probe list and for the stress
figures alike.

The notes below come from the repairs after the review of the first cut. Their figures are from
the schematic, each from one bench at one corner with ``signoff sim signoff/soutx.toml BENCH
--corner CORNER`` on 2026-12-20.

B-level loop railed at the rail crossings
-----------------------------------------
The first cut's loop (one npn pair with 7.5 kOhm loads into an hv nmos follower, and a pmos
limiter on its output) had 5 to 16 dB of DC gain and capped the inbuf tail at 4.7 mA, so B sat
+233 mV high at ss_hot with 2.625 V and 1.615 V and -79 mV low at ss_cold with 2.375 V and 1.785 V.
Fix: a degenerated npn pair with an hv pmos mirror load drives the inbuf tail gate through an
npn follower, with no limiter. A 1/30 replica of the tail turns on a pmos that lifts the header
gate once the tail passes about 6 mA, so the header absorbs the rest of the drop at the high
crossings. After the fix the tail stays within 1.8 to 7.7 mA, the DC loop gain is 47 to 89 dB, and
B is within -45 to -13 mV of VBIAS2 - 0.45 V at the sixteen crossing runs (blevel, lstb).

Header path nearly unstable
---------------------------
The replica path to the header gate first had its pole at the header gate (2 kOhm and about
1 pF) and 15 dB more gain than the tail path. The phase margin was 4.7 degrees at tt with 2.625 V
and 1.615 V (lstb). Fix: a 100 ns low-pass between the replica's resistor and the actuator gate,
so that the tail path alone sets the crossover. Phase margin 61.5 degrees at the worst run
(ff_cold, 2.625 V and 1.615 V), with the compensation capacitor enlarged as the error amplifier
was made faster.

B target off by 86 mV
---------------------
Half of IREF through an rppd was meant to give VBIAS2 - 0.47 V, but the copy's drain sits below
the master's and it carries about 19.5 uA, so the target came out at VBIAS2 - 0.364 V at tt.
Fix: the resistor is sized to the shift measured over the four corners, 48.3 um. The copy's
error moves opposite to the resistor corner, so the shift spreads by about 15 mV over the
corners (B offset -45 to -13 mV).

Inbuf pair stalled the simulator at enable
------------------------------------------
With the cascode base generator biased from NB, VCI still sat near VBIAS2 when the tail started,
the inbuf pair went deep into saturation and ngspice stopped with 'timestep too small' in the
pair 4 ns after EN (stress and enable at ss_cold). Fix: the VCI generator is switched by ENH
and fed from the always-on NK line, so it is up before the header.

Preset switch open at ss_cold
-----------------------------
The hv nmos that held the error amplifier's output at its preset level while disabled had 2.4 V
on its gate and could not pass 1.35 V at ss_cold. EOUT floated to 2.13 V, the tail started at
several times its final current and the inbuf tail gate reached 1.23 V (stress, ss_cold). Fix: a
complementary pair of hv switches.

B dipped after enable
---------------------
With the preset one VBE above a floor replica, the tail started near its value at the ss corner's
own rails. At the low crossing it was too much, and B fell 290 mV below its final level 8 ns after
EN (stress, ss_cold, VBIAS2 = 1.785 V), which put Q2 at 1.60 V of VCE. Fix: a preset 80 mV lower
(a four-finger diode and a wider replica), so that the tail always restarts low and B starts
above its final level.

Error-amplifier tail in triode
------------------------------
After the preset fix B took 40 ns to come down from its start level, because the error pair's
tail sat under an hv cascode with only 0.1 V left for the lv sink at ss_cold with VBIAS2 =
1.785 V, and the amplifier slewed at a sixth of its design rate. Fix: no cascode, since the tail
node never exceeds 1 V.

Follower saturated at the enable edges
--------------------------------------
The NIT hold and the pass switch overlap for a fraction of a nanosecond at each edge. With the
follower's collector on VBIAS2, its VCE reached 1.51 V (stress, ss_cold, VBIAS2 = 1.785 V). A
5 kOhm collector resistor then saturated it and stalled the simulator. Fix: a weak hold
(one 2 um hv device) and a 1 kOhm collector resistor.

NB cascode gate above the lv limit
----------------------------------
The lv cascode that holds the NB diode's drain at the pair-emitter level needed 1.35 V on its gate
at ss_cold with VBIAS2 = 1.785 V, over the 1.32 V that an lv device may see, and its generator
floated to VBIAS2 when disabled. Fix: an hv cascode with an hv replica diode, and a generator
cut off at both ends when disabled.

Follower sinks in triode under their cascodes
---------------------------------------------
The hv cascodes added over the follower sinks ran at five times the density of their gate
replica and left the sinks at 0.17 V, 25 % low at tt. Fix: cascodes twice as wide and a narrower
replica diode (sink drains 0.33 to 0.36 V).

Cascode base too low when disabled
----------------------------------
VCI when disabled was meant to sit 0.45 V below VBIAS1 from a 2 uA keeper through 225 kOhm. The
keeper carries about 5 uA, so VCI came out near VBIAS2 and the inbuf pair was 0.83 V forward
(stress, t = 0, ss_cold). VBIAS1 - 0.45 V is also too low at the low rail crossing at 0 C. Fix:
VCI one small VBE above VBIAS2 from a 150 kOhm feed, which holds the pair and its cascodes near
0.3 V forward at both crossings.

Tail running on after the header opened
---------------------------------------
With the NIT hold on ENHB, the inbuf tail stopped 2 ns after EN fell, because ENHB rises slowly
under its load, while the header was already open. The tail pulled the buffer outputs to 0.57 V,
B fell to 0.85 V and the inbuf pair was 1.02 V forward (stress, ss_cold, VBIAS2 = 1.615 V). Fix:
a local inverter of ENH drives the hold, and the pass is two switches in series (ENH and a late
copy of the header replica), so that it opens at once when EN falls and closes only after the
hold has let go at enable.

Tail gate coupling into the pair emitters
-----------------------------------------
When the pass closes, the inbuf tail gate rises by about 0.4 V in 0.3 ns, and the sink's
gate-drain capacitance lifted the pair emitters, which carry only the keeper current, to 1.33 V
(stress, ss_cold, VBIAS2 = 1.785 V). A stronger keeper pulled the parked buffer outputs down
through the cascodes and parked B at 0.93 V, so it was dropped. Fix: about 1 pF on the tail node
(lv_voltage 1.24 V there).

Error pair at 1.55 V of VCE before NB
-------------------------------------
Until NB is up, the error pair carries only its keeper, so the mirror diode sits one small VSG
under VBIAS1, and Q_a saw 1.55 V of VCE at ff_cold with VBIAS1 = 2.625 V, both disabled and in
the first 2 ns after EN. Fix: about 20 uA more through the mirror diode while HSEQD holds the
loop. A longer mirror did the same but railed the loop at ss_hot with 2.375 V and 1.785 V.

Follower VCE at the high crossing
---------------------------------
With B now held at its target at ff_cold with 2.625 V and 1.615 V, the low follower reached
1.528 V of VCE with T2 = 15 (stress). Fix: 70 Ohm collector resistors in place of 50 Ohm
(1.492 V).

Switched sinks above the lv limit
---------------------------------
The lv sinks of the VCI generator sat under hv switches gated by ENH, so their drains followed
the switched nodes to 1.35 to 1.41 V at ff_cold. Fix: a cascode on VDD12 under each switch
(lv_voltage 1.32 V at ff_cold).

Benches that reached the core's devices by name
-----------------------------------------------
On the extracted core, ``blevel`` gave no figures: it read the tail and DAC currents from the
devices' names (``@n.xdut.xcore.xmt...``), which the extraction renumbers, so the ``b_level`` row
and the four mirror rows failed with a missing device (``signoff run``, 2026-12-20). Fix: the tail
and DAC currents are read from the voltage across the 50 Ohm loads with the photocurrent off, one
trim setting at a time, against a copy of the load resistor in the bench. The figures agree with
the device currents within 0.2 % at tt, ss_cold and ff_cold. ``dac_capacitance`` scaled the
cascodes by name in the same way and now measures the DAC sinks alone.

Sign-off time on the drawn core
-------------------------------
With the drawn core in every bench the whole IP's sign-off took 32 minutes of wall time and 220
minutes of CPU time on 8 cores (``signoff run signoff/soutx.toml``, 2026-12-20). An eye40 run took
88 s against 38 s on the schematic, because Magic's netlist has each of the 216 MOS fingers as a
device of its own, and ``b_dip`` ran ``enable`` twice more at each corner. Fix: ``make extracted``
merges the parallel fingers of Magic's netlist into 60 devices with ``m`` (the eye at tt is the same
to the last digit), and ``b_dip`` runs at the corners' own rails, with ``enable`` at a 2 ps step.
The whole ``.ci/run`` then took 14 to 16 minutes of wall time and 82 to 95 minutes of CPU time on
8 cores (two clean-clone runs, 2026-12-21).


B target at the passive crossings
---------------------------------
The crossing runs put B at -86.9 mV against VBIAS2 - 0.45 V with high-ohmic passives and fast npns,
and at +4.0 mV with low-ohmic passives and slow npns, outside the -50 to 0 mV window (``make
crossings``, 2026-12-21). The target is VBIAS2 less half of IREF through an rppd, so its shift moves
with the resistor corner, which the sign-off corners only ever move together with the transistors.
Fix: revision 3 of the bias makes the shift a VBE over one rppd mirrored through an rppd and an
rsil, so that the resistor corner cancels in the ratio and the rsil share cancels the VBE's
temperature slope (note "B target that followed mismatch and the resistor corner"). The passive
crossings then gave -36.2 mV and -19.9 mV (``make crossings``, 2026-12-21).

Model transfer fitted with the wrong sign
-----------------------------------------
The first model bench fitted the difference of the held output currents as if it were the
difference of the sinks, and the fit stopped because the current fell as the input rose. A held
output's current is its load's current less what the IP sinks there. Fix: the transfer is fitted
on the held currents, whose difference rises with the input, and the sinks at code 0 are worked
out from the held currents at balance.

Pole pair caught in a local minimum
-----------------------------------
With the frequency in hertz and the delay in seconds as fit variables, the bounded least-squares
fit of the signal path's transfer stopped at a 6.7 GHz pole and a 84 ps delay, and the model's
eye came out at 0.117 V against 0.772 V for the transistors (85 % off, ``signoff sim
signoff/soutx.toml model --corner tt``, 2026-12-21). Fix: the fit runs on the gain, frequency and
delay normalised to the response's 3 dB point, with the delay bounded below two periods there and
18 starting points. It then found 57.1 GHz, Q = 0.72 and 2.4 ps, and the model's eye came within
4.1 % of the transistors'.

Power-up with VBIAS1 ahead of VBIAS2
------------------------------------
The supported power-up lets VBIAS1 lead VBIAS2 by up to 1.5 V. In the first runs of the
``powerup_sequence`` bench, the sequence that ramps VBIAS1 1.5 V ahead took the error pair's Q_a,
Q1 and both predriver followers to 1.70 V (ss_hot) to 1.86 V (ff_cold) of VCE at the end of
VBIAS1's ramp, with VBIAS2 still 1.5 V lower. The rails ramped together stayed at 1.38 V or less.
The parking level is a copy of the B target taken from VBIAS2, so the parked B sat 1.75 V below
VBIAS1 at tt, and each of those devices has about VBIAS1 less one VBE on its collector. Fix: while
disabled, an lv pmos diode from VBIAS1, switched by ENH, holds VPARK within one VSG of VBIAS1. The
same runs then gave 1.16 V (ss_hot) to 1.30 V (ff_cold) in that sequence and 1.38 V at most in any
(``signoff sim signoff/soutx.toml powerup_sequence --corner X``, 2026-12-21). At the corners' own
rails the parked B now sits 0.09 V (ss_cold) to 0.25 V (ss_hot) above VBIAS2 - 0.47 V.

Reverse leakage read as forward current
---------------------------------------
The EAM's forward current is the largest current of the load's forward diode over the run. In the
supported sequences the junction is never forward biased, and the figure came out at -2.3e-33 mA
at tt, which meets its 1 mA bound only by being negative. Fix: ``powerup_sequence`` counts reverse
current as none, so the figure is 0 or a forward leakage far below a picoamp.

EN tied with VBIAS1 ahead
-------------------------
The supported sequence was first meant to allow EN tied to VDD12 with VBIAS1 up to 1.5 V ahead.
With 10 us ramps, VDD12 ramping with VBIAS1 and VBIAS2 starting 4 us later (at most 1.48 V
behind at tt), a predriver follower saw the whole of VBIAS1, 2.5 V of VCE at tt (``make
powerup-staggered``, 2026-12-21). The IP is enabled while VBIAS2 is still low, so B stands far above
its target of VBIAS2 - 0.47 V. The B-level loop takes the inbuf tail to the top of its range, the
header actuator opens the header, and the buffer outputs and B fall to 0 V for about 2.5 us. With
VBIAS2 starting 1 us after VBIAS1 (at most 0.92 to 1.02 V behind), every npn13G2 stayed within
1.41 V at tt, ss_cold and ff_cold (``signoff sim bench/outside.toml powerup_staggered`` with
``--at ramp=1e-5 --at stagger=1e-6 --at vbias1_first=1 --at en_tied=1``, 2026-12-21). Starting
2 us after (1.08 to 1.20 V behind) gave 1.50 V at ss_cold, 1.66 V at tt and 2.20 V at ff_cold.
Fix: open. EN may be tied only while VBIAS1 leads by 1 V at most, and is held low
otherwise. Holding ENH low until VBIAS2 is within about 1 V of VBIAS1 would lift this, but that
belongs to the enable level shifter, not to the parking level.

Mirrors short of headroom at ss
-------------------------------
The core tail, DAC and follower-sink currents ran 13 to 17 % low at the ss corners, and DAC2 ran out
of trim range (31.8 mV of residual at ss_hot). The 0.3 mA branch mirrored from IREF had its drain at
0.40 V against its master's 0.67 V at ss_cold, and its pmos diode on VDD12 left no room for a
cascode. Fix: the master and a 0.6 mA branch of twelve master units are 8 um / 4 um devices, the
branch sits under an hv cascode whose gate is the master's VGS plus one cascode VGS, and the branch
feeds a cascoded hv pmos mirror on VBIAS1 (L = 1 um) that drives the NB diode and the B target. The
four mirror rows then came within -2.3 to +2.7 % and the trim residual within 1.5 mV at every corner
(``blevel`` and ``trim``).

B target that followed mismatch and the resistor corner
-------------------------------------------------------
Half of IREF through an rppd, mirrored by a 0.75 um / 0.2 um device from a 1.5 um / 0.2 um master,
moved B's target by +99, +64 and -45 mV in three of five mismatch samples at ss_cold with VBIAS1 =
2.375 V and VBIAS2 = 1.785 V, and by -86.9 mV at a passive crossing. Fix: the target is VBIAS2 less
a VBE over one rppd mirrored through an rppd and an rsil, plus a share of the mirrored branch
current through the rppd, so that the resistor corner cancels in the ratio and the rsil share
cancels the VBE's temperature slope. B's mismatch spread at the rail crossings of ss_cold then had a
sigma of about 2.9 mV over five samples (``blevel``), and ``b_level_mismatch`` stayed within -28.1
to -15.0 mV.

Gate charge of the long branch onto NK
--------------------------------------
The 0.6 mA branch's devices have 384 um2 of gate. When the branch left triode at EN, their gate-
drain capacitance moved NK, which only IREF restores, over tens of nanoseconds, and every current
mirrored from it moved with it (``enable``). Fix: a 32 um / 4 um dummy gate on NK whose source and
drain an inverter from EN drives the other way.

Units' drain above the lv rating at EN
--------------------------------------
With the NB diode under a cascode and NB driven by a follower, the cascode's gate came up before NB,
and the units' drain rose towards the cascode gate less one threshold while the units were still
off. Fix: an lv diode from the units' drain to NB, which lifts NB instead.

NB overshoot at enable
----------------------
With NB driven by a follower from the cascoded diode's drain, NB overshot its final level by 38 to
75 mV after EN at every corner, because the follower loop's NB line is far heavier than its high
node. OUT2 fell to 0.76 V while B2 was still near its start level, and Q2 was 0.81 V forward
(``stress`` at ff_cold with VBIAS2 = 1.615 V). A capacitor from the high node to ground made it
worse (105 mV). Fix: 1 pF from the high node to NB, which feeds its steps straight onto the line
(12 mV of overshoot, Q2 0.60 V forward). It costs 1.5 ns of enable time at ss_cold (16.3 ns against
14.8 ns); 0.73 pF gave 30 mV and 15.8 ns.

NB pulled below ground at disable
---------------------------------
With that capacitor in place, the hold that pulls the high node to ground at disable dragged NB to
-0.21 V, and a DAC switch pmos saw 1.47 V between drain and bulk (``stress``, ff_cold). Fix: the
high node is first tied to NB by an hv switch on ENHB, so the capacitor discharges into itself, and
only then held low (1.30 V).

Error pair with eight npns a side
---------------------------------
With the error pair's devices split eight a side for matching, some operating points of the
``blevel`` and ``idle`` runs failed to converge. Four a side at 0.2 mA a side converge at every
corner and crossing, and ``b_level_mismatch`` is met with them.

Phase margin with the long mirror
---------------------------------
The error amplifier's hv pmos mirror grew to three 20 um / 0.6 um devices a side for matching, and
its pole at the mirror diode took the loop's phase margin below 60 degrees at ff_cold with 2.625 V
and 1.615 V. Fix: the compensation capacitor grew to 104 um by 104 um (60.7 degrees at that
crossing, ``lstb``).

Unit cascode line above VDD12 when disabled
-------------------------------------------
The unit cascode line (DAC1 cascode, follower-sink cascodes) follows the pair bases, and while
disabled B parks well above its operating level, so the lv sinks under those cascodes came within
reach of 1.32 V. Fix: while disabled an hv pmos switch on ENH holds the line to one pmos VSG over
VDD12.

Predriver sinks under the unit cascode line
-------------------------------------------
The follower sinks' cascodes moved to the unit cascode line, so that the sinks' drains sit at the
tail units' drain level, and grew to 13 devices of 10 um for that density. Their drain junction on B
took the bandwidth at ss_hot from 18.1 to 16.3 GHz and the eye at ss_hot with 2.375 V and 1.785 V to
0.612 V. Eight devices gave 0.639 V but left the sinks' drains at 0.24 V and ``mirror_sink`` at -9.0
%. Fix: each cascode device is drawn as two fingers round a shared drain, which about halves the
drain junction on B: 17.9 GHz, 0.629 V, and ``mirror_sink`` -1.6 % at ss_hot.

Power-up with the parking clamp gated by VBIAS2
-----------------------------------------------
The parking clamp gained an hv pmos whose gate is VBIAS2, so that it acts only when VBIAS1 leads. At
2 um / 1.5 um it left VPARK 0.78 V under VBIAS1 with VBIAS1 1.5 V ahead, and the error pair saw 1.48
to 1.57 V of VCE (``powerup_sequence`` sequence 2). Fix: 8 um / 0.45 um, which gave 1.16 to 1.30 V
in that sequence at the four corners. The clamp also acts at the rails' own range once VBIAS1 leads
by more than a threshold, and B then parks 0.17 V (tt) to 0.41 V (ss_hot with 2.625 V and 1.615 V)
above its operating level.

Error pair forward after EN
---------------------------
The ``stress`` bench found the bias loop's error pair 0.70 V forward 7 ns after EN at ss_hot with
VBIAS2 = 1.785 V, and Q2 0.60 V forward 8.6 ns after EN at ff_cold with VBIAS2 = 1.615 V. The B
target's share of the mirrored branch current comes up before its VBE share, so REF runs to about
1.9 V while the error output is still preset at 1.21 V, and B starts from VBIAS1 less one VBE.
Enabled and settled, the inbuf pair and its cascodes stay 0.36 to 0.47 V forward, because the two
junctions of the input stack share about 0.7 V. Fix: open. The ``vcb_forward`` row carries three
recorded attempts and stands as out of reach.

VCE after a short disable
-------------------------
With the settled IP disabled for 5 to 15 ns and enabled again, a predriver follower reached 2.29 V
of VCE and the bias loop's error pair 1.53 to 1.60 V at ff_cold (``signoff sim signoff/soutx.toml
reenable``, 2026-12-21, schematics of inbuf, predrv and bias with the drawn eam_core extracted). The
header actuator's low-pass node HXF has a time constant of about 100 ns and kept its enabled level
across the disable, so its pmos held the header gate up while the inbuf tail restarted, and B fell to
about 0.4 V. Fix: an hv pmos on ENH pulls HXF to VBIAS1 while disabled (2.29 V became 1.48 V). The
error pair still reached 1.52 V after 15 ns at ff_cold with VBIAS2 = 1.785 V, because its mirror
diode floated up towards VBIAS1 while NB ramped and B ran below the B target. Fix: each side of the
mirror carries one master unit from NK while EN is high, which holds the diode side near its
operating level (1.39 V at worst, on a predriver follower at ff_cold with VBIAS2 = 1.615 V). B still
falls up to 93 mV below its level 20 ns after EN at ss_hot after such a disable, because the preset
of the error amplifier's output settles over microseconds.

Eye still settling 20 ns after EN
---------------------------------
Read as the eye of the PRBS7 period starting at each instant against that of the last period, 250
ns after EN, the eye at ss_hot was still 6.1 % (VBIAS1 2.375 V, VBIAS2 1.785 V) and 6.6 % (2.625 V,
1.615 V) above its final height 21 ns after EN (``signoff sim signoff/soutx.toml enable``,
2026-12-22, schematics of inbuf, predrv and bias with the drawn eam_core extracted). The header
actuator's low-pass was not the cause at the low crossing, where the header stays fully open. Runs
with single bias lines held by ideal sources found three slow lines. NK carries about 8 pF of
mirror gates (by their area) on the master diode and recovers over some 30 to 50 ns, and its dummy
gate took back the branch's charge 2 ns before the branch switched on, which left NK 7 mV high 20 ns
after EN. The branch cascode's gate line was kicked 0.3 V up by the cascode's gate charge and
recovered over about 40 ns through its 10 uA string. The unit cascode line rises from its disabled
clamp with 10 uA. With NK and the branch cascode's line held, the swing at the junction was within
0.2 % 20 ns after EN at that crossing. Fix: the dummy gate is driven by an hv inverter on ENH, so
that it switches with the branch. The enable time is now 17.7 ns at worst (tt, 2.625 V / 1.615 V)
over the four corners and their rail crossings.

Two steps of that repair were taken back. 3 pF on the branch cascode's gate line held its kick to
0.06 V, but the line then charged too slowly at power-up, and the IP gave no junction step 300 ns
after 100 ns ramps (``startup``, 0 V at every corner). A dummy pulled down by an hv nmos on ENH and
up by the old lv pmos on EN floated for a moment at EN, and ENH lifted it through the hv device's
gate to 1.33 V against the lv limit of 1.32 V (``lv_voltage`` and ``powerup_lv_voltage`` at
ff_cold).

Enable time over 20 ns at ff with 95 C and after a short disable
----------------------------------------------------------------
With PRBS7 sent throughout each run and the eye read against that of the period 250 ns after EN
(the ``enable_data`` deck by ``signoff sim``, 2026-12-22, schematics of inbuf, predrv and bias with
the drawn eam_core extracted), the enable time was 21.2 ns at ff_cold's devices at 95 C with VBIAS1
2.625 V and VBIAS2 1.785 V, and 22.9 and 24.3 ns at ss_hot with 2.375 V and 1.785 V after a disable
of 5 and 40 ns. The sign-off's ``enable`` bench enables only from the settled disabled state and
does not run ff at 95 C, so it missed both. NK was the slow line: with NK held by an ideal source
the 5 ns case took 10.2 ns, and holding the branch cascode's gate line as well changed nothing. The
dummy gate on NK was driven by an hv inverter on ENH whose pmos had only VDD12 of gate drive, so
through a 5 ns disable the dummy stayed down while the branch's gates took charge from NK. NK fell
100 mV, overshot its level by 28 mV at the re-enable and recovered over some 35 ns through the
master diode. The dummy was also sized for the branch alone, not for the other NK mirrors that
switch with EN. Fix: an lv inverter on EN drives the dummy both ways within a nanosecond, and the
dummy is about a third of the gate area of all the NK mirrors that switch with EN (38.8 um / 4 um
in place of 32 um / 4 um). The inverter alone, with the old dummy, gave 9.9 ns after the 5 ns
disable but 33.6 ns at ff with 95 C. Master units of 2 um / 1 um in place of 8 um / 4 um gave
14.3 ns and moved the final eye from 0.641 to 0.626 V through the mirror ratios. ``make
enable-data`` now gives 7.5 to 12.0 ns at ff with 95 C and 10.2 and 10.8 ns after the two
disables.

Eye under 0.6 V with fast passives against slow transistors
-----------------------------------------------------------
``make crossings`` (2026-12-22, schematics of inbuf, predrv and bias with the drawn eam_core
extracted) set slow transistors against fast passives and gave 0.543 V at ss_hot with VBIAS1
2.375 V, VBIAS2 1.785 V and rppd and cmim at bcs, and 0.590 V at ss_cold with those rails and rppd
at bcs. The swing at the outputs is a tail current mirrored from IREF times an rppd load, and IREF
does not follow rppd, so the eye follows the rppd sheet: at ss_hot 0.689 V with rppd at wcs and
0.607 V at bcs. In the sign-off's corners rppd moves with the transistors, which hid it. Three
attempts on copies of the netlist (``doc/records/passive_crossing/``) did not reach 0.6 V in the
first case. A tail in proportion to 1/R reached 0.584 V there but took the sign-off's ss_hot
crossing at 2.375 V / 1.785 V from 0.629 to 0.584 V, half of that correction reached 0.563 V and
took the core tail to -6.7 % of 9 mA at ss_hot, and more headroom for Q1 changed nothing. Fix:
open, both cases listed in ``signoff/pending``.

