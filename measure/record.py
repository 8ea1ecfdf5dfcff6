import argparse
import csv
import datetime
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import source
from measure.common import MeasureError

TROUBLE = re.compile(r"(?i)ngspice|\berror\b|not measured|failed|timed out|can't|cannot")
FIGURES = re.compile(r"^\w+ [^:]+: \w+=\S+(, \w+=\S+)*$")
COLUMNS = ["command", "date", "source", "where", "case", "row", "value", "unit", "min", "max", "status"]  # of the CSV

CROSSINGS_TEXT = """\
Crossings
=========

The sign-off corners move process, rails and temperature together. Here each block's shortest
bench is run once at the crossings that the specification's ranges allow, outside CI. The
netlist is the one the sign-off simulates: the schematic of inbuf, predrv and bias with
estimated wire loads, and the drawn eam_core extracted with its capacitance.

The whole IP is simulated in every bench, so the benches are chosen by the block that they
exercise:

- bias: ``blevel`` (B level and mirror currents, an operating point), ``lstb`` (loop gain and
  phase margin of the B-level loop), ``bloop`` (B-level loop overshoot) and ``idle`` (disabled
  current and the parked levels, with and without photocurrent)
- inbuf, predrv and eam_core: ``eye40`` (40 Gb/s PRBS7 eye and bit errors with 2 mA of
  photocurrent) and ``stab`` (ringing after a differential kick and after a common-mode step)
- the DACs: ``trim`` (codes that restore the junction bias at 2 mA of photocurrent)

The crossings are listed below. VDD12 sits at its low end (1.14 V) at the ss and ff crossings.
The first two passive crossings keep the MOS devices typical at nominal rails and 27 C, and move
the capacitors with the resistors. The last four set slow transistors against fast passives, at
the rails and temperature of ss_hot and ss_cold, with rppd alone or rppd and cmim at bcs.
"""

# The eye bench integrates with gear at a 1 ps maximum step, which reads high at ss_hot's own rails
# with rppd at bcs, where finer steps fall under 0.6 V.
FINE_STEP_CASES = ("ss_hot_res_bcs", "ss_hot_passives_bcs")
FINE_STEP_NOTE = ("At ss_hot's own rails with rppd at bcs, with and without cmim at bcs, the eye bench gives {} and {} V "
                  "at its 1 ps step and falls under 0.6 V at finer steps, so both crossings are listed with the two below.")

POWERUP_TEXT = """\
Power-up
========

The IP takes three rails, VBIAS1, VBIAS2 and VDD12, and the reference current IREF, which may come
from supplies that do not rise together. The supported power-up sequence is:

- VDD12 and IREF come up with VBIAS1 and VBIAS2 or ahead of them. With VDD12 or IREF later than
  the bias rails, npn13G2 VCE and lv MOS voltages exceed their limits.
- VBIAS1 - VBIAS2 between 0 and 1.5 V at every instant, so that the rails ramp together and VBIAS1
  is never behind
- ramps of 10 us or slower
- EN low until every rail is in range, or EN tied to VDD12 while VBIAS1 - VBIAS2 stays within 1 V

In it every npn13G2 must keep VCE within 1.5 V, every lv MOS must keep 1.32 V across any two
terminals, and the EAM junction must carry no more than 1 mA forward. While the IP is disabled, the
parking level holds B near VBIAS2 - 0.45 V, and an lv pmos diode holds it within about 1.3 V of
VBIAS1 when VBIAS1 leads by more. Three limits stay whatever the parking level. OUT2 sits near
VBIAS2, so with VBIAS1 far ahead Q2's collector junction comes forward and holds B2 down, and the
devices on B see most of VBIAS1. With VBIAS2 ahead of VBIAS1, OUT2 pulls the EAM junction forward
through the loads. With EN tied, the IP is enabled while VBIAS2 is still low; once VBIAS1 leads by
more than about 1 V, B stands far above its target, the B-level loop takes the inbuf tail to the
top of its range, the header actuator opens the header, and the buffer outputs and B fall to 0 V
for a few microseconds, which leaves the followers with the whole of VBIAS1.

Two benches run here, on the netlist that the sign-off simulates (the drawn eam_core extracted,
the other blocks as schematics), with the input at a static '0' and the photocurrent off, so that
nothing opposes a forward-biased junction:

- ``powerup_sequence``, the sign-off's bench of the supported sequence: VBIAS1, VBIAS2, VDD12 and
  IREF ramp from 0 in 10 us, with the rails together (sequence 1 and 3) or with VBIAS1 ahead by
  1.5 V (sequence 2, where VBIAS2 starts once VBIAS1 is 1.5 V up, follows at VBIAS1's slope and
  completes at its own). EN rises at 16 us in sequences 1 and 2 and is tied to VDD12 in sequence 3.
- ``powerup_staggered``, mostly outside the supported sequence: VBIAS1 and VBIAS2 ramp one
  ``stagger`` apart in either order, in 100 ns or in 10 us each, with VDD12 and IREF ramping at
  0.1 us. EN is either tied to VDD12 or held low until it rises in 1 ns, at 1.4 us with 100 ns
  ramps and 1 us after the last rail with 10 us ramps. Each run ends 200 ns after EN rises.

Every npn13G2 and lv MOS is found in the netlist and checked over the whole run, and in the
``ramp_`` figures up to 250 ns before the end (the ramps, before EN rises in the runs that hold it
low). The EAM's forward current is the current of the load's forward diode. The rail difference
column gives the lowest and highest VBIAS1 - VBIAS2 of each run's ramps, and the rule column the
part of the supported sequence that the run leaves.
"""

