"""Fit of the LNA's behavioural model (model/lna.va) from the transistors' runs at one corner.

    Yin(s)  = Gin + s Cin + 1 / (Rlin + s Lin)                      from the AC run, Zin = V(rfin)/I(rfin)
    Av(s)   = a0 (1 + s tz) / (1 + s/(wn qp) + s^2/wn^2)            from the AC run, Av = V(out)/V(rfin)
    en^2(f) = en0^2 + en2^2 (f/fnoise)^2 + en1^2 (fnoise/f)^2       from .noise: the amplifier's own output
              noise (noiseless source) referred to the pin through |Av|^2
    a_out   = a1 A - (3/4) a3 A^3 (+ (5/8) a5 A^5, not kept)        from the single-tone sweep at 4 GHz

Each fit is a least-squares fit over 1 to 5 GHz and fails (FitError) when its worst residual exceeds its bound;
nothing returns a default. The cubic takes only the points within COMPRESSION_WINDOW_DB of the small-signal gain
(a cubic holds up to about 1 dB of compression), and its a1 must agree with the AC fit's |Av| at 4 GHz.
"""
import numpy as np
from scipy.optimize import least_squares, nnls

from rfmeas.errors import FitError, SweepError
from rfmeas.noise import RS
from rfmeas.twotone import fit_compression

F_LO, F_HI = 1e9, 5e9        # the band that the model holds
F_TONE = 4e9                 # the compression sweep's tone
F_NOISE = 3e9                # reference frequency of en1 and en2
MIN_BAND_POINTS = 9
MAX_ZIN_ERR_OHM = 5.0        # worst |Zin(fit) - Zin| over the band
MAX_GAIN_ERR_DB = 0.5        # worst |Av| error over the band
MAX_PHASE_ERR_DEG = 5.0      # worst phase error over the band
MAX_NOISE_ERR = 0.15         # worst relative error of en^2 over the band
COMPRESSION_WINDOW_DB = 1.0  # points of the sweep that count for the cubic: gain within this of the first's
MIN_CUBIC_POINTS = 5         # a1, a3 and the fifth order beside them, and two to spare
MAX_A1_MISMATCH_DB = 0.5     # cubic's a1 against the AC fit's |Av(4 GHz)|
SMALL_SIGNAL_MATCH_DB = 0.3  # the sweep's first point against the AC run's |Av(4 GHz)|


def in_band(f, *arrays):
    """f and the arrays restricted to 1-5 GHz (edges included); the sweep must cover the band."""
    f = np.asarray(f, float)
    if f.ndim != 1 or f.size < 2 or np.any(np.diff(f) <= 0):
        raise SweepError("model fit: frequency sweep missing, too short or not increasing")
    if f[0] > F_LO * (1 + 1e-9) or f[-1] < F_HI * (1 - 1e-9):
        raise SweepError(f"model fit: sweep {f[0] / 1e9:.6g} to {f[-1] / 1e9:.6g} GHz does not cover 1 to 5 GHz")
    b = (f >= F_LO * (1 - 1e-9)) & (f <= F_HI * (1 + 1e-9))
    if b.sum() < MIN_BAND_POINTS:
        raise SweepError(f"model fit: {b.sum()} points in 1 to 5 GHz, at least {MIN_BAND_POINTS} needed")
    out = [f[b]]
    for a in arrays:
        a = np.asarray(a)
        if a.shape != f.shape:
            raise SweepError(f"model fit: a vector of {a.shape} points against a sweep of {f.size}")
        if not np.all(np.isfinite(a)):
            raise SweepError("model fit: a non-finite value in the record")
        out.append(a[b])
    return out


def admittance(p, f):
    s = 2j * np.pi * np.asarray(f)
    return p["gin"] + s * p["cin"] + 1 / (p["rlin"] + s * p["lin"])


