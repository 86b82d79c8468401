"""The budget of one corner: its two ngspice runs, then every figure from the equations of model.py.

Conventions: gm' = gm + gmb; device capacitances are the PSP103 intrinsic ones plus overlaps
(Cgs = cgs + cgsol, Cgd = cgd + cgdol) and junctions (Cdb = cjd + cdb, Csb = cjs + csb). M1 and M2 come from
one equivalent device each (total width and fingers), except their junctions, which are the sum over the drawn
instances in the whole lna: M1's eight instances carry fourteen more outer diffusions than one device of the same
fingers, M2's six ten more.
Channel noise is the model's own: sid = 4kT gamma gd0 at the corner temperature, with gd0 the gds of the
same device at VDS = 0 and the same VGS; gamma = sid / (4kT gd0) and alpha = gm / gd0 are printed.
The gain's mismatch per device group (mismatch_figures) takes each device's in-circuit gm/Id and a copy of it at
L + sigma_L from the runs, the transfers of mismatch.py, and the gain's slopes in ln I1 and ln I2 from the gain
model itself with M1 (M2, M3) at I (1 +- 3 %).
"""
from types import SimpleNamespace

import numpy as np

from . import mismatch as mm
from . import model as m
from . import netlist, spice
from .errors import BudgetError

FREQS = (1e9, 3e9, 5e9)
R_LOAD, C_LOAD = 2e3, 200e-15   # the stated next stage at OUT
GM1_TARGET, GM1_TOL = 20e-3, 0.10   # the plan's first gm1 window, now printed as information only
# The match window. 1/gm1 alone is not what meets 50 ohm: with M1's ro (under 1 kohm at L = 0.13 um) and its
# body effect, the CG's input resistance at low frequency is (ro + RD1)/(1 + gm' ro), gm' = gm1 + gmb1. The
# plan's 1/gm1 window (45 to 56 ohm, 20 mS +-10 %) is held on that resistance instead.
RIN_WINDOW = (45.0, 56.0)
MARGIN_V = 0.1                  # every device of the headroom table keeps this over its Vdsat
S_STEP = 1e-3                   # relative step of RD1, RD2 for S1, S2 (central difference)
# Whose threshold moves each headroom row's window (spice.MISMATCH_DEVICES keys, and their names): a device biased
# by a replica or a mirror input with that pair (M1 with M1R, a PMOS source with MPD, MP3 with MP2), the others
# alone. Printed as 3 sigma beside each VDS - Vdsat; the bar stays on the value.
HEADROOM_VT = {
    "hr_m1": (("m1", "m1r"), ("M1", "M1R")), "hr_m3": (("m3", "m3r"), ("M3", "M3R")),
    "hr_m2": (("m2", "m2r"), ("M2", "M2R")), "hr_ib1": (("mp1", "mpd"), ("MP1", "MPD")),
    "hr_ib2": (("mp2", "mpd"), ("MP2", "MPD")), "hr_ibc": (("mpc", "mpd"), ("MPC", "MPD")),
    "hr_iref": (("bmp3", "bmp2"), ("MP3", "MP2")), "hr_m1c": (("m1", "m1r"), ("M1", "M1R")),
    "hr_m2r": (("m2r",), ("M2R",)), "hr_m3r": (("m3r",), ("M3R",)), "hr_mno": (("mno",), ("MNO",)),
    "hr_mpd": (("mpd",), ("MPD",)), "hr_mn2": (("bmn2",), ("MN2",)), "hr_bp1": (("bmp1",), ("MP1",)),
    "hr_bp2": (("bmp2",), ("MP2",)),
}
# The metal of the input's protection: the kit's bondpad SPICE model is an empty placeholder and the ESD devices'
# models hold only their junctions, so the pad, the devices' PAD combs and the strap to them hold no capacitance in
# the schematic; this is their capacitance in the drawn lna_esd's extraction (see C_PAD_SOURCE).
C_PAD = 67.3e-15
C_PAD_SOURCE = ("Magic's metal capacitance on RFIN in the drawn lna_esd: pad 25.4 fF, the ESD PCells' own combs "
                "and rings 27.9 fF, strap and via stacks 14.0 fF")


