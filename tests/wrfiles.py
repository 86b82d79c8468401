"""Writers of wrdata tables in ngspice's layout, and a runner of the command line, for the tests."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
from rfmeas.design import I1_DESIGN as I1, I2_DESIGN as I2   # the bench check's design values


def write_table(path, scale_name, scale, **vecs):
    """Header of names (a complex vector's name twice), then rows of '% .8e' numbers, as ngspice writes."""
    names, cols = [scale_name], [np.asarray(scale, float)]
    for name, v in vecs.items():
        v = np.asarray(v)
        if np.iscomplexobj(v):
            names += [name, name]
            cols += [v.real, v.imag]
        else:
            names.append(name)
            cols.append(v.astype(float))
    lines = [" " + " ".join(f"{n:<15s}" for n in names)]
    lines += [" " + " ".join(f"{x: .8e}" for x in row) for row in np.column_stack(cols)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_bias(run, i1=I1, i2=I2, **extra):
    """bias.dat as an .op wrdata writes it: a spurious first column, then the currents."""
    write_table(Path(run) / "bias.dat", "vdd", [1.2], i1=[i1], i2=[i2], **{k: [v] for k, v in extra.items()})


def run_cli(run, *args, env_dir=True):
    """python3 -m rfmeas ARGS in run (via SIGNOFF_DIR, or as the cwd if env_dir is False)."""
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    env["PYTHONPATH"] = str(ROOT)
    if env_dir:
        env["SIGNOFF_DIR"] = str(run)
    return subprocess.run([sys.executable, "-m", "rfmeas", *args], cwd=ROOT if env_dir else run,
                          env=env, capture_output=True, text=True)


def figures(stdout):
    """name -> value of the `name = value` lines, refusing any other line."""
    out = {}
    for line in stdout.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, f"not a figure line: {line!r}"
        out[name] = float(value)
    return out
