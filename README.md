# soutx

soutx is a DC-coupled differential driver for a lumped GeSi electro-absorption modulator (EAM), a
hard macro on IHP SG13G2 for a 40 Gb/s NRZ optical transmitter. It takes 200 mVppd at its pins from
a 50 Ohm line and drives the modulator junction through two pads and 200 pH bondwires, while sinking
up to 2 mA of photocurrent. The two 50 Ohm output loads hang from unequal rails (VBIAS1 = 2.5 V,
VBIAS2 = 1.7 V), so the rail difference reverse-biases the junction without a bias-T and the
photocurrent flows through the loads. Two 4-bit current DACs sink DC current at the outputs to
restore the junction bias and to correct arm imbalance. The technique follows "70 Gb/s Low-Power
DC-Coupled NRZ Differential Electro-Absorption Modulator Driver in 55 nm SiGe BiCMOS" (Journal of
Lightwave Technology, 2019), sections III-C and IV.

Every block is a hand-written SPICE subcircuit on the kit's devices. The output stage `eam_core`
is drawn (`layout/eam_core.py`), passes DRC and LVS, and every bench of the whole IP simulates its
extracted netlist. A Verilog-A model of the whole macro, fitted from block benches at each corner,
runs the long patterns (`doc/model.rst`), and `doc/datasheet.rst` is generated from the sign-off's
reports and the records of the runs outside CI.

## Block diagram

```
            VBIAS1 - header - coils (Q 10, outside the core)
 IN+/- -50R->VBIAS2- INBUF ---------> PREDRV ----------> EAM_CORE -OUT1 (cathode)- 200 pH -+
   (terminations)    degenerated      followers on       npn pair, 9 mA tail, cascode      EAM
                     npn pair and     VBIAS1, B =        over Q1, cmim neutralization,     bench
                     cascodes         VBIAS2 - 0.45 V    50R loads, DAC1, DAC2 -OUT2 (anode)- 200 pH -+
 IREF, EN -> BIAS: master mirror, enabled NB line, level shifter, B-level loop, cascode bases,
                   power-down parking
 T1[3:0] -> DAC1 (sinks at OUT1)     T2[3:0] -> DAC2 (sinks at OUT2)
```

| block | file | contents |
|---|---|---|
| inbuf | `ip/inbuf.spice` | 50 Ohm terminations to VBIAS2, npn pair (Nx=3) with split degeneration and common-base cascodes, rppd loads, hv pmos header |
| coil | `ip/coil.spice` | 150 pH shunt-peaking coil with the series R for Q = 10 at 20 GHz |
| predrv | `ip/predrv.spice` | two npn followers (Nx=3) with bypassed 70 Ohm collector resistors and 4 mA sinks under hv cascodes |
| eam_core | `ip/eam_core.spice`, `layout/eam_core.py` | Q1/Q2 (Nx=8) on a 9 mA lv nmos tail, cascode over Q1, 50 Ohm rppd loads, neutralization (14 fF), the two DAC sinks; drawn, 57.6 um by 53.7 um |
| dac4 | `ip/dac4.spice` | 4-bit binary sink of 0.1 mA lv units switched at their gates, and the DAC sinks dacsink1 (hv nmos cascode) and dacsink2 (npn cascode, Nx=2) with their keepers |
| bias | `ip/bias.spice` | long-L master and 0.6 mA branch, cascoded hv pmos mirror on VBIAS1, NB diode under a cascode with a follower onto the NB line, EN level shifter, header timing, B target and B-level loop, cascode and DAC bases, VCI, parking |
| soutx | `ip/soutx.spice` | top level with coils and estimated wire loads between the blocks |

## Pins