ENABLE_TEXT = """\
Enable with data throughout
===========================

The sign-off's ``enable`` bench enables the IP from its settled disabled state at the four corners
and their rail crossings, and reads its final eye in a PRBS7 window that follows some 225 ns of
balanced input. Here the same reading runs with PRBS7 at 40 Gb/s sent from the start of the run to
its end, after an operating point with the input balanced. It runs outside CI, because a run of
10,000 bits and more costs more than the sign-off can carry. The deck is ``bench/enable_data.sp``:
EN rises through 200 Ohm with a 50 ps edge, with 200 mVppd at the pins from 50 Ohm a side, 2 mA of
photocurrent, the trims at code 8 and 200 pH bondwires, and each run ends 253.5 ns after EN. The
enable time is the time from EN after which the eye of the PRBS7 period starting at each instant
stays within 5 % of the eye of the period that starts 250 ns after EN. The netlist is the one the
sign-off simulates: the schematic of inbuf, predrv and bias with estimated wire loads, and the drawn
eam_core extracted with its capacitance.

Two cases run:

- ``enable_data`` at ff_cold's devices and passives (ff, bcs) at 95 C with VDD12 at 1.26 V, at the
  four crossings of VBIAS1 (2.375 and 2.625 V) and VBIAS2 (1.615 and 1.785 V), enabled from the
  settled disabled state
- ``reenable_data`` at ss_hot (ss, wcs, 95 C, VDD12 1.14 V) with VBIAS1 2.375 V and VBIAS2
  1.785 V: the settled IP is disabled at 1 ns for ``off`` = 5 or 40 ns and enabled again
"""

MAX_LEAD = 1.5           # V, VBIAS1 - VBIAS2 at most
MAX_LEAD_TIED = 1.0      # V, the same with EN tied to VDD12
LEAD_TOLERANCE = 0.005   # V, rounding of the rails
SLOWEST_RAMP = 10e-6     # s, the fastest ramp supported
BENCH_TITLES = {"powerup_sequence": "Supported sequence", "powerup_staggered": "Staggered rails"}
ENABLE = {1: "EN low", 2: "EN low", 3: "EN tied"}
LEADS = {1: "rails together", 2: "VBIAS1 ahead by 1.5 V", 3: "rails together"}


@dataclass(frozen=True)
class Row:
    name: str
    low: float
    high: float
    unit: str
    bench: str = ""


def load(config):
    try:
        return tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{config}: {error}") from None


def rows_of(config):
    return {spec["name"]: Row(spec["name"], spec.get("min", -math.inf), spec.get("max", math.inf), spec.get("unit", ""),
                              spec.get("figure", "").partition(".")[0])
            for spec in load(config).get("spec", [])}