def simulate(d, s, c):
    """Both runs of a corner: bias of the whole lna, then M1 and M2 alone at their budget currents (and the
    copies of the mismatch groups' devices at their in-circuit voltages)."""
    deck, names = spice.bias_deck(d, c)
    b = spice.run(deck, names)
    # The EN header MHD sits in series with RD1 (VDD - MHD - RD1 - D1): its on-resistance at the circuit's I1,
    # (VDD - V(vd1)) / I(M1), joins RD1's, so M1's load and drop below are RD1 + R(MHD).
    b["r_mhd"] = (c["vdd"] - b["v_vd1"]) / b["m1_ids"]
    b["r_rd1_rppd"], b["r_rd1"] = b["r_rd1"], b["r_rd1"] + b["r_mhd"]
    i1 = s["N1"] * b["mp1_ids"]                               # I1 = N1 IB1
    vd1 = c["vdd"] - i1 * b["r_rd1"]                          # M1 drain at VDD - I1 RD1
    sigma_l = {k: v["sigma_l"] for k, v in s["kit_mm"].items()}
    deck, names = spice.device_deck(d, c, i1, i1 * s["R_Ls1"], vd1, b["m2_ids"], b["v_x"], b["v_out"], s["R_Ls1"],
                                    b["r_rd1"], op=b, sigma_l=sigma_l)
    return b, spice.run(deck, names)


def device_sizes(d, drawn):
    """W, L (m), draws and kind of every device of the mismatch groups (spice.MISMATCH_DEVICES)."""
    out = {}
    for key, (cell, name, kind) in spice.MISMATCH_DEVICES.items():
        g = d.group(cell, name)
        out[key] = {"w": g.total("w"), "l": g.num("l"), "n": netlist.draws(g, cell, drawn), "kind": kind}
    return out


def caps(p, pre):
    """Cgs, Cgd, Cdb, Csb of one probed device (intrinsic + overlap / junction)."""
    return (p[f"{pre}_cgs"] + p[f"{pre}_cgsol"], p[f"{pre}_cgd"] + p[f"{pre}_cgdol"],
            p[f"{pre}_cjd"] + p[f"{pre}_cdb"], p[f"{pre}_cjs"] + p[f"{pre}_csb"])


def junctions(p, pre):
    """Cdb, Csb of one probed device or group: junction plus the model's intrinsic bulk share."""
    return p[f"{pre}_cjd"] + p[f"{pre}_cdb"], p[f"{pre}_cjs"] + p[f"{pre}_csb"]


def small_signal(s, c, b, t):
    """The circuit's small-signal values at this corner, by name (SI units)."""
    n = SimpleNamespace(T=c["temp"] + 273.15, vdd=c["vdd"], rd1=b["r_rd1"], rd2=b["r_rd2"], rr1=b["r_rr1"],
                        cc=b["c_cc"], cb1=b["c_cb1"], i1=s["N1"] * b["mp1_ids"])
    n.gm1, n.gmb1, n.gds1, n.gd0_1, n.sid1 = t["m1_gm"], t["m1_gmb"], t["m1_gds"], t["m1z_gds"], t["m1_sid"]
    n.gm1_, n.vdsat1 = n.gm1 + n.gmb1, t["m1_vdss"]
    n.cgs1, n.cgd1, n.cdb1_eq, n.csb1_eq = caps(t, "m1")
    n.cdb1, n.csb1 = junctions(b, "m1j")                      # as drawn: the group's sum in circuit
    n.gm2, n.gds2, n.gd0_2, n.sid2 = t["m2_gm"], t["m2_gds"], t["m2z_gds"], t["m2_sid"]
    n.cgs2, n.cgd2, n.cdb2_eq, _ = caps(t, "m2")
    n.cdb2, _ = junctions(b, "m2j")
    n.gm3_, n.gds3, n.sid3 = b["m3_gm"] + b["m3_gmb"], b["m3_gds"], b["m3_sid"]
    n.cgs3, n.cgd3, n.cdb3, n.csb3 = caps(b, "m3")
    n.r_out = 1 / (1 / (n.rd2 + s["R_LD2"]) + 1 / R_LOAD)     # OUT at low frequency: (RD2 + R_LD2) || R_load
    n.a2 = n.gm2 / (m.y_cg(n.gm3_, n.gds3, n.r_out).real + n.gds2)   # Miller gain G2 -> x: gm2 / (Y_in3 + gds2)
    n.c_g2 = n.cgs2 + t["m2_cgb"] + (1 + n.a2) * n.cgd2       # C_G2 = Cgs2 + Cgb2 + (1 + A) Cgd2
    n.c_s = n.csb1 + s["Cw_rfin"]                             # RFIN besides Cgs1: Csb1 + wiring
    n.c_d = n.cdb1 + s["Cw_d1"] + n.cc * n.c_g2 / (n.cc + n.c_g2)   # D1 besides Cgd1; C_G2 through CC
    n.c_x = n.cdb2 + n.cgs3 + n.csb3                          # cascode node
    n.c_out = C_LOAD + n.cdb3 + n.cgd3 + s["Cw_out"]
    # The input's protection at RFIN: each ESD junction behind its series resistance, at the circuit's RFIN, and
    # the pad's capacitance; a shunt admittance at the source node beside Ls1.
    n.esd = {k: (b[f"r_{k}"], b[f"c_{k}"]) for k in ("dp", "dn")}
    n.c_pad = C_PAD
    return n


