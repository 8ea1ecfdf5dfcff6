import contextlib
import importlib
import io
import subprocess
import sys
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
UI = 25e-12  # 40 Gb/s

# plain pytest does not put the project root on the path
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


# RAW WRITER

def write_raw(path, columns, title="synthetic transient"):
    """ngspice binary raw file from {name: array}, time first."""
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [f"Title: {title}",
             "Date: not recorded",
             "Plotname: Transient Analysis",
             "Flags: real",
             f"No. Variables: {len(names)}",
             f"No. Points: {len(table)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Binary:")
    path = Path(path)
    path.write_bytes(("\n".join(lines) + "\n").encode("ascii") + table.astype("<f8").tobytes())
    return path


# SYNTHETIC NRZ

def nrz(bits, ui=UI, delay=0.0, t0=0.0, low=0.2, high=1.0, rise=0.3, isi=0.0,
        offsets=None, shifts=None, stop=None, points=16):
    """Trapezoid-edged NRZ from t = 0 to stop, edges centred on the delayed bit boundaries.

    A bit that differs from the one before falls short of its level by isi (volts),
    offsets (volts, one per bit) are added to the levels, and shifts (seconds, one per
    boundary, entry k between bits k and k + 1) move single edges.
    """
    bits = np.asarray(bits, dtype=int)
    levels = np.where(bits == 1, high, low).astype(float)
    previous = np.concatenate([bits[:1], bits[:-1]])
    levels += np.where(bits != previous, np.where(bits == 1, -isi, isi), 0.0)
    if offsets is not None:
        levels += offsets

    boundaries = t0 + delay + np.arange(1, bits.size) * ui
    if shifts is not None:
        boundaries = boundaries + shifts
    knot_times = np.column_stack([boundaries - rise * ui / 2, boundaries + rise * ui / 2]).ravel()
    knot_values = np.column_stack([levels[:-1], levels[1:]]).ravel()

    stop = t0 + bits.size * ui if stop is None else stop
    grid = np.linspace(0.0, stop, int(round(stop / ui * points)) + 1)
    time = np.unique(np.concatenate([grid, knot_times[(knot_times > 0) & (knot_times < stop)]]))
    return time, np.interp(time, knot_times, knot_values)


# PROGRAM RUNS

@dataclass
class Run:
    code: int
    stdout: str
    stderr: str
    figures: dict = field(default_factory=dict)

    @property
    def failed(self):
        return self.code != 0 and " = " not in self.stdout and self.stderr.strip() != ""


def run(module, *args):
    """The program's main() in this process, as python3 -m would run it."""
    program = importlib.import_module(f"measure.{module}")
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        try:
            code = program.main([str(arg) for arg in args])
        except SystemExit as exit:
            code = exit.code if isinstance(exit.code, int) else 1
        except Exception:  # an uncaught exception ends python3 -m with code 1
            traceback.print_exc()
            code = 1
    return outcome(code, stdout.getvalue(), stderr.getvalue())


def run_process(module, *args):
    result = subprocess.run([sys.executable, "-m", f"measure.{module}", *map(str, args)],
                            cwd=ROOT, capture_output=True, text=True)
    return outcome(result.returncode, result.stdout, result.stderr)


def outcome(code, stdout, stderr):
    result = Run(code, stdout, stderr)
    for line in stdout.splitlines():
        if " = " in line:
            name, _, value = line.partition(" = ")
            result.figures[name.strip()] = float(value)
    return result


@pytest.fixture(name="write_raw")
def write_raw_fixture():
    return write_raw


@pytest.fixture(name="nrz")
def nrz_fixture():
    return nrz


@pytest.fixture(name="run")
def run_fixture():
    return run


@pytest.fixture(name="run_process")
def run_process_fixture():
    return run_process
