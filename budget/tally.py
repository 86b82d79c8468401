"""The 3 GHz spread tally: what the passive sheet, the cascode share, the supply and the temperature, and
mismatch each add to the spread of the 3 GHz gain, summed as ranges against the plan's 1.5 dB.

The gain at 3 GHz is Av1 kcc Av2 with Av1 = gm1' Z_D1 and Av2 = gm2 beta3 Z_out. With the constant-gm bias, gm1
and gm2 follow 1/R of the same rppd, and |Z_D1|, |Z_out| follow R^S1, R^S2 (model.sensitivity): the sheet moves
the gain by (S1 + S2 - 2) 20 log(Rsh) dB. The terms, at each corner (its own S1, S2 and supply motion):
  passive      |1 - S1 + 1 - S2| x 20 log(highest / lowest rppd sheet over the locked corners run);
  cascode      the spread of the cascode share beta3 (dB) over the corners and both supply ends;
  supply       |change of gain - beta3 from the lowest to the highest supply| at the corner (the sheet does not
               move with the supply; beta3's own motion is in the cascode term);
  temperature  |change of gain - beta3 - (S1 + S2 - 2) 20 log(Rsh/Rref)| between two corners that differ in
               temperature alone (process, supply and passive corner equal), the largest such pair: the
               rppd's own temperature drift is in the passive term;
  mismatch     K_SIGMA x the gain's mismatch sigma, an input (measured by the ac bench's mismatch samples).
A sum of ranges is the worst case: terms of opposite sign are not netted. Beside it, the pairs of corners that
differ in the passive corner alone show how much of the passive term the circuit really carries.
Pure arithmetic on the corners' figures: no simulation here.
"""
import math

from . import model as m

TALLY_MAX_DB = 1.5      # the plan's budget for the 3 GHz spread, mismatch included (the row's bar is 2.5 dB)
K_SIGMA = 4.0           # mismatch range as 4 sigma (about the range of 50 draws)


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


def figures(res, ends, corners, sigma_db, k_sigma=K_SIGMA, bar_db=TALLY_MAX_DB):
    """res: {corner: figures at its own supply}; ends: {corner: {vdd: figures}} at both supply ends of every
    corner of res; corners: every locked corner's row (name, process, vdd, temp, res). A tally on fewer than all
    of them, or with no temperature pair, is incomplete (its 'missing' says why) and counts as over its bar.
    Returns {'per_corner': {corner: terms, total, flag, supply-end gains}, and the shared terms}."""
    if not res:
        raise ValueError("no corners to tally")
    if not (isinstance(sigma_db, (int, float)) and math.isfinite(sigma_db) and sigma_db > 0):
        raise ValueError(f"mismatch sigma {sigma_db!r} dB: not a positive number")
    rows = [c for c in corners if c["name"] in res]
    if len(rows) != len(res):
        raise ValueError(f"no corner row for {sorted(set(res) - {c['name'] for c in rows})}")
    for c in res:
        if c not in ends or len(ends[c]) != 2:
            raise ValueError(f"{c}: the gain at both supply ends is missing")
    rsh = [r["rsh"] for r in res.values()]
    passive_db = m.ratio_db(rsh)
    rsh_ref = math.sqrt(max(rsh) * min(rsh))
    pi = lambda r: m.passive_part(r["s1_3g"], r["s2_3g"], r["rsh"], rsh_ref)
    points = list(res.values()) + [r for e in ends.values() for r in e.values()]
    cascode_db = m.spread_db(r["beta3_db_3g"] for r in points)
    temp_pairs = [(a, b, abs((res[a]["gain_db_3g"] - res[a]["beta3_db_3g"] - pi(res[a]))
                             - (res[b]["gain_db_3g"] - res[b]["beta3_db_3g"] - pi(res[b]))))
                  for a, b in pairs(rows, "temp")]
    temperature_db = max((d for _, _, d in temp_pairs), default=None)
    passive_pairs = [(a, b, res[a]["gain_db_3g"] - res[b]["gain_db_3g"], pi(res[a]) - pi(res[b]))
                     for a, b in pairs(rows, "res")]
    per = {}
    for c, r in res.items():
        lo, hi = sorted(ends[c])
        g, b3 = (lambda v: ends[c][v]["gain_db_3g"]), (lambda v: ends[c][v]["beta3_db_3g"])
        supply_db = abs((g(hi) - b3(hi)) - (g(lo) - b3(lo)))
        t = m.tally(r["s1_3g"], r["s2_3g"], passive_db, cascode_db, supply_db + (temperature_db or 0.0),
                    sigma_db, k_sigma)
        per[c] = {**{f"t_{k}": v for k, v in t.items()}, "t_supply": supply_db,
                  "t_temperature": temperature_db if temperature_db is not None else float("nan"),
                  "s1": r["s1_3g"], "s2": r["s2_3g"], "vdd_lo": lo, "vdd_hi": hi, "g_lo": g(lo), "g_hi": g(hi),
                  "g_supply": g(hi) - g(lo), "beta3_supply": b3(hi) - b3(lo),
                  "over": bool(t["total"] > bar_db)}
    missing = []
    if len(rows) < len(corners):
        missing.append(f"only {len(rows)} of the {len(corners)} locked corners run")
    if temperature_db is None:
        missing.append("no two corners run that differ in temperature alone")
    return {"per_corner": per, "passive_db": passive_db, "rsh_lo": min(rsh), "rsh_hi": max(rsh),
            "cascode_db": cascode_db, "cascode_locked_db": m.spread_db(r["beta3_db_3g"] for r in res.values()),
            "temperature_db": temperature_db, "temp_pairs": temp_pairs, "passive_pairs": passive_pairs,
            "missing": missing,
            "sigma_db": sigma_db, "k_sigma": k_sigma, "bar_db": bar_db,
            "model_spread_db": m.spread_db(r["gain_db_3g"] for r in points),
            "model_spread_locked_db": m.spread_db(r["gain_db_3g"] for r in res.values()),
            "worst_db": max(p["t_total"] for p in per.values())}
