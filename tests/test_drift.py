import numpy as np
import pytest

from measure import patterns

UI = 25e-12

LENGTH = patterns.runs().size
ONES, ZEROS = patterns.run_starts()


def runs_waveform(nrz, repetitions, drifts, delay=4.4 * UI, extra=12):
    """Runs pattern whose runs drift by the given volts, {(repetition, start): volts}."""
    count = repetitions * LENGTH + extra
    bits = patterns.pattern("runs", count)
    offsets = np.zeros(count)
    for (repetition, start), drift in drifts.items():
        first = repetition * LENGTH + start
        sign = 1 if bits[first] == 1 else -1
        offsets[first:first + 3] = -sign * 0.06  # bits 1 to 3 are left out
        offsets[first + 3] = sign * drift * 0.4
        offsets[first + 30] = -sign * drift * 0.6
    return nrz(bits, delay=delay, offsets=offsets, stop=count * UI)


def drift(run, write_raw, path, time, values):
    return run("drift", write_raw(path, {"time": time, "v(vj)": values}), "--rate", 40e9)


@pytest.mark.parametrize("ones, zeros", [(0.010, 0.003), (0.003, 0.010)])
def test_larger_run_either_order(ones, zeros, tmp_path, nrz, write_raw, run):
    time, values = runs_waveform(nrz, 2, {(0, ONES): ones, (0, ZEROS): zeros})
    result = drift(run, write_raw, tmp_path / "drift.raw", time, values)
    assert result.code == 0, result.stderr
    assert list(result.figures) == ["drift_mv"]
    assert result.figures["drift_mv"] == pytest.approx(10.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.012, 0.005), (0.005, 0.012)])
def test_larger_repetition_either_order(first, second, tmp_path, nrz, write_raw, run):
    time, values = runs_waveform(nrz, 3, {(0, ZEROS): first, (2, ONES): second})
    result = drift(run, write_raw, tmp_path / "drift.raw", time, values)
    assert result.figures["drift_mv"] == pytest.approx(12.0, abs=1e-3)


@pytest.mark.parametrize("delay", [0.0, 10.0])
def test_delay_range(delay, tmp_path, nrz, write_raw, run):
    time, values = runs_waveform(nrz, 2, {(1, ONES): 0.007}, delay=delay * UI)
    result = drift(run, write_raw, tmp_path / "drift.raw", time, values)
    assert result.figures["drift_mv"] == pytest.approx(7.0, abs=1e-3)


def test_partial_repetition_left_out(tmp_path, nrz, write_raw, run):
    time, values = runs_waveform(nrz, 3, {(0, ONES): 0.004, (2, ONES): 0.05})
    time, values = time[time <= 2.9 * LENGTH * UI], values[time <= 2.9 * LENGTH * UI]
    result = drift(run, write_raw, tmp_path / "drift.raw", time, values)
    assert result.figures["drift_mv"] == pytest.approx(4.0, abs=1e-3)


@pytest.mark.parametrize("sag", [0.008, -0.008])
def test_sag_inside_a_run_with_equal_ends(sag, tmp_path, nrz, write_raw, run):
    # bits 4 and 31 of the run sit at the same level, bit 17 moves by 8 mV
    count = 2 * LENGTH + 12
    bits = patterns.pattern("runs", count)
    offsets = np.zeros(count)
    offsets[ONES + 16] = sag
    time, values = nrz(bits, delay=4.4 * UI, offsets=offsets, stop=count * UI)
    result = drift(run, write_raw, tmp_path / "drift.raw", time, values)
    assert result.figures["drift_mv"] == pytest.approx(8.0, abs=1e-3)


def test_short_record_fails(tmp_path, nrz, write_raw, run):
    time, values = runs_waveform(nrz, 1, {}, delay=8 * UI, extra=0)
    result = drift(run, write_raw, tmp_path / "drift.raw", time, values)
    assert result.failed, result


def test_no_whole_repetition_fails(tmp_path, nrz, write_raw, run):
    time, values = runs_waveform(nrz, 2, {}, delay=0.0)
    keep = (time >= 5 * UI) & (time <= 400 * UI)
    result = drift(run, write_raw, tmp_path / "drift.raw", time[keep], values[keep])
    assert result.failed, result
    assert "repetition" in result.stderr


def test_flat_runs(tmp_path, nrz, write_raw, run):
    time, values = runs_waveform(nrz, 2, {})
    assert drift(run, write_raw, tmp_path / "drift.raw", time, values).figures["drift_mv"] == pytest.approx(0, abs=1e-6)
