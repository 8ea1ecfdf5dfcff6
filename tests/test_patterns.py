import numpy as np
import pytest

from measure import patterns

PERIOD = patterns.PRBS15_PERIOD


def cyclic_runs(bits):
    """{(level, length): count} of the runs of one period taken as a ring."""
    start = np.flatnonzero(bits != bits[-1])[0]
    ring = np.roll(bits, -start)
    edges = np.flatnonzero(np.diff(ring)) + 1
    found = {}
    for run in np.split(ring, edges):
        key = (int(run[0]), run.size)
        found[key] = found.get(key, 0) + 1
    return found


def test_prbs15_period():
    bits = patterns.prbs15(2 * PERIOD)
    assert PERIOD == 2**15 - 1
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:])
    # 32767 = 7 * 31 * 151, so no proper divisor may repeat the sequence
    for divisor in (7, 31, 151, 7 * 31, 7 * 151, 31 * 151):
        assert not np.array_equal(bits[:PERIOD], np.roll(bits[:PERIOD], divisor)), divisor


def test_prbs15_runs_and_ones():
    bits = patterns.prbs15()
    assert bits.size == PERIOD
    assert bits.sum() == 16384
    runs = cyclic_runs(bits)
    assert runs.pop((1, 15)) == 1
    assert runs.pop((0, 14)) == 1
    # a maximal-length sequence of degree 15 has 2^(13 - k) runs of each level of length k < 14
    assert runs == {(level, length): 2 ** (13 - length) for level in (0, 1) for length in range(1, 14)}
    assert sum(2 ** (13 - length) for length in range(1, 14)) * 2 + 2 == 2**14


def test_prbs15_starts_with_the_seed():
    bits = patterns.prbs15(40)
    assert list(bits[:15]) == [1] * 15
    assert list(bits[15:29]) == [0] * 14


def test_prbs15_pattern_repeats():
    bits = patterns.pattern("prbs15", PERIOD + 100)
    assert np.array_equal(bits[PERIOD:], bits[:100])
    assert patterns.EYE_BITS["prbs15"] == PERIOD


def test_unknown_pattern():
    with pytest.raises(ValueError, match="unknown pattern prbs31"):
        patterns.pattern("prbs31", 10)
