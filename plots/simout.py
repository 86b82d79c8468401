"""What `signoff sim` printed for one corner: each run's figures or its failure, and each row's verdict.

signoff sim prints, for one corner,
    BENCH CORNER[ NAME=VALUE...]: fig=value, fig=value, ...     a run and its figures
    BENCH CORNER[ NAME=VALUE...]: reason                         a run that failed, and why
    row NAME, met|missed on the NETLIST: VALUE [UNIT] (at most|at least LIMIT) at CORNER[ NAME=VALUE...][; ...]
    row NAME, not measured: reason
    Not a sign-off. ...; runs in FOLDER
Any other line, a figure that is not a finite number, or a verdict for another corner is a problem, and a
problem fails the call (plots.runs.check_output).
"""
import math
import re
from dataclasses import dataclass, field

RUN = re.compile(r"^(?P<bench>[A-Za-z_][\w-]*) (?P<corner>\S+)(?P<at>(?: [\w.]+=\S+)*): (?P<rest>.*)$")
FIG = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>\S+)$")
ROW = re.compile(r"^row (?P<name>[\w.-]+), (?P<rest>.*)$")
VERDICT = re.compile(
    r"^(?P<status>met|missed)(?: on the (?P<netlist>[\w ]+?))?(?: \(stretch\))?: (?P<value>\S+)(?: (?P<unit>[^\s(]+))?"
    r" \((?P<sense>at most|at least) (?P<limit>\S+)\) at (?P<corner>\S+)(?P<at>(?: [\w.]+=\S+)*)(?:; .*)?$")
NOT_MEASURED = re.compile(r"^not measured: (?P<reason>.+)$")
TRAILER = re.compile(r"^Not a sign-off\. (?P<netlists>.*?); runs in (?P<folder>\S+)$")


@dataclass
class Run:
    bench: str
    at: str
    figures: dict = field(default_factory=dict)   # name -> float, in print order
    error: str = ""


@dataclass
class Verdict:
    row: str
    at: str | None          # None: a 'not measured' line, which names no condition
    status: str             # met, missed, not measured
    value: float | None = None
    unit: str = ""
    reason: str = ""


@dataclass
class Output:
    corner: str
    runs: list = field(default_factory=list)
    verdicts: list = field(default_factory=list)
    netlists: str = ""
    problems: list = field(default_factory=list)

    def verdict(self, row, at):
        """The verdict on a row at one condition, else its 'not measured' line, else None."""
        for v in self.verdicts:
            if v.row == row and v.at == at:
                return v
        for v in self.verdicts:
            if v.row == row and v.at is None:
                return v
        return None


def _number(text):
    try:
        x = float(text)
    except ValueError:
        return None
    return x if math.isfinite(x) else None


def _figures(rest):
    """fig=value, ... as a dict, or None if any part is not a name and a finite number."""
    figs = {}
    for part in rest.split(", "):
        m = FIG.match(part.strip())
        if not m or _number(m["value"]) is None or m["name"] in figs:
            return None
        figs[m["name"]] = _number(m["value"])
    return figs


def parse(text, corner, benches):
    """Read one `signoff sim ... --corner CORNER` output for the given benches."""
    out = Output(corner=corner)
    for line in text.splitlines():
        line = line.rstrip()
        if not line.strip():
            continue
        if m := ROW.match(line):
            rest = m["rest"]
            if v := VERDICT.match(rest):
                value = _number(v["value"])
                if value is None:
                    out.problems.append(f"row {m['name']}: value {v['value']!r} is not a number: {line}")
                elif v["corner"] != corner:
                    out.problems.append(f"row {m['name']}: verdict at {v['corner']}, not {corner}: {line}")
                else:
                    out.verdicts.append(Verdict(m["name"], v["at"].strip(), v["status"], value, v["unit"] or ""))
            elif n := NOT_MEASURED.match(rest):
                out.verdicts.append(Verdict(m["name"], None, "not measured", reason=n["reason"]))
            else:
                out.problems.append(f"unread verdict line: {line}")
        elif m := TRAILER.match(line):
            out.netlists = m["netlists"]
        elif (m := RUN.match(line)) and m["bench"] in benches:
            if m["corner"] != corner:
                out.problems.append(f"a run at {m['corner']}, not {corner}: {line}")
                continue
            figs = _figures(m["rest"])
            run = Run(m["bench"], m["at"].strip())
            if figs is None:
                run.error = m["rest"].strip() or "no figure and no reason printed"
            else:
                run.figures = figs
            out.runs.append(run)
        else:
            out.problems.append(f"unread line: {line}")
    for b in benches:
        if not any(r.bench == b for r in out.runs):
            out.problems.append(f"bench {b} printed no result at {corner}")
    if not out.netlists:
        out.problems.append("signoff's closing line (which netlists were simulated) is missing")
    return out
