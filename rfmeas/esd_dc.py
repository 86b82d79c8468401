"""The ESD diodes at DC (benches/esd_dc.sp): where each clamps, and what an unpowered IP draws from its pad.

The deck sweeps a source behind 50 ohm from -2.0 V to VDD + 1.5 V, once powered (esd_dc_on.dat, VDD at the
corner's supply) and once unpowered (esd_dc_off.dat, VDD held at 0 V), and writes per point: the pad voltage
vpad, the rail vrail, the current into the pad ipad, the current ivdd that the IP puts into its VDD rail (the
supply source's branch current, positive when the pad back-powers the rail), the CS stage current i2, and each
diode's own current: idp, pad to VDD, and idn, VSS to pad (each positive when forward).

A diode's clamp voltage is how far beyond its rail the pad stands when that diode alone carries CLAMP_CURRENT
(1 mA): vpad - vrail for the diode to VDD, vss - vpad for the diode to VSS (VSS is the bench's ground). It is
read going out from the rail, on the first sample pair that brackets 1 mA, interpolated in log(current), which
is exact for an exponential junction. A diode that never reaches 1 mA beyond its rail (left out, reversed, or
far too weak) gives no figure.
"""
import numpy as np

from .bias import check_bias
from .errors import SweepError
from .wrdata import read, vector

CLAMP_CURRENT = 1e-3     # A, the current at which a diode's clamp voltage is read
SWEEP_LOW = -2.0         # V, the source's bottom
SWEEP_OVER = 1.5         # V, the source's top above the rail
SWEEP_TOL = 5e-3         # V, tolerance on the sweep's ends
MAX_STEP = 0.02          # V, the coarsest source step accepted
RAIL_TOL = 1e-6          # V, the rail must not move along a sweep
OFF_RAIL = 1e-3          # V, the unpowered rail must sit within this of 0 V
ON_RAIL_MIN = 0.5        # V, a powered rail below this is no powered run
# Pad voltages at which the unpowered IP's currents are stated: 0.3 V is about the peak of a 0 dBm tone across
# 50 ohm (0.316 V), 0.6 V about the knee of a junction at room temperature.
OFF_PADS = (-0.6, -0.3, 0.3, 0.6)
OFF_RAIL_PADS = (0.3, 0.6)
NAMES = ("vpad", "vrail", "ipad", "ivdd", "i2", "idp", "idn")


def read_sweep(path, powered):
    """The vectors of one sweep, checked: source strictly rising in steps of at most 20 mV from -2.0 V to the
    rail + 1.5 V, a fixed rail (0 V unpowered, at least 0.5 V powered), the pad voltage rising with the source."""
    t = read(path, min_rows=10)
    vs = t.scale
    d = {n: vector(t, n) for n in NAMES}
    step = np.diff(vs)
    if np.any(step <= 0) or np.any(step > MAX_STEP):
        raise SweepError(f"{path}: source sweep not rising in steps of 0 to {MAX_STEP * 1e3:g} mV "
                         f"(steps {step.min():.6g} to {step.max():.6g} V)")
    rail = d["vrail"]
    if np.ptp(rail) > RAIL_TOL:
        raise SweepError(f"{path}: the rail moves along the sweep ({rail.min():.9g} to {rail.max():.9g} V)")
    vrail = float(rail[0])
    if powered and vrail < ON_RAIL_MIN:
        raise SweepError(f"{path}: rail at {vrail:.6g} V in the powered sweep")
    if not powered and abs(vrail) > OFF_RAIL:
        raise SweepError(f"{path}: rail at {vrail:.6g} V in the unpowered sweep, 0 V expected")
    lo, hi = SWEEP_LOW, vrail + SWEEP_OVER
    if abs(vs[0] - lo) > SWEEP_TOL or abs(vs[-1] - hi) > SWEEP_TOL:
        raise SweepError(f"{path}: source swept {vs[0]:.6g} to {vs[-1]:.6g} V, {lo:g} to {hi:.6g} V expected")
    if np.any(np.diff(d["vpad"]) <= 0):
        raise SweepError(f"{path}: pad voltage does not rise with the source")
    d["vs"], d["rail"] = vs, vrail
    return d


