import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import raw

STEPS = 64          # sampling phases per UI
MAX_DELAY = 10      # whole UI searched by correlation
LOW = -1.0          # lowest sampling delay looked at, UI
HIGH = MAX_DELAY + 2.0  # highest sampling delay looked at, UI


class MeasureError(Exception):
    pass


# COMMAND LINE

def parser(program, description):
    """Arguments that every waveform measurement takes."""
    parser = argparse.ArgumentParser(prog=program, description=description)
    parser.add_argument("raw", help="ngspice raw file")
    parser.add_argument("--rate", type=float, required=True, help="bit rate, b/s")
    parser.add_argument("--vector", default="vj")
    parser.add_argument("--t0", type=float, default=0.0, help="start of bit 0 at the source, s")
    return parser


def waveform(args, others=()):
    """Unit interval, time, the measured vector and any others named."""
    if not args.rate > 0:
        raise MeasureError("the bit rate must be positive")
    time, vectors = load(args.raw, [args.vector, *others])
    return 1 / args.rate, time, vectors[args.vector], vectors


# RAW FILE

def load(path, names):
    """Time and the named vectors of a raw file, as {name: array}."""
    path = Path(path)
    try:
        plot = raw.read(path)
    except raw.RawError as error:
        message = str(error)
        raise MeasureError(message if message.startswith(str(path)) else f"{path}: {message}") from None

    time = _vector(plot, "time", path)
    if time.size < 2 or not np.all(np.diff(time) >= 0) or time[-1] <= time[0]:
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: _vector(plot, name, path) for name in names}


def _vector(plot, name, path):
    try:
        return raw.vector(plot, name, path)
    except raw.RawError as error:
        raise MeasureError(str(error)) from None


def sample(time, values, times):
    times = np.asarray(times, dtype=float)
    span = time[-1] - time[0]
    if times.size and (times.min() < time[0] - 1e-9 * span or times.max() > time[-1] + 1e-9 * span):
        raise MeasureError("sample time outside the record")
    return np.interp(times, time, values)


# BIT TIMING

def bit_times(indices, delay, t0, ui):
    return t0 + (np.asarray(indices) + 0.5) * ui + delay


def usable_bits(time, t0, ui, first=0):
    """Bits whose centre stays in the record for every sampling delay looked at."""
    start = max(first, math.ceil((time[0] - t0) / ui - LOW - 0.5 - 1e-9))
    stop = math.floor((time[-1] - t0) / ui - HIGH - 0.5 + 1e-9)
    return np.arange(start, stop + 1)


def rising_crossing(time, values):
    """First rising crossing of 50 % of the swing, or None."""
    low, high = values.min(), values.max()
    if high - low <= 1e-3:  # V, below this only numerical noise crosses
        return None
    level = (low + high) / 2
    below = values < level
    rising = np.flatnonzero(below[:-1] & ~below[1:])
    if rising.size == 0:
        return None
    k = rising[0]
    return time[k] + (level - values[k]) / (values[k + 1] - values[k]) * (time[k + 1] - time[k])


# EYE

@dataclass
class Eye:
    delay: float      # correlation peak, s
    phase: float      # best sampling delay, s
    centre: float     # eye centre as a sampling delay, s
    height: float
    mid: float
    width: float
    errors: int
    samples: np.ndarray
    levels: np.ndarray


def correlate(time, values, levels, indices, t0, ui):
    delays = np.arange((MAX_DELAY + 1) * STEPS) * ui / STEPS
    samples = sample(time, values, bit_times(indices, 0.0, t0, ui)[:, None] + delays[None, :])
    score = (2 * levels - 1) @ (samples - samples.mean(axis=0))
    top = score.max()
    if not top > 0:
        raise MeasureError(f"no positive correlation with the pattern at a delay of 0 to {MAX_DELAY} UI")

    # The middle of the top is taken because sharp edges give a flat-topped peak.
    candidates = np.flatnonzero(score >= top * (1 - 1e-9))
    return delays[candidates[candidates.size // 2]]


def best_phase(time, values, levels, indices, t0, ui, centre):
    phases = centre + (np.arange(STEPS) / STEPS - 0.5) * ui
    samples = sample(time, values, bit_times(indices, 0.0, t0, ui)[:, None] + phases[None, :])
    ones = levels == 1
    heights = samples[ones].min(axis=0) - samples[~ones].max(axis=0)

    # The phase nearest the centre is kept because a flat-topped eye gives many equal heights.
    candidates = np.flatnonzero(heights >= heights.max() - 1e-12)
    best = candidates[np.argmin(np.abs(candidates - STEPS // 2))]
    return phases[best], heights[best], samples[:, best]


def crossings(time, values, level, start, stop):
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 2:
        return np.array([])
    t, v = time[inside], values[inside]
    above = v > level
    k = np.flatnonzero(above[:-1] != above[1:])
    return t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])


def centre_of(times, t0, ui, near):
    """Sampling delay that puts the bit centres half a UI after the mean crossing, closest to near."""
    angle = 2 * np.pi * (times - t0) / ui
    centre = np.arctan2(np.sin(angle).mean(), np.cos(angle).mean()) * ui / (2 * np.pi)
    return centre + round((near - centre) / ui) * ui


def measure_eye(time, values, levels, indices, t0, ui):
    levels = np.asarray(levels)[indices]
    if not (levels.any() and not levels.all()):
        raise MeasureError("the analysed bits are not a mix of ones and zeros")
    delay = correlate(time, values, levels, indices, t0, ui)
    start = t0 + indices[0] * ui + delay
    stop = t0 + (indices[-1] + 1) * ui + delay

    # The phase search runs a second time, centred on the crossings found with the first
    # mid level, because the correlation peak is flat across the open part of the eye.
    centre = delay
    for _ in range(2):
        phase, height, samples = best_phase(time, values, levels, indices, t0, ui, centre)
        mid = (samples[levels == 1].mean() + samples[levels == 0].mean()) / 2
        times = crossings(time, values, mid, start, stop)
        if times.size == 0:
            raise MeasureError("the waveform never crosses its mid level")
        centre = centre_of(times, t0, ui, delay)

    folded = np.mod(times - t0 - centre + ui / 2, ui)  # eye centre at 0 and UI, crossings near UI / 2
    width = 1 - (folded.max() - folded.min()) / ui
    wrong = np.where(levels == 1, samples <= mid, samples >= mid)
    return Eye(delay, phase, centre, height, mid, width, int(wrong.sum()), samples, levels)


# OUTPUT

def report(figures):
    """Print the figures, or fail when one is not a number."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


def save_figure(figure, path):
    """Write a matplotlib figure as a PNG and close it; a path that can't be written fails."""
    import matplotlib.pyplot as plt
    try:
        figure.savefig(path, dpi=100)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    finally:
        plt.close(figure)


def fail(program, message):
    print(f"{program}: {message}", file=sys.stderr)
    return 1
