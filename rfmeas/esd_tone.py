"""The large tone at RFIN (benches/esd_tone.py): every MOS's largest terminal voltages, and rectified currents.

The MOS devices are enumerated from the netlist that signoff gives the bench (schematic or extracted cells),
walked from the top level ip/lna.spice down: each X line whose model is a subcircuit of the netlist is entered,
each whose model names an NMOS or PMOS of the kit is a device (terminals d g s b). A net inside an instance
becomes its ngspice node name (xdut.xcg.g1); a port takes its parent's node; 0 stays 0.

Over the settled window (the record's last SETTLED periods of the tone), for each device, the largest of
|Vgs|, |Vgd|, |Vds| and |Vgb| is taken at the recorded time points; the figure is the largest over every device.
An extracted cell may name a device's drain and source the other way round, so |Vgs| and |Vgd| are read
together as the gate's stress against its channel ends. The record is settled when the means of the pad, rail and
Ls1 currents, and each device's largest voltage, agree between the last window and the one before it: within
5 mV for a device within 0.3 V of the worst, within 50 mV for one farther under it. The looser bound is for the
unpowered IP, where a bias node behind a large resistor (G2 behind RB2) is pushed negative by the tone's first
periods and creeps back for tens of ns, a few hundred mV under the worst device; a node running away still fails.
"""
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .errors import MeasurementError, SweepError
from .wrdata import read, vector

PAIRS = ("vgs", "vgd", "vds", "vgb")
MOS_MODEL = re.compile(r"(nmos|pmos)", re.I)
SETTLE_V = 5e-3          # V, a device near the worst may move this much between the two last windows;
SETTLE_BAND = 0.3        # V, near: within this of the worst device's largest voltage in the last window
CREEP_V = 0.05           # V, a device farther under the worst may move this much (a high-ohmic node creeping)
SETTLE_I = 2e-6          # A, a mean current may move this much (absolute) ...
SETTLE_I_REL = 0.02      # ... or this share of itself between the two last windows


class NetlistError(MeasurementError):
    """The netlist cannot give the devices."""


class NotSettledError(SweepError):
    """The last two windows of the record disagree: the run is too short to settle."""


class Mos(NamedTuple):
    name: str            # full instance path, e.g. xdut.xcg.x2
    model: str
    nodes: tuple         # ngspice node names of d, g, s, b


def logical_lines(text):
    """SPICE lines, lower case, with '+' continuations joined; comments, blank lines and control blocks dropped."""
    out, control = [], False
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        if control:
            control = not line.startswith(".endc")
            continue
        line = line.split(";")[0].split(" $ ")[0].strip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        elif line:
            out.append(line)
    return out


def subckts(text):
    """name -> (ports, body lines) of every .subckt in a netlist's text."""
    out, cur = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if cur is not None:
                raise NetlistError(f"netlist: .subckt {words[1]} opens inside .subckt {cur}")
            cur = words[1]
            if cur in out:
                raise NetlistError(f"netlist: .subckt {cur} defined twice")
            out[cur] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            if cur is None:
                raise NetlistError("netlist: .ends without .subckt")
            cur = None
        elif cur is not None:
            out[cur][1].append(line)
    if cur is not None:
        raise NetlistError(f"netlist: .subckt {cur} has no .ends")
    return out


def _positional(words):
    return [w for w in words[1:] if "=" not in w]


def mos_devices(defs, top, top_nodes, prefix):
    """Every MOS under .subckt TOP instantiated as PREFIX with its ports on TOP_NODES, with node names."""
    found = []

    def walk(cell, path, port_nodes):
        ports, body = defs[cell]
        if len(ports) != len(port_nodes):
            raise NetlistError(f"netlist: {path} has {len(port_nodes)} nets, .subckt {cell} {len(ports)} ports")
        amap = dict(zip(ports, port_nodes))

        def node(net):
            if net in ("0", "gnd"):
                return "0"
            return amap.get(net, f"{path}.{net}")

        for line in body:
            words = line.split()
            if words[0][0] != "x":
                continue
            pos = _positional(words)
            if len(pos) < 2:
                raise NetlistError(f"netlist: {path}.{words[0]}: no model in '{line}'")
            model, nets = pos[-1], pos[:-1]
            if model in defs:
                walk(model, f"{path}.{words[0]}", [node(n) for n in nets])
            elif MOS_MODEL.search(model):
                if len(nets) != 4:
                    raise NetlistError(f"netlist: MOS {path}.{words[0]} has {len(nets)} terminals, 4 expected")
                found.append(Mos(f"{path}.{words[0]}", model, tuple(node(n) for n in nets)))

    if top not in defs:
        raise NetlistError(f"netlist: no .subckt {top}")
    walk(top, prefix, list(top_nodes))
    if not found:
        raise NetlistError(f"netlist: no MOS device under .subckt {top}")
    return found


def enumerate_mos(netlist_paths, top, top_nodes, prefix="xdut"):
    """The MOS devices of TOP (from any of the files) as the bench instantiates it."""
    text = "\n".join(Path(p).read_text(errors="replace") for p in netlist_paths)
    return mos_devices(subckts(text), top, top_nodes, prefix)


