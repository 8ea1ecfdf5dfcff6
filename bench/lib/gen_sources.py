#!/usr/bin/env python3
"""Write the bench data sources src_NAME.spice from measure.patterns."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure import patterns  # noqa: E402

LIBRARY = ROOT / "bench" / "lib"
COMMAND = "python3 bench/lib/gen_sources.py"
EMF_V = 0.1                # per side, so 400 mVppd differential EMF
SOURCE_OHM = 50
POINTS_PER_LINE = 8

# name: (pattern, bits, bit rate in Gb/s, edge in ps)
SOURCES = {
    "prbs7_40g": ("prbs7", 4 * patterns.PRBS7_PERIOD, 40, 10),
    "prbs7_50g": ("prbs7", 4 * patterns.PRBS7_PERIOD, 50, 8),
    "runs_40g": ("runs", len(patterns.runs()), 40, 10),
    "prbs7_40g_long": ("prbs7", 33 * 40, 40, 10),      # 33 ns
    "runs_40g_long": ("runs", 2280, 40, 10),           # 57 ns
    "prbs7_40g_enable": ("prbs7", patterns.ENABLE_WINDOWS[-1][1], 40, 10),  # 261.5 ns
    "prbs7_40g_repeat": ("prbs7", 2 * patterns.PRBS7_PERIOD, 40, 10),       # then for ever
}

# sources that send their pattern only inside windows of bits and are balanced between them
WINDOWS = {"prbs7_40g_enable": patterns.ENABLE_WINDOWS}

# sources whose PWL repeats from this bit to their end for as long as the run lasts, one
# whole number of pattern periods, so that data runs throughout a long bench
REPEAT = {"prbs7_40g_repeat": patterns.PRBS7_PERIOD}

# The stress source starts 100 bits into its pattern, so that EN rises 7 bits ahead of the first
# long run and each later event meets the same bits.
FIRST_BIT = {"runs_40g_long": 100}

# Too large to commit, so the benches that use them write them into build/. The bits past one
# period cover the discarded start and the eye's search for the delay. They are B sources,
# because ngspice's PWL voltage source searches its breakpoints from the first at every time
# step (36 s for a PRBS15 period on two resistors), and pwl() in a B source bisects.
LARGE = {
    "prbs15_40g": ("prbs15", patterns.PRBS15_PERIOD + 160, 40, 10),
    "prbs15_50g": ("prbs15", patterns.PRBS15_PERIOD + 160, 50, 8),
}


def unit_interval_ps(rate_gbps):
    return 1000 // rate_gbps


def breakpoints(bits, unit_ps, edge_ps, windows=None):
    """PWL breakpoints (time in ps, level +1, -1, or 0 outside the windows) of the INP side."""
    levels = np.where(np.asarray(bits) == 1, 1, -1)
    if windows is not None:
        inside = np.zeros(len(levels), dtype=bool)
        for start, stop in windows:
            inside[start:stop] = True
        levels = np.where(inside, levels, 0)
    level = int(levels[0])
    points = [(0, level)]
    for index in range(1, len(levels)):
        new = int(levels[index])
        if new == level:
            continue
        boundary = index * unit_ps
        points.append((boundary - edge_ps // 2, level))
        points.append((boundary + edge_ps // 2, new))
        level = new
    return points


def cut(points, start_ps, stop_ps):
    """The points from start_ps to stop_ps, with a point added at each end on the waveform."""
    times = np.array([time for time, _ in points])
    levels = np.array([level for _, level in points])

    def at(moment):
        level = np.interp(moment, times, levels)
        if level != round(level):
            raise ValueError(f"no whole level at {moment} ps")
        return moment, int(round(level))

    inside = [point for point in points if start_ps < point[0] < stop_ps]
    return [at(start_ps), *inside, at(stop_ps)]


def number(value):
    return f"{value:g}"


def pwl(name, plus, minus, points, sign, repeat_ps=None):
    words = [f"{time}p {number(sign * level * EMF_V)}" if time else f"0 {number(sign * level * EMF_V)}"
             for time, level in points]
    lines = [f"{name} {plus} {minus} pwl("]
    for start in range(0, len(words), POINTS_PER_LINE):
        lines.append("+ " + " ".join(words[start:start + POINTS_PER_LINE]))
    lines[-1] += ")" if repeat_ps is None else f") r={repeat_ps}p"
    return lines


def behavioural(name, plus, minus, points, sign):
    words = [f"{time}p, {number(sign * level * EMF_V)}" if time else f"0, {number(sign * level * EMF_V)}"
             for time, level in points]
    lines = [f"{name} {plus} {minus} v = pwl(time,"]
    for start in range(0, len(words), POINTS_PER_LINE):
        lines.append("+ " + ", ".join(words[start:start + POINTS_PER_LINE]) + ",")
    lines[-1] = lines[-1][:-1] + ")"
    return lines


def render(name):
    pattern, count, rate, edge_ps = {**SOURCES, **LARGE}[name]
    unit_ps = unit_interval_ps(rate)
    if unit_ps * rate != 1000 or edge_ps % 2:
        raise ValueError(f"{name}: the time grid needs whole picoseconds")
    first = FIRST_BIT.get(name, 0)
    bits = patterns.pattern(pattern, first + count)[first:]
    windows = WINDOWS.get(name)
    repeat = REPEAT.get(name)
    if repeat is None:
        points = breakpoints(bits, unit_ps, edge_ps, windows)
    else:
        # one bit more, so that the edge into the repeat is drawn; the waveform ends on the
        # boundary, where it has the level that it has at the repeat point
        more = patterns.pattern(pattern, first + count + 1)[first:]
        points = cut(breakpoints(more, unit_ps, edge_ps, windows), 0, count * unit_ps)
        points = cut(points, 0, repeat * unit_ps)[:-1] + cut(points, repeat * unit_ps, count * unit_ps)
        # balanced at the operating point, then half an edge into the first bit
        points = [(0, 0), (edge_ps // 2, points[0][1]), *points[1:]]
    source, letter = pwl, "v"
    if name in LARGE:
        # pwl() extends its last segment, so the last level is held to the end of the pattern
        points.append((count * unit_ps, points[-1][1]))
        source, letter = behavioural, "b"
    start = f" from bit {first}" if first else ""
    sent = ""
    if windows:
        sent = "; sent in bits " + " and ".join(f"{low} to {high - 1}" for low, high in windows) + ", balanced between"
    if repeat is not None:
        sent += f"; balanced at 0 ps, bits {repeat} to {count - 1} repeat without end"
    lines = [
        f"* Generated by {COMMAND}; do not edit.",
        f"* {pattern}, {count} bits{start} at {rate} Gb/s (UI {unit_ps} ps), {edge_ps} ps edges, INP high for a one{sent}",
        "",
        f".subckt src_{name} inp inn vcm",
        "",
        "* INP SIDE",
        *source(f"{letter}emfp", "emfp", "vcm", points, 1, *([repeat * unit_ps] if repeat else [])),
        f"rsrcp emfp inp {SOURCE_OHM}",
        "",
        "* INN SIDE",
        *source(f"{letter}emfn", "emfn", "vcm", points, -1, *([repeat * unit_ps] if repeat else [])),
        f"rsrcn emfn inn {SOURCE_OHM}",
        "",
        f".ends src_{name}",
    ]
    return "\n".join(lines) + "\n"


def path(name, folder=LIBRARY):
    return Path(folder) / f"src_{name}.spice"


def parse(argv):
    parser = argparse.ArgumentParser(description="Write the PWL data sources of the benches.")
    parser.add_argument("names", nargs="*", metavar="NAME",
                        help=f"sources to write (default: the committed ones); also {', '.join(LARGE)}")
    parser.add_argument("--out", default=str(LIBRARY), help="folder of the written files (default: bench/lib)")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.names if name not in SOURCES and name not in LARGE]
    if unknown:
        parser.error(f"unknown source {', '.join(unknown)}; known: {', '.join([*SOURCES, *LARGE])}")
    return arguments


def main(argv=None):
    arguments = parse(argv)
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name in arguments.names or SOURCES:
        written = path(name, folder).resolve()
        written.write_text(render(name))
        print(f"wrote {written.relative_to(ROOT) if written.is_relative_to(ROOT) else written}")


if __name__ == "__main__":
    main()
