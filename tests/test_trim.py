from pathlib import Path

import pytest

from measure import spice, trim
from measure.common import MeasureError
from measure.trim import Point

ROOT = Path(__file__).resolve().parents[1]
DAC1_STEP, DAC2_STEP = 0.005, 0.0175   # V of mean junction bias a code


def linear(loss, calls=None, drop=None):
    """A driver whose mean junction bias is linear in the photocurrent and both codes, eye 0.8 V."""

    def simulate(points):
        if calls is not None:
            calls.append(list(points))
        results = {}
        for point in points:
            centre = 0.8 - loss * point.photocurrent_ma / 2 + DAC2_STEP * point.trim2 - DAC1_STEP * point.trim1
            results[point] = (centre + 0.4, centre - 0.4)
        if drop in results:
            del results[drop]
        return results

    return simulate


# SEARCH

@pytest.mark.parametrize("loss, codes, error_mv", [
    (0.2490, (3, 15), -1.5),   # DAC2 at 15 is 13.5 mV high, DAC1 at 3 takes 15 mV off
    (0.1990, (2, 12), 1.0),    # DAC2 at 12 is 11 mV high
    (0.0300, (1, 2), 0.0),
])
def test_known_codes(loss, codes, error_mv):
    target, chosen, results = trim.search(linear(loss))
    assert target == pytest.approx(0.8)
    assert (chosen.trim1, chosen.trim2) == codes
    assert 1e3 * (trim.mean(results, chosen) - target) == pytest.approx(error_mv, abs=1e-6)


def test_second_pass_sweeps_dac1_at_two_dac2_codes():
    calls = []
    trim.search(linear(0.1990, calls))
    assert calls[0] == trim.first_pass()
    assert {point.trim2 for point in calls[1]} == {12, 13}
    assert sorted(point.trim1 for point in calls[1] if point.trim2 == 12) == list(range(1, 16))


def test_unreachable_target_gives_the_top_dac2_code():
    calls = []
    target, chosen, results = trim.search(linear(0.4, calls))
    assert (chosen.trim1, chosen.trim2) == (0, 15)
    assert 1e3 * (trim.mean(results, chosen) - target) == pytest.approx(-137.5, abs=1e-6)
    assert calls[1] == []


@pytest.mark.parametrize("order", [1, -1])
def test_best_in_either_order(order):
    results = {Point(0.0, 0, 0): (1.2, 0.4),
               Point(2.0, 4, 9): (1.203, 0.4),
               Point(2.0, 5, 9): (1.198, 0.4),
               Point(2.0, 6, 9): (1.21, 0.4)}
    ordered = dict(list(results.items())[::order])
    assert trim.best(0.8, ordered) == Point(2.0, 5, 9)


def test_missing_result_fails():
    with pytest.raises(MeasureError, match="codes 0/7"):
        trim.search(linear(0.2, drop=Point(2.0, 0, 7)))


def test_missing_reference_fails():
    with pytest.raises(MeasureError):
        trim.search(linear(0.2, drop=trim.REFERENCE))


# NGSPICE OUTPUT

def test_parse_reads_both_levels():
    points = [Point(0.0, 0, 0), Point(2.0, 3, 4)]
    text = "point 0 one = 1.2\npoint 0 zero = 0.4\nNote: gmin\npoint 1 one = 1.1\npoint 1 zero = 3.0e-01\n"
    assert trim.parse(text, points) == {points[0]: (1.2, 0.4), points[1]: (1.1, 0.3)}


@pytest.mark.parametrize("text, message", [
    ("point 0 one = 1.2\npoint 0 zero = 0.4\npoint 1 one = 1.1\n", "point 1"),
    ("point 0 one = 1.2\npoint 0 zero = 0.4\npoint 1 one = 1.1\npoint 1 zero = 0.3x\n", "unreadable"),
    ("point 0 one = 1.2\npoint 0 zero = nan\npoint 1 one = 1.1\npoint 1 zero = 0.3\n", "not finite"),
    ("", "point 0"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        trim.parse(text, [Point(0.0, 0, 0), Point(2.0, 3, 4)])


def test_deck_sets_codes_bit_by_bit():
    text = trim.deck([Point(2.0, 5, 10)], "HEADER.spice", "CELLS.spice", ROOT, 1.2)
    assert '.include "HEADER.spice"' in text and '.include "CELLS.spice"' in text
    assert "alter vctl = 2.0" in text
    assert [line for line in text.splitlines() if line.startswith("alter vt")] == [
        "alter vt10 = 1.2", "alter vt11 = 0.0", "alter vt12 = 1.2", "alter vt13 = 0.0",
        "alter vt20 = 0.0", "alter vt21 = 1.2", "alter vt22 = 0.0", "alter vt23 = 1.2"]
    # the cells come from the sign-off netlist alone
    assert "inbuf.spice" not in text and ".subckt soutx" in text


def test_incomplete_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent/header.spice")
    assert trim.main() == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


@pytest.mark.parametrize("code, output, message", [
    (1, "", "exit code 1"),
    (0, "Error: no such vector vj\npoint 0 one = 1.2\npoint 0 zero = 0.4\n", "no such vector"),
    (0, "Warning: Transient op finished\npoint 0 one = 1.2\npoint 0 zero = 0.4\n", "Transient op"),
])
def test_failed_simulation_fails(tmp_path, monkeypatch, code, output, message):
    def fake(command, cwd, capture_output, text):
        return spice.subprocess.CompletedProcess(command, code, output, "")

    monkeypatch.setattr(spice.subprocess, "run", fake)
    simulate = trim.simulator(tmp_path, "header.spice", "cells.spice", ROOT, 1.2)
    with pytest.raises(MeasureError, match=message):
        simulate([Point(0.0, 0, 0)])
