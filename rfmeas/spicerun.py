"""One ngspice run of a command bench: the deck written into the run folder, ngspice in batch mode there, and
its log read back. A non-zero exit or an error line in the log fails the run (SimulationError). And the command
bench's frame: its signoff environment, its figures on stdout, its failure as a message and exit status 1."""
import math
import os
import re
import subprocess
import sys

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


def command_main(prog, keys, measure):
    """Run MEASURE(env) with the signoff variables KEYS (all required), print its figures as `name = value`,
    and return the exit status: 1, with no figure, on any failure or a figure that is not finite."""
    from .cli import plain
    try:
        env = {k: os.environ.get(k) for k in keys}
        missing = [k for k, v in env.items() if not v]
        if missing:
            raise MeasurementError(f"environment: {', '.join(missing)} not set (run as a signoff command bench)")
        figs = measure(env)
        bad = [k for k, v in figs.items() if not math.isfinite(v)]
        if bad:
            raise MeasurementError(f"figures not finite: {bad}")
    except MeasurementError as e:
        print(f"{prog}: error: {e}", file=sys.stderr)
        return 1
    except Exception as e:
        print(f"{prog}: error: internal {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(f"{name} = {plain(v)}\n" for name, v in figs.items()))
    return 0
