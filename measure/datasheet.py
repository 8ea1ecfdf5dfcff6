import argparse
import csv
import datetime
import json
import math
import re
import shlex
import shutil
import sys
import tempfile
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure import eye, raw, record, source
from measure.common import MeasureError, save_figure

COMMAND = "python3 -m measure.datasheet"
IP = "soutx"
RAILS = {"vdd": "VBIAS1", "vbias2": "VBIAS2", "vdd12": "VDD12"}  # sign-off parameter, pin
PASSIVES = [("res", "rppd"), ("cap", "cmim"), ("hbt", "npn13G2")]
RECORD_COLUMNS = ["command", "date", "source", "corner", "rate_gbps", "bondwire_ph", "height_v", "width_ui", "errors", "status"]
PNG = b"\x89PNG\r\n\x1a\n"
WIDTH = 100

ITEM = re.compile(r"^(?P<value>\S+)(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) at (?P<where>.+?)"
                  r"(?:; (?P<count>\d+) values from (?P<low>\S+?) to (?P<high>\S+?)(?:, (?P<outside>\d+) outside)?)?$")
STRETCH = re.compile(r"^stretch row (\w+), (met|missed)(?: on the schematic)?: (.*)$")
ON_SCHEMATIC = re.compile(r"^(.*): simulated from the SPICE netlist, with no layout extracted$")


# INPUTS

def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None


def read_csv(path, columns):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            lines = list(reader)
            missing = [column for column in columns if column not in (reader.fieldnames or [])]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if not lines:
        raise MeasureError(f"{path}: no lines")
    for index, line in enumerate(lines, start=2):
        if None in line or any(line[column] is None for column in columns):
            raise MeasureError(f"{path}, line {index}: wrong number of fields")
    return lines


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what}: {text!r} is not a finite number")
    return value


def utc_date(path):
    try:
        stamp = Path(path).stat().st_mtime
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")


def load_config(path, root):
    """A sign-off configuration with its includes, and which rows came from an included file."""
    try:
        table = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    included = []
    for name in [table.pop("include")] if isinstance(table.get("include"), str) else table.pop("include", []):
        other, _ = load_config(Path(root) / name, root)
        included += [spec["name"] for spec in other.get("spec", [])]
        table = merge(other, table, path)
    return table, included


def merge(first, second, path):
    merged = dict(first)
    for key, value in second.items():
        if key not in merged:
            merged[key] = value
        elif isinstance(value, list) and isinstance(merged[key], list):
            merged[key] = merged[key] + value
        elif isinstance(value, dict) and isinstance(merged[key], dict):
            merged[key] = merge(merged[key], value, path)
        else:
            raise MeasureError(f"{path}: {key} is set twice")
    return merged


@dataclass
class Figure:
    value: float
    unit: str
    low: float
    high: float
    where: str
    count: int
    least: float | None
    greatest: float | None


def parse_item(text, what):
    """The figure of a spec item's text, e.g. '0.6468 V (at least 0.6) at ss_hot; 4 values from 0.6 to 0.8'."""
    match = ITEM.match(text or "")
    if not match:
        raise MeasureError(f"{what}: no figure in {text!r}")
    low, high = -math.inf, math.inf
    for part in match["limit"].split(", "):
        kind, _, bound = part.partition(" ")
        if kind == "at" and bound.startswith("least "):
            low = number(bound.removeprefix("least "), what)
        elif kind == "at" and bound.startswith("most "):
            high = number(bound.removeprefix("most "), what)
        else:
            raise MeasureError(f"{what}: unknown limit {part!r} in {text!r}")
    count = int(match["count"]) if match["count"] else 1
    least = number(match["low"], what) if match["low"] else None
    greatest = number(match["high"], what) if match["high"] else None
    return Figure(number(match["value"], what), match["unit"] or "", low, high, match["where"], count, least, greatest)


@dataclass
class Row:
    name: str
    about: str
    low: float
    high: float
    unit: str
    bench: str
    own: bool
    stretch: bool
    status: str
    pending: str | None
    worst: Figure
    values: list            # [(where, value)]
    sources: list


@dataclass
class Report:
    name: str
    folder: Path
    command: str
    date: str
    verdict: str
    data: dict
    config: dict
    rows: dict = field(default_factory=dict)
    run: int = 0

    @property
    def spec(self):
        return self.folder / "spec"

    def check(self, name):
        checks = self.data.get("checks")
        if not isinstance(checks, dict) or not isinstance(checks.get(name), dict):
            raise MeasureError(f"{self.folder / 'report.json'}: no check {name}")
        return checks[name]

    def row(self, name):
        if name not in self.rows:
            raise MeasureError(f"{self.folder / 'report.json'}: no row {name}")
        return self.rows[name]

    def deck(self, bench):
        for entry in self.config.get("bench", []):
            if entry.get("name") == bench:
                return entry
        raise MeasureError(f"{self.name}: no [[bench]] {bench} in its configuration")


