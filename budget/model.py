"""The equations of the budget: match, noise, gain, headroom and cascade, as plain functions of numbers.

Nothing here runs a simulator; every function is one formula (written beside it) so the tests can hold
each against a case with a known answer.
"""
import numpy as np

K_B = 1.380649e-23     # J/K
T0 = 290.0             # K, the noise-figure reference: the 50 ohm source
Z0 = 50.0


def w(f):
    return 2 * np.pi * np.asarray(f, dtype=float)


def db10(x):
    return 10 * np.log10(x)


def db20(x):
    return 20 * np.log10(np.abs(x))


def par(*z):
    """Impedances in parallel: 1 / sum(1/z)."""
    return 1 / sum(1 / np.asarray(x, dtype=complex) for x in z)


def y_ind(f, L, R):
    """Admittance of the lumped inductor model: Y = 1 / (R + jwL); an infinite L is an open (Y = 0)."""
    if np.isinf(L):
        return np.zeros_like(w(f), dtype=complex)
    return 1 / (R + 1j * w(f) * L)


# --- 1. match -------------------------------------------------------------------------------------------

def y_cg(gm_, gds, z_d):
    """Admittance into a CG source, gate AC-grounded: Y_M = (gm + gmb + gds) / (1 + gds Z_D).
    gm_ = gm + gmb; Z_D the drain load outside ro.  (ro -> inf: Y_M = gm + gmb.)"""
    return (gm_ + gds) / (1 + gds * np.asarray(z_d, dtype=complex))


def zin(f, L, R_L, gm_, c_s, gds=0.0, z_d=0.0):
    """Zin = 1 / (Y_Ls1 + jw C_S + Y_M): Ls1 (with its R), the source node's capacitance and the CG device.
    With gds = 0 it is Zin = (R + sL) / (1 + (gm + sC)(R + sL))."""
    return 1 / (y_ind(f, L, R_L) + 1j * w(f) * c_s + y_cg(gm_, gds, z_d))


def re_zin_dc(gm_, ro, rd):
    """Low-frequency resistance into the CG source: (ro + RD) / (1 + (gm + gmb) ro)."""
    return (ro + rd) / (1 + gm_ * ro)


def s11(z, z0=Z0):
    """S11 = (Zin - Z0) / (Zin + Z0)."""
    return (z - z0) / (z + z0)


# --- 2. noise -------------------------------------------------------------------------------------------

def transimpedance(Y, out, a, b=None):
    """Voltage at node `out` per unit current injected into node a and drawn from node b (None: ground):
    z = [Y^-1]_{out,a} - [Y^-1]_{out,b}."""
    Z = np.linalg.inv(np.asarray(Y, dtype=complex))
    return Z[out, a] - (Z[out, b] if b is not None else 0)


def noise_terms(Y, out, sig, sources):
    """F - 1 term by term: F_k = |z_k|^2 S_k / (|z_sig|^2 S_sig).
    sig and each source: (node_a, node_b, S) with S the one-sided current PSD in A^2/Hz; sources a dict."""
    z_sig = transimpedance(Y, out, sig[0], sig[1])
    ref = abs(z_sig) ** 2 * sig[2]
    return {k: abs(transimpedance(Y, out, a, b)) ** 2 * S / ref for k, (a, b, S) in sources.items()}


def thermal(T, g):
    """Current noise of a conductance g at T kelvin: 4 k T g (A^2/Hz)."""
    return 4 * K_B * T * g


def y_cg_stage(f, gs, y_ls, c_s, gm, gmb, gds, g_d, c_d, cgs, cgd, cb):
    """Nodal matrix of the CG stage, nodes (S, D, G); channel current from drain to source
    i = gm (vG - vS) - gmb vS + gds (vD - vS); C_S, C_D are the node capacitances other than Cgs, Cgd;
    the gate's only path to ground at RF is CB1 (RB1, over 9 kohm, is left out):
        S: (Gs + Y_Ls1 + jw(C_S + Cgs) + gm + gmb + gds) vS - gds vD - (gm + jw Cgs) vG = i_S
        D: -(gm + gmb + gds) vS + (G_D + jw(C_D + Cgd) + gds) vD + (gm - jw Cgd) vG = i_D
        G: -jw Cgs vS - jw Cgd vD + jw (CB1 + Cgs + Cgd) vG = 0
    As CB1 -> infinity, vG -> 0 and the first two rows are the grounded-gate stage of zin() and av_cg()."""
    jw = 1j * w(f)
    return np.array([[gs + y_ls + jw * (c_s + cgs) + gm + gmb + gds, -gds, -(gm + jw * cgs)],
                     [-(gm + gmb + gds), g_d + jw * (c_d + cgd) + gds, gm - jw * cgd],
                     [-jw * cgs, -jw * cgd, jw * (cb + cgs + cgd)]], dtype=complex)


def f_m1_textbook(T, sid, gm_, rs=Z0):
    """Matched-CG limit of F_M1 (reactances tuned out, ro open): (T/T0) gamma gd0 / (gm'^2 Rs) = sid / (4kT0 gm'^2 Rs);
    at gm' Rs = 1 it is gamma/alpha."""
    return sid / (4 * K_B * T0 * gm_ ** 2 * rs)


