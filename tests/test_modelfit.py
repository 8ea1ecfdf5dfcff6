import numpy as np
import pytest

from measure import modelfit
from measure.common import MeasureError

FREQ = np.logspace(8, np.log10(2e11), 86)


# LIMITING GAIN

def synthetic_transfer(gm=0.2, limit=9e-3, voff=-2e-3, offset=1.5e-3):
    vid = np.linspace(-0.3, 0.3, 121)
    return vid, offset + limit * np.tanh(gm * (vid - voff) / limit)


def test_limiting_known_answer():
    vid, current = synthetic_transfer()
    result = modelfit.limiting(vid, current)
    assert result["gm"] == pytest.approx(0.2, rel=0.01)
    assert result["limit"] == pytest.approx(9e-3, rel=0.01)
    assert result["voff"] == pytest.approx(-2e-3, abs=1e-4)
    assert result["offset"] == pytest.approx(1.5e-3, rel=0.01)


def test_limiting_tells_gain_from_limit():
    vid, current = synthetic_transfer(gm=0.1, limit=4.5e-3, offset=0)
    result = modelfit.limiting(vid, current)
    assert result["gm"] == pytest.approx(0.1, rel=0.01)
    assert result["limit"] == pytest.approx(4.5e-3, rel=0.01)


def test_limiting_with_a_slope_beyond_the_limit():
    vid, current = synthetic_transfer()
    result = modelfit.limiting(vid, current + 2e-3 * vid)
    assert result["gm"] == pytest.approx(0.2, rel=0.03)
    assert result["limit"] == pytest.approx(9e-3, rel=0.05)


def test_limiting_falling_current_fails():
    vid, current = synthetic_transfer()
    with pytest.raises(MeasureError, match="does not rise"):
        modelfit.limiting(vid, -current)


def test_limiting_flat_current_fails():
    vid = np.linspace(-0.3, 0.3, 121)
    with pytest.raises(MeasureError, match="does not move"):
        modelfit.limiting(vid, np.full_like(vid, 1e-3))


def test_limiting_nan_fails():
    vid, current = synthetic_transfer()
    current[40] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        modelfit.limiting(vid, current)


def test_limiting_linear_data_leave_the_limit_at_its_bound():
    vid = np.linspace(-0.3, 0.3, 121)
    with pytest.raises(MeasureError, match="bound"):
        modelfit.limiting(vid, 0.05 * vid)


# POLE PAIR

@pytest.mark.parametrize("fn, q", [(57e9, 0.72), (30e9, 0.4), (80e9, 1.1)])
def test_pole_pair_known_answer(fn, q):
    response = modelfit.pole_pair_response(FREQ, -0.18, fn, q, 3e-12)
    result = modelfit.pole_pair(FREQ, response, top=1.5e11)
    assert result["gain"] == pytest.approx(-0.18, rel=0.01)
    assert result["fn"] == pytest.approx(fn, rel=0.02)
    assert result["q"] == pytest.approx(q, rel=0.02)
    assert result["delay"] == pytest.approx(3e-12, abs=0.1e-12)


def test_pole_pair_of_two_real_poles():
    s = 2j * np.pi * FREQ
    response = 0.2 / ((1 + s / (2 * np.pi * 20e9)) * (1 + s / (2 * np.pi * 80e9)))
    result = modelfit.pole_pair(FREQ, response, top=1.5e11)
    assert result["fn"] == pytest.approx(np.sqrt(20e9 * 80e9), rel=0.02)
    assert result["q"] == pytest.approx(np.sqrt(20 * 80) / 100, rel=0.02)


def test_pole_pair_that_never_falls_fails():
    with pytest.raises(MeasureError, match="3 dB"):
        modelfit.pole_pair(FREQ, np.full(FREQ.size, 0.18 + 0j))


def test_pole_pair_garbled_fails():
    response = modelfit.pole_pair_response(FREQ, 0.18, 57e9, 0.7, 0)
    response[10] = np.inf
    with pytest.raises(MeasureError, match="not finite"):
        modelfit.pole_pair(FREQ, response)


# PORTS AND DACS

def test_admittance_known_answer():
    response = 1 / 49.2 + 2j * np.pi * FREQ * 61.5e-15
    result = modelfit.admittance(FREQ, response, bottom=1e9, top=30e9)
    assert 1 / result["conductance"] == pytest.approx(49.2, rel=1e-3)
    assert result["capacitance"] == pytest.approx(61.5e-15, rel=1e-3)


def test_admittance_ignores_the_band_outside():
    response = 1 / 50 + 2j * np.pi * FREQ * 50e-15
    response[FREQ < 1e9] += 2j * np.pi * FREQ[FREQ < 1e9] * 200e-15
    result = modelfit.admittance(FREQ, response, bottom=1e9, top=30e9)
    assert result["capacitance"] == pytest.approx(50e-15, rel=1e-3)


def test_admittance_of_an_inductor_fails():
    with pytest.raises(MeasureError, match="capacitance"):
        modelfit.admittance(FREQ, 0.02 - 1j / (2 * np.pi * FREQ * 1e-9))


def test_dac_line_known_answer():
    codes = [0, 1, 2, 4, 8, 15]
    result = modelfit.line(codes, [1e-6 + 0.354e-3 * code for code in codes])
    assert result["lsb"] == pytest.approx(0.354e-3, rel=1e-6)
    assert result["zero"] == pytest.approx(1e-6, abs=1e-9)


def test_dac_with_a_wrong_weight_shows_in_the_residual():
    codes = [0, 1, 2, 4, 8, 15]
    currents = [0.1e-3 * (code + (code & 4)) for code in codes]
    assert modelfit.line(codes, currents)["residual"] > 1


def test_dac_falling_fails():
    with pytest.raises(MeasureError, match="falls"):
        modelfit.line([0, 1, 2, 4], [4e-3, 3e-3, 2e-3, 0])