| pin | direction | level | limits |
|---|---|---|---|
| INP, INN | in | common mode VBIAS2 | 200 mVppd differential at the pins (400 mVppd open-circuit from 50 Ohm a side) with 10 ps edges (0 to 100 %), for which the eye figures hold; 50 Ohm per side to VBIAS2 on chip; INP - INN > 0 drives the junction to more reverse bias |
| OUT1, OUT2 | out | 2.14 V and 1.41 V mean at tt | OUT1 to the EAM cathode, OUT2 to the anode, each through a 200 pH bondwire into 50 fF of pad and ESD |
| EN | in | 1.2 V CMOS | high: enabled; at power-up held low until every rail is in range, or tied to VDD12 while VBIAS1 leads VBIAS2 by 1 V at most |
| T1_3..T1_0, T2_3..T2_0 | in | 1.2 V CMOS | binary trims of DAC1 (LSB 0.1 mA) and DAC2 (LSB 0.4 mA); mid code 8 |
| IREF | in | 0.52 to 0.65 V over the corners | 50 uA sourced into the pin from VDD12, enabled or not |
| VBIAS1 | supply | 2.5 V | 2.375 to 2.625 V; at power-up 0 to 1.5 V above VBIAS2 at every instant, in ramps of 10 us or slower |
| VBIAS2 | supply | 1.7 V | 1.615 to 1.785 V, independently of VBIAS1 |
| VDD12 | supply | 1.2 V | 1.14 to 1.26 V; VDD12 and IREF come up with VBIAS1 and VBIAS2 or ahead of them. With VDD12 or IREF later than the bias rails, npn13G2 VCE and lv MOS voltages exceed their limits. |
| VSS | supply | 0 V | |

The temperature range is 0 to 95 C.

## Power-up and trim

The supported power-up keeps VBIAS1 - VBIAS2 between 0 and 1.5 V at every instant, so the rails ramp
together with VBIAS1 never behind, in ramps of 10 us or slower. VDD12 and IREF come up with VBIAS1
and VBIAS2 or ahead of them. With VDD12 or IREF later than the bias rails, npn13G2 VCE and lv MOS
voltages exceed their limits. EN is held low until every rail is in range, or tied to VDD12 if
VBIAS1 never leads by more than 1 V. The sign-off's `powerup_sequence` bench ramps the rails in 10
us, together with EN low and then rising, together with EN tied, and with VBIAS1 1.5 V ahead and EN
low. At the four corners every npn13G2 stays within 1.302 V of VCE (ss_cold, Q1 at the end of
VBIAS1's ramp with VBIAS1 1.5 V ahead), every lv MOS within 1.296 V (ff_cold, a DAC2 switch at EN
with the rails together), and no current flows forward through the EAM (the final `.ci/run`,
2026-12-22, schematics with the drawn core extracted). While disabled, and once VBIAS1 leads VBIAS2
by more than a threshold, an lv pmos diode holds the parking level within two VSG of VBIAS1, so that
B follows VBIAS1 when it leads. An hv pmos whose gate is VBIAS2 switches that clamp, so at the
rails' own range it acts only where VBIAS1 leads most, and B then parks 0.17 V (tt) to 0.41 V
(ss_hot, 2.625 V and 1.615 V) above its operating level. Without the clamp, VBIAS1 1.5 V ahead took
the predriver followers, Q1 and the error pair to 1.70 to 1.86 V.

`make powerup-staggered` (2026-12-21, at tt, ss_cold and ff_cold, schematics with the drawn core
extracted) records what lies outside. VBIAS2 ahead of VBIAS1 forward-biases the EAM through the
loads, with up to 6.9 mA when VBIAS2 is up first, at either ramp speed. With EN low and 10 us
ramps, VBIAS1 up to about 2 V ahead stays within 1.43 V of VCE, but VBIAS1 up before VBIAS2 starts
reaches 1.45 V at ss_cold, 1.56 V at tt and 1.69 V at ff_cold. With EN tied, a lead of 1.1 to
1.2 V already gives 1.81 to 2.30 V, because the IP is enabled with VBIAS2 low, the B-level loop
opens the header to pull B down to its low target, and B falls to 0 V. Ramps of 100 ns with the
rails together reach 1.93 to 2.11 V with EN low, and stay within 1.46 V with EN tied. The record
is `doc/powerup.rst`.

The DACs restore the junction's mean reverse bias at 2 mA of photocurrent to its value with no
photocurrent and both DACs at code 0. The `trim` bench finds the codes at each corner (`.ci/run`
on 2026-12-22, schematics with the drawn core extracted):