def decks_of(config):
    return {bench["name"]: bench.get("deck") for bench in load(config).get("bench", [])}


def values_of(path, rows, netlists=None):
    """[(row, where, value)] of a values.csv; a value that is not a number is nan.

    netlists, when given, is filled with the netlist column of each (row name, where).
    """
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path}: no values")
    found = []
    for line in lines:
        if line.get("row") not in rows or "where" not in line:
            raise MeasureError(f"{path}: unknown row {line.get('row')!r}")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            value = math.nan
        found.append((rows[line["row"]], line["where"], value))
        if netlists is not None:
            netlists[line["row"], line["where"]] = line.get("netlist")
    return found


def table_of(path, rows):
    """The values, sources, command and date of a record's own table, as write_table wrote them."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not lines or list(lines[0]) != COLUMNS:
        raise MeasureError(f"{path}: not a record table")
    values, sources = [], {}
    for line in lines:
        if line["row"] not in rows:
            raise MeasureError(f"{path}: unknown row {line['row']!r}")
        try:
            value = float(line["value"]) if line["value"] else math.nan
        except ValueError:
            raise MeasureError(f"{path}: value {line['value']!r} of {line['row']} at {line['where']}") from None
        values.append((rows[line["row"]], line["where"], value))
        sources[line["row"], line["where"]] = line["source"]
    runs = {(line["command"], line["date"]) for line in lines}
    if len(runs) != 1:
        raise MeasureError(f"{path}: {len(runs)} runs in one table")
    return values, sources, *runs.pop()


def messages_of(document):
    """The messages of the run's log that a document lists under Failures."""
    try:
        text = Path(document).read_text()
    except OSError as error:
        raise MeasureError(f"{document}: {error.strerror}") from None
    _, found, failures = text.partition("\nFailures\n--------\n")
    if not found:
        raise MeasureError(f"{document}: no section Failures")
    failures = failures.partition("\nSequence\n--------\n")[0]
    return [line[4:-2] for line in failures.splitlines() if line.startswith("- ``") and line.endswith("``")]


def sources_of(values, netlists, spec, decks):
    """{(row name, where): source} from the run folder of each value."""
    sources = {}
    for row, where, _ in values:
        folder = source.folder_of(spec, row.bench, where)
        sources[row.name, where] = source.describe(netlists[row.name, where], folder, decks.get(row.bench))
    return sources


def write_table(path, kind, values, sources, command, date):
    """The record as CSV, one line a value, for the datasheet."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(COLUMNS)
        for row, where, value in values:
            case = case_name(where) if kind == "powerup" else where
            table.writerow([command, date, sources[row.name, where], where, case, row.name,
                            repr(value) if math.isfinite(value) else "", row.unit,
                            f"{row.low:g}" if math.isfinite(row.low) else "",
                            f"{row.high:g}" if math.isfinite(row.high) else "", status(row, value)])


def status(row, value):
    if not math.isfinite(value):
        return "not measured"
    return "met" if row.low <= value <= row.high else "missed"


def bound(row):
    parts = []
    if math.isfinite(row.low):
        parts.append(f">= {row.low:g}")
    if math.isfinite(row.high):
        parts.append(f"<= {row.high:g}")
    return " and ".join(parts)


def table(headings, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headings, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(headings, widths)), rule]
    out += ["  ".join(f"{str(cell):<{width}}" for cell, width in zip(line, widths)) for line in lines]
    out.append(rule)
    return "\n".join(out)


def show(value):
    return "none" if not math.isfinite(value) else f"{value:.4g}"


def cases_of(config, values):
    """Lines of the crossing table for the cases that the values name, in the configuration's order."""
    named = {where.split()[0] for _, where, _ in values}
    corners = {corner.get("name"): corner for corner in load(config).get("corner", [])}
    missing = sorted(named - set(corners))
    if missing:
        raise MeasureError(f"{config}: no corner {', '.join(missing)}")
    lines = []
    for name, corner in corners.items():
        if name not in named:
            continue
        try:
            lines.append((name, corner["process"], f"{show(float(corner['temp']))} C", f"{show(float(corner['vdd']))} V",
                          f"{show(float(corner['params']['vbias2']))} V", corner.get("res", "typ"),
                          corner.get("cap", "typ"), corner.get("hbt", "typ")))
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{config}: corner {name!r} lacks its process, temp, vdd or vbias2") from None
    return lines


