from pathlib import Path

import numpy as np
import pytest

from measure import patterns, raw

CASES = Path(__file__).resolve().parent / "cases"
PROGRAMS = ["eye", "drift", "settle"]
UI = 25e-12


@pytest.fixture(name="good")
def good_fixture(tmp_path, nrz, write_raw):
    bits = patterns.pattern("prbs7", 300)
    time, values = nrz(bits, delay=2.5 * UI)
    enable = np.interp(time, [1e-9, 1.02e-9], [0.0, 1.2])
    return write_raw(tmp_path / "good.raw", {"time": time, "v(vj)": values, "v(en)": enable})


def variable_list_cut(path):
    """The file cut inside its last variable line, before that line's newline."""
    data = path.read_bytes()
    return data[:data.index(b"\nBinary:") - 2]


# WRITER

def test_writer_reads_back(tmp_path, write_raw):
    time = np.linspace(0, 1e-9, 11)
    values = np.sin(time * 3e9)
    plot = raw.read(write_raw(tmp_path / "back.raw", {"time": time, "v(vj)": values}))
    assert list(plot) == ["time", "v(vj)"]
    assert np.array_equal(plot["time"], time)
    assert np.array_equal(plot["v(vj)"], values)


# BROKEN INPUTS

def broken(kind, good, tmp_path):
    path = tmp_path / f"{kind}.raw"
    data = good.read_bytes()
    if kind == "missing":
        return path
    if kind == "cut_data":
        path.write_bytes(data[:len(data) - 1000])
    elif kind == "cut_variables":
        path.write_bytes(variable_list_cut(good))
    elif kind == "not_finite":
        start = data.index(b"Binary:\n") + 8
        path.write_bytes(data[:start + 800] + np.array([np.nan]).tobytes() + data[start + 808:])
    elif kind == "bad_count":
        path.write_bytes(data.replace(b"No. Variables: 3", b"No. Variables: three"))
    elif kind == "empty":
        path.write_bytes(b"")
    return path


@pytest.mark.parametrize("kind", ["missing", "cut_data", "cut_variables", "not_finite", "bad_count", "empty"])
@pytest.mark.parametrize("program", PROGRAMS)
def test_broken_file_fails(program, kind, good, tmp_path, run):
    result = run(program, broken(kind, good, tmp_path), "--rate", 40e9)
    assert result.failed, result


# The committed cases end in .txt and .bin because the repository ignores *.raw.
GARBLED = [("raw_garbled_value.txt", "ASCII values unreadable"),
           ("raw_cut_values.bin", "1795 points announced, file cut short")]


@pytest.mark.parametrize("case, message", GARBLED)
def test_garbled_case_is_raw_error(case, message):
    path = CASES / case
    assert path.is_file(), f"case {path} is missing"
    with pytest.raises(raw.RawError, match=message):
        raw.read(path)


@pytest.mark.parametrize("case, message", GARBLED)
@pytest.mark.parametrize("program", PROGRAMS)
def test_garbled_case_fails(program, case, message, run):
    path = CASES / case
    assert path.is_file(), f"case {path} is missing"
    result = run(program, path, "--rate", 40e9)
    assert result.failed, result
    assert message in result.stderr


@pytest.mark.parametrize("program", PROGRAMS)
def test_command_line_failure(program, tmp_path, run_process):
    result = run_process(program, tmp_path / "missing.raw", "--rate", 40e9)
    assert result.failed, result
    assert "missing.raw" in result.stderr


@pytest.mark.parametrize("program", PROGRAMS)
def test_missing_vector_fails(program, good, run):
    result = run(program, good, "--rate", 40e9, "--vector", "vout")
    assert result.failed, result
    assert "vout" in result.stderr


def test_missing_enable_fails(good, run):
    result = run("settle", good, "--rate", 40e9, "--enable", "enable")
    assert result.failed, result


# READER MISSES

class LoopGuard(Exception):
    pass


class CountedBytes(bytes):
    """Bytes whose find() gives up after a fixed number of calls."""

    calls = 0

    def find(self, *args):
        CountedBytes.calls += 1
        if CountedBytes.calls > 10_000:
            raise LoopGuard("reader still searching after 10000 lines")
        return super().find(*args)


def test_reader_refuses_cut_variable_list(good, tmp_path, monkeypatch):
    path = tmp_path / "cut.raw"
    path.write_bytes(variable_list_cut(good))
    CountedBytes.calls = 0
    read_bytes = type(path).read_bytes
    monkeypatch.setattr(type(path), "read_bytes", lambda self: CountedBytes(read_bytes(self)))
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_reader_bad_count_is_raw_error(good, tmp_path):
    path = tmp_path / "count.raw"
    path.write_bytes(good.read_bytes().replace(b"No. Variables: 3", b"No. Variables: three"))
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_vector_finds_node_name(good):
    plot = raw.read(good)
    assert np.array_equal(raw.vector(plot, "vj", good), plot["v(vj)"])
