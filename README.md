# soutx

soutx is a DC-coupled differential driver for a lumped GeSi electro-absorption modulator (EAM), a
hard macro on IHP SG13G2 for a 40 Gb/s NRZ optical transmitter. It takes 200 mVppd from a 50 Ohm
line and drives the modulator junction through two pads and 200 pH bondwires, while sinking up to
2 mA of photocurrent. The two 50 Ohm output loads hang from unequal rails (VBIAS1 = 2.5 V, VBIAS2
= 1.7 V), so the rail difference reverse-biases the junction without a bias-T and the photocurrent
flows through the loads. Two 4-bit current DACs sink DC current at the outputs to restore the
junction bias and to correct arm imbalance. The technique follows "70 Gb/s Low-Power DC-Coupled NRZ
Differential Electro-Absorption Modulator Driver in 55 nm SiGe BiCMOS" (Journal of Lightwave
Technology, 2019), sections III-C and IV.

This is the first transistor-level cut. Every block is a hand-written SPICE subcircuit on the kit's
devices, and the whole driver works at every corner of the sign-off. The Verilog-A model, the
drawn output stage and the datasheet are not built yet (see `signoff/pending`).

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
| inbuf | `ip/inbuf.spice` | 50 Ohm terminations to VBIAS2, npn pair (Nx=3) with split 28 Ohm degeneration and common-base cascodes, 97 Ohm loads, hv pmos header |
| coil | `ip/coil.spice` | 150 pH shunt-peaking coil with the series R for Q = 10 at 20 GHz |
| predrv | `ip/predrv.spice` | two npn followers (Nx=3) with bypassed 50 Ohm collector resistors and 4 mA sinks |
| eam_core | `ip/eam_core.spice` | Q1/Q2 (Nx=6) on a 9 mA lv nmos tail, cascode over Q1, 50 Ohm rppd loads, neutralization, the two DAC sinks |
| dac4 | `ip/dac4.spice` | 4-bit binary sink of 0.1 mA lv units switched at their gates, and the DAC sinks dacsink1 (hv nmos cascode) and dacsink2 (npn cascode) with their keepers |
| bias | `ip/bias.spice` | master diode, NB line, EN level shifter, cascode and DAC bases, B-level loop, parking |
| soutx | `ip/soutx.spice` | top level with coils and estimated wire loads |

## Ports

| port | direction | level | function |
|---|---|---|---|
| INP, INN | in | CM = VBIAS2 | data; INP - INN > 0 drives the junction to more reverse bias |
| OUT1, OUT2 | out | about 2.15 V and 1.40 V mean | OUT1 to the EAM cathode, OUT2 to the anode |
| EN | in | 1.2 V CMOS | high: enabled |
| T1_3..T1_0, T2_3..T2_0 | in | 1.2 V CMOS | binary trims of DAC1 (LSB 0.1 mA) and DAC2 (LSB 0.4 mA); mid code 8 |
| IREF | in | about 0.6 V | 50 uA sourced into the pin, enabled or not |
| VBIAS1, VBIAS2, VDD12, VSS | supply | 2.5, 1.7, 1.2, 0 V | each within 5 %; 0 to 95 C |

Power-up sequence: VBIAS1 not later than VBIAS2, and EN low until the rails are up. The staggered
power-up runs that check this are not built yet.

## Results

All figures are from the schematic (transistor netlists with estimated wire loads, no extracted
layout), from `signoff run signoff/soutx.toml` on 2026-12-20, at the four sign-off corners: tt
(27 C, nominal rails), ss_hot (ss, rails -5 %, 95 C), ss_cold (ss, rails -5 %, 0 C) and ff_cold
(ff, rails +5 %, 0 C). The worst corner is given. None comes from the model, which is not built
yet.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| eye height, 40 Gb/s, 2 mA photocurrent | >= 0.6 V | 0.631 V (0.777 V at tt) | ss_hot | met |
| eye height, 5 mismatch samples | >= 0.6 V | 0.734 V | tt, sample 1 | met |
| eye width, 40 Gb/s | >= 0.6 UI | 0.942 UI | ss_hot | met |
| junction drift over 31 identical bits | <= 20 mV | 7.2 mV | ff_cold | met |
| peak VCE of any npn13G2, both VBIAS2 extremes | <= 1.5 V | 1.567 V | ss_cold, VBIAS2 = 1.785 V | missed (pending) |
| total power | <= 110 mW | 63.8 mW | tt | met |
| disabled current at 95 C | <= 200 uA | 104 uA | ff_cold | met |
| enable to a settled eye | <= 20 ns | 11.9 ns | ss_cold | met |
| bit errors at tt / every corner | 0 | 0 | all | met |
| ringing 1 to 3 ns after a kick | <= 5 mV | 0.005 mV | ff_cold | met |
| B-level loop overshoot | <= 20 % | 0.65 % | ff_cold | met |
| junction step after power-up | >= 0.6 V | 0.748 V | ss_cold | met |
| model against transistors | <= 10 % | | | not built (pending) |
| bandwidth (stretch) | >= 30 GHz | 18.4 GHz (69.5 GHz at tt) | ss_hot | missed, printed only |
| eye width at 50 Gb/s (stretch) | >= 0.5 UI | 0.899 UI | ss_cold | met |

