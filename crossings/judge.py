"""Each crossing's figures against their rows, and the worst of each row over the crossings.

signoff's own verdict is taken for every row that it judged. Only a row that --samples 0 leaves out (a row
with mismatch samples, here the 3 GHz gain) is held here, on the nominal run, to the limit in its file.
"""
from dataclasses import dataclass

MET, MISSED, FAILED, NO_ROW = "met", "missed", "FAILED", "no row"


@dataclass
class Entry:
    bench: str
    at: str
    figure: str
    value: float | None
    unit: str = ""
    row: object = None      # config.Row, or None for a figure that no row judges
    status: str = NO_ROW    # met, missed, FAILED, no row
    scope: str = ""
    reason: str = ""

    @property
    def binding(self):
        return self.row is not None and self.row.binding


def holds(value, lo=None, hi=None):
    """True when value meets a lower bound lo and an upper bound hi (either may be None)."""
    if value is None:
        raise ValueError("no value to hold")
    if lo is None and hi is None:
        raise ValueError("a row with neither min nor max")
    return (lo is None or value >= lo) and (hi is None or value <= hi)


def worst(values, lo=None, hi=None):
    """The (value, where) pair furthest toward missing: the least against a min, the greatest against a max.

    values: (value, where) pairs. A row with both bounds takes the value with the least margin, relative to
    neither: the margins value - lo and hi - value are compared in the row's own unit.
    """
    values = [(v, w) for v, w in values if v is not None]
    if not values:
        raise ValueError("no value to pick a worst from")
    if lo is None and hi is None:
        raise ValueError("a row with neither min nor max")

    def margin(vw):
        v = vw[0]
        return min(m for m in ((v - lo) if lo is not None else None, (hi - v) if hi is not None else None)
                   if m is not None)

    return min(values, key=margin)


def entries(out, rows, benches):
    """The judged figures of one crossing (a parse.Output), in print order, failures included."""
    result = []
    by_figure = {}
    for r in rows:
        by_figure.setdefault(r.figure, []).append(r)
    expected = [r for r in rows if r.bench in benches and not r.samples]
    covered = set()
    for run in out.runs:
        if run.error:
            result.append(Entry(run.bench, run.at, "(run)", None, status=FAILED, reason=run.error))
            covered.update(r.name for r in expected if r.bench == run.bench)
            continue
        for name, value in run.figures.items():
            judged = by_figure.get(f"{run.bench}.{name}", [])
            if not judged:
                result.append(Entry(run.bench, run.at, name, value))
            for r in judged:
                if r.samples:
                    ok = holds(value, r.min, r.max)
                    result.append(Entry(run.bench, run.at, name, value, r.unit, r, MET if ok else MISSED,
                                        f"held here on the nominal run; the row asks {r.samples} mismatch "
                                        f"samples at {', '.join(r.corners) or 'every corner'}"
                                        + ("; stretch" if r.stretch else "")))
                    continue
                v = out.verdict(r.name, run.at)
                if v is None:
                    continue     # judged at another condition of this bench (an `at` of its own)
                covered.add(r.name)
                if v.status == "not measured":
                    result.append(Entry(run.bench, run.at, name, value, r.unit, r, FAILED, r.scope,
                                        "signoff: not measured: " + v.reason))
                else:
                    result.append(Entry(run.bench, run.at, name, v.value, v.unit or r.unit, r,
                                        MET if v.status == "met" else MISSED, r.scope))
    for r in expected:
        if r.name not in covered and any(run.bench == r.bench for run in out.runs):
            v = out.verdict(r.name, None)
            why = ("signoff: not measured: " + v.reason) if v else \
                f"no verdict from signoff, and figure {r.figure_name} not among the printed ones"
            result.append(Entry(r.bench, "", r.figure_name, None, r.unit, r, FAILED, r.scope, why))
    return result


def crossing_status(es, problems):
    """FAILED if anything failed or could not be read; else missed if a binding row missed; else met."""
    if problems or any(e.status == FAILED for e in es):
        return FAILED
    if any(e.status == MISSED and e.binding for e in es):
        return MISSED
    return MET


def row_worst(per_crossing, rows):
    """For each row: (row, (value, crossing, at) of the worst, count of crossings missed, count failed)."""
    out = []
    for r in rows:
        vals, missed, failed = [], 0, 0
        for name, es in per_crossing:
            mine = [e for e in es if e.row is r]
            failed += any(e.status == FAILED for e in mine)
            missed += any(e.status == MISSED for e in mine)
            vals += [(e.value, (name, e.at)) for e in mine if e.value is not None and e.status != FAILED]
        if not vals and not failed:
            continue
        w = worst(vals, r.min, r.max) if vals else None
        out.append((r, w, missed, failed))
    return out