def y_esd(f, n):
    """Admittance of the pin's protection at f: the cell's metal capacitance plus each diode's R-C in series."""
    jw = 1j * m.w(f)
    return jw * n.c_pad + sum(1 / (r + 1 / (jw * c)) for r, c in n.esd.values())


def bias_figures(s, c, b, n):
    # IREF as the mirror receives it: MP3 less the compensation current IC that MCO takes out of its node
    ib1, ib2, ibc, iref = b["mp1_ids"], b["mp2_ids"], b["mpc_ids"], b["mref_ids"] - b["mco_ids"]
    i2 = b["m2_ids"]
    return dict(vdd=c["vdd"], temp=c["temp"], iref=iref, ic=b["mco_ids"], ib1=ib1, ib2=ib2, ibc=ibc, ib1_ratio=ib1 / iref,
                ib2_ratio=ib2 / iref, ibc_ratio=ibc / iref, i1=n.i1, i1_circuit=b["i_ls1"],
                i1_track=b["i_ls1"] / n.i1 - 1, i2=i2, i2_replica=s["N2"] * ib2, i2_track=i2 / (s["N2"] * ib2) - 1,
                i_ld2=b["i_ld2"], rsh=(b["r_sb"] - b["r_sa"]) * 4e-6 / (spice.L_SHEET[1] - spice.L_SHEET[0]),
                rd1=n.rd1, rd1_rppd=b["r_rd1_rppd"], r_mhd=b["r_mhd"],
                rd1_circuit=(c["vdd"] - b["v_d1"]) / b["m1_ids"], rd2=n.rd2, rr1=n.rr1,
                r_ls1=s["R_Ls1"], r_ld2=s["R_LD2"], cc=n.cc, cb1=n.cb1, **supply_branches(b))


def supply_branches(b):
    """The supply current by branch (A): I1 and I(LD2) from the inductors, the load's DC share of I(LD2), every
    bias branch from its device on VDD, and I(VDD) itself; a negative or missing current is an error."""
    br = {f"sup_{k}": abs(b[f"br_{k}_ids"]) for k in spice.SUPPLY_BRANCHES}
    br.update(sup_i1=b["i_ls1"], sup_ld2=b["i_ld2"], sup_load=b["v_out"] / 2e3, sup_vdd=b["i_vdd"])
    if min(br["sup_i1"], br["sup_ld2"], br["sup_vdd"]) <= 0:
        raise ValueError(f"supply branches: a stage or supply current is not positive: {br}")
    br["sup_rest"] = br["sup_vdd"] - br["sup_i1"] - br["sup_ld2"] - sum(br[f"sup_{k}"] for k in spice.SUPPLY_BRANCHES)
    return br


def device_figures(n):
    return dict(gm1=n.gm1, gmb1=n.gmb1, gds1=n.gds1, gd0_1=n.gd0_1, ro1=1 / n.gds1, vdsat1=n.vdsat1,
                gamma1=n.sid1 / m.thermal(n.T, n.gd0_1), alpha1=n.gm1 / n.gd0_1, ga1=n.sid1 / m.thermal(n.T, n.gm1),
                gm2=n.gm2, gds2=n.gds2, gamma2=n.sid2 / m.thermal(n.T, n.gd0_2), alpha2=n.gm2 / n.gd0_2,
                cgs1=n.cgs1, cgd1=n.cgd1, cdb1=n.cdb1, csb1=n.csb1, cdb1_eq=n.cdb1_eq, csb1_eq=n.csb1_eq,
                cdb2=n.cdb2, cdb2_eq=n.cdb2_eq, c_s=n.c_s + n.cgs1, cgs2=n.cgs2, cgd2=n.cgd2,
                a2=n.a2, c_g2=n.c_g2, c_d1=n.c_d + n.cgd1, c_x=n.c_x, c_out=n.c_out,
                f_m1_text=m.f_m1_textbook(n.T, n.sid1, n.gm1_), f_rd1_text=m.f_rd1_textbook(n.T, n.rd1, n.gm1_),
                c_pad=n.c_pad, c_dp=n.esd["dp"][1], r_dp=n.esd["dp"][0], c_dn=n.esd["dn"][1], r_dn=n.esd["dn"][0],
                c_esd=n.c_pad + n.esd["dp"][1] + n.esd["dn"][1])