| corner | T1 | T2 | residual |
|---|---|---|---|
| tt | 3 | 14 | 0.15 mV |
| ss_hot | 3 | 15 | 1.48 mV |
| ss_cold | 0 | 13 | 0.16 mV |
| ff_cold | 6 | 15 | 0.25 mV |

Over the T2 range from 0 to 15, Q2's collector-base junction is most forward at T2 = 15 with 2 mA
of photocurrent: 0.24 to 0.31 V in the eight stress runs, and 0.310 V at ss_cold with VBIAS2 =
1.615 V, just past the 0.3 V of `vcb_forward`. We read these from B2 and OUT2 between 40 and 49.4
ns of the `stress` runs of the final `.ci/run` (2026-12-22, schematics with the drawn core
extracted). The trim search picks T2 = 13 at that corner (the table above), and we have not run
the stress sequence at that code.

## Results

The figures come from `signoff run signoff/soutx.toml` on 2026-12-22, in the final `.ci/run` on a
clean clone. The `enable` bench runs 260 ns: EN rises at 1.5 ns, PRBS7 runs from 6 to 26 ns and
from 251.5 to 261.5 ns with a balanced input between, and the eye of the PRBS7 period that starts
at each bit after EN is held against that of the last period. Between the two windows the eye is
not read. The eye rows at the rail crossings read that last period too, so that each crossing is
simulated once. Every bench simulates the whole IP: inbuf, predrv and bias as schematics with
estimated wire loads, and eam_core as its drawn layout, extracted with capacitance only. The model
row compares the Verilog-A model, fitted from block benches of the same netlist, with those
transistors at tt. `doc/datasheet.rst` was generated from the same reports by `make datasheet`.
The corners are tt (27 C, nominal rails), ss_hot (ss, rails -5 %, 95 C), ss_cold (ss, rails -5 %,
0 C) and ff_cold (ff, rails +5 %, 0 C), and the worst corner is given.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| eye height, 40 Gb/s, 2 mA photocurrent | >= 0.6 V | 0.689 V (0.796 V at tt) | ss_hot | met |
| eye height, 5 mismatch samples | >= 0.6 V | 0.762 V | tt, sample 2 | met |
| eye width, 40 Gb/s | >= 0.6 UI | 0.929 UI | ss_hot | met |
| junction drift over 31 identical bits | <= 20 mV | 4.44 mV | tt | met |
| peak VCE of any npn13G2, both VBIAS2 extremes | <= 1.5 V | 1.464 V | ff_cold, VBIAS2 = 1.615 V | met |
| total power | <= 110 mW | 69.6 mW | tt | met |
| disabled current at 95 C | <= 200 uA | 181 uA | ff_cold | met |
| enable to an eye within 5 % of its final height | <= 20 ns | 17.9 ns | ss_cold | met |
| bit errors at tt / every corner | 0 | 0 | all | met |
| ringing 1 to 3 ns after a kick | <= 5 mV | 0.0034 mV | ss_cold | met |
| B-level loop overshoot | <= 20 % | 0.78 % | ff_cold | met |
| junction step after power-up | >= 0.6 V | 0.785 V | ff_cold | met |
| model eye height against the transistors' | <= 10 % | 4.08 % (model 0.763 V, transistors 0.796 V) | tt | met |
| bandwidth (stretch) | >= 30 GHz | 17.9 GHz (26.0 GHz at tt, 20.0 at ss_cold, 65.3 at ff_cold) | ss_hot | missed, printed only |
| eye width at 50 Gb/s (stretch) | >= 0.5 UI | 0.885 UI | ss_hot | met |

The project's own rows (rail crossings given as VBIAS1 / VBIAS2):