def settings_of(where):
    """'tt en_tied=1.0 stagger=1e-06' as ('tt', {'en_tied': 1.0, 'stagger': 1e-06}); None for a bad setting."""
    words = where.split()
    try:
        settings = {name: float(value) for name, value in (word.split("=", 1) for word in words[1:])}
    except ValueError:
        return None
    return (words[0] if words else ""), settings


def duration(seconds):
    """100 ns below a microsecond, 10 us above."""
    return f"{seconds * 1e9:.3g} ns" if seconds < 1e-6 else f"{seconds * 1e6:.3g} us"


def sequence_of(where):
    """The sequence that a run's settings stand for, without its corner; None if they name none."""
    found = settings_of(where)
    if found is None:
        return None
    settings = found[1]
    if "sequence" in settings:
        number = int(settings["sequence"])
        if number not in LEADS or number != settings["sequence"]:
            return None
        return f"10 us ramps, {LEADS[number]}, {ENABLE[number]}"
    try:
        stagger = settings["stagger"]
        first = "VBIAS1" if settings["vbias1_first"] else "VBIAS2"
        enable = "EN tied" if settings["en_tied"] else "EN low"
    except KeyError:
        return None
    order = "rails together" if stagger == 0 else f"{first} first by {duration(stagger)}"
    ramp = f"{duration(settings['ramp'])} ramps, " if "ramp" in settings else ""
    return f"{ramp}{order}, {enable}"


def case_name(where):
    """'tt en_tied=1.0 stagger=1e-06 vbias1_first=0.0' as 'tt, VBIAS2 first by 1 us, EN tied'."""
    sequence = sequence_of(where)
    return where if sequence is None else f"{where.split()[0]}, {sequence}"


def rail_difference(where, corners):
    """(lowest, highest) VBIAS1 - VBIAS2 while the rails of a run ramp, from its settings and its corner's rails.

    A run with no settings is not a power-up run, and has none.

    The schedules are those of the decks: powerup_sequence ramps VBIAS1 from 0 in 10 us, and in
    sequence 2 VBIAS2 starts once VBIAS1 leads by 1.5 V, keeps that lead until VBIAS1 is up and
    completes at its own 10 us slope; powerup_staggered ramps each rail in ``ramp``, the second one
    ``stagger`` after the first.
    """
    corner, settings = settings_of(where) or ("", {})
    if not settings:
        return None
    if corner not in corners:
        raise MeasureError(f"{where}: no corner {corner!r} in the configuration")
    high, low = corners[corner]
    if "sequence" in settings:
        if settings["sequence"] not in LEADS:
            raise MeasureError(f"{where}: no sequence {settings['sequence']:g}")
        ramp = 10e-6
        lead = 1.5 if settings["sequence"] == 2 else 0.0
        middle = high - lead if lead else low
        first = [(0.0, 0.0), (ramp, high)]
        second = [(0.0, 0.0), (lead / high * ramp, 0.0), (ramp, middle), (ramp * (1 + (low - middle) / low), low)]
    else:
        try:
            ramp, stagger, leading = settings.get("ramp", 100e-9), settings["stagger"], settings["vbias1_first"]
        except KeyError:
            raise MeasureError(f"{where}: no stagger or order") from None
        start1, start2 = (0.0, stagger) if leading else (stagger, 0.0)
        first = [(0.0, 0.0), (start1, 0.0), (start1 + ramp, high)]
        second = [(0.0, 0.0), (start2, 0.0), (start2 + ramp, low)]
    times = sorted({time for time, _ in first + second})
    differences = [np.interp(time, *zip(*first)) - np.interp(time, *zip(*second)) for time in times]
    return float(min(differences)), float(max(differences))