def match_figures(s, b, n):
    """gm1 and its flag, the low-frequency input resistance, and the replica's VGS error through R(Ls1)."""
    rin = m.re_zin_dc(n.gm1_, 1 / n.gds1, n.rd1)
    return dict(gm1_flag=bool(abs(n.gm1 / GM1_TARGET - 1) > GM1_TOL), inv_gm1=1 / n.gm1, inv_gm1_=1 / n.gm1_,
                re_zin_dc=rin, rin_flag=bool(not RIN_WINDOW[0] <= rin <= RIN_WINDOW[1]), rout_cg=1 / n.gds1 + m.Z0 * (1 + n.gm1_ / n.gds1),
                dvgs=b["mp1_ids"] * n.rr1 - n.i1 * s["R_Ls1"],       # VGS(M1) - VGS(M1R) = IB1 RR1 - I1 R(Ls1)
                dvgs_circuit=b["m1_vgs"] - b["m1r_vgs"])


def at_frequency(s, n, f):
    """Match, gain, noise and the Friis split at one frequency; keys end in _1g, _3g or _5g."""
    gs, S, D = 1 / m.Z0, 0, 1
    y_ls = m.y_ind(f, s["Ls1"], s["R_Ls1"])
    y_pin = y_esd(f, n)                                       # the pad and ESD diodes at RFIN
    c_d1 = n.c_d + n.cgd1
    # match and Av1 with G1 grounded: the closed forms (the pin's protection as its capacitance alone)
    zin = m.zin(f, s["Ls1"], s["R_Ls1"], n.gm1_, n.c_s + n.cgs1 + y_pin.imag / m.w(f), n.gds1,
                1 / (1 / n.rd1 + 1j * m.w(f) * c_d1))
    av1_g = m.av_cg(f, n.gm1_, n.gds1, 1 / n.rd1, c_d1)
    # stage 1 as its nodal matrix with CB1: Zin, Av1 and the noise terms; the pin's protection shunts the source
    # node beside Ls1, and its real part (the diodes' series resistance) is a noise source of its own
    stage1 = lambda y_shunt: m.y_cg_stage(f, gs, y_ls + y_shunt, n.c_s, n.gm1, n.gmb1, n.gds1, 1 / n.rd1, n.c_d,
                                          n.cgs1, n.cgd1, n.cb1)
    Y = stage1(y_pin)
    z_ss, z_ds, z_dd = m.transimpedance(Y, S, S), m.transimpedance(Y, D, S), m.transimpedance(Y, D, D)
    zin_n = 1 / (1 / z_ss - gs)                               # the source's Gs taken back out
    av1 = z_ds / z_ss                                         # v(D1) / v(RFIN)
    terms = m.noise_terms(Y, D, (S, None, m.thermal(m.T0, gs)), {
        "M1": (S, D, n.sid1),                                 # channel noise, drain to source
        "RD1": (D, None, m.thermal(n.T, 1 / n.rd1)),
        "Ls1": (S, None, m.thermal(n.T, np.real(y_ls))),      # the loss of Ls1
        "ESD": (S, None, m.thermal(n.T, np.real(y_pin)))})    # the diodes' series resistance
    # M1's term without the protection: the share of the source's signal current that the pin's shunt takes
    f_m1_bare = m.noise_terms(stage1(0), D, (S, None, m.thermal(m.T0, gs)), {"M1": (S, D, n.sid1)})["M1"]
    # stage 2 and the coupling
    kcc = m.coupling(n.cc, n.c_g2)
    z_ser = m.z_series_load(f, n.rd2, s["R_LD2"], s["LD2"], s["Cw_pk"])
    z_out = m.z_out(f, z_ser, R_LOAD, n.c_out)
    beta3 = m.cascode_share(f, m.y_cg(n.gm3_, n.gds3, z_out), n.gds2, n.c_x)
    av2 = n.gm2 * beta3 * z_out
    # S1, S2: how |Z| of each stage's load follows its rppd, by a small step of the resistor alone
    s1 = m.sensitivity(lambda r: m.z_d1(f, r, n.gds1, c_d1), n.rd1, S_STEP)
    s2 = m.sensitivity(lambda r: m.z_out(f, m.z_series_load(f, r, s["R_LD2"], s["LD2"], s["Cw_pk"]), R_LOAD,
                                         n.c_out), n.rd2, S_STEP)
    vn2 = m.vn2_cs(f, n.T, n.gm2, n.sid2, n.sid3, beta3, z_ser)
    f_st2 = vn2 / (abs(z_ds * kcc) ** 2 * m.thermal(m.T0, gs))  # stage 2 referred to the source
    # Friis: F1 of stage 1, its available gain, F2 of stage 2 driven from stage 1's output impedance
    F1 = 1 + sum(terms.values())
    G1 = m.available_gain(z_ds, gs, z_dd)
    F2 = 1 + m.excess_vn(vn2 / kcc ** 2, z_dd)
    F = m.friis(F1, G1, F2)
    if not np.isclose(F, F1 + f_st2, rtol=1e-9):
        raise BudgetError(f"Friis split {F} disagrees with the term sum {F1 + f_st2} at {f:g} Hz")
    ys = gs + y_ls + 1j * m.w(f) * (n.c_s + n.cgs1)
    r = dict(zin_re=zin.real, zin_im=zin.imag, s11_db=m.db20(m.s11(zin)),
             zin_n_re=zin_n.real, zin_n_im=zin_n.imag, s11_n_db=m.db20(m.s11(zin_n)), ys_re=ys.real, ys_im=ys.imag,
             f_m1=terms["M1"], f_rd1=terms["RD1"], f_ls1=terms["Ls1"], f_esd=terms["ESD"], f_st2=f_st2,
             f_m1_scale=terms["M1"] / f_m1_bare, y_pin_re=y_pin.real, y_pin_im=y_pin.imag,
             F1=F1, G1_db=m.db10(G1), F2=F2, nf1_db=m.db10(F1), nf2_db=m.db10(F2), nf_db=m.db10(F),
             av1g_db=m.db20(av1_g), cb1_db=m.db20(av1 / av1_g), av1_db=m.db20(av1), beta3_db=m.db20(beta3),
             av2_db=m.db20(av2), gain_db=m.db20(av1 * kcc * av2), s1=s1, s2=s2,
             zd1_abs=abs(m.z_d1(f, n.rd1, n.gds1, c_d1)), zout_abs=abs(z_out))
    tag = f"_{f / 1e9:g}g"
    return {k + tag: float(v) for k, v in r.items()}