def load_report(reports, config_path, root):
    name = config_path.stem
    config, included = load_config(config_path, root)
    folder = Path(reports) / name
    path = folder / "report.json"
    data = read_json(path)
    if not isinstance(data, dict) or data.get("name") != name:
        raise MeasureError(f"{path}: not the report of {name}")
    for key in ("verdict", "figures", "checks"):
        if key not in data:
            raise MeasureError(f"{path}: no {key}")
    command = f"signoff run {config_path.relative_to(root).as_posix()}"
    report = Report(name, folder, command, utc_date(path), data["verdict"], data, config)

    spec = report.check("spec")
    items = {item.get("name"): item for item in spec.get("items", [])}
    stretch = {}
    for note in spec.get("notes", []):
        match = STRETCH.match(note)
        if match:
            stretch[match[1]] = (match[2], match[3])
    values = {}
    for line in read_csv(report.spec / "values.csv", ["row", "where", "value", "unit", "netlist"]):
        values.setdefault(line["row"], []).append(line)

    names = [entry["name"] for entry in config.get("spec", [])]
    unknown = sorted(set(items) - set(names) - {"corners"}) + sorted(set(values) - set(names))
    if unknown:
        raise MeasureError(f"{path}: rows {', '.join(unknown)} are not in {config_path}")
    for entry in config.get("spec", []):
        row = entry["name"]
        what = f"{name} row {row}"
        if entry.get("stretch"):
            if row not in stretch:
                raise MeasureError(f"{path}: stretch row {row} is not in the notes")
            word, text = stretch[row]
            status, pending = f"{word} (stretch)", None
        else:
            if row not in items:
                raise MeasureError(f"{path}: row {row} is absent")
            item = items[row]
            text, pending = item.get("text"), item.get("pending")
            status = {"pass": "met", "fail": "missed"}.get(item.get("status"))
            if status is None:
                raise MeasureError(f"{what}: unknown status {item.get('status')!r}")
        worst = parse_item(text, what)
        if row not in values:
            raise MeasureError(f"{report.spec / 'values.csv'}: no value of row {row}")
        lines = values[row]
        found = [(line["where"], number(line["value"], f"{what} at {line['where']}")) for line in lines]
        check_row(entry, worst, found, lines, what)
        bench = entry["figure"].partition(".")[0]
        deck = report.deck(bench).get("deck")
        sources = list(dict.fromkeys(source.describe(line["netlist"], source.folder_of(report.spec, bench, line["where"]),
                                                     deck, root) for line in lines))
        report.rows[row] = Row(row, entry.get("about", row), entry.get("min", -math.inf), entry.get("max", math.inf),
                               entry.get("unit", ""), bench, row not in included, bool(entry.get("stretch")), status,
                               pending, worst, found, sources)
    check_notes(report, spec.get("notes", []))
    return report


def check_row(entry, worst, found, lines, what):
    """The report's text, values.csv and the configuration must tell the same story."""
    unit = entry.get("unit", "")
    if worst.unit != unit or any(line["unit"] != unit for line in lines):
        raise MeasureError(f"{what}: unit {worst.unit!r} in the report, {unit!r} in the configuration")
    if not (same(worst.low, entry.get("min", -math.inf)) and same(worst.high, entry.get("max", math.inf))):
        raise MeasureError(f"{what}: the report's limit is not the configuration's")
    if worst.count != len(found):
        raise MeasureError(f"{what}: {worst.count} values in the report, {len(found)} in values.csv")
    if not any(where == worst.where and same(value, worst.value) for where, value in found):
        raise MeasureError(f"{what}: the worst figure {worst.value:g} at {worst.where} is not in values.csv")
    numbers = [value for _, value in found]
    for printed, actual in ((worst.least, min(numbers)), (worst.greatest, max(numbers))):
        if printed is not None and not same(printed, float(f"{actual:.5g}")):
            raise MeasureError(f"{what}: the report's range does not match values.csv")


def same(first, second):
    if math.isinf(first) or math.isinf(second):
        return first == second
    return math.isclose(first, second, rel_tol=1e-6, abs_tol=1e-12)


def check_notes(report, notes):
    """The cells that the report names as simulated from their schematic are those that the runs show."""
    named = set()
    for note in notes:
        match = ON_SCHEMATIC.match(note)
        if match:
            named |= set(match[1].split(", "))
    for row in report.rows.values():
        where = row.values[0][0]
        cells, extracted = source.cells_of(source.folder_of(report.spec, row.bench, where) / "cells.spice")
        plain = set(cells) - set(extracted)
        if plain - named:
            raise MeasureError(f"{report.name} row {row.name}: {', '.join(sorted(plain - named))} ran as schematic, "
                               "which the report's notes do not say")


def load_pending(path):
    """[(section, key, reason)] of the pending list."""
    entries, section = [], ""
    for index, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("#"):
            heading = line.lstrip("#").strip()
            if heading and heading.isupper():
                section = heading.capitalize()
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise MeasureError(f"{path}, line {index}: {key} has no reason")
        entries.append((section, key, reason.strip()))
    return entries


def readme_sections(path):
    """Title, first paragraph and {heading: text} of the overview."""
    text = read_text(path)
    match = re.match(r"# ([^\n]+)\n\n(.+?)\n\n", text, re.S)
    if not match:
        raise MeasureError(f"{path}: no title and first paragraph")
    sections = {}
    for part in re.split(r"^## ", text, flags=re.M)[1:]:
        heading, _, body = part.partition("\n")
        sections[heading.strip()] = body.strip("\n")
    return match[1].strip(), match[2], sections


def section(sections, heading, path):
    if heading not in sections:
        raise MeasureError(f"{path}: no section {heading}")
    return sections[heading]


# RST

def inline(text):
    return re.sub(r"`([^`]+)`", r"``\1``", " ".join(text.split()))


def markdown(text):
    """The overview's paragraphs, pipe tables and code blocks as reStructuredText."""
    out, lines, index = [], text.splitlines(), 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("```"):
            end = next((k for k in range(index + 1, len(lines)) if lines[k].startswith("```")), None)
            if end is None:
                raise MeasureError("an unclosed code block in the overview")
            out += ["::", ""] + [f"    {code}".rstrip() for code in lines[index + 1:end]] + [""]
            index = end + 1
        elif line.startswith("|"):
            block = []
            while index < len(lines) and lines[index].startswith("|"):
                block.append([inline(cell.strip()) for cell in lines[index].strip().strip("|").split("|")])
                index += 1
            out += [record.table(block[0], [cells for cells in block[2:]]), ""]
        elif line.strip():
            block = []
            while index < len(lines) and lines[index].strip() and not lines[index].startswith(("|", "```")):
                block.append(lines[index])
                index += 1
            out += [inline(" ".join(block)), ""]
        else:
            index += 1
    return "\n".join(out).rstrip() + "\n"


def heading(text, mark="-"):
    return [text, mark * len(text), ""]


def show(value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"a figure that is not a number reached the document ({value!r})")
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def limit(low, high):
    if math.isfinite(low) and math.isfinite(high):
        return f"{show(low)} to {show(high)}"
    if math.isfinite(low):
        return f">= {show(low)}"
    if math.isfinite(high):
        return f"<= {show(high)}"
    return "none"