def f_rd1_textbook(T, rd, gm_, rs=Z0):
    """Same limit for the drain load: (T/T0)(Rs/RD1)(1 + 1/(gm' Rs))^2; at gm' Rs = 1 it is 4 Rs/RD1 (T/T0)."""
    return T / T0 * rs / rd * (1 + 1 / (gm_ * rs)) ** 2


def cascode_share(f, y_in3, gds2, c_x):
    """Share of M2's drain current that reaches OUT through the cascode: beta3 = Y_in3 / (Y_in3 + gds2 + jw Cx),
    Y_in3 = y_cg(gm3', gds3, Z_out) the admittance into M3's source."""
    return y_in3 / (y_in3 + gds2 + 1j * w(f) * c_x)


def vn2_cs(f, T, gm2, sid2, sid3, beta3, z_ser):
    """Input noise (V^2/Hz at G2) of the cascode CS stage: M2's channel noise, M3's (the share 1 - beta3 that
    leaves through node x), the R-L load's (4kT Re(1/Z_ser) at OUT), all over (gm2 beta3)^2."""
    i2 = sid2 * abs(beta3) ** 2 + sid3 * abs(1 - beta3) ** 2 + thermal(T, np.real(1 / z_ser))
    return i2 / abs(gm2 * beta3) ** 2


def excess_vn(vn2, z_source):
    """F - 1 of a stage with input noise voltage vn alone, driven from Z_source at T0: vn^2 / (4 k T0 Re Z_source)."""
    return vn2 / (4 * K_B * T0 * np.real(z_source))


def friis(F1, G1, F2):
    """Two stages in cascade: F = F1 + (F2 - 1) / G1 (G1 the available power gain of the first)."""
    return F1 + (F2 - 1) / G1


def available_gain(z_out_in, gs, z_out):
    """Available power gain of a stage driven by a Norton source of conductance Gs:
    G_A = |z|^2 Gs / Re(Z_out), z the open-circuit output voltage per source current."""
    return abs(z_out_in) ** 2 * gs / np.real(z_out)


# --- 3. gain --------------------------------------------------------------------------------------------

def av_cg(f, gm_, gds, g_d, c_d):
    """RFIN-pin to D1 gain of the CG stage: Av1 = (gm + gmb + gds) Z_D1, Z_D1 = RD1 || ro || 1/(jw C_D1)."""
    return (gm_ + gds) / (g_d + gds + 1j * w(f) * c_d)


def z_series_load(f, rd2, r_l, L, c_pk):
    """RD2 in series with LD2 (its R) shunted by the PK node's capacitance: Z_ser = RD2 + (R_L + jwL) || 1/(jw Cpk)."""
    return rd2 + par(r_l + 1j * w(f) * L, 1 / (1j * w(f) * c_pk))


def z_out(f, z_ser, r_load, c_out):
    """Z_out = Z_ser || R_load || 1/(jw C_out)."""
    return par(z_ser, r_load, 1 / (1j * w(f) * c_out))


def coupling(cc, c_g2):
    """Capacitive division of the AC coupling: CC / (CC + C_G2)."""
    return cc / (cc + c_g2)


# --- 4. headroom ----------------------------------------------------------------------------------------

def margin(vdd, *drops):
    """What is left of the supply after the listed drops (V)."""
    return vdd - sum(drops)


# --- 5. the 3 GHz spread: resistor sensitivity and the sheet's part ----------------------------------------------

def z_d1(f, rd1, gds1, c_d1):
    """The D1 node: Z_D1 = RD1 || ro1 || 1/(jw C_D1), the impedance in Av1 = (gm1 + gmb1 + gds1) Z_D1."""
    return 1 / (1 / rd1 + gds1 + 1j * w(f) * c_d1)


def sensitivity(z_of_r, r, h=1e-3):
    """S = d ln|Z| / d ln R by a central difference in the model's equations:
    S = (ln|Z(R(1+h))| - ln|Z(R(1-h))|) / (ln(1+h) - ln(1-h)).
    A gain gm |Z| with gm ~ 1/R (constant-gm bias, the same rppd) then follows R^(S - 1): S = 1 is a ratio."""
    if not 0 < h < 0.1:
        raise ValueError(f"relative step {h} outside (0, 0.1)")
    up, dn = abs(z_of_r(r * (1 + h))), abs(z_of_r(r * (1 - h)))
    return float((np.log(up) - np.log(dn)) / (np.log1p(h) - np.log1p(-h)))


def spread_db(values):
    """max - min of a set of figures in dB."""
    v = [float(x) for x in values]
    if not v or not all(np.isfinite(v)):
        raise ValueError(f"no finite figures to spread: {values!r}")
    return max(v) - min(v)


def ratio_db(values):
    """20 log10(highest / lowest) of a set of positive values (the rppd sheet over the corners)."""
    v = [float(x) for x in values]
    if not v or min(v) <= 0 or not all(np.isfinite(v)):
        raise ValueError(f"not a set of positive values: {values!r}")
    return float(db20(max(v) / min(v)))


def passive_part(s1, s2, rsh, rsh_ref):
    """What the rppd sheet does to a gain gm1 |Z_D1| gm2 |Z_out| with gm ~ 1/R: (S1 + S2 - 2) 20 log(Rsh/Rref) dB."""
    return (s1 + s2 - 2) * float(db20(rsh / rsh_ref))
