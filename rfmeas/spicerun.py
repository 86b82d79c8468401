"""One ngspice run of a command bench: the deck written into the run folder, ngspice in batch mode there, and
its log read back. A non-zero exit or an error line in the log fails the run (SimulationError)."""
import re
import subprocess

from .errors import MeasurementError

# an error, a failed solve, or a model card's parameter that the device does not know (ngspice drops it)
BAD_LINE = re.compile(r"\berror\b|singular|timestep too small|no convergence|unrecognized parameter", re.I)


class SimulationError(MeasurementError):
    """An ngspice run of a command bench failed."""


def simulate(run, name, text):
    """Write run/NAME.sp, run it with ngspice -b in run/, its output in run/NAME.log."""
    (run / f"{name}.sp").write_text(text)
    with open(run / f"{name}.log", "w") as log:
        p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    bad = [ln for ln in (run / f"{name}.log").read_text(errors="replace").splitlines() if BAD_LINE.search(ln)]
    if p.returncode != 0 or bad:
        raise SimulationError(f"ngspice run {name} failed (exit {p.returncode}): {bad[:3]}; "
                              f"see {run / (name + '.log')}")