| row | bound | worst figure | where | status |
|---|---|---|---|---|
| eye height at the four rail crossings, last period of `enable` | >= 0.6 V | 0.645 V | ss_hot, 2.375 V / 1.785 V | met |
| bit errors at the four rail crossings | 0 | 0 | all | met |
| eye height, 5 mismatch samples at the low crossing | >= 0.6 V | 0.626 V | ss_cold, 2.375 V / 1.785 V, sample 2 | met |
| bit errors, 5 mismatch samples at the low crossing | 0 | 0 | ss_cold, 2.375 V / 1.785 V | met |
| B level against VBIAS2 - 0.45 V at the rail crossings | -50 to 0 mV | -38.1 mV | ss_hot, 2.625 V / 1.785 V | met |
| B level, 5 mismatch samples at the rail crossings of ss_cold and ff_cold | -50 to 0 mV | -28.6 to -14.3 mV | -14.3 mV at ff_cold, 2.375 V / 1.615 V, sample 3 | met |
| B-level loop DC gain, phase and gain margin | >= 25 dB, 60 deg, 10 dB | 45.6 dB, 61.0 deg, 20.0 dB | ss_cold low crossing; ff_cold 2.625 V / 1.615 V | met |
| enable to an eye within 5 % of its final height at the rail crossings | <= 20 ns | 17.9 ns | ss_cold, 2.375 V / 1.615 V | met |
| lowest B after EN below its final level | <= 50 mV | 6.3 mV | ss_cold | met |
| ringing 20 to 30 ns after a common-mode step | <= 5 mV | 0.080 mV | ss_cold | met |
| core tail, DAC1, DAC2 and sink currents | within 5 % | -2.03, -2.07, -2.32 and -1.61 % (DAC2 +2.73 % at ff_cold) | ss_hot | met |
| capacitance DAC1 and DAC2 add to their outputs | <= 10 fF | 8.03 and 8.49 fF | ff_cold, ss_hot | met |
| junction bias left after the trim search | <= 10 mV | 1.48 mV | ss_hot | met |
| forward VCB of any npn13G2 in the stress sequence | <= 0.3 V | 0.702 V | ss_hot, VBIAS2 = 1.785 V | out of reach (pending) |
| voltage across any lv MOS in the stress sequence | <= 1.32 V | 1.312 V | ff_cold, VBIAS2 = 1.785 V | met |
| VCE of any npn13G2, disabled, 95 C, 0 and 2 mA | <= 1.5 V | 1.214 V | ff_cold | met |
| VCE of any npn13G2, disabled for 5, 15 or 40 ns and enabled again, both VBIAS2 extremes | <= 1.5 V | 1.401 V | ff_cold, VBIAS2 = 1.615 V, 5 ns | met |
| voltage across any lv MOS, disabled, 95 C, 0 and 2 mA | <= 1.32 V | 1.26 V | ff_cold | met |
| VCE of any npn13G2 in the supported power-up | <= 1.5 V | 1.302 V | ss_cold, VBIAS1 1.5 V ahead | met |
| voltage across any lv MOS in the supported power-up | <= 1.32 V | 1.296 V | ff_cold, rails together | met |
| forward current of the EAM in the supported power-up | <= 1 mA | none | all | met |

`vcb_forward` is out of reach by analysis and three recorded attempts (`doc/records/vcb_forward/`).
Enabled and settled, the inbuf pair and its cascodes are 0.36 to 0.47 V forward at every corner,
because the two junctions of the input stack share about 0.7 V between VCI and the buffer's low
output. Its worst figure is an EN-edge excursion: the B target's mirrored IREF share comes up
before its VBE share, and the loop's error pair is forward for a few nanoseconds.

`signoff run signoff/eam_core.toml` signs the drawn core off on its own: zero DRC errors, an LVS
match, and the eye height of the extracted core driven by a bench source that stands for the
predriver (0.732 V at ss_hot, the worst corner, and 0.817 V at tt). It ends in SIGNOFF PASS.

