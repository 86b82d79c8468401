"""Reader of ngspice `wrdata` tables written with wr_singlescale and wr_vecnames.

Header: the scale's name, then one name per real vector, or the same name twice
(real, imaginary) for a complex vector. Rows: numbers only, as many as names.
"""
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .errors import DataFileError

MONOTONIC_SCALES = ("frequency", "time")


class Table(NamedTuple):
    path: Path
    scale_name: str
    scale: np.ndarray
    vecs: dict          # name -> float array, or complex array where the name repeats


def _groups(names, path):
    """(name, column, is_complex) per vector: a run of two equal names is one complex vector."""
    groups, i = [], 0
    while i < len(names):
        run = 1
        while i + run < len(names) and names[i + run] == names[i]:
            run += 1
        if run > 2:
            raise DataFileError(f"{path}: name '{names[i]}' repeated {run} times in the header")
        groups.append((names[i], i, run == 2))
        i += run
    seen = [g[0] for g in groups]
    dup = sorted({n for n in seen if seen.count(n) > 1})
    if dup:
        raise DataFileError(f"{path}: vector(s) {dup} appear twice, apart, in the header")
    return groups


def read(path, min_rows=2) -> Table:
    """Read one wrdata table; raise DataFileError on any defect rather than guess."""
    path = Path(path)
    if not path.is_file():
        raise DataFileError(f"{path}: missing")
    lines = [ln.split() for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if not lines:
        raise DataFileError(f"{path}: empty")
    names, body = lines[0], lines[1:]
    if len(names) < 2:
        raise DataFileError(f"{path}: header has no vector after the scale: {names}")
    rows = []
    for n, fields in enumerate(body, start=1):
        if len(fields) != len(names):
            raise DataFileError(f"{path}: data row {n} has {len(fields)} columns "
                                f"under a header of {len(names)} names")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise DataFileError(f"{path}: data row {n}: not a number in {fields}") from None
    if len(rows) < min_rows:
        raise DataFileError(f"{path}: {len(rows)} data row(s), at least {min_rows} needed")
    data = np.array(rows)
    bad = ~np.isfinite(data)
    if bad.any():
        r, c = np.argwhere(bad)[0]
        raise DataFileError(f"{path}: data row {r + 1}: non-finite value in column '{names[c]}'")
    scale = data[:, 0]
    step = np.diff(scale)
    if names[0] in MONOTONIC_SCALES and np.any(step <= 0):
        k = int(np.argmax(step <= 0))
        raise DataFileError(f"{path}: data row {k + 2}: {names[0]} not strictly increasing "
                            f"({scale[k]:.9g} then {scale[k + 1]:.9g})")
    vecs = {}
    for name, c, cplx in _groups(names[1:], path):
        col = data[:, c + 1]
        vecs[name] = col + 1j * data[:, c + 2] if cplx else col
    return Table(path, names[0], scale, vecs)


def vector(table, name, cplx=False):
    """One named vector of a table: complex (a real, imaginary pair) if cplx, else real."""
    if name not in table.vecs:
        raise DataFileError(f"{table.path}: no vector '{name}' (has {sorted(table.vecs)})")
    v = table.vecs[name]
    if np.iscomplexobj(v) != cplx:
        want, got = ("complex", "real") if cplx else ("real", "complex")
        raise DataFileError(f"{table.path}: vector '{name}' is {got}, a {want} one is expected")
    return v
