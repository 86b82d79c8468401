"""Command line: python3 -m rfmeas BENCH [--tone HZ]

Reads the run folder $SIGNOFF_DIR (or the current directory), computes every figure of the
bench, and only then prints one `name = value` line each. On any error: a message on stderr,
exit status 1, and no figure.
"""
import argparse
import math
import os
import sys
from pathlib import Path

from . import ac, enable, esd_dc, noise, p1db, package, sparam, startup, timedomain, twotone
from .bias import check_bias, read_bias
from .errors import MeasurementError

BENCHES = {
    "ac": lambda run, tone: ac.figures(run),
    "noise": lambda run, tone: noise.figures(run),
    "sp": lambda run, tone: sparam.figures(run),
    "startup": lambda run, tone: startup.figures(run),
    "power": lambda run, tone: timedomain.power_figures(run),
    "tran": lambda run, tone: timedomain.tran_figures(run, tone),
    "off": lambda run, tone: timedomain.off_figures(run),
    "enable": lambda run, tone: enable.figures(run),
    "pkg": lambda run, tone: package.figures(run),
    "twotone": lambda run, tone: twotone.figures(run),
    "p1db": lambda run, tone: p1db.figures(run),
    "esd_dc": lambda run, tone: esd_dc.figures(run),
}
# Benches whose record has no single enabled operating point: off keeps the IP powered down, enable
# holds its own forced-on reference (ref.dat) against the currents after each EN edge, and esd_dc (no Ls1)
# checks the stage currents itself, read on its powered sweep at a source of 0 V.
NO_BIAS_FILE = ("off", "enable", "esd_dc")


def measure(bench, run, tone=timedomain.F_TONE):
    """All figures of one bench's run folder, in print order; raise MeasurementError on any defect."""
    figs = BENCHES[bench](run, tone)
    if bench in NO_BIAS_FILE:
        return _finite(bench, figs)
    names = ("i1", "i2", "isu", "iref") if bench == "startup" else ("i1", "i2")
    bias = read_bias(run, names)
    check_bias(bias["i1"], bias["i2"])
    if bench == "startup":
        if bias["iref"] <= 0:
            raise MeasurementError(f"startup: reference current iref = {bias['iref']:.6g} A is not positive")
        figs["startup_branch_pct"] = 100 * bias["isu"] / bias["iref"]
    figs["i1_ma"], figs["i2_ma"] = bias["i1"] * 1e3, bias["i2"] * 1e3
    return _finite(bench, figs)


def _finite(bench, figs):
    for name, value in figs.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{bench}: figure {name} is not finite ({value})")
    return figs


def plain(value):
    """Fixed-point text with at least 6 significant digits."""
    decimals = 5 - math.floor(math.log10(abs(value))) if value else 6
    return f"{value:.{min(max(decimals, 0), 30)}f}"


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasurementError(message)


def main(argv=None):
    parser = _Parser(prog="rfmeas", description="Figures of one LNA bench run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--tone", type=float, default=timedomain.F_TONE,
                        help="tone frequency of the tran bench, Hz (default 3e9)")
    try:
        args = parser.parse_args(argv)
        if not (math.isfinite(args.tone) and args.tone > 0):
            raise MeasurementError(f"--tone {args.tone:g}: a positive frequency in Hz is needed")
        run = Path(os.environ.get("SIGNOFF_DIR") or ".")
        if not run.is_dir():
            raise MeasurementError(f"run folder {run} does not exist")
        figs = measure(args.bench, run, args.tone)
    except MeasurementError as e:
        print(f"rfmeas: error: {e}", file=sys.stderr)
        return 1
    except Exception as e:          # a defect of this package: still no figure, and a non-zero exit
        print(f"rfmeas: error: internal {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(f"{name} = {plain(v)}\n" for name, v in figs.items()))
    return 0