def node_names(devices):
    """The nodes whose voltages the bench must save (ground left out), sorted."""
    return sorted({n for d in devices for n in d.nodes if n != "0"})


def stress(devices, volts):
    """Per device, the largest |Vgs|, |Vgd|, |Vds|, |Vgb| over the samples: a dict name -> dict pair -> V.

    volts: node name -> array of samples (all the same length); node 0 is ground."""
    out = {}
    for dev in devices:
        try:
            vd, vg, vs, vb = (np.zeros(1) if n == "0" else volts[n] for n in dev.nodes)
        except KeyError as e:
            raise SweepError(f"record: no voltage of node {e.args[0]} ({dev.name})") from None
        out[dev.name] = {"vgs": float(np.max(np.abs(vg - vs))), "vgd": float(np.max(np.abs(vg - vd))),
                         "vds": float(np.max(np.abs(vd - vs))), "vgb": float(np.max(np.abs(vg - vb)))}
    return out


def worst(per_device):
    """(value, device, pair) of the largest voltage in a stress() result."""
    best = None
    for name, pairs in per_device.items():
        for pair in PAIRS:
            if best is None or pairs[pair] > best[0]:
                best = (pairs[pair], name, pair)
    if best is None:
        raise MeasurementError("stress: no device")
    return best


def mean(t, y, t0, t1):
    """Trapezoidal time mean of y from t0 to t1, y interpolated at both ends (whole periods of a tone)."""
    if not t[0] <= t0 < t1 <= t[-1]:
        raise SweepError(f"mean: {t0:.6g} to {t1:.6g} s lies outside the record")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.interp(tt, t, y)
    return float(np.sum(np.diff(tt) * (yy[1:] + yy[:-1]) / 2) / (t1 - t0))


def read_record(paths, nodes, currents, f, periods):
    """The record of one run (the tables of the run's wrdata files, one time scale): (t, volts, currents).
    Node n's voltage is the column v(n), as ngspice's wrdata names it; a current is the column of its name."""
    t, cols = None, {}
    for p in paths:
        tab = read(p)
        if tab.scale_name != "time":
            raise SweepError(f"{p}: scale {tab.scale_name}, time expected")
        if t is None:
            t = tab.scale
        elif len(tab.scale) != len(t) or np.any(tab.scale != t):
            raise SweepError(f"{p}: time scale differs from {paths[0]}")
        cols.update(tab.vecs)
    volts = {}
    for n in nodes:
        if f"v({n})" not in cols:
            raise SweepError(f"record: no voltage v({n}) in {[str(p) for p in paths]}")
        volts[n] = cols[f"v({n})"]
    amps = {}
    for n in currents:
        if n not in cols:
            raise SweepError(f"record: no current {n} in {[str(p) for p in paths]}")
        amps[n] = cols[n]
    need = 2 * periods / f
    if t[-1] - t[0] < need * (1 + 1e-9):
        raise SweepError(f"record of {(t[-1] - t[0]) * 1e9:.6g} ns is shorter than two windows of {periods} "
                         f"periods at {f / 1e9:.6g} GHz ({need * 1e9:.6g} ns)")
    return t, volts, amps


def windows(t, f, periods):
    """Index masks of the last window of PERIODS periods and of the one before it."""
    span = periods / f
    last = t >= t[-1] - span * (1 + 1e-9)
    prev = (t >= t[-1] - 2 * span * (1 + 1e-9)) & (t <= t[-1] - span * (1 - 1e-9))
    if last.sum() < 4 * periods or prev.sum() < 4 * periods:
        raise SweepError(f"record: fewer than 4 points a period in the last windows "
                         f"({last.sum()} and {prev.sum()} points for {periods} periods)")
    return prev, last


def settled_figures(t, volts, amps, devices, f, periods):
    """Stress and mean currents over the last window, after checking them against the window before."""
    prev, last = windows(t, f, periods)
    s_prev = stress(devices, {n: v[prev] for n, v in volts.items()})
    s_last = stress(devices, {n: v[last] for n, v in volts.items()})
    top = worst(s_last)[0]
    for name in s_last:
        near = max(s_last[name].values()) > top - SETTLE_BAND
        tol = SETTLE_V if near else CREEP_V
        for pair in PAIRS:
            a, b = s_prev[name][pair], s_last[name][pair]
            if abs(a - b) > tol:
                raise NotSettledError(f"not settled: {name} {pair} {a:.4f} V then {b:.4f} V over the last two windows "
                                 f"({tol * 1e3:g} mV allowed {'near' if near else 'under'} the worst, {top:.4f} V)")
    means, span = {}, periods / f
    for n, y in amps.items():
        a, b = mean(t, y, t[-1] - 2 * span, t[-1] - span), mean(t, y, t[-1] - span, t[-1])
        if abs(a - b) > max(SETTLE_I, SETTLE_I_REL * abs(b)):
            raise NotSettledError(f"not settled: mean {n} {a * 1e3:.5g} mA then {b * 1e3:.5g} mA over the last two "
                             "windows")
        means[n] = b
    return s_last, means