def list_table(headings, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(width) for width in widths))
    out.append("")
    for cells in [headings, *lines]:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out) + "\n"


def image(name, caption):
    return [f".. figure:: plots/{name}", "", f"   {caption}", ""]


def wrap(document):
    """Long prose lines folded at WIDTH; tables, literal blocks and directives are left alone."""
    blocks = document.split("\n\n")
    out = []
    for block in blocks:
        lines = block.split("\n")
        if any(line.startswith("==") for line in lines) or block.startswith(("::", ".. ")):
            out.append(block)
            continue
        folded = []
        for line in lines:
            indent = len(line) - len(line.lstrip(" "))
            text = line.strip()
            if len(line) <= WIDTH or indent not in (0, 3) or text.startswith(("* ", ":")) or (indent and text.startswith("- ")):
                folded.append(line)
                continue
            first = " " * indent
            later = first + ("  " if text.startswith("- ") else "")
            folded.append(textwrap.fill(text, WIDTH, initial_indent=first, subsequent_indent=later,
                                        break_long_words=False, break_on_hyphens=False))
        out.append("\n".join(folded))
    return "\n\n".join(out)


# SECTIONS

class Runs:
    """Numbers of the runs that made the figures."""

    def __init__(self):
        self.runs = {}

    def number(self, command, date, what):
        if not command.strip() or not re.fullmatch(r"\d{4}-\d{2}-\d{2}", date):
            raise MeasureError(f"{what}: no command or no YYYY-MM-DD date ({command!r}, {date!r})")
        return self.runs.setdefault((command, date), len(self.runs) + 1)


def overview(readme):
    title, first, sections = readme
    name = f"{title} datasheet"
    out = [f".. Generated by {COMMAND} (make datasheet) from the last sign-off reports; do not edit.", "",
           "=" * len(name), name, "=" * len(name), "", inline(first), ""]
    out += heading("Block diagram") + [markdown(section(sections, "Block diagram", "the overview"))]
    out += heading("Pins") + [markdown(section(sections, "Pins", "the overview")),
                              f"The block diagram and the pin table are taken from the project's overview, {title}, "
                              "sections Block diagram and Pins.", ""]
    return out


def conditions(report):
    corners = report.config.get("corner", [])
    if not corners or "tt" not in [corner.get("name") for corner in corners]:
        raise MeasureError(f"{report.name}: no tt corner in its configuration")
    settings = []
    for corner in corners:
        rails = {}
        for parameter, pin in RAILS.items():
            value = corner.get(parameter, corner.get("params", {}).get(parameter))
            if value is None:
                raise MeasureError(f"{report.name} corner {corner.get('name')}: no {parameter}")
            rails[pin] = float(value)
        settings.append((corner, rails))
    typical = next(rails for corner, rails in settings if corner["name"] == "tt")
    lines = [(pin, f"{show(typical[pin])} V", f"{show(min(rails[pin] for _, rails in settings))} V",
              f"{show(max(rails[pin] for _, rails in settings))} V") for pin in RAILS.values()]
    temperatures = [float(corner["temp"]) for corner, _ in settings]
    for entry in report.config.get("spec", []):
        at = entry.get("at", {}).get("temp")
        temperatures += [float(value) for value in (at if isinstance(at, list) else [at] if at is not None else [])]

    out = heading("Operating conditions")
    out += [f"The rails and temperatures are those at which ``{report.command}`` judges the IP. Its corners "
            "move process, rails, temperature and passives together, and a row with rail or temperature "
            "settings of its own is run at every combination of them at each corner (its where column "
            "names them).", "",
            record.table(["rail", "typical", "lowest", "highest"], lines), "",
            f"The corners and the rows' own settings cover {show(min(temperatures))} to {show(max(temperatures))} C.", ""]
    corner_lines = []
    for corner, rails in settings:
        corner_lines.append([corner["name"], corner.get("process", "tt"), *(f"{show(rails[pin])} V" for pin in RAILS.values()),
                             f"{show(float(corner['temp']))} C", *(corner.get(key, "typ") for key, _ in PASSIVES)])
    out += [record.table(["corner", "process", *RAILS.values(), "temp", *(name for _, name in PASSIVES)], corner_lines), ""]
    return out


def runs_section(reports, records, runs):
    results = {}
    for report in reports:
        report.run = runs.number(report.command, report.date, f"{report.name} report")
        results.setdefault(report.run, []).append(f"SIGNOFF {report.verdict}")
    for name, entries in records.items():
        for entry in entries:
            run = runs.number(entry["command"], entry["date"], f"{name}.csv")
            if f"{name} record" not in results.setdefault(run, []):
                results[run].append(f"{name} record")
    lines = [(str(run), f"``{command}``", date, ", ".join(results[run])) for (command, date), run in runs.runs.items()]

    out = heading("Runs")
    out += ["Every figure below names the run that made it by its number in this table, and the netlist that it "
            "came from: ``schematic, eam_core extracted`` for the whole IP with the drawn core extracted and "
            "the other blocks as schematics, ``extracted layout`` for the core's own sign-off, ``schematic`` "
            "for a bench of schematic devices alone, and ``model`` for the Verilog-A model.", "",
            record.table(["run", "command", "date", "result"], lines), ""]

    for report in reports:
        checks = []
        for name in ("drc", "lvs", "faults"):
            if name not in report.data["checks"]:
                continue
            check = report.check(name)
            texts = [f"{item.get('name')}: {item.get('text')}" for item in check.get("items", [])]
            checks.append((name, check.get("status", "none"), "; ".join(texts) or "; ".join(check.get("notes", [])) or "none"))
        if checks:
            out += [f"Checks of run {report.run} besides the rows:", "",
                    list_table(["check", "status", "result"], checks, [10, 10, 80]), ""]
    return out


