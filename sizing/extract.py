import numpy as np

SPOT_FREQUENCY = 20e9
SLOPE_TOLERANCE = 0.05          # decades per decade, about 1 dB/decade
MINIMUM_GAIN = 2.0


class ExtractionError(ValueError):
    pass


def transit_frequency(frequency, h21, spot=SPOT_FREQUENCY, tolerance=SLOPE_TOLERANCE):
    """fT as f * |h21| on the -20 dB/decade part of the curve, nearest the spot frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(np.asarray(h21))
    if frequency.size < 3 or frequency.shape != gain.shape:
        raise ExtractionError("fT needs at least three frequency points")
    if np.any(np.diff(frequency) <= 0) or np.any(gain <= 0):
        raise ExtractionError("frequencies must rise and |h21| must be positive")
    slope = np.gradient(np.log10(gain), np.log10(frequency))

    # The floor set by Cbc feedthrough also flattens the product, so only points well above
    # unity gain count.
    usable = (np.abs(slope + 1) <= tolerance) & (gain >= MINIMUM_GAIN)
    if not np.any(usable):
        best = np.argmin(np.abs(slope + 1))
        raise ExtractionError(f"no -20 dB/decade region (closest slope {20 * slope[best]:.1f} dB/decade)")
    candidates = np.flatnonzero(usable)
    chosen = candidates[np.argmin(np.abs(np.log10(frequency[candidates] / spot)))]
    return frequency[chosen] * gain[chosen]


def peak(current, value):
    """Peak of value against log current, refined by a parabola through the top three points."""
    current = np.asarray(current, dtype=float)
    value = np.asarray(value, dtype=float)
    top = int(np.argmax(value))
    if top == 0 or top == value.size - 1:
        raise ExtractionError(f"peak at the end of the sweep ({current[top]:.3g} A)")
    x = np.log10(current[top - 1:top + 2])
    a, b, c = np.polyfit(x, value[top - 1:top + 2], 2)
    if a >= 0:
        return current[top], value[top]
    vertex = -b / (2 * a)
    return 10 ** vertex, c - b * b / (4 * a)


def low_side_current(current, value, fraction, peak_value):
    """Highest current below the peak at which value first reaches fraction of the peak."""
    current = np.asarray(current, dtype=float)
    value = np.asarray(value, dtype=float)
    target = fraction * peak_value
    top = int(np.argmax(value))
    below = np.flatnonzero(value[:top + 1] < target)
    if below.size == 0:
        raise ExtractionError(f"sweep starts above {fraction:.0%} of the peak")
    start = below[-1]
    x = np.log10(current[start:start + 2])
    y = value[start:start + 2]
    return 10 ** np.interp(target, y, x)


def interpolate_log(current, quantity, at):
    """quantity at the given current, linear in log current."""
    return np.interp(np.log10(at), np.log10(current), quantity)


def gm_id_crossing(gm_id, values, target):
    """values where gm/ID falls through target on the strong-inversion side of its maximum."""
    gm_id = np.asarray(gm_id, dtype=float)
    top = int(np.argmax(gm_id))
    if gm_id[top] < target:
        raise ExtractionError(f"gm/ID never reaches {target:g} (maximum {gm_id[top]:.1f})")
    after = np.flatnonzero(gm_id[top:] < target)
    if after.size == 0:
        raise ExtractionError(f"gm/ID stays above {target:g} to the end of the sweep")
    stop = top + after[0]
    x = gm_id[stop - 1:stop + 1][::-1]
    return [np.interp(target, x, np.asarray(value, dtype=float)[stop - 1:stop + 1][::-1])
            for value in values]
