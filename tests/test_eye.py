import numpy as np
import pytest

from measure import common, patterns
from measure.common import MeasureError

UI = 25e-12

BITS = patterns.pattern("prbs7", 420)
RATE = 40e9


def eye(run, path, *options):
    return run("eye", path, "--rate", RATE, "--pattern", "prbs7", *options)


def isolated(level):
    """Bits of one level between two bits of the other, so both edges move away from the centre."""
    inner = np.arange(1, BITS.size - 1)
    return inner[(BITS[inner] == level) & (BITS[inner - 1] != level) & (BITS[inner + 1] != level)]


def edges(kind):
    """Boundary indices (entry k between bits k and k + 1) of one kind of edge."""
    step = np.diff(BITS)
    return np.flatnonzero(step == (1 if kind == "rising" else -1))


# HEIGHT AND DELAY

@pytest.mark.parametrize("delay", [0.0, 0.4, 3.3, 7.75, 10.0])
def test_isi_height_and_delay(delay, tmp_path, nrz, write_raw, run):
    time, values = nrz(BITS, delay=delay * UI, isi=0.1)
    result = eye(run, write_raw(tmp_path / "eye.raw", {"time": time, "v(vj)": values}))
    assert result.code == 0, result.stderr
    assert set(result.figures) == {"height_v", "width_ui", "errors"}
    assert result.figures["height_v"] == pytest.approx(0.6, abs=1e-6)
    assert result.figures["errors"] == 0
    # a bit after a change of level crosses early or late by up to 0.3 UI * 0.1 V / 0.7 V
    assert result.figures["width_ui"] == pytest.approx(0.977, abs=0.002)


@pytest.mark.parametrize("early, late", [(200, 330), (330, 200)])
def test_worst_levels_either_order(early, late, tmp_path, nrz, write_raw, run):
    ones, zeros = isolated(1), isolated(0)
    offsets = np.zeros(BITS.size)
    offsets[ones[ones > early][0]] = -0.15
    offsets[ones[ones > late][0]] = -0.05
    offsets[zeros[zeros > early][0]] = 0.03
    offsets[zeros[zeros > late][0]] = 0.1
    time, values = nrz(BITS, delay=4.2 * UI, offsets=offsets)
    result = eye(run, write_raw(tmp_path / "eye.raw", {"time": time, "vj": values}))
    assert result.figures["height_v"] == pytest.approx(0.55, abs=1e-6)
    assert result.figures["errors"] == 0


def test_discarded_bits_left_out(tmp_path, nrz, write_raw, run):
    offsets = np.zeros(BITS.size)
    offsets[np.flatnonzero(BITS[:127] == 1)[20]] = -0.3
    time, values = nrz(BITS, delay=1.5 * UI, offsets=offsets)
    path = write_raw(tmp_path / "eye.raw", {"time": time, "vj": values})
    assert eye(run, path).figures["height_v"] == pytest.approx(0.8, abs=1e-6)
    assert eye(run, path, "--discard", 0).figures["height_v"] == pytest.approx(0.5, abs=1e-6)


def test_start_time_option(tmp_path, nrz, write_raw, run):
    time, values = nrz(BITS, delay=2.0 * UI, t0=7 * UI, isi=0.1)
    path = write_raw(tmp_path / "eye.raw", {"time": time, "vj": values})
    result = eye(run, path, "--t0", 7 * UI)
    assert result.figures["height_v"] == pytest.approx(0.6, abs=1e-6)
    assert result.figures["errors"] == 0


# WIDTH

@pytest.mark.parametrize("early_kind, early_shift, late_shift", [
    ("rising", 0.12, -0.08),
    ("rising", -0.08, 0.12),
    ("falling", 0.12, -0.08),
    ("falling", -0.08, 0.12),
])
def test_jitter_width(early_kind, early_shift, late_shift, tmp_path, nrz, write_raw, run):
    late_kind = "falling" if early_kind == "rising" else "rising"
    shifts = np.zeros(BITS.size - 1)
    shifts[edges(early_kind)[(edges(early_kind) > 180)][0]] = early_shift * UI
    shifts[edges(late_kind)[(edges(late_kind) > 350)][0]] = late_shift * UI
    time, values = nrz(BITS, delay=5.6 * UI, shifts=shifts)
    result = eye(run, write_raw(tmp_path / "eye.raw", {"time": time, "vj": values}))
    assert result.figures["width_ui"] == pytest.approx(0.8, abs=1e-3)
    assert result.figures["height_v"] == pytest.approx(0.8, abs=1e-6)
    assert result.figures["errors"] == 0


# BAD EYES

