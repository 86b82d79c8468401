"""doc/crossings.md: the run named, a table per crossing, and each row's worst over the crossings."""
from .judge import FAILED, MET, MISSED, NO_ROW, row_worst


def fmt(v):
    return "" if v is None else f"{v:.5g}"


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def gain3_spread(per_crossing, goals):
    """Least and greatest nominal 3 GHz gain over the crossings, with the goal's bar (information only)."""
    vals = [(e.value, name) for name, es in per_crossing for e in es
            if e.bench == "ac" and e.figure == "gain_3g_db" and e.value is not None and e.status != FAILED]
    seen = {}
    for v, name in vals:
        seen.setdefault(name, v)
    if not seen:
        return None
    lo = min(seen.items(), key=lambda kv: kv[1])
    hi = max(seen.items(), key=lambda kv: kv[1])
    bar = next((g.get("max") for g in goals if g.get("figure") == "gain3_spread_db"), None)
    return lo, hi, bar


def write(path, *, command, date, revision, dirty, crossings, results, per_crossing, rows, goals, validate,
          commands, kit_lines):
    """results: {crossing name: (status, parse.Output)}; per_crossing: [(name, entries)]."""
    L = []
    add = L.append
    add("# Crossings run: the short benches at the crossings of the specification's ranges")
    add("")
    add(f"Written by `{command}` (the runner in `crossings/`), {date}, on the project's netlists at git "
        f"revision {revision}{' with uncommitted changes in ' + dirty if dirty else ' (no uncommitted change in ip/, benches/, rfmeas/, signoff/, crossings/)'}.")
    netl = sorted({o.netlists for _, o in results.values() if o.netlists})
    add(f"Netlists as signoff reported them: {'; '.join(netl) or 'not reported'} (no layout, no extraction).")
    add("Each crossing is one `signoff sim` of the configuration `build/crossings/lna.crossings.toml` (written by "
        "the runner: `signoff/lna.toml` with the corners of `crossings/corners.toml` added), one run of each "
        "bench, no mismatch sample (`--samples 0`), `-j 2`; rfmeas runs as each bench's post. "
        f"`signoff validate` on it: {validate.rstrip('.')}.")
    add("")
    add("Commands, for each crossing C:")
    add("")
    for c in commands:
        add(f"    {c}")
    add("")
    add("Model libraries as the run decks of the first crossing load them (the other crossings differ in the "
        "section names only):")
    add("")
    for k in kit_lines:
        add(f"    {k}")
    add("")
    add("Verdicts are signoff's, on the limits of `signoff/lna.limits.toml` and the project's rows in "
        "`signoff/lna.toml`. A row that the specification asks only at other corners (`corners = [...]`) is "
        "still judged by `signoff sim --corner`; it is shown, marked as information, and gates no crossing. "
        "The 3 GHz gain rows ask mismatch samples, which `--samples 0` leaves out: the nominal run's figure is "
        "held here to the row's limit, read from its file. A crossing is FAILED if a run failed, a verdict is "
        "missing or a line could not be read; missed if a row asked at every corner missed; met otherwise.")
    add("")
    add("## Summary")
    add("")
    add("| crossing | conditions | status | binding rows missed | failed |")
    add("|---|---|---|---|---|")
    for c in crossings:
        status, _ = results[c.name]
        es = dict(per_crossing)[c.name]
        miss = sorted({f"{e.row.name} ({fmt(e.value)} {e.unit})".replace(" )", ")") for e in es
                       if e.status == MISSED and e.binding})
        fail = sorted({(e.row.name if e.row else e.bench) for e in es if e.status == FAILED})
        probs = len(results[c.name][1].problems)
        add(f"| {c.name} | {cell(c.words)} | **{status}** | {cell(', '.join(miss)) or '-'} | "
            f"{cell(', '.join(fail) + (f'; {probs} unread or missing line(s)' if probs else '')) or '-'} |")
    add("")
    add("Worst of each row over the crossings (information rows too):")
    add("")
    add("| row | figure | limit | worst | where | crossings missed | crossings failed | asked |")
    add("|---|---|---|---|---|---|---|---|")
    for r, w, missed, failed in row_worst(per_crossing, rows):
        where = "" if w is None else (w[1][0] + (f" {w[1][1]}" if w[1][1] else ""))
        add(f"| {r.name} | {r.figure} | {r.limit_text} {r.unit} | {fmt(w[0]) if w else ''} | {where} | "
            f"{missed} | {failed} | {cell(r.scope if not r.samples else 'mismatch row, nominal run held here' + ('; stretch' if r.stretch else ''))} |")
    add("")
    sp = gain3_spread(per_crossing, goals)
    if sp:
        (lo_n, lo_v), (hi_n, hi_v), bar = sp
        add(f"Nominal 3 GHz gain over the crossings: {lo_v:.4g} dB ({lo_n}) to {hi_v:.4g} dB ({hi_n}), a spread of "
            f"{hi_v - lo_v:.3g} dB without mismatch"
            + (f", against the goal gain3_spread_db of at most {bar:g} dB (which is taken over the locked corners "
               "with mismatch; information only)." if bar is not None else "."))
        add("")
    for c in crossings:
        status, out = results[c.name]
        add(f"## {c.name}: {c.words}: {status}")
        add("")
        add("| bench | condition | figure | value | unit | row | limit | asked | verdict |")
        add("|---|---|---|---|---|---|---|---|---|")
        for e in dict(per_crossing)[c.name]:
            verdict = e.status if not e.reason else f"{e.status}: {e.reason}"
            if e.status == NO_ROW:
                verdict = "no row"
            add(f"| {e.bench} | {e.at or '-'} | {e.figure} | {fmt(e.value)} | {cell(e.unit)} | "
                f"{e.row.name if e.row else ''} | {cell(e.row.limit_text) if e.row else ''} | {cell(e.scope)} | "
                f"{cell(verdict)} |")
        if out.problems:
            add("")
            add("FAILED, lines missing or unread:")
            add("")
            for p in out.problems:
                add(f"- {cell(p)}")
        add("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L))


__all__ = ["write", "MET", "MISSED", "FAILED"]
