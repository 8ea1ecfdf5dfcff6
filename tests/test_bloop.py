import numpy as np
import pytest

STEP, SETTLE = 1e-9, 30e-9
TIME = np.linspace(0, 40e-9, 8001)


def response(peak, final, tau=1e-9, ring=0.0, period=4e-9):
    """A kick of size peak at STEP that returns to final, with a damped ring of relative size ring."""
    t = np.clip(TIME - STEP, 0, None)
    decay = np.exp(-t / tau)
    wave = final + (peak - final) * decay * (1 - ring) + (peak - final) * ring * decay * np.cos(2 * np.pi * t / period)
    return np.where(TIME < STEP, 0.0, wave) + 1.25


def measure(write_raw, run, tmp_path, values):
    path = write_raw(tmp_path / "bloop.raw", {"time": TIME, "bcm": values})
    return run("bloop", path, "--step", STEP, "--settle", SETTLE)


def test_monotonic_return_with_large_loop_gain_is_no_overshoot(write_raw, run, tmp_path):
    # loop gain 10: the peak is 11 times the final change, and the return never crosses
    result = measure(write_raw, run, tmp_path, response(peak=11e-3, final=1e-3))
    assert result.code == 0
    assert result.figures["overshoot_pct"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("sign", [1, -1])
def test_ring_beyond_the_final_value(write_raw, run, tmp_path, sign):
    # an undershoot of exactly 30 % of the peak's distance, placed by hand after the peak
    values = np.full(TIME.size, 1.25)
    values[TIME >= STEP] += sign * 1e-3
    values[(TIME >= STEP) & (TIME < STEP + 0.5e-9)] += sign * 10e-3
    values[(TIME >= 3e-9) & (TIME < 4e-9)] -= sign * 3e-3
    result = measure(write_raw, run, tmp_path, values)
    assert result.code == 0
    assert result.figures["overshoot_pct"] == pytest.approx(30, rel=1e-6)


@pytest.mark.parametrize("first, second", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_largest_excursion_beyond_the_final_value(write_raw, run, tmp_path, first, second):
    # two undershoots with a return to the final value between them: the larger one counts
    values = np.full(TIME.size, 1.25)
    values[TIME >= STEP] += 1e-3
    values[(TIME >= STEP) & (TIME < STEP + 0.5e-9)] += 10e-3
    values[(TIME >= 3e-9) & (TIME < 4e-9)] -= first
    values[(TIME >= 6e-9) & (TIME < 7e-9)] -= second
    result = measure(write_raw, run, tmp_path, values)
    assert result.code == 0
    assert result.figures["overshoot_pct"] == pytest.approx(30, rel=1e-6)


def test_larger_ring_reads_larger(write_raw, run, tmp_path):
    small = measure(write_raw, run, tmp_path, response(10e-3, 0, tau=3e-9, ring=0.7)).figures["overshoot_pct"]
    large = measure(write_raw, run, tmp_path, response(10e-3, 0, tau=3e-9, ring=0.9)).figures["overshoot_pct"]
    assert 0 < small < large


def test_excursion_before_the_peak_is_not_overshoot(write_raw, run, tmp_path):
    # a dip before the main peak lies on the far side, but before the peak
    values = np.full(TIME.size, 1.25)
    values[(TIME >= STEP) & (TIME < STEP + 0.2e-9)] -= 2e-3
    values[(TIME >= STEP + 0.2e-9) & (TIME < STEP + 1e-9)] += 10e-3
    result = measure(write_raw, run, tmp_path, values)
    assert result.figures["overshoot_pct"] == pytest.approx(0, abs=1e-9)


def test_saturated_loop_creeping_to_final_is_no_overshoot(write_raw, run, tmp_path):
    # a kick of 20 mV that keeps creeping the same way by 2 mV: no peak beyond the final value
    t = np.clip(TIME - STEP, 0, None)
    values = np.where(TIME < STEP, 1.175, 1.195 + 2e-3 * (1 - np.exp(-t / 5e-9)))
    result = measure(write_raw, run, tmp_path, values)
    assert result.code == 0
    assert result.figures["overshoot_pct"] == pytest.approx(0, abs=1e-6)


def test_pre_step_level_is_not_the_peak(write_raw, run, tmp_path):
    # the level before the step lies far from the final value, but it is not part of the response
    t = np.clip(TIME - STEP, 0, None)
    values = np.where(TIME < STEP, 1.175, 1.194 + 2e-3 * np.exp(-t / 1e-9) - 0.4e-3 * np.exp(-t / 3e-9) * (t > 2e-9))
    result = measure(write_raw, run, tmp_path, values)
    assert result.code == 0
    assert 0 < result.figures["overshoot_pct"] < 25


def test_no_movement_fails(write_raw, run, tmp_path):
    result = measure(write_raw, run, tmp_path, np.full(TIME.size, 1.25))
    assert result.failed


def test_missing_vector_fails(write_raw, run, tmp_path):
    path = write_raw(tmp_path / "bloop.raw", {"time": TIME, "other": response(1e-3, 0)})
    assert run("bloop", path, "--step", STEP, "--settle", SETTLE).failed


def test_missing_file_fails(run, tmp_path):
    assert run("bloop", tmp_path / "none.raw", "--step", STEP, "--settle", SETTLE).failed


def test_record_too_short_fails(write_raw, run, tmp_path):
    path = write_raw(tmp_path / "bloop.raw", {"time": TIME, "bcm": response(1e-3, 0)})
    assert run("bloop", path, "--step", STEP, "--settle", 50e-9).failed