def fit_admittance(f, yin):
    """gin (S), cin (F), lin (H), rlin (ohm) of Yin over 1-5 GHz; worst |Zin error| (ohm) as 'zin_err_ohm'."""
    fb, yb = in_band(f, yin)
    scale = np.array([1e-3, 1e-12, 1e-9, 1.0])           # mS, pF, nH, ohm: the solver sees numbers near 1
    names = ("gin", "cin", "lin", "rlin")

    def unpack(x):
        return dict(zip(names, x * scale))

    def resid(x):
        e = (admittance(unpack(x), fb) - yb) * RS
        return np.concatenate((e.real, e.imag))
    best = None
    for x0 in ([20, 0.3, 18, 30], [20, 0.1, 30, 1], [10, 0.5, 10, 60]):
        r = least_squares(resid, x0, bounds=([0, 0, 0.1, 0], [500, 20, 500, 1000]))
        if best is None or r.cost < best.cost:
            best = r
    p = unpack(best.x)
    err = float(np.max(np.abs(1 / admittance(p, fb) - 1 / yb)))
    if err > MAX_ZIN_ERR_OHM:
        raise FitError(f"admittance fit: worst Zin error {err:.3g} ohm over 1-5 GHz, above {MAX_ZIN_ERR_OHM} ohm")
    p["zin_err_ohm"] = err
    return p


def gain(p, f):
    s = 2j * np.pi * np.asarray(f)
    wn = 2 * np.pi * p["fn"]
    return p["a0"] * (1 + s * p["tz"]) / (1 + s / (wn * p["qp"]) + (s / wn) ** 2)


def fit_gain(f, av):
    """a0 (V/V, signed), fn (Hz), qp, tz (s, signed) of Av over 1-5 GHz, fitted on log Av (dB and phase
    together); worst errors as 'gain_err_db' and 'phase_err_deg'."""
    fb, ab = in_band(f, av)
    if np.any(ab == 0):
        raise FitError("gain fit: zero gain in the band")
    sign = -1.0 if ab[0].real < 0 else 1.0                 # the low-frequency gain's sign
    names = ("a0", "fn", "qp", "tz")
    scale = np.array([1.0, 1e9, 1.0, 1e-12])               # V/V, GHz, -, ps

    def unpack(x):
        return dict(zip(names, x * scale))

    def resid(x):
        e = np.log(gain(unpack(x), fb) / ab)
        return np.concatenate((e.real, e.imag))
    lo = [0 if sign > 0 else -1e4, 0.3, 0.05, -500]
    hi = [1e4 if sign > 0 else 0, 200, 20, 500]
    best = None
    for tz0 in (-20, -5, 0, 5, 20):                        # zero in either half-plane, or none
        x0 = [sign * abs(ab[0]), 2 * F_HI / 1e9, 0.7, tz0]
        r = least_squares(resid, x0, bounds=(lo, hi))
        if best is None or r.cost < best.cost:
            best = r
    p = unpack(best.x)
    ratio = gain(p, fb) / ab
    p["gain_err_db"] = float(np.max(np.abs(20 * np.log10(np.abs(ratio)))))
    p["phase_err_deg"] = float(np.max(np.abs(np.angle(ratio, deg=True))))
    if p["gain_err_db"] > MAX_GAIN_ERR_DB or p["phase_err_deg"] > MAX_PHASE_ERR_DEG:
        raise FitError(f"gain fit: worst error {p['gain_err_db']:.3g} dB and {p['phase_err_deg']:.3g} deg over "
                       f"1-5 GHz, bounds {MAX_GAIN_ERR_DB} dB and {MAX_PHASE_ERR_DEG} deg")
    return p


def pin_noise(onoise, av):
    """en^2 (V^2/Hz) at the pin: the amplifier's own output noise (noiseless source) over |Av|^2."""
    onoise = np.asarray(onoise, float)
    if np.any(onoise <= 0):
        raise FitError("noise fit: no output noise at some frequency: the record is not the amplifier's noise")
    return onoise ** 2 / np.abs(av) ** 2


def noise_basis(f):
    """The three shapes of en^2: white, rising as f^2, falling as 1/f^2."""
    f = np.asarray(f, float)
    return np.column_stack((np.ones_like(f), (f / F_NOISE) ** 2, (F_NOISE / f) ** 2))