def headroom_figures(s, b, n):
    """Each device's VDS over its Vdsat at the corner's supply (V); the bar is MARGIN_V for every one.
    M1 and M3 from the budget's drops (I1 = N1 IB1 through RD1 and R(Ls1); I(LD2) through RD2 and R(LD2)); the
    others from the in-circuit .op (PMOS as magnitudes)."""
    vdd = n.vdd
    return dict(hr_m1=m.margin(vdd, n.i1 * n.rd1, n.i1 * s["R_Ls1"], n.vdsat1),
                hr_m3=m.margin(vdd, b["i_ld2"] * (n.rd2 + s["R_LD2"]), b["v_x"], b["m3_vdss"]),
                hr_m2=b["v_x"] - b["m2_vdss"],
                hr_ib1=m.margin(vdd, b["v_ib1"], b["mp1_vdss"]), hr_ib2=m.margin(vdd, b["v_ib2"], b["mp2_vdss"]),
                hr_ibc=m.margin(vdd, b["v_ibc"], b["mpc_vdss"]), hr_iref=m.margin(vdd, b["v_iref"], b["mref_vdss"]),
                **{f"hr_{k}": b[f"{k}_vds"] - b[f"{k}_vdss"] for k in spice.HEADROOM_DEVICES},
                v_d1=vdd - n.i1 * n.rd1, v_x=b["v_x"], v_out=b["v_out"])


def headroom_vt(s):
    """3 sigma (V) of the threshold behind each headroom row: 3 sqrt(sum of A_VT^2 / (W L)) over its devices."""
    vt = lambda k: mm.sigma_vt(s["kit_mm"][s["mm"][k]["kind"]]["a_vt"], s["mm"][k]["w"], s["mm"][k]["l"])
    return {row: 3 * mm.rss(vt(k) for k in keys) for row, (keys, _) in HEADROOM_VT.items()}