def rule_left(where, corners):
    """The part of the supported sequence that a run leaves, or "inside" (None for a run with no settings)."""
    difference = rail_difference(where, corners)
    if difference is None:
        return None
    settings = settings_of(where)[1]
    ramp = 10e-6 if "sequence" in settings else settings.get("ramp", 100e-9)
    if difference[0] < -LEAD_TOLERANCE:
        return "VBIAS2 ahead"
    if difference[1] > MAX_LEAD + LEAD_TOLERANCE:
        return f"VBIAS1 ahead by more than {MAX_LEAD:g} V"
    if tied(settings) and difference[1] > MAX_LEAD_TIED + LEAD_TOLERANCE:
        return f"EN tied with VBIAS1 ahead by more than {MAX_LEAD_TIED:g} V"
    if ramp < SLOWEST_RAMP * (1 - 1e-6):
        return f"ramps faster than {duration(SLOWEST_RAMP)}"
    return "inside"


def tied(settings):
    return settings.get("en_tied", 0) == 1 or settings.get("sequence") == 3


def rule_summary(values, corners):
    """One line for each part of the supported sequence that runs leave ("inside" for none): how many runs,
    their rail difference and the largest figure of each judged row that missed (forward VCB and the ramp_
    figures left out)."""
    judged = [name for name in dict.fromkeys(row.name for row, _, _ in values)
              if "vcb_forward" not in name and "ramp_" not in name]
    groups = {}
    for row, where, value in values:
        left = rule_left(where, corners)
        if left is None:
            raise MeasureError(f"{where} is not a power-up run")
        groups.setdefault(left, []).append((row, where, value))
    lines = []
    for left, chosen in groups.items():
        wheres = list(dict.fromkeys(where for _, where, _ in chosen))
        ends = [rail_difference(where, corners) for where in wheres]
        low, high = min(end[0] for end in ends), max(end[1] for end in ends)
        missed = []
        for name in judged:
            figures = [(row, value) for row, _, value in chosen if row.name == name]
            if not figures or all(status(row, value) == "met" for row, value in figures):
                continue
            finite = [value for _, value in figures if math.isfinite(value)]
            unit = figures[0][0].unit
            missed.append(f"{short(name)} up to {show(max(finite))} {unit}" if finite else f"{short(name)} not measured")
        what = "none, inside the supported sequence" if left == "inside" else left
        runs = len(dict.fromkeys(case_name(where) for where in wheres))
        lines.append(f"- {what}, {runs} run{'s' if runs > 1 else ''} ({show(round(low, 3) + 0.0)} to {show(round(high, 3) + 0.0)} V "
                     "between the rails): " + ("every bound met" if not missed else ", ".join(missed)))
    return lines


def corners_of(config):
    """{corner: (VBIAS1, VBIAS2)} of a configuration."""
    corners = {}
    for corner in load(config).get("corner", []):
        try:
            corners[corner["name"]] = (float(corner["vdd"]), float(corner["params"]["vbias2"]))
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{config}: corner {corner.get('name')!r} has no vdd or vbias2") from None
    return corners


def sequences(values, leave_out=()):
    """{sequence: {corner: [rows missed]}} over every corner run, leaving out some rows."""
    found = {}
    for row, where, value in values:
        corner = where.split()[0]
        sequence = sequence_of(where) or where
        misses = found.setdefault(sequence, {}).setdefault(corner, [])
        name = short(row.name)
        if row.name not in leave_out and status(row, value) != "met" and name not in misses:
            misses.append(name)
    return found


def short(name):
    """A row's name without the bench's prefix, which the table's heading gives."""
    for prefix in ("powerup_", "supported_"):
        if name.startswith(prefix):
            return name.removeprefix(prefix)
    return name