def electrical(report):
    rows = list(report.rows.values())
    out = []
    for own, title in ((False, "Specification rows"), (True, "Own bounds")):
        chosen = [row for row in rows if row.own == own]
        if not chosen:
            continue
        lines = []
        for row in chosen:
            numbers = [value for _, value in row.values]
            typical = [value for where, value in row.values if where.split()[0] == "tt"]
            if not typical:
                typical_text = "not run at tt"
            elif len(typical) == 1 or min(typical) == max(typical):
                typical_text = show(typical[0])
            else:
                typical_text = f"{show(min(typical))} to {show(max(typical))}"
            status = row.status + (", pending" if row.pending else "")
            lines.append([f"``{row.name}``: {row.about}", limit(row.low, row.high), show(min(numbers)), typical_text,
                          show(max(numbers)), row.unit or "none", f"{show(row.worst.value)} at {row.worst.where}",
                          "; ".join(row.sources), str(report.run), status])
        out += [f"{title} of ``{report.command}``:", "",
                list_table(["row", "limit", "min", "typ (tt)", "max", "unit", "worst", "source", "run", "status"],
                           lines, [34, 7, 6, 8, 6, 5, 12, 10, 4, 8]), ""]
    return out


def power(report):
    rows = [row for row in report.rows.values() if row.name == "power" or row.name.startswith("power_")]
    if not rows:
        raise MeasureError(f"{report.name}: no power row")
    out = heading("Power")
    if len(rows) == 1:
        row = rows[0]
        places = ", ".join(where for where, _ in row.values)
        out += [f"The reports give no power per rail, only the total at {places}: {show(row.worst.value)} {row.unit} "
                f"(row ``{row.name}``, limit {limit(row.low, row.high)} {row.unit}, {'; '.join(row.sources)}, "
                f"run {report.run}).", ""]
    else:
        lines = [(row.name, row.about, show(row.worst.value), row.unit, row.worst.where, "; ".join(row.sources), str(report.run))
                 for row in rows]
        out += [list_table(["row", "about", "worst", "unit", "where", "source", "run"], lines), ""]
    idle = report.rows.get("idle_current")
    if idle:
        out += [f"Disabled, the IP draws {show(idle.worst.value)} {idle.unit} at most from all rails "
                f"(row ``idle_current``, {idle.worst.where}, {'; '.join(idle.sources)}, run {report.run}).", ""]
    return out


def core_section(report):
    out = heading(f"{report.name} on its own")
    out += [f"``{report.command}`` signs the drawn core off alone.", ""]
    out += electrical(report)
    area = report.data["figures"].get(f"{report.name}.area_um2")
    if area is not None:
        out += [f"The drawn {report.name} covers {show(number(area, f'{report.name} area'))} um2 "
                f"(extracted layout, run {report.run}).", ""]
    return out


def record_values(entries, path):
    """The record's lines as (record.Row, where, value) for measure.record's own summaries."""
    values = []
    for entry in entries:
        low = number(entry["min"], f"{path} min") if entry["min"] else -math.inf
        high = number(entry["max"], f"{path} max") if entry["max"] else math.inf
        row = record.Row(entry["row"], low, high, entry["unit"])
        if entry["status"] == "not measured" and entry["value"] == "":
            value = math.nan
        else:
            value = number(entry["value"], f"{path}, {entry['row']} at {entry['where']}")
        if record.status(row, value) != entry["status"]:
            raise MeasureError(f"{path}: {entry['row']} at {entry['where']} is {entry['status']!r}, its bound says otherwise")
        values.append((row, entry["where"], value))
    return values


def worst_of(values):
    """{row name: (row, where, value)} of the value furthest past, or nearest to, its bound."""
    worst = {}
    for row, where, value in values:
        if not math.isfinite(value):
            margin = -math.inf
        elif math.isinf(row.low):
            margin = -value
        elif math.isinf(row.high):
            margin = value
        else:
            margin = min(value - row.low, row.high - value)
        if row.name not in worst or margin < worst[row.name][0]:
            worst[row.name] = (margin, row, where, value)
    return {name: entry[1:] for name, entry in worst.items()}


def record_section(title, intro, column, entries, path, runs, pending, worst=False):
    """A record's rows as a table under its heading, with the open items that cite its command."""
    values = record_values(entries, path)
    sources = "; ".join(dict.fromkeys(entry["source"] for entry in entries))
    run = runs.number(entries[0]["command"], entries[0]["date"], str(path))
    shown = worst_of(values).values() if worst else values
    lines = [(row.name, f"{limit(row.low, row.high)} {row.unit}".strip(), "none" if not math.isfinite(value) else show(value),
              where, record.status(row, value)) for row, where, value in shown]
    out = heading(title)
    out += [intro.format(sources=sources, run=run), "", record.table(["row", "bound", column, "case", "status"], lines), ""]
    cited = [(key, reason) for _, key, reason in pending if entries[0]["command"] in reason]
    if cited:
        out += ["Open items from these runs:", ""] + [f"- ``{key}``: {reason}" for key, reason in cited] + [""]
    return out


def crossings_section(entries, path, runs, pending):
    intro = ("Each block's shortest bench was also run at crossings of process, rails, temperature and passives "
             "outside the sign-off's corners ({sources}, run {run}). The worst figure of each row:")
    return record_section("Crossings", intro, "worst", entries, path, runs, pending, worst=True)


def enable_section(entries, path, runs, pending):
    intro = ("The enable time was also read with PRBS7 sent from the start of each run to its end, against the eye "
             "of the period 250 ns after EN: from the settled disabled state at fast devices and passives at 95 C "
             "over the rail crossings, and after a disable of 5 and 40 ns at ss_hot with VBIAS1 2.375 V and VBIAS2 "
             "1.785 V ({sources}, run {run}):")
    return record_section("Enable with data throughout", intro, "figure", entries, path, runs, pending)


