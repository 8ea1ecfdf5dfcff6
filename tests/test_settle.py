import numpy as np
import pytest

from measure import patterns

UI = 25e-12

COUNT = 800
BITS = patterns.pattern("prbs7", COUNT)
ENABLE = 2e-9


def record(nrz, deviations, delay=5.3 * UI, enable=(0.0, 1.2), enable_at=ENABLE):
    """Output held at 0.6 V until enable, then PRBS7 off its final levels by {bit: volts}."""
    offsets = np.zeros(COUNT)
    for bit, deviation in deviations.items():
        offsets[bit] = deviation
    time, values = nrz(BITS, delay=delay, offsets=offsets)
    values = np.where(time < enable_at, 0.6, values)
    ramp = 100e-12
    low, high = enable
    switch = np.interp(time, [enable_at - ramp / 2, enable_at + ramp / 2], [low, high])
    return time, values, switch


def centre(bit, delay=5.3 * UI):
    return (bit + 0.5) * UI + delay


def first_after(moment, delay=5.3 * UI):
    return int(np.ceil((moment - delay) / UI - 0.5))


def settle(run, write_raw, path, time, values, switch):
    return run("settle", write_raw(path, {"time": time, "v(vj)": values, "v(en)": switch}), "--rate", 40e9)


@pytest.mark.parametrize("delay", [0.0, 5.3, 10.0])
@pytest.mark.parametrize("early, late", [(0.06, -0.045), (-0.045, 0.3)])
def test_last_violation_either_order(early, late, delay, tmp_path, nrz, write_raw, run):
    start = first_after(ENABLE, delay * UI)
    deviations = {bit: 0.3 for bit in range(start, start + 20)}
    deviations[start + 40] = early
    deviations[start + 90] = late
    deviations[start + 150] = 0.035  # under 5 % of 0.8 V
    time, values, switch = record(nrz, deviations, delay=delay * UI)
    result = settle(run, write_raw, tmp_path / "settle.raw", time, values, switch)
    assert result.code == 0, result.stderr
    assert list(result.figures) == ["settle_ns"]
    expected = (centre(start + 90, delay * UI) - ENABLE) * 1e9
    assert result.figures["settle_ns"] == pytest.approx(expected, abs=1e-6)


def test_settled_at_enable_gives_zero(tmp_path, nrz, write_raw, run):
    time, values, switch = record(nrz, {})
    result = settle(run, write_raw, tmp_path / "settle.raw", time, values, switch)
    assert result.code == 0, result.stderr
    assert result.figures["settle_ns"] == 0


def test_enable_at_half_swing(tmp_path, nrz, write_raw, run):
    start = first_after(ENABLE)
    time, values, switch = record(nrz, {start + 10: 0.1}, enable=(0.4, 1.2))
    result = settle(run, write_raw, tmp_path / "settle.raw", time, values, switch)
    assert result.figures["settle_ns"] == pytest.approx((centre(start + 10) - ENABLE) * 1e9, abs=1e-6)


# FAILURES

def test_closed_final_eye_fails(tmp_path, nrz, write_raw, run):
    final = np.arange(COUNT)[(np.arange(COUNT) >= 640) & (np.arange(COUNT) < 750) & (BITS == 1)]
    time, values, switch = record(nrz, {final[5]: -0.9})
    result = settle(run, write_raw, tmp_path / "settle.raw", time, values, switch)
    assert result.failed, result


@pytest.mark.parametrize("enable", [(1.2, 1.2), (1.2, 0.0)])
def test_no_enable_edge_fails(enable, tmp_path, nrz, write_raw, run):
    time, values, switch = record(nrz, {}, enable=enable)
    result = settle(run, write_raw, tmp_path / "settle.raw", time, values, switch)
    assert result.failed, result


def test_late_enable_fails(tmp_path, nrz, write_raw, run):
    time, values, switch = record(nrz, {}, enable_at=17e-9)
    result = settle(run, write_raw, tmp_path / "settle.raw", time, values, switch)
    assert result.failed, result
