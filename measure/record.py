import argparse
import csv
import datetime
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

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
The passive crossings keep the MOS devices typical at nominal rails and 27 C, and move the
capacitors with the resistors, since both are passives.
"""

POWERUP_TEXT = """\
Staggered power-up
==================

The rails of the IP come from three supplies that need not rise together. The ``powerup_staggered``
bench ramps VBIAS1 and VBIAS2 in 100 ns each, one ``stagger`` after the other in either order,
with VDD12 and IREF ramping at 0.1 us. EN is either tied to VDD12 or held low until it rises at
1.4 us in 1 ns. The input holds a static '0' and the photocurrent is off, so that nothing opposes
a forward-biased junction. The run lasts 1.6 us with a 1 ns time step, at tt and at the
sign-off's ss_cold and ff_cold corners, on the netlist that the sign-off simulates (the drawn
eam_core extracted, the other blocks as schematics).

Every npn13G2 and lv MOS is found in the netlist and checked over the whole run and, in the
``ramp_`` figures, up to 1.35 us (the ramps, before EN rises in the runs that hold it low). The
EAM's forward current is the current of the load's forward diode.
"""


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


CASES = [
    ("ss_cold_low_high", "ss", "0 C", "2.375 V", "1.785 V", "wcs", "wcs"),
    ("ss_cold_high_low", "ss", "0 C", "2.625 V", "1.615 V", "wcs", "wcs"),
    ("ff_hot_low", "ff", "95 C", "2.375 V", "1.615 V", "bcs", "bcs"),
    ("res_bcs_hbt_wcs", "tt", "27 C", "2.5 V", "1.7 V", "bcs", "wcs"),
    ("res_wcs_hbt_bcs", "tt", "27 C", "2.5 V", "1.7 V", "wcs", "bcs"),
]


def case_name(where):
    """'tt en_tied=1.0 stagger=1e-06 vbias1_first=0.0' as 'tt, VBIAS2 first by 1000 ns, EN tied'."""
    words = where.split()
    settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    try:
        stagger = float(settings["stagger"]) * 1e9
        first = "VBIAS1" if float(settings["vbias1_first"]) else "VBIAS2"
        enable = "EN tied" if float(settings["en_tied"]) else "EN low"
    except (KeyError, ValueError):
        return where
    order = "rails together" if stagger == 0 else f"{first} first by {stagger:g} ns"
    return f"{words[0]}, {order}, {enable}"


def sequences(values, leave_out=()):
    """{sequence: {corner: [rows missed]}} over every corner run, leaving out some rows."""
    found = {}
    for row, where, value in values:
        corner, _, settings = where.partition(" ")
        sequence = case_name(f"- {settings}").removeprefix("-, ")
        misses = found.setdefault(sequence, {}).setdefault(corner, [])
        name = row.name.removeprefix("powerup_")
        if row.name not in leave_out and status(row, value) != "met" and name not in misses:
            misses.append(name)
    return found


def document(kind, values, messages, command, date):
    if kind == "crossings":
        lines = [CROSSINGS_TEXT, table(["case", "MOS", "temp", "VBIAS1", "VBIAS2", "rppd, cmim", "npn13G2"], CASES), ""]
    else:
        lines = [POWERUP_TEXT]
    lines += ["Run", "---", "",
              f"The figures below come from that netlist, made by ``{command}`` on {date}.", ""]

    failed = [(where, row, value) for row, where, value in values if status(row, value) != "met"]
    if kind == "crossings":
        results = [(where, row.name, show(value), row.unit, bound(row), status(row, value)) for row, where, value in values]
        lines += ["Results", "-------", "", table(["case", "row", "value", "unit", "bound", "status"], results), ""]
        listed = [f"- {row.name} at {where}: {show(value)} {row.unit} ({status(row, value)})" for where, row, value in failed]
    else:
        rows = list(dict.fromkeys(row for row, _, _ in values))
        found = {(row.name, where): value for row, where, value in values}
        # with no stagger the two orders are the same run, so a case name is shown once
        cases = list({case_name(where): where for _, where, _ in reversed(values)}.values())[::-1]
        results = [[case_name(where)] + [show(found[row.name, where]) + ("" if status(row, found[row.name, where]) == "met" else " *")
                                         if (row.name, where) in found else "none *" for row in rows] for where in cases]
        headings = ["case"] + [f"{row.name.removeprefix('powerup_')} ({row.unit})" for row in rows]
        lines += ["Results", "-------", "", "An asterisk marks a figure outside its bound.", "",
                  table(headings, results), "",
                  table(["row", "bound"], [(row.name.removeprefix("powerup_"), f"{bound(row)} {row.unit}") for row in rows]), ""]
        listed = []

    lines += ["Failures", "--------", ""]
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
        corners = list(dict.fromkeys(where.split()[0] for _, where, _ in values))
        supported = [sequence for sequence, misses in found.items() if not any(misses.values())]
        lines += ["Sequence", "--------", "",
                  "Forward VCB is left out here, because the stress sequence misses it as well. A sequence is "
                  f"supported when it meets every other bound at every corner run ({', '.join(corners)}).", "",
                  table(["sequence", "missed"], [(sequence, "; ".join(f"{corner}: {', '.join(names)}" for corner, names in misses.items()
                                                                      if names) or "nothing") for sequence, misses in found.items()]), ""]
        if supported:
            lines += ["The results support these sequences:", ""] + [f"- {sequence}" for sequence in supported]
        else:
            lines.append("None of these sequences is supported at every corner.")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.record", description="Record a run outside CI as a document.")
    parser.add_argument("kind", choices=["crossings", "powerup"])
    parser.add_argument("--config", required=True)
    parser.add_argument("--values", required=True, help="spec/values.csv of the run")
    parser.add_argument("--log", required=True, help="what signoff sim printed")
    parser.add_argument("--command", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--table", help="CSV of the figures (default: records/KIND.csv beside the document)")
    parser.add_argument("--date", help="date of the run, YYYY-MM-DD (default: today, UTC)")
    arguments = parser.parse_args(argv)
    table = arguments.table or Path(arguments.out).parent / "records" / f"{arguments.kind}.csv"
    try:
        netlists = {}
        values = values_of(arguments.values, rows_of(arguments.config), netlists)
        sources = sources_of(values, netlists, Path(arguments.values).parent, decks_of(arguments.config))
        try:
            printed = Path(arguments.log).read_text().splitlines()
        except OSError as error:
            raise MeasureError(f"{arguments.log}: {error.strerror}") from None
        messages = [line.strip() for line in printed
                    if TROUBLE.search(line) and not line.startswith("row ") and not FIGURES.match(line.strip())]
        date = arguments.date or datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", date):
            raise MeasureError(f"date {date!r} is not YYYY-MM-DD")
        text = document(arguments.kind, values, messages, arguments.command, date)
        Path(arguments.out).write_text(text)
        write_table(table, arguments.kind, values, sources, arguments.command, date)
    except (MeasureError, OSError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    print(f"record: {len(values)} values to {arguments.out} and {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
