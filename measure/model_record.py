import argparse
import csv
import datetime
import json
import math
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from measure import eye, model, model_runs, record, source
from measure.common import MeasureError, save_figure

COLUMNS = ["command", "date", "source", "corner", "rate_gbps", "bondwire_ph", "height_v", "width_ui", "errors", "status"]
SOURCE = "model"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
REPORT_ROW = "eye_height"
FIGURE = re.compile(r"^(\w+)=(\S+)$")
AGREEMENT = 1e-4                       # relative, between the log's five digits and eyes.json
WIDTH = 100

PRBS15_TEXT = """\
PRBS15 eyes of the model
========================

The sign-off judges the eye on PRBS7, whose longest run is seven bits. PRBS15 (x^15 + x^14 + 1,
32767 bits) holds a level for up to 15 bits and contains far more bit sequences. A whole period
is some 65 times as long as the run of the transistor eye bench, so we run the Verilog-A model
instead, fitted at each corner from that corner's block benches (``measure.model``). The model
holds the limiting gain, the pole pair, the port admittances and the DACs, but no slow loop, so
these eyes show what the longer pattern does to the signal path and the EAM load, not to the bias
loops.

Each run places the ``soutx_model`` subcircuit with the fitted card where the ``eye40`` bench
places the IP: on the EAM load with {bondwire} pH bondwires and {photocurrent:g} mA of photocurrent, with both
trims at mid code and the corner's rails. The source gives 400 mVppd of EMF from 50 Ohm a side,
with 10 ps edges at 40 Gb/s and 8 ps at 50 Gb/s. One period and 160 bits are simulated. As for
PRBS7, the first 127 bits are left out, and the eye folds the rest ({bits} bits, so at least one
whole period).
"""

BONDWIRE_TEXT = """\
Bondwire sweep
==============

Each EAM lead is bonded to its pad with a wire that the transistor benches take as {bondwire} pH (the
``lbond`` parameter of ``eam_load``). With the pad, ESD and junction capacitances it forms an LC
network inside the eye's bandwidth, so the eye depends on it. We sweep it on the Verilog-A model,
fitted at each corner from that corner's block benches (``measure.model``), at 40 Gb/s with
{photocurrent:g} mA of photocurrent, both trims at mid code and the corner's rails.

Every step runs one period of PRBS15 and 160 bits{longest}. The first 127 bits are left out, and
the eye folds the rest ({bits} bits).

{choice}
"""


@dataclass
class Row:
    corner: str
    rate: int
    bondwire: int
    height: float = math.nan
    width: float = math.nan
    errors: float = math.nan
    status: str = "not run"
    raw: Path | None = None
    bits: int = 0

    @property
    def ok(self):
        return self.status == "ok"


@dataclass
class Corner:
    name: str
    rows: list
    netlist: str
    fit_cpu: float = math.nan
    step_cpu: dict = field(default_factory=dict)


# INPUTS

def corners_to_run(report):
    """(corners, sentence): tt and the worst eye_height corner of the report, or all without one."""
    report = Path(report)
    if not report.exists():
        return list(CORNERS), (f"There was no sign-off report of soutx, so every corner was run "
                               f"({', '.join(CORNERS)}).")
    try:
        with open(report, newline="") as handle:
            lines = [line for line in csv.DictReader(handle) if line.get("row") == REPORT_ROW]
    except (OSError, csv.Error) as error:
        raise MeasureError(f"{report}: {error}") from None
    if not lines:
        raise MeasureError(f"{report}: no {REPORT_ROW} row")
    found = []
    for line in lines:
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"{report}: {REPORT_ROW} at {line.get('where')} is {line.get('value')!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{report}: {REPORT_ROW} at {line['where']} is not finite")
        found.append((value, line["where"].split()[0]))
    value, worst = min(found)
    day = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
    if worst == "tt":
        return ["tt"], (f"Only tt was run, because it has the lowest eye height ({value:.3f} V) in the last "
                        f"sign-off report of soutx ({day}).")
    return ["tt", worst], (f"The corners are tt and {worst}, the corner with the lowest eye height "
                           f"({value:.3f} V) in the last sign-off report of soutx ({day}).")


