"""The 3 GHz spread tally: the nominal corner spread plus 3 sigma of mismatch at each extreme corner, against the
goal's 2.5 dB (gain3_spread_db, the highest less the lowest 3 GHz gain over the corners and mismatch samples):
    tally = (G_hi - G_lo) + 3 sigma_hi + 3 sigma_lo
G_hi, G_lo are the highest and lowest of the budget's 3 GHz gain over the locked corners, each at its own supply;
sigma_hi, sigma_lo the budget's own mismatch sigma of the gain at those two corners (the root sum of squares of
its device groups, mismatch.py). The highest sample sits near G_hi + 3 sigma_hi and the lowest near
G_lo - 3 sigma_lo, so the tally is the spread the goal sees; the plan derives its 0.22 dB sigma target from it.

What changed in the fifth build, and why (review C4): the tally was a sum of worst-case ranges, |2 - S1 - S2| x
the passive spread + the cascode share's spread + the supply and temperature residues + 4 x one measured sigma,
against the plan's 1.5 dB. It read 4.5 to 6.8 dB while the measured spread was 1.81 dB: the locked corners
already combine process, supply, temperature and passives, and their nominal spread counts each motion once and
with its sign, where the sum added every range as if all could fall the same way at once. Its input
--mismatch-sigma-db (one sigma measured at tt on the second build) is gone with it: the sigma is the budget's
own at each corner, printed beside make sigma's measurement.
Kept, as information only: the 3 GHz gain at both ends of the supply range at each corner (what the supply alone
moves), the pairs of corners that differ in temperature alone, and in the passive corner alone (with what the
sheet alone, (S1 + S2 - 2) 20 log(Rsh), would predict for it). Pure arithmetic on the corners' figures.
"""
import math

from . import model as m

K_SIGMA = 3.0           # sigma of mismatch at each extreme corner


def supply_ends(corners):
    """The supply range's ends, from the locked corners: (lowest, highest) VDD."""
    v = [c["vdd"] for c in corners]
    if not v:
        raise ValueError("no corners")
    return min(v), max(v)


def pairs(corners, differ):
    """Pairs (a, b) of corner names equal in process, vdd, temp and res but for the one key `differ`."""
    keys = [k for k in ("process", "vdd", "temp", "res") if k != differ]
    out = []
    for i, a in enumerate(corners):
        for b in corners[i + 1:]:
            if all(a[k] == b[k] for k in keys) and a[differ] != b[differ]:
                out.append((a["name"], b["name"]))
    return out


def tally(g_hi, g_lo, sigma_hi, sigma_lo, k=K_SIGMA):
    """The spread with mismatch (dB): (G_hi - G_lo) + k sigma_hi + k sigma_lo."""
    for name, v in (("spread", g_hi - g_lo), ("sigma_hi", sigma_hi), ("sigma_lo", sigma_lo)):
        if not (math.isfinite(v) and v >= 0):
            raise ValueError(f"tally term {name} = {v}: not a finite, non-negative figure")
    return (g_hi - g_lo) + k * sigma_hi + k * sigma_lo


def figures(res, ends, corners, bar_db, k_sigma=K_SIGMA):
    """res: {corner: figures at its own supply, with gain_db_3g and mm_rss_db}; ends: {corner: {vdd: figures}} at
    both supply ends; corners: every locked corner's row. A tally on fewer than all of them is incomplete (its
    'missing' says why) and counts as over its bar."""
    if not res:
        raise ValueError("no corners to tally")
    rows = [c for c in corners if c["name"] in res]
    if len(rows) != len(res):
        raise ValueError(f"no corner row for {sorted(set(res) - {c['name'] for c in rows})}")
    for c in res:
        if c not in ends or len(ends[c]) != 2:
            raise ValueError(f"{c}: the gain at both supply ends is missing")
    gain = {c: r["gain_db_3g"] for c, r in res.items()}
    hi, lo = max(gain, key=gain.get), min(gain, key=gain.get)
    sigma_hi, sigma_lo = res[hi]["mm_rss_db"], res[lo]["mm_rss_db"]
    total = tally(gain[hi], gain[lo], sigma_hi, sigma_lo, k_sigma)
    missing = [f"only {len(rows)} of the {len(corners)} locked corners run"] if len(rows) < len(corners) else []
    rsh = [r["rsh"] for r in res.values()]
    rsh_ref = math.sqrt(max(rsh) * min(rsh))
    sheet = lambda r: m.passive_part(r["s1_3g"], r["s2_3g"], r["rsh"], rsh_ref)
    per = {}
    for c in res:
        lo_v, hi_v = sorted(ends[c])
        g, b3 = (lambda v: ends[c][v]["gain_db_3g"]), (lambda v: ends[c][v]["beta3_db_3g"])
        per[c] = {"gain": gain[c], "sigma": res[c]["mm_rss_db"], "vdd_lo": lo_v, "vdd_hi": hi_v, "g_lo": g(lo_v),
                  "g_hi": g(hi_v), "g_supply": g(hi_v) - g(lo_v), "beta3_supply": b3(hi_v) - b3(lo_v)}
    return {"per_corner": per, "hi": hi, "lo": lo, "g_hi": gain[hi], "g_lo": gain[lo],
            "spread_db": gain[hi] - gain[lo], "sigma_hi": sigma_hi, "sigma_lo": sigma_lo, "k_sigma": k_sigma,
            "total_db": total, "bar_db": bar_db, "missing": missing, "over": bool(total > bar_db or missing),
            "temp_pairs": [(a, b, gain[a] - gain[b]) for a, b in pairs(rows, "temp")],
            "passive_pairs": [(a, b, gain[a] - gain[b], sheet(res[a]) - sheet(res[b])) for a, b in pairs(rows, "res")]}