@pytest.mark.parametrize("delay", [0.0, 2.2, 9.5])
def test_inverted_polarity_is_never_good(delay, tmp_path, nrz, write_raw, run):
    time, values = nrz(BITS, delay=delay * UI, low=1.0, high=0.2)
    result = eye(run, write_raw(tmp_path / "eye.raw", {"time": time, "vj": values}))
    assert result.code == 0, result.stderr
    assert result.figures["errors"] > 0
    assert result.figures["height_v"] < 0


def test_negative_correlation_fails():
    # levels 0, 1, 0, 1 against a falling ramp score the same negative number at every delay
    indices = np.arange(40)
    levels = indices % 2
    time = np.linspace(0, 60 * UI, 6001)
    with pytest.raises(MeasureError, match="no positive correlation"):
        common.correlate(time, -time / UI, levels, indices, 0.0, UI)


def test_inverted_copy_is_not_the_delay(nrz):
    # the strongest correlation of an inverted record is negative, at the true delay
    time, values = nrz(BITS, delay=3.3 * UI, low=1.0, high=0.2)
    indices = common.usable_bits(time, 0.0, UI, first=patterns.PRBS7_PERIOD)
    delay = common.correlate(time, values, BITS[indices], indices, 0.0, UI)
    assert abs(delay - 3.3 * UI) > 0.5 * UI


def test_closed_eye_is_printed(tmp_path, nrz, write_raw, run):
    offsets = np.zeros(BITS.size)
    offsets[isolated(1)[isolated(1) > 250][0]] = -0.85
    time, values = nrz(BITS, delay=3.0 * UI, offsets=offsets)
    result = eye(run, write_raw(tmp_path / "eye.raw", {"time": time, "vj": values}))
    assert result.code == 0, result.stderr
    assert result.figures["height_v"] == pytest.approx(-0.05, abs=1e-6)
    assert result.figures["errors"] == 1


def test_flat_waveform_fails(tmp_path, write_raw, run):
    time = np.linspace(0, 420 * UI, 4001)
    result = eye(run, write_raw(tmp_path / "eye.raw", {"time": time, "vj": np.full(time.size, 0.6)}))
    assert result.failed, result


def test_short_record_fails(tmp_path, nrz, write_raw, run):
    time, values = nrz(BITS[:260], delay=3.0 * UI)
    result = eye(run, write_raw(tmp_path / "eye.raw", {"time": time, "vj": values}))
    assert result.failed, result


# PLOT AND COMMAND LINE

def test_plot(tmp_path, nrz, write_raw, run):
    time, values = nrz(BITS, delay=3.3 * UI, isi=0.1)
    path = write_raw(tmp_path / "eye.raw", {"time": time, "vj": values})
    picture = tmp_path / "eye.png"
    result = eye(run, path, "--plot", picture)
    assert result.figures["height_v"] == pytest.approx(0.6, abs=1e-6)
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < 100_000


def test_plot_failure_prints_no_figure(tmp_path, nrz, write_raw, run):
    time, values = nrz(BITS, delay=3.3 * UI)
    path = write_raw(tmp_path / "eye.raw", {"time": time, "vj": values})
    result = eye(run, path, "--plot", tmp_path / "missing" / "eye.png")
    assert result.failed, result


def test_command_line(tmp_path, nrz, write_raw, run_process):
    time, values = nrz(BITS, delay=3.3 * UI, isi=0.1)
    result = eye(run_process, write_raw(tmp_path / "eye.raw", {"time": time, "v(vj)": values}))
    assert result.code == 0, result.stderr
    assert result.figures["height_v"] == pytest.approx(0.6, abs=1e-6)
    assert sum(" = " in line for line in result.stdout.splitlines()) == 3


# PRBS15

def test_prbs15_needs_a_whole_period(tmp_path, nrz, write_raw, run):
    time, values = nrz(patterns.pattern("prbs15", 2000), delay=2.0 * UI, points=4)
    result = run("eye", write_raw(tmp_path / "eye.raw", {"time": time, "vj": values}),
                 "--rate", RATE, "--pattern", "prbs15")
    assert result.failed, result
    assert "at least 32767 are needed" in result.stderr


def test_prbs15_eye_over_a_period(tmp_path, nrz, write_raw, run):
    bits = patterns.pattern("prbs15", patterns.PRBS15_PERIOD + 160)
    time, values = nrz(bits, delay=2.6 * UI, isi=0.1, points=2)
    result = run("eye", write_raw(tmp_path / "eye.raw", {"time": time, "vj": values}),
                 "--rate", RATE, "--pattern", "prbs15")
    assert result.code == 0, result.stderr
    assert result.figures["height_v"] == pytest.approx(0.6, abs=1e-6)
    assert result.figures["errors"] == 0

    # the same waveform read as PRBS7 does not fit
    wrong = run("eye", tmp_path / "eye.raw", "--rate", RATE, "--pattern", "prbs7")
    assert wrong.failed or wrong.figures["errors"] > 0