def printed(log, bench):
    """{corner: what signoff sim printed for the run of bench at that corner}."""
    try:
        lines = Path(log).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{log}: {error.strerror}") from None
    found = {}
    for line in lines:
        head, colon, text = line.partition(": ")
        words = head.split()
        if colon and len(words) == 2 and words[0] == bench:
            if words[1] in found:
                raise MeasureError(f"{log}: two lines for {bench} at {words[1]}")
            found[words[1]] = text.strip()
    return found


def figures_of(text, where):
    """{name: value} of a line of figures, or None for any other line."""
    parts = [FIGURE.match(part) for part in text.split(", ")]
    if not all(parts):
        return None
    values = {}
    for match in parts:
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise MeasureError(f"{where}: {match[1]} = {match[2]!r} is not a number") from None
        if not math.isfinite(values[match[1]]):
            raise MeasureError(f"{where}: {match[1]} is not finite")
    return values


def number(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{where}: {key} is {value!r}, not a number")
    return float(value)


def results_of(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("fit"), dict) or not isinstance(data.get("eyes"), list):
        raise MeasureError(f"{path}: no fit or eyes")
    if not isinstance(data["fit"].get("status"), str):
        raise MeasureError(f"{path}: the fit has no status")
    for entry in data["eyes"]:
        if not isinstance(entry, dict) or not isinstance(entry.get("status"), str):
            raise MeasureError(f"{path}: an eye without a status")
        for key in ("rate_gbps", "bondwire_ph"):
            number(entry, key, path)
        if entry["status"] == "ok":
            where = f"{path}, {entry['rate_gbps']} Gb/s, {entry['bondwire_ph']} pH"
            for key in ("height_v", "width_ui", "errors", "cpu_s", "bits"):
                number(entry, key, where)
            if not isinstance(entry.get("raw"), str) or "/" in entry["raw"]:
                raise MeasureError(f"{where}: no waveform file named")
    return data


def describe(folder):
    """'the schematic of X, Y and Z and the extracted W' from the run's cells.spice."""
    cells, extracted = source.cells_of(folder / "cells.spice")
    plain = [cell for cell in cells if cell not in extracted]
    parts = []
    if plain:
        parts.append(f"the schematic of {words(plain)}")
    if extracted:
        parts.append(f"the extracted {words(extracted)}")
    return " and ".join(parts)


def words(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


# ONE CORNER

def key_of(bench, rate, bondwire):
    return f"{bondwire}ph" if bench == "bondwire" else f"{rate}g"


def corner_of(bench, spec, name, text):
    """The rows of one corner from its run folder and what signoff printed for it."""
    folder = source.folder_of(spec, bench, name)
    steps = model_runs.STEPS[bench]
    rows = [Row(name, rate, bondwire) for rate, bondwire in steps]
    shown = figures_of(text, f"{bench} {name}") if text is not None else None
    path = folder / model_runs.RESULTS
    if not path.exists():
        if shown is not None:
            raise MeasureError(f"{folder}: signoff printed figures, but there is no {model_runs.RESULTS}")
        for row in rows:
            row.status = text or "signoff sim printed nothing for this corner"
        netlist = describe(folder) if (folder / "cells.spice").exists() else ""
        return Corner(name, rows, netlist)

    data = results_of(path)
    if data.get("bench") != bench or data.get("corner") != name:
        raise MeasureError(f"{path}: bench {data.get('bench')!r} at {data.get('corner')!r}, not {bench} at {name}")
    fit_cpu = number(data["fit"], "cpu_s", path) if "cpu_s" in data["fit"] else math.nan
    result = Corner(name, rows, describe(folder), fit_cpu)
    if data["fit"]["status"] != "ok":
        if shown is not None:
            raise MeasureError(f"{path}: the fit failed, but signoff printed figures")
        for row in rows:
            row.status = data["fit"]["status"]
        return result

    entries = {(int(entry["rate_gbps"]), int(entry["bondwire_ph"])): entry for entry in data["eyes"]}
    # A bench that failed a step exits non-zero and signoff prints none of its figures, so the
    # other steps' eyes stand on eyes.json alone. A failure that eyes.json does not explain
    # (a timeout, say) voids every step.
    explained = any(entry["status"] != "ok" for entry in data["eyes"]) or len(entries) < len(rows)
    for row in rows:
        entry = entries.get((row.rate, row.bondwire))
        key = key_of(bench, row.rate, row.bondwire)
        if entry is None:
            continue
        if "cpu_s" in entry:
            result.step_cpu[key] = number(entry, "cpu_s", path)
        if entry["status"] != "ok":
            row.status = entry["status"]
            continue
        if shown is None and not explained:
            row.status = text or "signoff sim printed nothing for this corner"
            continue
        row.height, row.width, row.errors = (float(entry[column]) for column in ("height_v", "width_ui", "errors"))
        row.status, row.raw, row.bits = "ok", folder / entry["raw"], int(entry["bits"])
        for figure, value in ((f"height_{key}_v", row.height), (f"width_{key}_ui", row.width), (f"errors_{key}", row.errors)):
            if shown is None:
                break
            if figure not in shown:
                raise MeasureError(f"{name}: signoff printed no {figure}")
            if not math.isclose(shown[figure], value, rel_tol=AGREEMENT, abs_tol=1e-9):
                raise MeasureError(f"{name}: {figure} is {shown[figure]:g} in the log and {value:g} in {path}")
    if shown is not None and not all(row.ok for row in rows):
        raise MeasureError(f"{path}: not every eye was measured, but signoff printed figures")
    return result


# OUTPUTS

def show(value, digits=4):
    return "" if not math.isfinite(value) else f"{value:.{digits}g}"


def write_table(path, rows, command, date):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(COLUMNS)
        for row in rows:
            table.writerow([command, date, SOURCE, row.corner, row.rate, row.bondwire, show(row.height, 6),
                            show(row.width, 6), "" if not math.isfinite(row.errors) else f"{row.errors:.0f}", row.status])


def eye_plot(row, path, title):
    """Fold the run's waveform again, check it against the record and draw it."""
    args = eye.parse([str(row.raw), "--rate", f"{row.rate}e9", "--pattern", model_runs.PATTERN])
    time, values, indices, result = eye.measure(args)
    if abs(result.height - row.height) > 1e-6:
        raise MeasureError(f"{row.raw}: height {result.height:g} V, the record has {row.height:g} V")
    eye.plot(path, time, values, indices, result, args, title=title)


def sweep_plot(path, corners, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.6), dpi=100, sharex=True)
    for corner in corners:
        good = [row for row in corner.rows if row.ok]
        if not good:
            continue
        inductance = [row.bondwire for row in good]
        top.plot(inductance, [row.height for row in good], marker="o", label=corner.name)
        bottom.plot(inductance, [row.width for row in good], marker="o", label=corner.name)
    top.set_ylabel("Eye height (V)")
    bottom.set_ylabel("Eye width (UI)")
    bottom.set_xlabel("Bondwire (pH)")
    top.set_title(title, fontsize=10)
    for axes in (top, bottom):
        axes.grid(True, lw=0.3, alpha=0.5)
    figure.legend(*top.get_legend_handles_labels(), loc="lower center", ncol=4, fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save_figure(figure, path)


def paragraph(text):
    return textwrap.fill(text, WIDTH, break_on_hyphens=False)


def refill(text):
    """Paragraphs of a filled-in template wrapped again; headings and blank lines stay."""
    blocks = text.strip("\n").split("\n\n")
    kept = [block if re.search(r"^[=-]+$", block, re.M) else paragraph(" ".join(block.split())) for block in blocks]
    return "\n\n".join(kept) + "\n"


def netlist_sentence(corners, command, date):
    described = {corner.netlist for corner in corners if corner.netlist}
    lead = f"The figures below come from the model, made by ``{command}`` on {date}."
    if len(described) == 1:
        return paragraph(f"{lead} At every corner its parameters were fitted from {described.pop()} at that corner.")
    if not described:
        return paragraph(f"{lead} No corner left a netlist behind.")
    return paragraph(lead + " Its parameters were fitted at each corner from:") + "\n\n" + "\n".join(
        f"- {corner.name}: {corner.netlist or 'no netlist'}" for corner in corners)


def summary_of(bench, good):
    """A sentence on the lowest heights, or nothing when no run gave an eye."""
    if not good:
        return ""
    if bench == "prbs15":
        parts = []
        for rate in dict.fromkeys(row.rate for row in good):
            low = min((row for row in good if row.rate == rate), key=lambda row: row.height)
            parts.append(f"{low.height:.3f} V at {rate} Gb/s ({low.corner})")
        return f"The lowest eye heights are {words(parts)}, {errors_of(good)}."
    parts = []
    for corner in dict.fromkeys(row.corner for row in good):
        mine = [row for row in good if row.corner == corner]
        low, high = min(mine, key=lambda row: row.height), max(mine, key=lambda row: row.height)
        parts.append(f"from {low.height:.3f} V ({low.bondwire} pH) to {high.height:.3f} V ({high.bondwire} pH) "
                     f"at {corner}")
    return f"Over the sweep the height runs {words(parts)}, {errors_of(good)}."


def errors_of(good):
    errors = sum(row.errors for row in good)
    if errors == 0:
        return f"and none of the {len(good)} eyes has a bit error"
    return f"with {errors:.0f} bit errors over the {len(good)} eyes"


def document(bench, corners, command, date, choice=""):
    rows = [row for corner in corners for row in corner.rows]
    good = [row for row in rows if row.ok]
    bits = f"{min(row.bits for row in good):,}" if good else "none"
    if bench == "prbs15":
        lines = [refill(PRBS15_TEXT.format(bondwire=model_runs.NOMINAL_PH, photocurrent=model.PHOTOCURRENT_MA, bits=bits))]
        headings = ["corner", "Gb/s", "height (V)", "width (UI)", "errors", "status"]
        results = [(row.corner, row.rate, show(row.height), show(row.width), show(row.errors), row.status) for row in rows]
        steps = [f"{rate} Gb/s" for rate, _ in model_runs.STEPS[bench]]
    else:
        spent = [cpu for corner in corners for cpu in corner.step_cpu.values() if math.isfinite(cpu)]
        longest = f", because a model run takes {max(spent):.0f} s of CPU at most" if spent else ""
        lines = [refill(BONDWIRE_TEXT.format(bondwire=model_runs.NOMINAL_PH, photocurrent=model.PHOTOCURRENT_MA,
                                             longest=longest, bits=bits, choice=choice))]
        headings = ["corner", "bondwire (pH)", "height (V)", "width (UI)", "errors", "status"]
        results = [(row.corner, row.bondwire, show(row.height), show(row.width), show(row.errors), row.status) for row in rows]
        steps = [f"{bondwire} pH" for _, bondwire in model_runs.STEPS[bench]]

    lines += ["Run", "---", "", netlist_sentence(corners, command, date), "",
              "Results", "-------", ""]
    summary = summary_of(bench, good)
    if summary:
        lines += [paragraph(summary), ""]
    lines += [record.table(headings, [[cell if cell != "" else "none" for cell in line] for line in results]), "",
              paragraph("The height is the worst of some 32,800 sampled bits, so it follows the simulator's time "
                        "step. Halving the step moved it by 4 mV at tt and 40 Gb/s in a separate run on 2026-12-21."), ""]

    keys = [key_of(bench, rate, bondwire) for rate, bondwire in model_runs.STEPS[bench]]
    cpu = []
    for corner in corners:
        spent = [corner.fit_cpu] + [corner.step_cpu.get(key, math.nan) for key in keys]
        total = sum(value for value in spent if math.isfinite(value))
        cpu.append([corner.name] + [show(value, 3) or "none" for value in spent] + [show(total, 3)])
    lines += ["CPU time", "--------", "",
              paragraph("ngspice's CPU time in seconds. The fit runs the block benches on the transistors, and "
                        "each step runs the model."), "",
              record.table(["corner", "fit", *steps, "total"], cpu), ""]

    lines += ["Failures", "--------", ""]
    failed = [row for row in rows if not row.ok]
    if failed:
        lines += ["These runs gave no figure:", ""]
        lines += [f"- {row.corner}, {row.rate} Gb/s, {row.bondwire} pH: ``{row.status}``" for row in failed]
    else:
        lines.append("Every run gave an eye.")
    lines.append("")

    if bench == "prbs15":
        figures = [(f"plots/prbs15_{row.corner}.png", f"PRBS15 eye at 40 Gb/s across the junction, {row.corner}")
                   for row in good if row.rate == 40]
    else:
        figures = [("plots/bondwire.png", "Eye height and width against bondwire inductance at 40 Gb/s")] if good else []
    lines += ["Plots", "-----", ""]
    for path, caption in figures:
        lines += [f".. figure:: {path}", "", f"   {caption} (model, ``{command}``, {date})", ""]
    if not figures:
        lines += ["No run gave an eye to plot.", ""]
    return "\n".join(lines[:-1]) + "\n"


# MAIN

def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model_record",
                                     description="Record the model's PRBS15 and bondwire runs outside CI.")
    parser.add_argument("kind", choices=["prbs15", "bondwire", "corners"])
    parser.add_argument("--run", help="--out folder of signoff sim")
    parser.add_argument("--log", help="what signoff sim printed")
    parser.add_argument("--corners", help="corners that signoff sim was asked for, comma-separated")
    parser.add_argument("--report", help="values.csv of the last sign-off of soutx (bondwire and corners)")
    parser.add_argument("--command")
    parser.add_argument("--out", help="the rst note")
    parser.add_argument("--table", help="CSV of the figures (default: records/KIND.csv beside the note)")
    parser.add_argument("--plots", help="folder of the plots (default: plots/ beside the note)")
    parser.add_argument("--date", help="date of the run, YYYY-MM-DD (default: today, UTC)")
    arguments = parser.parse_args(argv)
    needed = ["report"] if arguments.kind == "corners" else ["run", "log", "corners", "command", "out"]
    if arguments.kind == "bondwire":
        needed.append("report")
    missing = [f"--{name}" for name in needed if getattr(arguments, name) is None]
    if missing:
        parser.error(f"{arguments.kind} needs {', '.join(missing)}")
    return arguments


def write(arguments, corners, date, choice):
    out = Path(arguments.out)
    table = Path(arguments.table) if arguments.table else out.parent / "records" / f"{arguments.kind}.csv"
    plots = Path(arguments.plots) if arguments.plots else out.parent / "plots"
    rows = [row for corner in corners for row in corner.rows]
    text = document(arguments.kind, corners, arguments.command, date, choice)

    plots.mkdir(parents=True, exist_ok=True)
    drawn = set()
    if arguments.kind == "prbs15":
        for row in rows:
            if row.ok and row.rate == 40:
                path = plots / f"prbs15_{row.corner}.png"
                eye_plot(row, path, f"PRBS15 at 40 Gb/s, {row.corner}, model ({arguments.command}, {date})")
                drawn.add(path)
        stale = set(plots.glob("prbs15_*.png")) - drawn
    else:
        path = plots / "bondwire.png"
        if any(row.ok for row in rows):
            sweep_plot(path, corners, f"Model at 40 Gb/s, PRBS15 ({arguments.command}, {date})")
            drawn.add(path)
        stale = {path} - drawn
    for path in stale:
        path.unlink(missing_ok=True)

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    write_table(table, rows, arguments.command, date)
    return table


def main(argv=None):
    arguments = parse(argv)
    try:
        if arguments.kind == "corners":
            corners, _ = corners_to_run(arguments.report)
            print(",".join(corners))
            return 0
        asked = [name for name in arguments.corners.split(",") if name]
        choice = ""
        if arguments.kind == "bondwire":
            expected, choice = corners_to_run(arguments.report)
            if asked != expected:
                raise MeasureError(f"corners {','.join(asked)} were run, the report asks for {','.join(expected)}")
        if not asked or len(set(asked)) != len(asked):
            raise MeasureError(f"corners {arguments.corners!r} are empty or repeated")
        date = arguments.date or datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", date):
            raise MeasureError(f"date {date!r} is not YYYY-MM-DD")
        lines = printed(arguments.log, arguments.kind)
        unasked = sorted(set(lines) - set(asked))
        if unasked:
            raise MeasureError(f"{arguments.log}: runs at {', '.join(unasked)}, which were not asked for")
        spec = Path(arguments.run) / "spec"
        corners = [corner_of(arguments.kind, spec, name, lines.get(name)) for name in asked]
        table = write(arguments, corners, date, choice)
    except (MeasureError, OSError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    rows = [row for corner in corners for row in corner.rows]
    failed = sum(not row.ok for row in rows)
    print(f"record: {len(rows)} runs to {arguments.out} and {table}")
    if failed:
        print(f"record: {failed} of {len(rows)} runs gave no eye", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