def powerup_results(values, corners):
    """A table of every run and its figures for each bench, in the order of the values, and the bounds."""
    lines = []
    found = {(row.name, where): value for row, where, value in values}
    benches = list(dict.fromkeys(row.bench for row, _, _ in values))
    for bench in benches:
        rows = list(dict.fromkeys(row for row, _, _ in values if row.bench == bench))
        # with no stagger the two orders are the same run, so a case name is shown once
        cases = list({case_name(where): where for row, where, _ in reversed(values) if row.bench == bench}.values())[::-1]
        results = []
        for where in cases:
            difference = rail_difference(where, corners)
            cells = [case_name(where), "none" if difference is None else
                     " to ".join(show(round(end, 3) + 0.0) for end in difference), rule_left(where, corners) or "none"]
            for row in rows:
                if (row.name, where) not in found:
                    cells.append("none *")
                    continue
                value = found[row.name, where]
                cells.append(show(value) + ("" if status(row, value) == "met" else " *"))
            results.append(cells)
        title = BENCH_TITLES.get(bench, bench)
        headings = ["case", "VBIAS1 - VBIAS2 (V)", "rule"] + [f"{short(row.name)} ({row.unit})" for row in rows]
        lines += [title, "~" * len(title), "", f"The ``{bench}`` bench:", "", table(headings, results), ""]
    rows = list(dict.fromkeys(row for row, _, _ in values))
    bounds = list(dict.fromkeys((short(row.name), f"{bound(row)} {row.unit}") for row in rows))
    lines += ["The bounds:", "", table(["figure", "bound"], bounds), ""]
    return lines


def document(kind, values, messages, command, date, corners=None, cases=()):
    lines = [f".. Generated by python3 -m measure.record {kind} ({command}); do not edit.", ""]
    if kind == "crossings":
        lines += [CROSSINGS_TEXT, table(["case", "MOS", "temp", "VBIAS1", "VBIAS2", "rppd", "cmim", "npn13G2"], cases), ""]
    elif kind == "enable":
        lines.append(ENABLE_TEXT)
    else:
        lines.append(POWERUP_TEXT)
    lines += ["Run", "---", "",
              f"The figures below come from that netlist, made by ``{command}`` on {date}.", ""]

    failed = [(where, row, value) for row, where, value in values if status(row, value) != "met"]
    if kind in ("crossings", "enable"):
        results = [(where, row.name, show(value), row.unit, bound(row), status(row, value)) for row, where, value in values]
        lines += ["Results", "-------", "", table(["case", "row", "value", "unit", "bound", "status"], results), ""]
        listed = [f"- {row.name} at {where}: {show(value)} {row.unit} ({status(row, value)})" for where, row, value in failed]
    else:
        lines += ["Results", "-------", "", "An asterisk marks a figure outside its bound.", ""]
        lines += powerup_results(values, corners or {})
        listed = [f"- {short(row.name)} at {case_name(where)}: not measured" for where, row, value in failed
                  if not math.isfinite(value)]

    lines += ["Failures", "--------", ""]
    if kind == "crossings" and failed:
        lines += fine_step_note(values)
    if kind == "powerup" and failed:
        lines += ["The figures marked with an asterisk above missed their bounds, and the next section "
                  "lists them by sequence.", ""]
    if listed or messages:
        lines += ["These runs missed a bound or did not give a figure:", ""]
        lines += listed + [f"- ``{message}``" for message in messages]
    elif not failed:
        lines.append("Every run met every bound.")
    if lines[-1]:
        lines.append("")

    if kind == "powerup":
        forward = {row.name for row, _, _ in values if "vcb_forward" in row.name}
        found = sequences(values, leave_out=forward)
        corners_run = list(dict.fromkeys(where.split()[0] for _, where, _ in values))
        supported = [sequence for sequence, misses in found.items() if not any(misses.values())]
        lines += ["Sequence", "--------", "",
                  "Forward VCB is left out here, because the stress sequence misses it as well. A sequence "
                  f"passes when it meets every other bound at every corner run ({', '.join(corners_run)}).", "",
                  table(["sequence", "missed"], [(sequence, "; ".join(f"{corner}: {', '.join(names)}" for corner, names in misses.items()
                                                                      if names) or "nothing") for sequence, misses in found.items()]), ""]
        lines += ["By the rule of the supported sequence that they break, with the largest figure of each row "
                  "that missed (the ``ramp_`` figures left out as well):", ""]
        lines += rule_summary([entry for entry in values if (settings_of(entry[1]) or ("", {}))[1]], corners or {}) + [""]
        if supported:
            lines += ["These sequences pass:", ""] + [f"- {sequence}" for sequence in supported] + [""]
        else:
            lines += ["No sequence passes at every corner.", ""]
        inside = [(row, where, value) for row, where, value in values if row.name not in forward
                  and rule_left(where, corners or {}) == "inside" and status(row, value) != "met"]
        if inside:
            lines += ["These runs inside the supported sequence missed a bound:", ""]
            lines += [f"- {case_name(where)}: {short(row.name)} {show(value)} {row.unit}" for row, where, value in inside]
        else:
            lines.append("Every run inside the supported sequence met every bound.")
        lines.append("")
    return "\n".join(lines)