def clamp_voltage(beyond, current, level=CLAMP_CURRENT, what="diode"):
    """Distance beyond the rail at which CURRENT first reaches LEVEL, going out from the rail.

    beyond: the pad's distance beyond the rail at each sample (any order; the samples at or beyond the rail are
    used, nearest first). The current at the rail must be below LEVEL, and LEVEL must be reached."""
    beyond, current = np.asarray(beyond, float), np.asarray(current, float)
    keep = beyond >= 0
    order = np.argsort(beyond[keep], kind="stable")
    x, i = beyond[keep][order], current[keep][order]
    if x.size < 2:
        raise SweepError(f"{what}: fewer than two samples beyond its rail")
    if i[0] >= level:
        raise SweepError(f"{what}: already {i[0] * 1e3:.6g} mA at {x[0]:.6g} V beyond its rail, "
                         f"{level * 1e3:g} mA is read going out from the rail")
    up = np.nonzero(i >= level)[0]
    if up.size == 0:
        raise SweepError(f"{what}: never reaches {level * 1e3:g} mA up to {x[-1]:.6g} V beyond its rail "
                         f"(largest {i.max() * 1e3:.6g} mA): left out, reversed or too weak")
    k = up[0]
    i0, i1 = i[k - 1], i[k]
    if i0 > 0:
        return float(x[k - 1] + (x[k] - x[k - 1]) * np.log(level / i0) / np.log(i1 / i0))
    return float(x[k - 1] + (x[k] - x[k - 1]) * (level - i0) / (i1 - i0))


def current_at(v, i, v0, what="current"):
    """Current at v0 between samples of a rising v: log-interpolated where both neighbours share a sign."""
    v, i = np.asarray(v, float), np.asarray(i, float)
    if not v[0] <= v0 <= v[-1]:
        raise SweepError(f"{what}: {v0:g} V lies outside the sweep's {v[0]:.6g} to {v[-1]:.6g} V")
    k = int(np.clip(np.searchsorted(v, v0), 1, len(v) - 1))
    a, b = i[k - 1], i[k]
    f = (v0 - v[k - 1]) / (v[k] - v[k - 1])
    if a * b > 0:
        return float(np.sign(a) * np.exp(np.log(abs(a)) + f * (np.log(abs(b)) - np.log(abs(a)))))
    return float(a + f * (b - a))


def _tag(v):
    return ("n" if v < 0 else "p") + f"{abs(v):.1f}".replace(".", "v")


def diode_clamps(d, suffix=""):
    """Clamp voltages of the diode to VDD (pad above VDD) and to VSS (pad below 0 V) in one sweep."""
    state = "unpowered" if suffix else "powered"
    return {f"dp_clamp{suffix}_v": clamp_voltage(d["vpad"] - d["rail"], d["idp"], what=f"diode to VDD, {state}"),
            f"dn_clamp{suffix}_v": clamp_voltage(-d["vpad"], d["idn"], what=f"diode to VSS, {state}")}


def figures(run):
    on = read_sweep(run / "esd_dc_on.dat", powered=True)
    off = read_sweep(run / "esd_dc_off.dat", powered=False)
    figs = {}
    figs.update(diode_clamps(on))
    figs.update(diode_clamps(off, "_off"))
    clamps = list(figs.values())
    figs["clamp_min_v"], figs["clamp_max_v"] = min(clamps), max(clamps)
    # Each diode's own current at the sweep's ends, and its share of the pad current there (powered): the rest
    # is the core's (M1's channel and junctions below VSS).
    for tag, d in (("", on), ("_off", off)):
        figs[f"dp_top{tag}_ma"] = d["idp"][-1] * 1e3
        figs[f"dn_bot{tag}_ma"] = d["idn"][0] * 1e3
        figs[f"dn_share_bot{tag}_pct"] = 100 * d["idn"][0] / -d["ipad"][0]
    # The unpowered IP: current drawn from the pad, and put into its VDD rail, at stated pad voltages.
    for v0 in OFF_PADS:
        figs[f"off_ipad_{_tag(v0)}_ua"] = current_at(off["vpad"], off["ipad"], v0, "unpowered pad current") * 1e6
    for v0 in OFF_RAIL_PADS:
        figs[f"off_ivdd_{_tag(v0)}_ua"] = current_at(off["vpad"], off["ivdd"], v0, "unpowered rail current") * 1e6
    # The powered sweep's stage currents at a source of 0 V: M1's current leaves the pad (no Ls1), I2 via LD2.
    i1 = -current_at(on["vs"], on["ipad"], 0.0, "pad current at 0 V")
    i2 = float(np.interp(0.0, on["vs"], on["i2"]))
    check_bias(i1, i2)
    figs["i1_ma"], figs["i2_ma"] = i1 * 1e3, i2 * 1e3
    return figs