def gain_3g(s, c, b, t):
    """The budget's 3 GHz gain (dB) from one set of device figures."""
    return at_frequency(s, small_signal(s, c, b, t), 3e9)["gain_db_3g"]


def gain_slopes(s, c, b, t):
    """G1, G2: d gain(3 GHz) / d ln I1 and / d ln I2 (dB per neper), the gain model with M1 (M2 and M3, which
    carries I2) at I (1 +- STEP): their gm, gmb and gds from the stand-alone runs at those currents, the rest as
    at I."""
    keys, sfx = ("gm", "gmb", "gds"), {+1: "p", -1: "n"}
    at = lambda dev, sign: {f"{dev}_{k}": t[f"{dev}{sfx[sign]}_{k}"] for k in keys}
    g1 = lambda sign: gain_3g(s, c, b, {**t, **at("m1", sign)})
    g2 = lambda sign: gain_3g(s, c, {**b, **at("m3", sign)}, {**t, **at("m2", sign)})
    return mm.gain_slope(g1, spice.STEP), mm.gain_slope(g2, spice.STEP)


def mismatch_figures(s, c, b, t, n):
    """The 3 GHz gain's mismatch sigma per device group (mismatch.GROUPS): each device's sigma of ln I from the kit's
    figures at its in-circuit gm/Id, its length copy and its draws; the transfers of mismatch.py; the gain's slopes."""
    q = lambda key, p: b[f"q_{key}_{p}"]
    sig, dev = {}, {}
    for key, z in s["mm"].items():
        if key not in mm.DEVICES:
            continue
        gm_id = q(key, "gm") / q(key, "ids")
        eps_l = float(np.log(t[f"{key}l1_ids"] / t[f"{key}l0_ids"]))
        kit = {**s["kit_mm"][z["kind"]], "eps_l": eps_l}
        sig[key] = mm.sigma_ln_i(gm_id, z["w"], z["l"], z["n"], kit)
        dev[key] = {"gm_id": gm_id, "eps_l": eps_l, "n": z["n"], "sigma": sig[key]}
    rs = b["v_ns"] / q("bmn2", "ids")
    m_loop = q("bmn1", "ids") / q("bmn2", "ids")
    iref = b["mref_ids"] - b["mco_ids"]
    bias = mm.bias_transfers(rs, q("bmn1", "gm"), q("bmn2", "gm"), q("bmn2", "gmb"), m_loop, b["mref_ids"] / iref)
    cg = mm.cg_transfers(n.gm1, n.gmb1, n.gds1, n.i1, s["R_Ls1"], n.rd1, q("m1r", "gm"), q("m1r", "gmb"), n.rr1,
                         b["mp1_ids"])
    r_g3 = b["v_r3"] / q("mg3", "ids")
    cs = mm.cs_transfers(n.gm2, n.gds2, b["m2_ids"], n.gm3_, q("m2r", "gm"), q("m2r", "gds"), b["mp2_ids"],
                         q("m3r", "gm") + q("m3r", "gmb"), b["mpc_ids"], mm.diode_r(q("mg3", "gm"), q("mg3", "gmb"), r_g3))
    tr = mm.stage_transfers(bias, cg, cs)
    g1, g2 = gain_slopes(s, c, b, t)
    r = {"mm_g1": g1, "mm_g2": g2, "mm_rs": rs, "mm_m": m_loop,
         "mm_loop_d": mm.loop_d(rs, q("bmn1", "gm"), q("bmn2", "gm"), q("bmn2", "gmb"), m_loop),
         "mm_k_ib1": cg["ib1"], "mm_k_ib2": cs["ib2"], "mm_dev": dev}
    for grp, _, keys in mm.GROUPS:
        r[f"mm_{grp}_db"], r[f"mm_{grp}_i1"], r[f"mm_{grp}_i2"] = mm.group_sigma(keys, sig, tr, g1, g2)
    r["mm_rss_db"] = mm.rss(r[f"mm_{grp}_db"] for grp, _, _ in mm.GROUPS)
    return r


def budget(s, c, b, t):
    """All figures of one corner as a flat dict (SI units; per-frequency keys end in _1g, _3g, _5g)."""
    n = small_signal(s, c, b, t)
    r = {**bias_figures(s, c, b, n), **device_figures(n), **match_figures(s, b, n), **headroom_figures(s, b, n),
         **mismatch_figures(s, c, b, t, n), "kcc_db": float(m.db20(m.coupling(n.cc, n.c_g2)))}
    for f in FREQS:
        r.update(at_frequency(s, n, f))
    return r
