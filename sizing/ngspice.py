import os
import re
import subprocess
from pathlib import Path

import numpy as np

OSDI_MODELS = ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")
MODEL_LIBRARIES = (("cornerHBT.lib", "hbt_typ"),
                   ("cornerMOSlv.lib", "mos_tt"),
                   ("cornerMOShv.lib", "mos_tt"))
FAILURE = re.compile(r"^\s*error\b|aborted|analysis failed|timestep too small|singular matrix"
                     r"|ignored", re.IGNORECASE)

# The kit also defines RF variants of the PSP cells on the pspnqs103va model, which is not
# loaded here. Those model cards are dropped with this message and are never instantiated.
UNUSED_MODEL = "Unknown model type pspnqs103va - ignored"


class SimulationError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not kit.is_dir():
        raise SimulationError(f"{kit}: no ngspice directory in the PDK")
    return kit


def model_lines(libraries=MODEL_LIBRARIES):
    """The .lib lines of the given sections (the typical corner by default), kit path expanded."""
    models = kit_root() / "models"
    lines = []
    for name, section in libraries:
        path = models / name
        if not path.is_file():
            raise SimulationError(f"{path}: model library missing")
        lines.append(f".lib {path} {section}")
    return "\n".join(lines)


def prepare(folder):
    """Create the run folder and its .spiceinit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Old vectors are removed so that a run which stops early cannot be read as complete.
    for pattern in ("*.txt", "*.raw"):
        for stale in folder.glob(pattern):
            stale.unlink()
    osdi = kit_root() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI_MODELS:
        if not (osdi / name).is_file():
            raise SimulationError(f"{osdi / name}: OSDI model missing")
        lines.append(f"osdi {osdi / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run(folder, name, deck):
    """Write the deck into the run folder and simulate it in batch mode."""
    folder = prepare(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with {result.returncode}, see {name}.log")
    for line in log.splitlines():
        if FAILURE.search(line) and line.strip() != UNUSED_MODEL:
            raise SimulationError(f"{path}: {line.strip()}")
    return log


def read_table(path, count, complex_values=False, rows=None):
    """Vectors written by wrdata, as a scale and a list of count arrays."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable ({error})") from None
    width = 3 if complex_values else 2
    if data.shape[1] != width * count:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {width * count}")
    if rows is not None and data.shape[0] != rows:
        raise SimulationError(f"{path}: {data.shape[0]} rows, expected {rows}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: values that are not finite")
    scale = data[:, 0]
    vectors = []
    for index in range(count):
        column = width * index
        if not np.array_equal(data[:, column], scale):
            raise SimulationError(f"{path}: scale columns disagree")
        if complex_values:
            vectors.append(data[:, column + 1] + 1j * data[:, column + 2])
        else:
            vectors.append(data[:, column + 1])
    return scale, vectors
