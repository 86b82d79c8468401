"""python3 -m budget [--json FILE] [--corner NAME ...] [--ip DIR] [--mismatch-sigma-db DB]: print the budget
tables; exit 0 whenever every figure was computed (flags included), non-zero when a netlist, a table or a
simulation failed. Each corner is run at its own supply and again at both ends of the supply range."""
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import corner, netlist, report, tally
from .errors import BudgetError

WORKERS = 2   # ngspice processes at once, one thread each
# The gain's mismatch sigma at 3 GHz, when not given: the last measured value and where it came from.
SIGMA_DB = 0.30
SIGMA_SOURCE = ("the last measured, at tt on the second build by `signoff sim signoff/lna.toml ac --corner tt "
                "--samples 10`; not rerun here")


def run(corner_names=None, ip=netlist.IP):
    """({corner: figures}, {corner: {vdd: figures}}, sizes, limits) for the chosen locked corners (all by
    default): each at its own supply, and at both ends of the locked corners' supply range."""
    d = netlist.Design(ip)
    s = netlist.sizes(d)
    lim = netlist.limits()
    every = netlist.corners()
    lo, hi = tally.supply_ends(every)
    cs = every
    if corner_names:
        unknown = set(corner_names) - {c["name"] for c in cs}
        if unknown:
            raise BudgetError(f"no locked corner {sorted(unknown)}")
        cs = [c for c in cs if c["name"] in corner_names]
    jobs = [(c["name"], None, c) for c in cs]
    jobs += [(c["name"], v, {**c, "name": f"{c['name']}@{v:g}V", "vdd": v}) for c in cs for v in (lo, hi)
             if v != c["vdd"]]

    def one(job):
        c = job[2]
        b, t = corner.simulate(d, s, c)
        return corner.budget(s, c, b, t)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        out = list(pool.map(one, jobs))
    res = {name: r for (name, v, _), r in zip(jobs, out) if v is None}
    ends = {c["name"]: {} for c in cs}
    for (name, v, c), r in zip(jobs, out):
        ends[name][c["vdd"]] = r
    for name in ends:
        ends[name] = {v: r for v, r in ends[name].items() if v in (lo, hi)}
    return res, ends, s, lim


def sigma_arg(text):
    """--mismatch-sigma-db: a positive, finite number of dB."""
    try:
        x = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number of dB: {text!r}") from None
    if not (x > 0 and x < float("inf")):
        raise argparse.ArgumentTypeError(f"a mismatch sigma must be a positive number of dB, not {text!r}")
    return x


def spread_3g(res):
    g = [r["gain_db_3g"] for r in res.values()]
    return max(g) - min(g)


def plain(x):
    """A figure, or a nest of them, as JSON values (str, None, bool and numbers kept; keys as text)."""
    if isinstance(x, dict):
        return {(k if isinstance(k, str) else f"{k:g}"): plain(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [plain(v) for v in x]
    if x is None or isinstance(x, str):
        return x
    if isinstance(x, (bool, np.bool_)):
        return bool(x)
    return float(x)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m budget", description=__doc__)
    ap.add_argument("--json", metavar="FILE", help="also write every figure to FILE")
    ap.add_argument("--corner", action="append", metavar="NAME", help="only this locked corner (repeatable)")
    ap.add_argument("--ip", default=str(netlist.IP), metavar="DIR", help="folder of the lna netlists (default ip/)")
    ap.add_argument("--mismatch-sigma-db", type=sigma_arg, default=None, metavar="DB",
                    help=f"the 3 GHz gain's mismatch sigma for the tally (default {SIGMA_DB:.2f} dB, {SIGMA_SOURCE})")
    a = ap.parse_args(argv)
    if a.mismatch_sigma_db is None:
        sigma, source = SIGMA_DB, f"the default: {SIGMA_SOURCE}"
    else:
        sigma, source = a.mismatch_sigma_db, "given on the command line (--mismatch-sigma-db)"
    try:
        res, ends, s, lim = run(a.corner, a.ip)
        spread = spread_3g(res)
        tl = tally.figures(res, ends, netlist.corners(), sigma)
        text = report.render(res, s, lim, spread, tl, source)
    except (BudgetError, ValueError) as e:
        print(f"budget: {e}", file=sys.stderr)
        return 2
    print("Error budget of the 1-5 GHz LNA (sizes from ip/, ngspice .op per corner, hand equations)")
    print(text)
    if a.json:
        out = {"freqs_hz": list(corner.FREQS), "sizes": s, "limits": lim, "gain_3g_spread_db": spread,
               "flags": report.flags(text), "corners": plain(res), "supply_ends": plain(ends),
               "tally": {**plain(tl), "sigma_source": source}}
        with open(a.json, "w") as f:
            json.dump(out, f, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