Outside CI, `make crossings` (2026-12-22, schematics with the drawn core extracted) ran each
block's shortest bench at nine crossings of process, rails, temperature and passives, recorded in
`doc/crossings.rst`: ss at 0 C with the rails crossed either way, ff at 95 C with low rails, two
passive crossings at typical transistors, and four cases of slow transistors against fast passives
at the rails and temperatures of ss_hot and ss_cold. At ss_hot's own rails with rppd at bcs, with
and without cmim at bcs, the eye bench gives 0.607 and 0.611 V at its 1 ps step and falls under 0.6
V at finer steps, so both crossings are listed with the two below. Two eyes missed 0.6 V at that
step, both without a bit error: 0.543 V at ss_hot with VBIAS1 2.375 V, VBIAS2 1.785 V and rppd and
cmim at bcs, and 0.590 V at ss_cold with those rails and rppd at bcs. The swing at the outputs is a
tail current mirrored from IREF times an rppd load, so the eye follows the rppd sheet, at ss_hot
about as its 0.6th power (0.607 V with rppd at bcs against 0.689 V at wcs, both at the 1 ps step). A
tail in proportion to 1/R would lift the first case only to 0.584 V, and it would take the
sign-off's ss_hot crossing at 2.375 V / 1.785 V (rppd at wcs) to 0.584 V and the core tail out of
`mirror_core`. The four cases have one cause and are listed together in `signoff/pending` with three
recorded attempts (`doc/records/passive_crossing/`). The other five eyes held, the loop kept 45.6
dB of gain and 74 degrees of phase margin or more, B stayed within -37.9 to -20.0 mV of VBIAS2 -
0.45 V, the core tail and DAC2 currents within -3.8 to +4.4 %, and the trim residual within 2.2 mV.

`make enable-data` (2026-12-22, outside CI, schematics with the drawn core extracted) reads the
enable time with PRBS7 sent from the start of each run to its end, against the eye of the period
250 ns after EN, recorded in `doc/enable.rst`. From the settled disabled state at ff_cold's devices
and passives at 95 C it took 7.5 to 12.0 ns over the four rail crossings (12.0 ns with 2.625 V /
1.615 V). At ss_hot with 2.375 V / 1.785 V, after the settled IP was disabled for 5 and for 40 ns,
it took 10.2 and 10.8 ns. Each of its six runs took about 14 minutes here, with eight runs at once on
8 cores, so the bench stays outside CI.

`make prbs15` and `make bondwire` (2026-12-21, outside CI) ran the Verilog-A model on one whole
PRBS15 period, with its parameters fitted at each corner from the schematics of inbuf, predrv and
bias and the extracted eam_core. These figures come from the model, not from the transistors. The
lowest eye was 0.722 V high at 40 Gb/s and 0.618 V at 50 Gb/s, both at ss_hot, and no eye had a
bit error (note "PRBS15 eyes of the model"). With bondwires from 100 to 300 pH at 40 Gb/s, the
height stayed between 0.762 and 0.855 V at tt and between 0.710 and 0.732 V at ss_hot, the worst
eye corner of the final `.ci/run`, without a bit error, and it does not fall steadily with the
inductance (note "Bondwire sweep").

The planted faults are caught: the buffer outputs crossed at the predriver by the bit-error row at
tt, one unit of the NB diode drawn with m=7, which gives twelve tail units in place of six, by the
power-up row (0.40 to 0.47 V of junction step at the four corners, where the model's fitted tail
current falls from 9.37 to 4.87 mA at tt, as `doc/model.rst` records), and the neutralization
capacitor landing on B1 by LVS.

`.ci/run` on a clean clone with an empty HOME (2026-12-22, commit 4bf3ce0, the circuit and benches
of this README) passed 387 tests, ended `signoff run signoff/eam_core.toml` in SIGNOFF PASS and
`signoff run signoff/soutx.toml` in SIGNOFF OPEN, with `vcb_forward` as its one open row, and wrote
the datasheet into `build/datasheet/`, from whose reports the committed `doc/datasheet.rst` was
written by `make datasheet`. It took 23 minutes 56 seconds of wall time on 8 cores and 9180
CPU-seconds (9127 s user, 53 s system). One reference unit, a run of the fixed reference deck in
which the budget is counted, took 8.79 CPU-seconds on that machine, so the run cost 1044 units, far
over the sign-off's ceiling of 450 units, and it is listed in `signoff/pending`. The soutx spec
check took 1119 s of the wall time, and by the run folders' times the `enable` bench's 20 runs took
3150 s, `stress` 1334 s, `eye40` 902 s, `trim` 763 s, `blevel` 511 s and `reenable` 448 s. Two
earlier clean-clone runs on the same circuit gave the same values: on d4c2496 in 22 minutes 25
seconds and 8600 CPU-seconds (978 units), and on 647760c in 19 minutes 12 seconds and 7267
CPU-seconds (827 units). The lock check was not applicable in the clone, which has no lock beside
it. The project's CI compares the lock.