SEQUENCE_ROWS = ("powerup_vce", "powerup_lv_voltage", "powerup_eam_forward")  # the sign-off's rows of the supported sequence
SUPPORTED_SEQUENCE = [
    "VDD12 and IREF come up with VBIAS1 and VBIAS2 or ahead of them. "
    "With VDD12 or IREF later than the bias rails, npn13G2 VCE and lv MOS voltages exceed their limits.",
    f"VBIAS1 - VBIAS2 between 0 and {record.MAX_LEAD:g} V at every instant, so that the rails ramp together and "
    "VBIAS1 is never behind",
    f"ramps of {record.duration(record.SLOWEST_RAMP)} or slower",
    f"EN low until every rail is in range, or EN tied to VDD12 while VBIAS1 - VBIAS2 stays within "
    f"{record.MAX_LEAD_TIED:g} V",
]


def rails_of(report):
    """{corner: (VBIAS1, VBIAS2)} of a report's configuration."""
    try:
        return {corner["name"]: (float(corner["vdd"]), float(corner["params"]["vbias2"]))
                for corner in report.config.get("corner", [])}
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"{report.name}: a corner without vdd or vbias2") from None


def difference_text(wheres, corners):
    """The widest VBIAS1 - VBIAS2 of some runs, as 'low to high'."""
    ends = [record.rail_difference(where, corners) for where in wheres]
    if any(end is None for end in ends):
        raise MeasureError(f"a power-up run without its settings among {', '.join(wheres)}")
    return f"{show(round(min(low for low, _ in ends), 3) + 0.0)} to {show(round(max(high for _, high in ends), 3) + 0.0)}"


def powerup_section(report, entries, path, runs, pending):
    corners = rails_of(report)
    rows = [report.row(name) for name in SEQUENCE_ROWS]
    order = list(dict.fromkeys(record.sequence_of(where) for row in rows for where, _ in row.values))
    if None in order:
        raise MeasureError(f"{report.name}: a power-up row run without its sequence")
    lines = []
    for sequence in order:
        wheres = [where for where, _ in rows[0].values if record.sequence_of(where) == sequence]
        cells = [sequence, difference_text(wheres, corners)]
        for row in rows:
            chosen = [(where, value) for where, value in row.values if record.sequence_of(where) == sequence]
            if not chosen:
                raise MeasureError(f"{report.name} row {row.name}: no run of {sequence}")
            worst = worst_of([(record.Row(row.name, row.low, row.high, row.unit), where, value)
                              for where, value in chosen])[row.name][2]
            met = all(row.low <= value <= row.high for _, value in chosen)
            cells.append(show(worst) + ("" if met else " *"))
        lines.append(cells)
    places = ", ".join(dict.fromkeys(where.split()[0] for where, _ in rows[0].values))
    out = heading("Power-up")
    out += ["The supported power-up sequence is:", ""] + [f"- {rule}" for rule in SUPPORTED_SEQUENCE] + [""]
    out += [f"``{report.command}`` runs it in three sequences at {places} "
            f"({'; '.join(dict.fromkeys(source for row in rows for source in row.sources))}, run {report.run}), "
            "with 10 us ramps from 0, the input at a static '0' and the photocurrent off. The worst figure of each "
            "sequence over the corners is below, and an asterisk marks one outside its bound.", "",
            list_table(["sequence", "VBIAS1 - VBIAS2 (V)",
                        *(f"``{row.name}`` ({row.unit}, {limit(row.low, row.high)})" for row in rows)], lines), ""]

    values = [(row, where, value) for row, where, value in record_values(entries, path) if row.name.startswith("powerup_")]
    if not values:
        raise MeasureError(f"{path}: no run outside the supported sequence")
    outside = [entry for entry in entries if entry["row"].startswith("powerup_")]
    sources = "; ".join(dict.fromkeys(entry["source"] for entry in outside))
    run = runs.number(outside[0]["command"], outside[0]["date"], str(path))
    record_corners = list(dict.fromkeys(where.split()[0] for _, where, _ in values))
    try:
        summary = record.rule_summary(values, corners)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    found = record.sequences(values, leave_out={row.name for row, _, _ in values if "vcb_forward" in row.name})
    lines = []
    for sequence in found:
        chosen = [(row, where, value) for row, where, value in values if record.sequence_of(where) == sequence]
        worst = worst_of(chosen)
        cells = [sequence, difference_text(list(dict.fromkeys(where for _, where, _ in chosen)), corners)]
        for name in dict.fromkeys(row.name for row, _, _ in values):
            row, where, value = worst[name]
            mark = "" if record.status(row, value) == "met" else " *"
            cells.append(("none" if not math.isfinite(value) else show(value)) + mark)
        lines.append(cells)
    units = {row.name: row.unit for row, _, _ in values}
    bounds = {row.name: limit(row.low, row.high) for row, _, _ in values}
    out += [f"Outside it, ``{outside[0]['command']}`` ramped the rails in 100 ns and in 10 us, together or one after "
            f"the other in either order, with EN tied high or held low, at {', '.join(record_corners)} ({sources}, run "
            f"{run}). The runs are grouped below by the rule of the supported sequence that they break, with the "
            "figures that missed their bounds (forward VCB left out):", ""]
    out += summary + [""]
    out += ["The worst figure of each of these sequences over those corners, with an asterisk on one outside its "
            "bound:", "",
            list_table(["sequence", "VBIAS1 - VBIAS2 (V)",
                        *(f"{record.short(name)} ({units[name]}, {bounds[name]})" for name in units)], lines), ""]
    cited = [(key, reason) for _, key, reason in pending if outside[0]["command"] in reason]
    if cited:
        out += ["The open item:", ""] + [f"- ``{key}``: {reason}" for key, reason in cited] + [""]
    return out