The project's own rows, with the plan's bounds:

| row | bound | worst figure | where | status |
|---|---|---|---|---|
| forward VCB of any npn13G2 in the stress sequence | <= 0.3 V | 0.776 V | ff_cold, VBIAS2 = 1.785 V | missed (pending) |
| voltage across any lv MOS in the stress sequence | <= 1.32 V | 2.04 V | ff_cold, VBIAS2 = 1.615 V | missed (pending) |
| VCE of any npn13G2, settled disabled state, 95 C | <= 1.5 V | 1.312 V | ff_cold | met |
| voltage across any lv MOS, settled disabled state, 95 C | <= 1.32 V | 1.312 V | ff_cold | met |
| B level at the four rail crossings | within 50 mV | +233 mV | ss_hot, 2.625 V / 1.615 V | missed (pending) |

The planted fault (the buffer outputs crossed at the predriver) is caught by the bit-error row at
tt. `.ci/run` on a clean clone took 11 minutes 48 seconds of wall time on 8 cores and 74 minutes
of CPU time (2026-12-20), so a 2-core machine needs over half an hour.

![40 Gb/s eye across the junction at tt, 2 mA photocurrent, from the schematic](doc/plots/eye40_tt.png)

The eye above is the schematic at tt, drawn by `make eye` on 2026-12-20.

## Design notes

- The B-level loop compares the pair-base common mode with 0.735 VBIAS2, a ratio of two rppd
  that is VBIAS2 - 0.45 V at 1.7 V. An npn error pair with resistive loads on VBIAS2 drives an hv
  nmos follower into the inbuf tail's mirror diode, which also takes a fixed 0.225 mA, so the
  tail stays within about 2 to 8.5 mA. The loop can't hold B at the rail crossings (see the
  design review, finding 14).
- The header gate sequences enable and disable. It holds the inbuf tail line and the NB line
  low until the header is on, so no pre-charge switches were needed; the eye settles within
  12 ns of EN.
- DAC2 sits under an npn cascode (Nx=2) for its small collector capacitance. DAC1 (1.5 mA at
  most) keeps an hv nmos cascode, because an npn on OUT1 would see 1.7 V of VCE with the DAC off
  at ff.
- When disabled, the follower bases are parked about 0.75 V below VBIAS1 and microamp keepers
  from the always-on master line hold the emitters, so every VCE stays below 1.5 V.

## Use

The project needs ngspice 45, the IHP SG13G2 0.3.0 kit under `$PDK_ROOT`, Python 3 with numpy,
scipy, matplotlib and pytest, and `signoff`, the sign-off command installed on the project's
machines. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list.

Run the 40 Gb/s eye at the typical corner, printed and plotted to `doc/plots/eye40_tt.png`:

    make eye

Run the tests, then `signoff run` on each configuration in `signoff/`, then print the pending list:

    make check

Other targets: `make tables` (sizing tables and their plots), `make sources` (the PRBS sources in
`bench/lib/`), `make probes` (the list of device nodes that the stress benches save, made from the
netlist).

## Repository

| folder | contents |
|---|---|
| `ip/` | the subcircuits |
| `bench/` | plain ngspice decks, one a bench; `bench/lib/` holds the EAM load, the sources and their generator, and the generated probe list |
| `measure/` | eye, drift, settling, overshoot and device-stress measurements |
| `sizing/` | fT and gm/ID tables from ngspice sweeps (`sizing/tables/`, `doc/plots/`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design failures, plots |