The 40 Gb/s eye across the junction at tt with 2 mA of photocurrent, as `make datasheet` drew it
from the reports of `signoff run signoff/soutx.toml` on 2026-12-22 (inbuf, predrv and bias as
schematics, eam_core extracted):

![40 Gb/s eye across the junction at tt, 2 mA photocurrent](doc/plots/datasheet_eye40_tt.png)

![Layout of eam_core](doc/plots/eam_core_layout.png)

## Design notes

- Every current comes from IREF through a master diode and a 0.6 mA branch of twelve master units,
  both 8 um / 4 um lv nmos for matching. The branch's gates put about 8 pF on NK, which the
  master diode recovers over some 30 to 50 ns. The NK mirrors that switch with EN, the branch
  first among them, release charge onto NK when they switch on and take it back when they switch
  off, so a dummy gate of about a third of their area, driven the other way by an lv inverter on
  EN, moves the same charge within a nanosecond of either edge. The branch sits under an hv cascode and feeds a cascoded
  hv pmos mirror on VBIAS1 (L = 1 um), whose outputs drive the NB diode and the B target. VDD12
  has no room for a cascoded mirror at ss, and VBIAS1 has about 1.2 V for it. The NB diode is six
  tail units under an hv cascode that holds their drain at the pair emitters' level, and an hv
  follower drives the heavy NB line from the cascode's drain. A 1 pF capacitor from the
  follower's gate to NB damps that loop at EN. The tail, DAC and sink currents come within -2.3
  to +2.7 % of their design values at every corner.
- The B-level loop holds the pair-base common mode B at a target REF = VBIAS2 - VBE/R1 (Rtop +
  Rsil) + IP Rtop, where R1 and Rtop are rppd, Rsil is an rsil and IP is a mirrored copy of the
  branch current. The target follows VBIAS2 with a slope of 1, the ratio of rppd cancels their
  sheet corner, the rsil share cancels the VBE's temperature slope, and IP cancels what is left of
  the resistor corner. An error pair of four npns a side with a long hv pmos mirror drives the
  inbuf tail through a follower. While EN is high, each side of the mirror also carries one master
  unit (50 uA) from the NK line, so that the diode side cannot float up towards VBIAS1 when a
  transient steers the pair. Past about 6 mA of tail, a 1/30 replica of the tail turns on a
  pmos that raises the header's resistance, so the two actuators act in sequence. There is no
  current limiter in the loop.
- Sequencing. EN reaches the VBIAS1 domain as ENH and ENHB through a level shifter. ENH turns on
  the branch and the mirror on VBIAS1 at once, and pulls the header gate down through 2 kOhm.
  HSEQ, a replica of the header gate with the same time constant, falls with it, and inverters
  with a high threshold turn it into HSEQD and HSEQE once the header begins to conduct. Until
  then HSEQD holds the NB follower's gate and the inbuf tail gate NIT low, keeps the error
  amplifier's output at a preset level below its lowest operating point, and feeds a few
  microamps through the error pair's mirror diode. HSEQE then closes the pass from the tail
  actuator onto NIT. From the settled disabled state B therefore restarts above its final level
  and falls at most 6.3 mV below it after EN at the four corners (`b_dip`). At the low rail
  crossing (VBIAS1 2.375 V, VBIAS2 1.785 V) it falls up to 114 mV below it (ff_cold, the `enable`
  runs of the final `.ci/run`), while every npn13G2 stays within 1.37 V of VCE (`signoff sim
  signoff/soutx.toml stress --at vdd=2.375 --at vbias2=1.785` at tt, ss_hot and ff_cold,
  2026-12-22). At disable a local inverter of ENH pulls
  NIT down and opens the pass at once, the header gate returns to VBIAS1, the header actuator's
  100 ns low-pass node HXF is pulled to VBIAS1 within nanoseconds, and the NB follower's gate is
  tied to NB before HSEQD holds it low, so that the damping capacitor cannot pull NB below ground.
  Every enable therefore starts with the header open, however short the disable. The preset of the
  error amplifier's output settles over microseconds, so after a disable of 5 to 40 ns the tail
  restarts near its enabled level and B dips below its final level before it settles, while every
  npn13G2 stays within 1.41 V of VCE (`vce_reenable`).