def fine_step_note(values):
    """The note on the eyes that hold 0.6 V only at the eye bench's 1 ps step, where the record has both."""
    eyes = {where: value for row, where, value in values if row.name == "eye_height"}
    if not all(case in eyes and math.isfinite(eyes[case]) for case in FINE_STEP_CASES):
        return []
    return textwrap.wrap(FINE_STEP_NOTE.format(*(f"{eyes[case]:.3f}" for case in FINE_STEP_CASES)), 100) + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.record", description="Record a run outside CI as a document.")
    parser.add_argument("kind", choices=["crossings", "powerup", "enable"])
    parser.add_argument("--config", required=True)
    parser.add_argument("--values", action="append", help="spec/values.csv of a run (once for each run)")
    parser.add_argument("--log", action="append", help="what signoff sim printed (once for each run)")
    parser.add_argument("--command")
    parser.add_argument("--out", required=True)
    parser.add_argument("--table", help="CSV of the figures (default: records/KIND.csv beside the document)")
    parser.add_argument("--date", help="date of the run, YYYY-MM-DD (default: today, UTC)")
    parser.add_argument("--rewrite", action="store_true",
                        help="write the document again from its table, with this generator's text and without a run; "
                             "the messages of the run's log are those that the document lists")
    arguments = parser.parse_args(argv)
    table = arguments.table or Path(arguments.out).parent / "records" / f"{arguments.kind}.csv"
    given = [name for name in ("values", "log", "command", "date") if getattr(arguments, name)]
    if arguments.rewrite and given:
        parser.error(f"--rewrite takes the run from the table, not from --{', --'.join(given)}")
    if not arguments.rewrite and not (arguments.values and arguments.log and arguments.command):
        parser.error("--values, --log and --command are required without --rewrite")
    try:
        rows, decks = rows_of(arguments.config), decks_of(arguments.config)
        if arguments.rewrite:
            values, sources, command, date = table_of(table, rows)
            messages = messages_of(arguments.out)
        else:
            values, sources, messages, command, date = run_of(arguments, rows, decks)
        corners = corners_of(arguments.config) if arguments.kind == "powerup" else None
        cases = cases_of(arguments.config, values) if arguments.kind == "crossings" else ()
        text = document(arguments.kind, values, messages, command, date, corners, cases)
        Path(arguments.out).write_text(text)
        write_table(table, arguments.kind, values, sources, command, date)
    except (MeasureError, OSError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    print(f"record: {len(values)} values to {arguments.out} and {table}")
    return 0


def run_of(arguments, rows, decks):
    """The values, sources, log messages, command and date of the runs that the arguments name."""
    values, sources = [], {}
    for path in arguments.values:
        netlists = {}
        found = values_of(path, rows, netlists)
        sources.update(sources_of(found, netlists, Path(path).parent, decks))
        values += found
    printed = []
    for path in arguments.log:
        try:
            printed += Path(path).read_text().splitlines()
        except OSError as error:
            raise MeasureError(f"{path}: {error.strerror}") from None
    messages = [line.strip() for line in printed
                if TROUBLE.search(line) and not line.startswith("row ") and not FIGURES.match(line.strip())]
    date = arguments.date or datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", date):
        raise MeasureError(f"date {date!r} is not YYYY-MM-DD")
    return values, sources, messages, arguments.command, date


if __name__ == "__main__":
    sys.exit(main())