def fit_noise(f, onoise, av):
    """en0, en2, en1 (V/sqrt(Hz)), fnoise and flow of en^2 over 1-5 GHz (non-negative least squares on the
    relative error); the worst relative error of en^2 as 'noise_err'."""
    fb, nb, ab = in_band(f, onoise, av)
    en2 = pin_noise(nb, ab)
    basis = noise_basis(fb)
    c, _ = nnls(basis / en2[:, None], np.ones_like(fb))
    err = float(np.max(np.abs(basis @ c / en2 - 1)))
    if err > MAX_NOISE_ERR:
        raise FitError(f"noise fit: worst relative error of en^2 {err:.3g} over 1-5 GHz, above {MAX_NOISE_ERR}")
    return {"en0": float(np.sqrt(c[0])), "en2": float(np.sqrt(c[1])), "en1": float(np.sqrt(c[2])),
            "fnoise": F_NOISE, "noise_err": err}


def fit_cubic(a_in, a_out, av_tone):
    """a1, a3 of the 4 GHz compression sweep (pin amplitudes a_in, output amplitudes a_out, in rising order),
    from the points within COMPRESSION_WINDOW_DB of the first point's gain. av_tone is |Av(4 GHz)| of the AC
    fit: the sweep's first point and the cubic's a1 must agree with it."""
    a_in, a_out = np.asarray(a_in, float), np.asarray(a_out, float)
    if a_in.size != a_out.size or a_in.size < MIN_CUBIC_POINTS:
        raise FitError(f"cubic fit: {a_in.size} input and {a_out.size} output amplitudes, at least "
                       f"{MIN_CUBIC_POINTS} pairs needed")
    if not (np.all(np.isfinite(a_in)) and np.all(np.isfinite(a_out)) and np.all(a_in > 0) and np.all(a_out > 0)):
        raise FitError("cubic fit: an amplitude that is not a positive number")
    if np.any(np.diff(a_in) <= 0):
        raise FitError("cubic fit: the pin amplitudes do not rise through the sweep")
    g_db = 20 * np.log10(a_out / a_in)
    ref_db = 20 * np.log10(av_tone)
    if abs(g_db[0] - ref_db) > SMALL_SIGNAL_MATCH_DB:
        raise FitError(f"cubic fit: the sweep's smallest tone has {g_db[0]:.3f} dB of gain against the AC run's "
                       f"{ref_db:.3f} dB at 4 GHz: not the same circuit, tone or corner")
    keep = g_db >= g_db[0] - COMPRESSION_WINDOW_DB
    n = int(np.argmin(keep)) if not keep.all() else keep.size     # leading run of points within the window
    if n < MIN_CUBIC_POINTS:
        raise FitError(f"cubic fit: {n} points within {COMPRESSION_WINDOW_DB} dB of compression, at least "
                       f"{MIN_CUBIC_POINTS} needed (the sweep starts too strong)")
    a1, a3 = fit_compression(a_in[:n], a_out[:n])
    if abs(20 * np.log10(a1) - ref_db) > MAX_A1_MISMATCH_DB:
        raise FitError(f"cubic fit: a1 = {20 * np.log10(a1):.3f} dB against the AC fit's {ref_db:.3f} dB at "
                       f"4 GHz, more than {MAX_A1_MISMATCH_DB} dB apart")
    return {"a1": a1, "a3": a3, "cubic_points": n}


MODEL_PARAMS = ("gin", "cin", "lin", "rlin", "a0", "fn", "qp", "tz", "a1", "a3", "en0", "en2", "en1", "fnoise")


def card(params, name):
    """The ngspice .model line of the fitted model (device type lna_model of model/lna.va)."""
    missing = [k for k in MODEL_PARAMS if k not in params]
    if missing:
        raise FitError(f"model card: parameters {missing} not fitted")
    body = " ".join(f"{k}={params[k]:.9g}" for k in MODEL_PARAMS)
    return f".model {name} lna_model {body}\n"