- When disabled, the follower bases are parked at VPARK, a copy of the B target one VBE up, and
  microamp keepers from the always-on NK line hold every emitter node. The parking clamp of
  "Power-up and trim" holds VPARK within two VSG of VBIAS1 once VBIAS1 leads, so B parks 0.17 to
  0.41 V above its operating level. The follower sinks sit under hv cascodes whose gate line
  follows the pair bases, and while disabled an hv pmos holds that line to one pmos VSG over
  VDD12.
- Matching. The 1-sigma budgets are 4 mV for B, 1 % for NK and the branches, 2 % for the
  L = 0.2 um lines on NB, and 1 % of full scale for a DAC step. By the formula of the mismatch
  table's fit (`sizing/tables/mos_mismatch_fit.csv`, within 20 % of its draws), the master
  against the 0.6 mA branch is 0.70 % at gm/ID 10 and 1.04 % at 15, the
  hv pmos mirror 0.72 % to the NB diode and 0.86 % to the B target, and the NB diode's six
  separate units against the tail 1.78 % and against a follower sink 1.84 % (gm/ID 8). DAC2's
  mid-code step is 0.62 % of its full scale and DAC1's 1.08 % (0.16 of its LSB), just over the
  budget. DAC1's units are drawn in eam_core, so a change there goes with the drawn signal path.
  In the final `.ci/run`, five mismatch samples at each rail crossing of ss_cold and ff_cold gave
  a sigma of 2.7 to 2.9 mV for B, 1.7 to 1.8 % for the core tail, 1.7 to 2.0 % for DAC1, 1.6 to
  2.1 % for DAC2 and 0.3 to 1.2 % for the follower sinks. Five samples know a sigma to about a
  third.
- The Q1 cascode base sits midway between VBIAS1 and VBIAS2, so that Q1 and its cascode share the
  forward bias at any rail difference.
- VCI, the inbuf cascode base, is a diode over a node 0.2 V below VBIAS2, clamped a few tens of
  millivolts below VBIAS1 at the low rail crossing. When disabled it is one microamp VBE above
  VBIAS2.
- DAC2 sits under an npn cascode (Nx=2) for its small collector capacitance. DAC1 (1.5 mA at most)
  keeps an hv nmos cascode, because an npn there would see about 1.6 V of VCE at code 0 at ff_cold.
- The whole IP's benches simulate Magic's netlist of the drawn core with its parallel fingers
  merged into single devices (`layout/parallel.py`, made by `make extracted`), which gives the same
  figures at a fraction of the CPU time. The kit scales a device's threshold and mobility mismatch
  by its whole area with `m`, so the merged devices keep the mismatch of the fingers they stand
  for, as another draw of it. The core's own configuration simulates Magic's netlist as it is.

## Use

The project needs ngspice 45, the IHP SG13G2 open PDK under `$PDK_ROOT/ihp-sg13g2` (its files state
no release number), KLayout with its Python module, Magic and Netgen, Python 3 with numpy, scipy,
matplotlib, pytest and gdstk, and `signoff`, the sign-off command installed on the project's
machines. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list.

Every bench loads the extracted core and the compiled model, which `make bench-inputs` builds, and
every target that runs a bench builds them first. The 40 Gb/s eye at tt is simulated, printed and
plotted to `build/plots/eye40_tt.png` with

    make eye

The sign-off runs the tests, builds what the benches load, runs `signoff run` on each configuration
in `signoff/`, writes the datasheet into `build/datasheet/` and prints the pending list:

    make check

`.ci/run` calls `make check` and then `make eye`.

The benches get the kit's models and the cells only through `signoff`, so `ngspice -b` on a deck
alone fails on the kit's device names. Run one bench at one corner with

    make bench-inputs
    signoff sim signoff/soutx.toml BENCH --corner X

