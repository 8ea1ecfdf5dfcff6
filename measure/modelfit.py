import numpy as np
from scipy.optimize import least_squares

from measure.common import MeasureError

BOUND_MARGIN = 1e-3     # share of a bound's range within which a fitted value counts as stuck there


def _checked(name, result, lower, upper, names):
    if not result.success:
        raise MeasureError(f"{name}: the fit did not converge ({result.message})")
    values = result.x
    for value, low, high, label in zip(values, lower, upper, names):
        finite = [bound for bound in (low, high) if np.isfinite(bound)]
        span = (high - low) if len(finite) == 2 else max([abs(bound) for bound in finite] + [1e-30])
        if (np.isfinite(low) and value - low <= BOUND_MARGIN * span) or \
           (np.isfinite(high) and high - value <= BOUND_MARGIN * span):
            raise MeasureError(f"{name}: {label} = {value:.6g} ended at its bound [{low:g}, {high:g}]")
    return values


def _finite(name, *arrays):
    for array in arrays:
        array = np.asarray(array)
        if array.size == 0:
            raise MeasureError(f"{name}: no data")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name}: the data hold a value that is not finite")


# LIMITING GAIN

def limiting(vid, current):
    """Fit current = offset + limit * tanh(gm * (vid - voff) / limit).

    Returns gm (A/V), limit (A), voff (V) and offset (A), and the largest residual (A).
    """
    vid, current = np.asarray(vid, float), np.asarray(current, float)
    _finite("limiting gain", vid, current)
    if vid.size < 8:
        raise MeasureError(f"limiting gain: {vid.size} points are too few")
    if np.ptp(current) <= 0:
        raise MeasureError("limiting gain: the current does not move")
    limit0, offset0 = np.ptp(current) / 2, (current.max() + current.min()) / 2
    middle = np.argmin(abs(current - offset0))
    slope = np.gradient(current, vid)[middle]
    if not slope > 0:
        raise MeasureError("limiting gain: the current does not rise with the input")
    spread = np.ptp(vid)

    def residual(p):
        gm, limit, voff, offset = p
        return (offset + limit * np.tanh(gm * (vid - voff) / limit) - current) / limit0

    lower = [slope / 100, limit0 / 10, -spread / 2, -10 * limit0]
    upper = [slope * 100, limit0 * 10, spread / 2, 10 * limit0]
    start = [slope, limit0, vid[middle], offset0]
    result = least_squares(residual, start, bounds=(lower, upper), x_scale=np.abs(start) + [0, 0, 1e-3, limit0])
    gm, limit, voff, offset = _checked("limiting gain", result, lower, upper, ["gm", "limit", "voff", "offset"])
    worst = float(np.max(np.abs(residual(result.x)))) * limit0
    return {"gm": gm, "limit": limit, "voff": voff, "offset": offset, "residual": worst}


# POLE PAIR

def pole_pair_response(freq, gain, fn, q, delay):
    """gain * exp(-j w delay) / (1 + j w / (wn q) - (w / wn)^2)."""
    s = 2j * np.pi * np.asarray(freq, float)
    wn = 2 * np.pi * fn
    return gain * np.exp(-s * delay) / (1 + s / (wn * q) + (s / wn) ** 2)


def pole_pair(freq, response, top=None):
    """Fit a complex transfer with a pole pair and a pure delay, up to the frequency top.

    Returns gain, fn (Hz), q, delay (s) and the largest residual against the gain.
    """
    freq, response = np.asarray(freq, float), np.asarray(response, complex)
    _finite("pole pair", freq, response)
    if top is not None:
        keep = freq <= top
        freq, response = freq[keep], response[keep]
    if freq.size < 8:
        raise MeasureError(f"pole pair: {freq.size} points are too few")
    gain0 = abs(response[0])
    if not gain0 > 0:
        raise MeasureError("pole pair: the response is zero at the lowest frequency")
    sign = np.sign(response[0].real) or 1.0
    below = np.nonzero(abs(response) < gain0 / np.sqrt(2))[0]
    if below.size == 0:
        raise MeasureError("pole pair: the response does not fall by 3 dB within the data")
    f3 = freq[below[0]]

    # The fit runs on gain / gain0, fn / f3, q and delay * f3, which are all near 1.
    def residual(p):
        gain, fn, q, delay = p
        error = pole_pair_response(freq, sign * gain, fn * f3, q, delay / f3) - response / gain0
        return np.concatenate([error.real, error.imag])

    # The delay stays under two periods at the 3 dB frequency, so that the phase cannot wrap.
    lower = [0.25, 0.1, 0.1, 0.0]
    upper = [4.0, 10.0, 5.0, 2.0]
    starts = [[1.0, scale, q, delay] for scale in (1, 2, 4) for q in (0.3, 0.5, 0.8) for delay in (0.05, 0.3)]
    results = [least_squares(residual, start, bounds=(lower, upper)) for start in starts]
    result = min(results, key=lambda r: r.cost)
    lower_free = lower[:3] + [-np.inf]    # a delay of zero is a valid answer
    gain, fn, q, delay = _checked("pole pair", result, lower_free, upper, ["gain", "fn", "q", "delay"])
    worst = float(np.max(np.abs(residual(result.x)))) * gain0
    return {"gain": sign * gain * gain0, "fn": fn * f3, "q": q, "delay": delay / f3, "residual": worst}


# PORTS

def admittance(freq, response, bottom=None, top=None):
    """Fit a port admittance G + j w C (S, F) by least squares, between the frequencies bottom and top."""
    freq, response = np.asarray(freq, float), np.asarray(response, complex)
    _finite("admittance", freq, response)
    keep = (freq >= (bottom or 0)) & (freq <= (top or np.inf))
    freq, response = freq[keep], response[keep]
    if freq.size < 3:
        raise MeasureError(f"admittance: {freq.size} points are too few")
    conductance = float(np.mean(response.real))
    omega = 2 * np.pi * freq
    capacitance = float(np.sum(omega * response.imag) / np.sum(omega ** 2))
    if not conductance > 0:
        raise MeasureError(f"admittance: the conductance {conductance:.6g} S is not positive")
    if not capacitance > 0:
        raise MeasureError(f"admittance: the capacitance {capacitance:.6g} F is not positive")
    model = conductance + 1j * omega * capacitance
    worst = float(np.max(np.abs(model - response) / np.abs(response)))
    return {"conductance": conductance, "capacitance": capacitance, "residual": worst}


# DACS

def line(codes, currents):
    """Fit current = zero + lsb * code. Returns zero (A), lsb (A) and the largest residual in LSB."""
    codes, currents = np.asarray(codes, float), np.asarray(currents, float)
    _finite("DAC", codes, currents)
    if len(set(codes.tolist())) < 3:
        raise MeasureError("DAC: fewer than three codes")
    lsb, zero = np.polyfit(codes, currents, 1)
    if not lsb > 0:
        raise MeasureError(f"DAC: the current falls with the code (LSB {lsb:.6g} A)")
    worst = float(np.max(np.abs(zero + lsb * codes - currents)) / lsb)
    return {"zero": float(zero), "lsb": float(lsb), "residual": worst}
