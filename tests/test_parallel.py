import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "parallel_fingers.spice"
sys.path.insert(0, str(ROOT / "layout"))

import parallel  # noqa: E402


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in "XxCc"]


def test_fingers_of_one_device_merge():
    merged, fingers, count = parallel.merge(CASE.read_text())
    assert (fingers, count) == (7, 3)
    lines = devices(merged)
    assert [words[0] for words in lines] == ["X0", "X3", "X5", "X7", "X8", "C0"]
    by_name = {words[0]: words for words in lines}
    # X1 is X0 with drain and source swapped; X4 is X3 with its swapped areas
    assert by_name["X0"][-1] == "m=3"
    assert by_name["X3"][-1] == "m=2"
    assert by_name["X5"][-1] == "m=2"
    assert by_name["X5"][5] == "sg13_hv_nmos"


def test_other_devices_stay_as_they_are():
    merged, _, _ = parallel.merge(CASE.read_text())
    assert "X7 out tail vss vss npn13G2 nx=8" in merged.splitlines()
    assert "X8 out tail vss vss npn13G2 nx=8" in merged.splitlines()
    assert "C0 out vss 1.5e-15" in merged.splitlines()


def test_unequal_fingers_stay_apart():
    text = ".subckt a d g s b\nX0 d g s b sg13_lv_nmos w=3u l=0.2u\nX1 d g s b sg13_lv_nmos w=2u l=0.2u\n.ends a\n"
    merged, fingers, count = parallel.merge(text)
    assert (fingers, count) == (2, 2)
    assert " m=" not in merged


def test_continuations_are_joined():
    text = ".subckt a d g s b\nX0 d g s b\n+ sg13_lv_nmos w=3u l=0.2u\nX1 d g s b sg13_lv_nmos w=3u l=0.2u\n.ends a\n"
    merged, _, count = parallel.merge(text)
    assert count == 1
    assert "X0 d g s b sg13_lv_nmos w=3u l=0.2u m=2" in merged.splitlines()


@pytest.mark.parametrize("text, message", [
    (".subckt a d\nR0 d 0 1k\n.ends a\n", "no MOS device"),
    (".subckt a d g s b\nX0 d g s b sg13_lv_nmos w=3u m=2\n.ends a\n", "already multiplied"),
    (".subckt a d g s b\nX0 d g s b sg13_lv_nmos w=3u l\n.ends a\n", "without a value"),
    ("+ w=1u\n", "continuation"),
])
def test_bad_netlist_fails(text, message):
    with pytest.raises(parallel.NetlistError, match=message):
        parallel.merge(text)


def test_command_fails_on_a_missing_or_empty_netlist(tmp_path):
    out = tmp_path / "merged.spice"
    for source in (tmp_path / "absent.spice", tmp_path / "empty.spice"):
        if source.name == "empty.spice":
            source.write_text("* nothing\n")
        result = subprocess.run([sys.executable, str(ROOT / "layout" / "parallel.py"), str(source), str(out)],
                                capture_output=True, text=True)
        assert result.returncode == 1
        assert source.name in result.stderr
        assert not out.exists()


def test_command_writes_the_merged_netlist(tmp_path):
    out = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "parallel.py"), str(CASE), str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "7 MOS fingers as 3 devices" in result.stdout
    assert out.read_text() == parallel.merge(CASE.read_text())[0]