where BENCH is a bench of `signoff/soutx.toml` and X one of its corners (add `--samples 0` to skip
the mismatch samples, `--at vdd=2.375,vbias2=1.785` for one rail combination, `--schematic` for
the core's schematic). It prints every figure and leaves the decks, logs and waveforms under
`build/signoff/soutx.sim.BENCH/spec/`. The stress benches save the core's inner nets under their
extracted names, so they need the drawn core.

Other targets (those outside CI run `JOBS` ngspice runs at once, 2 unless set, as in
`make crossings JOBS=3`):

| target | what it does |
|---|---|
| `make eye` | the 40 Gb/s eye at tt, printed and plotted to `build/plots/eye40_tt.png` |
| `make bench-inputs` | what every bench loads: the extracted core and the compiled model |
| `make model` | compiles `model/soutx.va` with OpenVAF into `build/model/soutx.osdi` |
| `make datasheet` | writes `doc/datasheet.rst` and its plots from the reports of the last `make check` (it fails if a report, record or plot is missing) |
| `make layout` | draws eam_core into `build/gds/` and `doc/plots/eam_core_layout.png` |
| `make crossings` | each block's shortest bench at the rail, process and passive crossings, outside CI, recorded in `doc/crossings.rst` |
| `make powerup-staggered` | the supported power-up sequence, and the rails ramped in 100 ns and in 10 us, together or apart in either order, outside CI, recorded in `doc/powerup.rst` |
| `make enable-data` | the enable time with PRBS7 throughout, at ff_cold's devices at 95 C over the rail crossings and after a disable of 5 and 40 ns at ss_hot's low rail crossing, outside CI, recorded in `doc/enable.rst` |
| `make records-text` | writes `doc/crossings.rst`, `doc/powerup.rst` and `doc/enable.rst` again from their tables in `doc/records/`, with the generator's text and the figures and date of their last run, without a run |
| `make prbs15` | the model, fitted at each corner, on a PRBS15 period at 40 and 50 Gb/s, outside CI, recorded in `doc/prbs15.rst` |
| `make bondwire` | the model's 40 Gb/s PRBS15 eye with bondwires of 100 to 300 pH, at tt and the worst eye corner of the last sign-off report (every corner without one), outside CI, recorded in `doc/bondwire.rst` |
| `make tables` | sizing tables and their plots, the mismatch tables included (about one CPU-minute) |
| `make sources`, `make probes` | the generated PRBS sources and the probe list of the stress benches |
| `make rebuilt` | makes the committed generated files again into `build/rebuilt/`, where the sign-off compares them |

## Repository

| folder | contents |
|---|---|
| `ip/` | the subcircuits |
| `model/` | the Verilog-A model and the subcircuit that wraps it with the ports of `soutx` |
| `layout/` | the gdstk script of the drawn core and the merge of its extracted fingers |
| `bench/` | plain ngspice decks, one a bench; `bench/lib/` holds the EAM load, the sources and their generator, and the generated probe list; `bench/outside.toml` is the configuration of the runs outside CI |
| `measure/` | eye, drift, settling, overshoot, device-stress and trim measurements, the model bench and its fits, the records of the runs outside CI, and the datasheet generator |
| `sizing/` | fT and gm/ID tables from ngspice sweeps, and mismatch tables sampled with fixed seeds from the kit's mismatch models: sigma of the drain current against W, L and gm/ID with its split into the threshold and mobility terms and the dL and dW drawn once an instance, a fit per flavour, sigma of rppd and of npn13G2 VBE (`sizing/tables/`, `doc/plots/`). In the run of `make tables` on 2026-12-21 (device models only, 200 draws a point, so a sigma is known to about 5 %), a 3 x 0.2 um lv nmos unit at 0.1 mA has 3.9 %, almost all from the area terms, and the dL and dW drawn once an instance add 0.6 %. That part sets the floor of large devices (0.4 % for a 100 x 1 um hv pmos at 0.3 mA) and falls with L. Copies made with `m` share one dL and dW draw, while separate instances average it. The rppd draws are not centred on the typical value (up to +1 % on short resistors), and the VBE spread of about 3 mV does not shrink with Nx. |
| `signoff/` | the configurations of the whole IP and of the drawn core, the locked limits and the pending list |
| `tests/` | pytest tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the generated datasheet, model notes, design review table, design failures, the records of the runs outside CI (`doc/records/` as CSV), plots |
