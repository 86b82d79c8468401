"""The measured 3 GHz gain's sigma per device group, as `make sigma` (sigma/__main__.py) writes it in doc/sigma.csv.

The file: a '#' comment line (the generator and its revision), then a CSV header with at least corner, group,
samples, of and gain_3g_db_sigma, then one row per corner and group. A group that ran fewer than all its samples
has no sigma (the generator leaves it empty): it is read as incomplete, with its count. Anything else that
does not read so (no file, no comment line, a missing column, a number that is not one, a row twice) raises
MeasuredError: the budget prints no comparison from a file it could not read.
"""
import csv
import math
from pathlib import Path

from .errors import BudgetError

NEEDED = ("corner", "group", "samples", "of", "gain_3g_db_sigma")


class MeasuredError(BudgetError):
    """The measured sigma file is missing or cannot be read."""


def read(path):
    """{(corner, group): {'sigma_db': float or None, 'samples': int, 'of': int}}, and the file's comment line."""
    p = Path(path)
    if not p.is_file():
        raise MeasuredError(f"no measured sigma file {p} (make sigma writes it; or give --sigma-csv PATH)")
    lines = p.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise MeasuredError(f"{p}: no '#' comment line first (not make sigma's file)")
    rows = csv.DictReader(lines[1:])
    missing = [k for k in NEEDED if k not in (rows.fieldnames or [])]
    if missing:
        raise MeasuredError(f"{p}: no column {missing}")
    out = {}
    for i, r in enumerate(rows, start=3):
        key = (r["corner"] or "").strip(), (r["group"] or "").strip()
        if not all(key):
            raise MeasuredError(f"{p} line {i}: no corner or group")
        if key in out:
            raise MeasuredError(f"{p} line {i}: {key[0]} {key[1]} a second time")
        try:
            n, of = int(r["samples"]), int(r["of"])
        except (TypeError, ValueError):
            raise MeasuredError(f"{p} line {i}: samples {r['samples']!r} of {r['of']!r} are not counts") from None
        if not 0 <= n <= of or of < 2:
            raise MeasuredError(f"{p} line {i}: {n} of {of} samples")
        text = (r["gain_3g_db_sigma"] or "").strip()
        if n < of:
            if text:
                raise MeasuredError(f"{p} line {i}: a sigma from {n} of {of} samples")
            sigma = None
        else:
            try:
                sigma = float(text)
            except ValueError:
                raise MeasuredError(f"{p} line {i}: sigma {text!r} is not a number") from None
            if not (math.isfinite(sigma) and sigma >= 0):
                raise MeasuredError(f"{p} line {i}: sigma {text!r} is not a sigma")
        out[key] = {"sigma_db": sigma, "samples": n, "of": of}
    if not out:
        raise MeasuredError(f"{p}: no rows")
    return out, lines[0].lstrip("#").strip()


def cell(table, corner, group):
    """What the report prints for one corner and group: the sigma (dB), 'not measured', or 'k of n run'."""
    r = table.get((corner, group))
    if r is None:
        return "not measured"
    if r["sigma_db"] is None:
        return f"{r['samples']} of {r['of']} run"
    return r["sigma_db"]