def trim_section(report, readme, readme_path):
    row = report.row("trim_residual")
    lines, codes = [], set()
    for where, value in row.values:
        run_folder = source.folder_of(report.spec, row.bench, where)
        table = read_csv(run_folder / "trim.csv", ["photocurrent_ma", "trim1", "trim2", "vj_mean_v", "error_mv"])
        printed = {}
        for line in read_text(run_folder / "command.log").splitlines():
            name, equals, text = line.partition(" = ")
            if equals:
                printed[name.strip()] = number(text, f"{run_folder / 'command.log'} {name.strip()}")
        for name in ("trim1_code", "trim2_code", "residual_mv"):
            if name not in printed:
                raise MeasureError(f"{run_folder / 'command.log'}: no {name}")
        points = {}
        for line in table:
            what = f"{run_folder / 'trim.csv'}"
            key = (number(line["photocurrent_ma"], what), int(number(line["trim1"], what)), int(number(line["trim2"], what)))
            points[key] = (number(line["vj_mean_v"], what), number(line["error_mv"], what))
            codes.add(key[2])
        reference = [key for key in points if key[0] == 0]
        loaded = sorted({key[0] for key in points if key[0] > 0})
        if len(reference) != 1 or len(loaded) != 1:
            raise MeasureError(f"{run_folder / 'trim.csv'}: not one reference and one photocurrent")
        photocurrent = loaded[0]
        chosen = (photocurrent, int(printed["trim1_code"]), int(printed["trim2_code"]))
        for key in (chosen, (photocurrent, 0, 0)):
            if key not in points:
                raise MeasureError(f"{run_folder / 'trim.csv'}: no point at codes {key[1]}/{key[2]}")
        if not math.isclose(abs(points[chosen][1]), printed["residual_mv"], abs_tol=0.01):
            raise MeasureError(f"{run_folder}: the residual in command.log is not that of trim.csv")
        if not math.isclose(printed["residual_mv"], value, rel_tol=1e-4):
            raise MeasureError(f"{run_folder}: residual_mv {printed['residual_mv']:g} against {value:g} in values.csv")
        lines.append((where, show(points[reference[0]][0]), show(points[(photocurrent, 0, 0)][1]),
                      str(chosen[1]), str(chosen[2]), show(printed["residual_mv"]), str(len(points)),
                      "met" if row.low <= value <= row.high else "missed"))

    out = heading("Trim")
    out += [f"DAC1 (T1) sinks current at OUT1 and lowers the junction's reverse bias, DAC2 (T2) sinks it at OUT2 "
            f"and raises it. The ``{row.bench}`` bench finds the codes that bring the mean junction bias at "
            f"{show(photocurrent)} mA of photocurrent back to its value with no photocurrent and both DACs at code 0 "
            "(the target). It sweeps T2 with T1 at 0, then T1 at the first T2 code that reaches the target and "
            "at the next one, and keeps the closest point.", "",
            f"The codes found at each corner ({'; '.join(row.sources)}, run {report.run}) are below. The error "
            "column is the mean bias against the target with both DACs at 0, and the residual is the error left "
            f"at the codes found, limited to {limit(row.low, row.high)} {row.unit} by row ``{row.name}``.", "",
            record.table(["corner", "target (V)", "error at 0/0 (mV)", "T1", "T2", "residual (mV)", "points", "status"],
                         lines), ""]

    forward = report.row("vcb_forward")
    title, _, sections = readme
    text = section(sections, "Power-up and trim", readme_path)
    paragraph = next((part for part in text.split("\n\n") if "T2 range" in part), None)
    if paragraph is None:
        raise MeasureError(f"{readme_path}: the section Power-up and trim says nothing of the T2 range")
    out += [f"T2 is used over codes {min(codes)} to {max(codes)} in these searches. Row ``{forward.name}`` bounds "
            f"the forward VCB of every npn13G2 in the stress sequence to {limit(forward.low, forward.high)} "
            f"{forward.unit}, and reaches {show(forward.worst.value)} {forward.unit} at {forward.worst.where} "
            f"({'; '.join(forward.sources)}, run {report.run}, {forward.status}"
            f"{', pending' if forward.pending else ''}). For Q2 across the T2 range, the project's overview, "
            f"{title}, says in its section Power-up and trim:", "",
            "   " + inline(paragraph), ""]
    return out


def eye_plot(report, row, where, out_dir):
    bench = report.deck(row.bench)
    words = shlex.split(bench.get("post", ""))
    if "measure.eye" not in words:
        raise MeasureError(f"{report.name} bench {row.bench}: its post command is not measure.eye")
    folder = source.folder_of(report.spec, row.bench, where)
    arguments = [word.replace("$SIGNOFF_DIR", str(folder)) for word in words[words.index("measure.eye") + 1:]]
    name = f"datasheet_{row.bench}_{folder.name}.png"
    try:
        options = eye.parse(arguments)
    except SystemExit:
        raise MeasureError(f"{report.name} bench {row.bench}: unreadable post command") from None
    time, values, indices, found = eye.measure(options)
    expected = dict(row.values)[where]
    if not math.isclose(found.height, expected, rel_tol=1e-4, abs_tol=1e-6):
        raise MeasureError(f"{options.raw}: eye height {found.height:.6g} V, the report has {expected:.6g} V")
    eye.plot(out_dir / name, time, values, indices, found, options)
    return name, options


def bandwidth_of(frequency, gain):
    """The first fall of the gain 3 dB below its lowest-frequency value, as ngspice's meas finds it."""
    level = gain[0] - 3
    below = np.flatnonzero(gain < level)
    if below.size == 0 or below[0] == 0:
        return None
    k = below[0] - 1
    return frequency[k] + (level - gain[k]) / (gain[k + 1] - gain[k]) * (frequency[k + 1] - frequency[k])


