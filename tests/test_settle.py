import numpy as np
import pytest

from measure import patterns

UI = 25e-12
DELAY = 5.3 * UI
WINDOWS = ((40, 600), (900, 1300))
COUNT = WINDOWS[-1][1]
BITS = patterns.pattern("prbs7", COUNT)
ENABLE = 0.5e-9
LOW, HIGH = 0.2, 1.0
MID = (LOW + HIGH) / 2
TOLERANCE_NS = 1e-3  # the delay search steps by UI / 64


def record(nrz, scale=None, enable=(0.0, 1.2), enable_at=ENABLE, windows=WINDOWS, delay=DELAY):
    """PRBS7 inside the windows and the mid level between them; scale is {bit range: amplitude factor}."""
    factors = np.ones(COUNT)
    for (start, stop), factor in (scale or {}).items():
        factors[start:stop] = factor
    inside = np.zeros(COUNT, dtype=bool)
    for start, stop in windows:
        inside[start:stop] = True
    levels = np.where(BITS == 1, HIGH, LOW)
    wanted = np.where(inside, MID + (levels - MID) * factors, MID)
    time, values = nrz(BITS, delay=delay, offsets=wanted - levels)
    ramp = 100e-12
    switch = np.interp(time, [enable_at - ramp / 2, enable_at + ramp / 2], list(enable))
    return time, values, switch


def start_of(bit, delay=DELAY):
    return bit * UI + delay


def settle(run, write_raw, path, time, values, switch, windows=WINDOWS):
    arguments = [f"--window={start}:{stop}" for start, stop in windows]
    return run("settle", write_raw(path, {"time": time, "v(vj)": values, "v(en)": switch}), "--rate", 40e9,
               *arguments)


@pytest.mark.parametrize("shrunk", [100, 333, 470])
@pytest.mark.parametrize("factor", [0.8, 0.86])  # periods with the last shrunk bit alone lie 10 and 7 % low
def test_last_low_period(shrunk, factor, tmp_path, nrz, write_raw, run):
    time, values, switch = record(nrz, {(0, shrunk): factor})
    result = settle(run, write_raw, tmp_path / "settle.raw", time, values, switch)
    assert result.code == 0, result.stderr
    assert result.figures["settle_ns"] == pytest.approx((start_of(shrunk) - ENABLE) * 1e9, abs=TOLERANCE_NS)
    assert result.figures["final_height_v"] == pytest.approx(HIGH - LOW, rel=1e-6)


@pytest.mark.parametrize("early, late", [((0, 150), (200, 400)), ((250, 450), (0, 150))])
@pytest.mark.parametrize("factor", [0.8, 1.2])
def test_later_excursion_counts_either_order(early, late, factor, tmp_path, nrz, write_raw, run):
    """Periods lie outside while they hold a shrunk bit, or only enlarged bits."""
    other = 1.2 if factor == 0.8 else 0.8
    time, values, switch = record(nrz, {early: factor, late: other})
    result = settle(run, write_raw, tmp_path / "settle.raw", time, values, switch)
    assert result.code == 0, result.stderr
    ends = []
    for (start, stop), amplitude in ((early, factor), (late, other)):
        if amplitude < 1:
            ends.append(stop)  # the first period without a shrunk bit
        else:
            # the first period that holds both a one and a zero at the normal levels
            mixed = next(count for count in range(1, COUNT) if len(set(BITS[stop:stop + count])) == 2)
            ends.append(stop - patterns.PRBS7_PERIOD + mixed)
    expected = max(ends)
    assert result.figures["settle_ns"] == pytest.approx((start_of(expected) - ENABLE) * 1e9, abs=TOLERANCE_NS)


def test_within_band_gives_first_readable_period(tmp_path, nrz, write_raw, run):
    time, values, switch = record(nrz, {(0, 200): 0.97})
    result = settle(run, write_raw, tmp_path / "settle.raw", time, values, switch)
    assert result.code == 0, result.stderr
    first = int(np.ceil((ENABLE - DELAY) / UI))
    first = max(first, WINDOWS[0][0] + 8)
    assert result.figures["settle_ns"] == pytest.approx((start_of(first) - ENABLE) * 1e9, abs=TOLERANCE_NS)
    assert result.figures["last_early_pct"] == pytest.approx(0, abs=1e-9)


def test_excursion_at_end_of_first_window(tmp_path, nrz, write_raw, run):
    """An eye still outside when the first window ends sets the figure at the last window."""
    time, values, switch = record(nrz, {(0, 600): 1.1})
    result = settle(run, write_raw, tmp_path / "settle.raw", time, values, switch)
    assert result.code == 0, result.stderr
    first_final = WINDOWS[1][0] + patterns.PRBS7_PERIOD
    assert result.figures["settle_ns"] == pytest.approx((start_of(first_final) - ENABLE) * 1e9, abs=TOLERANCE_NS)
    assert result.figures["last_early_pct"] == pytest.approx(10, rel=1e-6)


def test_start_of_last_window_left_out(tmp_path, nrz, write_raw, run):
    """The last window's first period follows the balanced input and is not read."""
    time, values, switch = record(nrz, {(900, 1000): 0.8})
    result = settle(run, write_raw, tmp_path / "settle.raw", time, values, switch)
    assert result.code == 0, result.stderr
    assert result.figures["final_spread_pct"] == pytest.approx(0, abs=1e-9)


def test_spread_in_last_window(tmp_path, nrz, write_raw, run):
    time, values, switch = record(nrz, {(1027, 1100): 0.96})
    result = settle(run, write_raw, tmp_path / "settle.raw", time, values, switch)
    assert result.code == 0, result.stderr
    assert result.figures["final_spread_pct"] == pytest.approx(4, rel=1e-6)


# FAILURES

def test_closed_final_eye_fails(tmp_path, nrz, write_raw, run):
    time, values, switch = record(nrz, {(900, 1300): 0.0})
    result = settle(run, write_raw, tmp_path / "settle.raw", time, values, switch)
    assert result.failed, result


@pytest.mark.parametrize("enable", [(1.2, 1.2), (1.2, 0.0)])
def test_no_enable_edge_fails(enable, tmp_path, nrz, write_raw, run):
    time, values, switch = record(nrz, enable=enable)
    result = settle(run, write_raw, tmp_path / "settle.raw", time, values, switch)
    assert result.failed, result


def test_enable_after_first_window_fails(tmp_path, nrz, write_raw, run):
    time, values, switch = record(nrz, enable_at=16e-9)
    result = settle(run, write_raw, tmp_path / "settle.raw", time, values, switch)
    assert result.failed, result


def test_short_last_window_fails(tmp_path, nrz, write_raw, run):
    windows = ((40, 600), (1100, 1300))
    time, values, switch = record(nrz, windows=windows)
    result = settle(run, write_raw, tmp_path / "settle.raw", time, values, switch, windows=windows)
    assert result.failed, result


@pytest.mark.parametrize("window", ["40-600", "600:40", "a:b", "40:600:900"])
def test_garbled_window_fails(window, tmp_path, nrz, write_raw, run):
    time, values, switch = record(nrz)
    path = write_raw(tmp_path / "settle.raw", {"time": time, "v(vj)": values, "v(en)": switch})
    result = run("settle", path, "--rate", 40e9, f"--window={window}", "--window=900:1300")
    assert result.failed, result


def test_missing_record_fails(tmp_path, run):
    result = run("settle", tmp_path / "none.raw", "--rate", 40e9)
    assert result.failed, result
