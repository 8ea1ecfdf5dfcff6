import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_committed_probes_match_the_netlist(tmp_path):
    fresh = tmp_path / "probes.spice"
    subprocess.run([sys.executable, "-m", "measure.devices", "probes", "--drawn", "eam_core", "--out", str(fresh)],
                   cwd=ROOT, check=True, capture_output=True)
    committed = (ROOT / "bench" / "lib" / "probes.spice").read_text().splitlines()[1:]
    assert fresh.read_text().splitlines()[1:] == committed, "run make probes after a netlist change"
