"""python3 -m budget [--json FILE] [--corner NAME ...] [--ip DIR] [--sigma-csv FILE] [--schematic]: print the
budget tables;
exit 0 whenever every figure was computed (flags included), non-zero when a netlist, a table, the measured sigma
file or a simulation failed. Each corner is run at its own supply and again at both ends of the supply range; the
power-down current at its row's condition, nominal and at 10 fixed mismatch seeds."""
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import corner, measured, netlist, off, report, spice, tally
from .errors import BudgetError

WORKERS = 2   # ngspice processes at once, one thread each
SIGMA_CSV = netlist.ROOT / "doc" / "sigma.csv"     # make sigma's measured sigma per device group


def run(corner_names=None, ip=netlist.IP, schematic=False):
    """({corner: figures}, {corner: {vdd: figures}}, sizes, limits, design) for the chosen locked corners (all by
    default): each at its own supply, and at both ends of the locked corners' supply range. The mismatch draws
    are the sign-off's (one per finger in the extracted cells), or with schematic one per instance everywhere."""
    d = netlist.Design(ip)
    s = netlist.sizes(d)
    drawn = [] if schematic else netlist.drawn_cells()
    s["draws"] = (f"one draw of length and width per finger in the extracted cells ({', '.join(drawn)}), one per "
                  "instance in the others" if drawn else
                  "one draw of length and width per instance in every cell (--schematic)")
    s["mm"] = corner.device_sizes(d, drawn)
    s["kit_mm"] = spice.kit_mismatch()
    s["vt3"] = corner.headroom_vt(s)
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
    return res, ends, s, lim, d


def run_off(d):
    """The power-down current at its row's condition: per path and device (nominal), and over the fixed seeds."""
    cond, bar = netlist.off_condition(netlist.corners())
    devs = off.devices(d)

    def one(seed):
        deck, names = spice.off_deck(d, cond, devs, seed)
        return spice.run(deck, names)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        nominal, *samples = pool.map(one, (None, *off.SEEDS))
    ids = {(cell, name): nominal[f"o{k}_ids"] for k, (cell, name, *_) in enumerate(devs)}
    groups = off.paths(devs, ids)
    return {"condition": cond, "bar": bar, "row": "idd_off_hot", "groups": groups, "counted": off.counted(groups),
            "ip": nominal["i_ip"], "i_load": nominal["i_load"], "seeds": off.SEEDS,
            "samples": [r["i_ip"] for r in samples], "spread": off.spread([r["i_ip"] for r in samples])}


def spread_3g(res):
    g = [r["gain_db_3g"] for r in res.values()]
    return max(g) - min(g)


def plain(x):
    """A figure, or a nest of them, as JSON values (str, None, bool and numbers kept; keys as text)."""
    if isinstance(x, dict):
        return {(k if isinstance(k, str) else ":".join(k) if isinstance(k, tuple) else f"{k:g}"): plain(v)
                for k, v in x.items()}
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
    ap.add_argument("--sigma-csv", default=str(SIGMA_CSV), metavar="FILE",
                    help="make sigma's measured sigma per device group, printed beside the budget's (default "
                         "doc/sigma.csv); a missing or garbled file fails the run")
    ap.add_argument("--schematic", action="store_true",
                    help="mismatch draws as a schematic run has them (one per instance in every cell), not as the "
                         "extracted cells have them (one per finger)")
    a = ap.parse_args(argv)
    try:
        table_csv, comment = measured.read(a.sigma_csv)
        res, ends, s, lim, d = run(a.corner, a.ip, a.schematic)
        spread = spread_3g(res)
        tl = tally.figures(res, ends, netlist.corners(), lim["spread_max"])
        o = run_off(d)
        text = report.render(res, s, lim, spread, tl, table_csv, f"{a.sigma_csv}: {comment}", o)
    except (BudgetError, ValueError) as e:
        print(f"budget: {e}", file=sys.stderr)
        return 2
    print("Error budget of the 1-5 GHz LNA (sizes from ip/, ngspice .op per corner, hand equations)")
    print(text)
    if a.json:
        out = {"freqs_hz": list(corner.FREQS), "sizes": s, "limits": lim, "gain_3g_spread_db": spread,
               "flags": report.flags(text), "corners": plain(res), "supply_ends": plain(ends),
               "tally": plain(tl), "off": plain(o), "sigma_csv": a.sigma_csv}
        with open(a.json, "w") as f:
            json.dump(plain(out), f, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
