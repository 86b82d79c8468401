"""python3 -m budget [--json FILE] [--corner NAME ...] [--ip DIR]: print the budget tables; exit 0 whenever every figure
was computed (flags included), non-zero when a netlist, a table or a simulation failed."""
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import corner, netlist, report
from .errors import BudgetError

WORKERS = 3   # ngspice processes at once, one thread each


def run(corner_names=None, ip=netlist.IP):
    """{corner: figures} for the chosen locked corners (all by default), the drawn sizes, the limits."""
    d = netlist.Design(ip)
    s = netlist.sizes(d)
    lim = netlist.limits()
    cs = netlist.corners()
    if corner_names:
        unknown = set(corner_names) - {c["name"] for c in cs}
        if unknown:
            raise BudgetError(f"no locked corner {sorted(unknown)}")
        cs = [c for c in cs if c["name"] in corner_names]

    def one(c):
        b, t = corner.simulate(d, s, c)
        return corner.budget(s, c, b, t)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        res = dict(zip([c["name"] for c in cs], pool.map(one, cs)))
    return res, s, lim


def spread_3g(res):
    g = [r["gain_db_3g"] for r in res.values()]
    return max(g) - min(g)


def plain(x):
    if isinstance(x, (bool, np.bool_)):
        return bool(x)
    return float(x)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m budget", description=__doc__)
    ap.add_argument("--json", metavar="FILE", help="also write every figure to FILE")
    ap.add_argument("--corner", action="append", metavar="NAME", help="only this locked corner (repeatable)")
    ap.add_argument("--ip", default=str(netlist.IP), metavar="DIR", help="folder of the lna netlists (default ip/)")
    a = ap.parse_args(argv)
    try:
        res, s, lim = run(a.corner, a.ip)
        spread = spread_3g(res)
        text = report.render(res, s, lim, spread)
    except BudgetError as e:
        print(f"budget: {e}", file=sys.stderr)
        return 2
    print("Error budget of the 1-5 GHz LNA (sizes from ip/, ngspice .op per corner, hand equations)")
    print(text)
    if a.json:
        out = {"freqs_hz": list(corner.FREQS), "sizes": s, "limits": lim, "gain_3g_spread_db": spread,
               "flags": report.flags(text), "corners": {n: {k: plain(v) for k, v in r.items()} for n, r in res.items()}}
        with open(a.json, "w") as f:
            json.dump(out, f, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