def ac_plot(report, out_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    row = report.row("bandwidth")
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    try:
        for where, value in row.values:
            path = source.folder_of(report.spec, row.bench, where) / f"{row.bench}.raw"
            try:
                plot = raw.read(path)
                frequency, gain = raw.vector(plot, "frequency_hz", path), raw.vector(plot, "gain", path)
            except raw.RawError as error:
                raise MeasureError(str(error)) from None
            found = bandwidth_of(frequency, gain)
            if found is None or not math.isclose(found / 1e9, value, rel_tol=1e-3):
                raise MeasureError(f"{path}: the -3 dB frequency is not the {value:g} GHz of the report")
            axes.semilogx(frequency / 1e9, gain, lw=1.0, label=f"{where}, {show(value)} GHz")
            axes.plot([found / 1e9], [gain[0] - 3], "o", ms=3, color=axes.lines[-1].get_color())
        top = max(line.get_ydata()[0] for line in axes.lines)
        axes.set_ylim(top - 30, top + 5)
        axes.set_xlabel("Frequency (GHz)")
        axes.set_ylabel("Junction over input EMF (dB)")
        axes.set_title("Small-signal response, 2 mA photocurrent", fontsize=10)
        axes.grid(True, which="both", lw=0.3, alpha=0.5)
        axes.legend(fontsize=8)
        figure.tight_layout()
    except MeasureError:
        plt.close(figure)
        raise
    name = "datasheet_ac.png"
    save_figure(figure, out_dir / name)
    return name, row


def existing_plot(plots, name, out_dir):
    path = Path(plots) / name
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not data.startswith(PNG):
        raise MeasureError(f"{path}: not a PNG file")
    (out_dir / name).write_bytes(data)
    return name


def plots_section(report, core, plots, out_dir):
    row = report.row("eye_height")
    out = heading("Plots")
    for where in dict.fromkeys(["tt", row.worst.where]):
        if where not in dict(row.values):
            raise MeasureError(f"{report.name} row eye_height: no value at {where}")
        name, options = eye_plot(report, row, where, out_dir)
        kind = "typical corner" if where == "tt" else "worst corner of row eye_height"
        out += image(name, f"{options.rate / 1e9:g} Gb/s {options.pattern.upper()} eye across the junction at {where}, the "
                           f"{kind}, {show(dict(row.values)[where])} {row.unit} high ({'; '.join(row.sources)}, run {report.run}).")
    name, bandwidth = ac_plot(report, out_dir)
    out += image(name, f"Small-signal response from the input to the junction at each corner, with the -3 dB point "
                       f"of row ``{bandwidth.name}`` ({'; '.join(bandwidth.sources)}, run {report.run}, {bandwidth.status}).")
    for cell in drawn_cells(report, core):
        out += image(existing_plot(plots, f"{cell}_layout.png", out_dir), f"Layout of {cell}.")
    return out


def drawn_cells(*reports):
    cells = []
    for report in reports:
        library = report.config.get("library", {})
        if library.get("layout"):
            cells += library.get("cells", [])
        cells += [cell["name"] for cell in report.config.get("cell", []) if cell.get("layout")]
    return list(dict.fromkeys(cells))


ENGINEERING = {"F": ("fF", 1e15), "A": ("mA", 1e3), "A/V": ("mA/V", 1e3), "Hz": ("GHz", 1e-9), "V": ("mV", 1e3)}


def model_section(report):
    row = report.row("model_agreement")
    path = source.folder_of(report.spec, row.bench, "tt") / "model.json"
    data = read_json(path)
    parameters = data.get("parameters") if isinstance(data, dict) else None
    if not isinstance(parameters, dict) or not parameters:
        raise MeasureError(f"{path}: no parameters")
    lines = []
    for name, entry in parameters.items():
        if not isinstance(entry, dict) or not all(key in entry for key in ("value", "unit", "about")):
            raise MeasureError(f"{path}: parameter {name} lacks its value, unit or about")
        if isinstance(entry["value"], bool) or not isinstance(entry["value"], (int, float)):
            raise MeasureError(f"{path}: parameter {name} is not a number")
        unit, scale = ENGINEERING.get(entry["unit"], (entry["unit"], 1))
        lines.append((f"``{name}``", show(scale * number(entry["value"], f"{path} {name}")), unit or "-", entry["about"]))
    figures = {}
    for key in ("model_height_v", "transistor_height_v", "eye_err_pct"):
        if key not in data or isinstance(data[key], bool) or not isinstance(data[key], (int, float)):
            raise MeasureError(f"{path}: no number {key}")
        figures[key] = number(data[key], f"{path} {key}")
    if data.get("corner") != "tt":
        raise MeasureError(f"{path}: corner {data.get('corner')!r}, not tt")
    if not math.isclose(figures["eye_err_pct"], row.worst.value, rel_tol=1e-3, abs_tol=1e-3):
        raise MeasureError(f"{path}: eye_err_pct {figures['eye_err_pct']:g}, the report has {row.worst.value:g}")

    out = heading("Model")
    out += [f"The Verilog-A model's parameters, as the ``{row.bench}`` bench gives them ({'; '.join(row.sources)}, "
            f"run {report.run}):", "", list_table(["parameter", "value", "unit", "about"], lines, [20, 12, 8, 60]), "",
            f"At tt the model's eye is {show(figures['model_height_v'])} V high against "
            f"{show(figures['transistor_height_v'])} V on the transistors, an error of {show(figures['eye_err_pct'])} %. "
            f"Row ``{row.name}`` limits it to {limit(row.low, row.high)} {row.unit} ({row.status}"
            f"{', pending' if row.pending else ''}).", ""]
    return out


def model_records(records, plots, out_dir, runs):
    out = heading("PRBS15 and bondwire")
    for name, title in (("prbs15", "PRBS15 eyes"), ("bondwire", "Bondwire sweep")):
        entries = records[name]
        lines = []
        for entry in entries:
            what = f"{name}.csv, {entry['corner']}"
            run = runs.number(entry["command"], entry["date"], what)
            if not entry["corner"] or not entry["source"]:
                raise MeasureError(f"{what}: no corner or source")
            rate, bondwire = number(entry["rate_gbps"], f"{what} rate_gbps"), number(entry["bondwire_ph"], f"{what} bondwire_ph")
            if entry["status"] == "ok":
                figures = [show(number(entry[key], f"{what} {key}")) for key in ("height_v", "width_ui", "errors")]
            else:
                figures = [entry[key] or "not measured" for key in ("height_v", "width_ui", "errors")]
                for key, text in zip(("height_v", "width_ui", "errors"), figures):
                    if text != "not measured":
                        number(text, f"{what} {key}")
            lines.append((entry["corner"], show(rate), show(bondwire), *figures, entry["status"], entry["source"], str(run)))
        out += [f"{title}:", "", record.table(["corner", "Gb/s", "bondwire (pH)", "height (V)", "width (UI)", "errors",
                                               "status", "source", "run"], lines), ""]
        if name == "prbs15":
            corners = list(dict.fromkeys(entry["corner"] for entry in entries if number(entry["rate_gbps"], "rate_gbps") == 40))
            if "tt" not in corners:
                raise MeasureError("prbs15.csv: no eye at tt and 40 Gb/s")
            for corner in corners:
                out += image(existing_plot(plots, f"prbs15_{corner}.png", out_dir), f"PRBS15 eye at 40 Gb/s, {corner} (model).")
        else:
            corners = ", ".join(dict.fromkeys(entry["corner"] for entry in entries))
            out += image(existing_plot(plots, "bondwire.png", out_dir), f"Eye against bondwire inductance at {corners} (model).")
    return out


def limits_section(pending, reports, records, runs):
    by_name = {report.name: report for report in reports}
    out = heading("Known limits")
    out += ["These items are open. Each is still run and printed by the sign-off, which ends in SIGNOFF OPEN "
            "while they stand.", ""]
    sections = list(dict.fromkeys(section_ for section_, _, _ in pending))
    for section_ in sections:
        lines = []
        for _, key, reason in [entry for entry in pending if entry[0] == section_]:
            lines.append((f"``{key}``", pending_figure(key, by_name, records, runs), reason))
        out += [f"{section_ or 'Items'}:", "", list_table(["item", "figure", "reason"], lines, [18, 22, 60]), ""]
    return out


def pending_figure(key, reports, records, runs):
    parts = key.split(":")
    if len(parts) == 3 and parts[1] == "spec" and parts[0] in reports:
        report = reports[parts[0]]
        row = report.row(parts[2])
        return (f"{show(row.worst.value)} {row.unit} at {row.worst.where}, limit {limit(row.low, row.high)} "
                f"({'; '.join(row.sources)}, run {report.run})")
    if len(parts) >= 2 and parts[0] in reports:
        report = reports[parts[0]]
        check = report.check(parts[1])
        items = [item for item in check.get("items", []) if len(parts) < 3 or item.get("name") == parts[2]]
        if not items:
            raise MeasureError(f"pending {key}: no such item in the {parts[0]} report")
        return "; ".join(f"{item.get('name')}: {item.get('text')}" for item in items) + f" (run {report.run})"
    for name in ("crossings", "powerup"):
        entries, prefix = records[name], f"{name}_"
        if key.startswith(prefix):
            values = record_values(entries, f"{name}.csv")
            worst = worst_of(values)
            row_name = key.removeprefix(prefix)
            run = runs.number(entries[0]["command"], entries[0]["date"], f"{name}.csv")
            if row_name in worst:
                row, where, value = worst[row_name]
                return f"{show(value)} {row.unit} at {where} ({entries[0]['source']}, run {run})"
            missed = sum(record.status(row, value) != "met" for row, _, value in values)
            return f"{missed} of {len(values)} figures outside their bounds ({entries[0]['source']}, run {run})"
    return "none in the reports or records"


# MAIN

def parse(argv):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the datasheet from the last sign-off reports.")
    parser.add_argument("--out", default="doc", help="folder of datasheet.rst and its plots/ (default: doc)")
    parser.add_argument("--configs", default="signoff", help="folder of the sign-off configurations")
    parser.add_argument("--reports", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--pending", default=None, help="pending list (default: pending in the configurations' folder)")
    parser.add_argument("--records", default="doc/records", help="folder of the records' CSV files")
    parser.add_argument("--plots", default="doc/plots", help="folder of the plots made by other targets")
    parser.add_argument("--readme", default="README.md", help="the project's overview")
    return parser.parse_args(argv)


def generate(options):
    configs_dir = Path(options.configs)
    root = configs_dir.parent
    configs = sorted(path for path in configs_dir.glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not any(path.stem == IP for path in configs):
        raise MeasureError(f"{configs_dir}: no {IP}.toml")
    reports = [load_report(options.reports, path, root) for path in sorted(configs, key=lambda path: path.stem != IP)]
    main, others = reports[0], reports[1:]
    pending = load_pending(options.pending or configs_dir / "pending")
    records = {name: read_csv(Path(options.records) / f"{name}.csv", RECORD_COLUMNS)
               for name in ("prbs15", "bondwire")}
    for name in ("crossings", "powerup", "enable"):
        records[name] = read_csv(Path(options.records) / f"{name}.csv", record.COLUMNS)
    readme = readme_sections(options.readme)

    # Plots are staged and moved in only once the whole document is made, so that a failure
    # leaves no new plot beside an old datasheet.
    with tempfile.TemporaryDirectory() as staging:
        text = document(options, main, others, reports, pending, records, readme, Path(staging))
        out_dir = Path(options.out)
        (out_dir / "plots").mkdir(parents=True, exist_ok=True)
        for plot in sorted(Path(staging).iterdir()):
            shutil.copyfile(plot, out_dir / "plots" / plot.name)
    (out_dir / "datasheet.rst").write_text(text)
    return out_dir / "datasheet.rst"


def document(options, main, others, reports, pending, records, readme, plot_dir):
    runs = Runs()
    text = overview(readme)
    text += conditions(main)
    text += runs_section(reports, {name: records[name] for name in ("crossings", "powerup", "enable", "prbs15", "bondwire")}, runs)
    text += heading("Electrical characteristics") + electrical(main)
    for other in others:
        text += core_section(other)
    text += power(main)
    text += crossings_section(records["crossings"], Path(options.records) / "crossings.csv", runs, pending)
    text += enable_section(records["enable"], Path(options.records) / "enable.csv", runs, pending)
    text += powerup_section(main, records["powerup"], Path(options.records) / "powerup.csv", runs, pending)
    text += trim_section(main, readme, options.readme)
    text += plots_section(main, others[0] if others else main, options.plots, plot_dir)
    text += model_section(main)
    text += model_records(records, options.plots, plot_dir, runs)
    text += limits_section(pending, reports, records, runs)
    return wrap("\n".join(text).rstrip() + "\n")


def main(argv=None):
    options = parse(argv)
    try:
        path = generate(options)
    except (MeasureError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
