import re
import subprocess

from measure.common import MeasureError

TROUBLE = re.compile(r"(?im)^.*(error|aborted|singular matrix|timestep too small|transient op).*$")


def soutx_without_includes(root):
    """The top level alone, because the cells come from the sign-off netlist."""
    lines = (root / "ip" / "soutx.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def run(folder, name, text):
    """Run the deck NAME.sp in folder, keep its log as NAME.log, and return what it printed.

    A non-zero exit, an error line or a transient operating point fails, because ngspice goes on
    after each of them with results that are worth nothing.
    """
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"ngspice stopped with exit code {done.returncode}; see {log}")
    trouble = TROUBLE.search(done.stdout + done.stderr)
    if trouble:
        raise MeasureError(f"ngspice: {trouble[0].strip()}; see {log}")
    return done.stdout
