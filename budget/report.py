"""Tables of the budget, one per topic, corners as columns; flags name each figure outside its bar."""
from . import measured
from . import mismatch as mm
from . import off as offm
from .corner import C_PAD_SOURCE as PAD_SOURCE, FREQS, GM1_TARGET, GM1_TOL, HEADROOM_VT, MARGIN_V, RIN_WINDOW
from .spice import HEADROOM_DEVICES, STEP

LABEL = 64
COL = 11


def _fmt(x, scale=1.0, nd=2):
    if isinstance(x, str):
        return x
    return f"{x * scale:.{nd}f}"


def row(label, results, key, scale=1.0, nd=2, col=COL):
    """One line: the label, then key from each corner's results (a callable key computes from the dict)."""
    cells = [_fmt(key(r) if callable(key) else r[key], scale, nd) for r in results.values()]
    return f"  {label:<{LABEL}}" + "".join(f"{c:>{col}}" for c in cells)


def table(title, results, rows, flags, col=COL):
    head = f"{title:<{LABEL + 2}}" + "".join(f"{n:>{col}}" for n in results)
    lines = ["", head, "-" * len(head)]
    for spec in rows:
        lines.append(spec if isinstance(spec, str) else row(*spec[:1], results, *spec[1:], col=col))
    lines += [f"  OVER BUDGET: {f}" for f in flags]
    return "\n".join(lines)


def tags():
    return [(f"{f / 1e9:g} GHz", f"_{f / 1e9:g}g") for f in FREQS]


def bias(res, s):
    return table("0. Bias (.op of the whole lna; M1, M2 alone)", res, [
        ("VDD [V]", "vdd"), ("temperature [C]", "temp", 1, 0),
        ("IREF into the mirror, MP3 less IC [uA]", "iref", 1e6, 1),
        ("IC, supply compensation (MCO) [uA]", "ic", 1e6, 1),
        (f"IB1 / IREF (drawn {s['ib1_ratio']:.2f})", "ib1_ratio", 1, 3),
        (f"IB2 / IREF (drawn {s['ib2_ratio']:.2f})", "ib2_ratio", 1, 3),
        (f"IBC / IREF (drawn {s['ibc_ratio']:.2f})", "ibc_ratio", 1, 3),
        f"  drawn: K = {s['K']:g} (MN2 : MN1 widths), M = {s['M']:g} (MP1 : MP2, MN1's current over MN2's); "
        "instances a device: "
        + ", ".join(f"{k} {v}" for k, v in s["instances"].items()),
        (f"I1 = N1 IB1 [mA] (N1 = {s['N1']:g})", "i1", 1e3, 3),
        ("I1 in circuit vs N1 IB1 [%]", "i1_track", 100, 1),
        ("I2 = M2 drain in circuit [mA]", "i2", 1e3, 3),
        (f"I2 vs N2 IB2 (N2 = {s['N2']:g}) [%]", "i2_track", 100, 1),
        ("I(LD2) [mA]", "i_ld2", 1e3, 3),
        ("rppd sheet, per drawn square [ohm]", "rsh", 1, 1),
        ("RD1, rppd alone [ohm]", "rd1_rppd", 1, 1), ("MHD, the EN header over RD1, in circuit [ohm]", "r_mhd", 1, 1),
        ("RD1 = rppd + MHD, M1's load [ohm]", "rd1", 1, 1), ("RD2 [ohm]", "rd2", 1, 1),
        ("RR1 [ohm]", "rr1", 1, 1),
        (f"N1 R(Ls1) [ohm] (R(Ls1) = {s['R_Ls1']:.2f} ohm)", lambda r: s["N1"] * r["r_ls1"], 1, 1),
        ("CC [pF]", "cc", 1e12, 3), ("CB1 [pF]", "cb1", 1e12, 3),
        "  supply current by branch (.op, EN high, the stated load on OUT) [mA]",
        ("  M1 through RD1 and the header MHD, I1", "sup_i1", 1e3, 3),
        ("  the output stack through LD2, I(LD2)", "sup_ld2", 1e3, 3),
        ("    of which the stated load's DC path, V(OUT) / 2 kohm", "sup_load", 1e3, 3),
        ("  bias core, MN1's branch (MP1)", "sup_core_mn1", 1e3, 3),
        ("  bias core, MN2's branch (MP2)", "sup_core_mn2", 1e3, 3),
        ("  IREF's output (MP3), before IC", "sup_iref", 1e3, 3),
        ("  bias equalizer, MA1 and its load ML", lambda r: r["sup_eq_ma1"] + r["sup_eq_ml"], 1e3, 3),
        ("  supply compensation IC (MCS)", "sup_comp", 1e3, 3),
        ("  mirror input MPD", "sup_mir_mpd", 1e3, 3),
        ("  mirror equalizer, MA1 and its load ML", lambda r: r["sup_mir_ma1"] + r["sup_mir_ml"], 1e3, 3),
        ("  IB1 source (MP1), into M1R", "sup_ib1", 1e3, 3),
        ("  IB2 source (MP2), into M2R and M3R", "sup_ib2", 1e3, 3),
        ("  IBC source (MPC), into MG3", "sup_ibc", 1e3, 3),
        ("  the rest (switches, gates, junctions, ESD diodes)", "sup_rest", 1e3, 3),
        ("  I(VDD), the whole supply current", "sup_vdd", 1e3, 3),
        ("  supply power VDD I(VDD) [mW]", lambda r: r["vdd"] * r["sup_vdd"], 1e3, 2),
    ], [])


def match(res, lim):
    lo, hi = RIN_WINDOW
    flags = [f"Re Zin at low frequency at {n} = {r['re_zin_dc']:.1f} ohm, outside {lo:g} to {hi:g} ohm"
             for n, r in res.items() if r["rin_flag"]]
    flags += [f"S11 at {n}, {lab} = {r['s11_db' + t]:.1f} dB, over {lim['s11_max']:g} dB"
              for n, r in res.items() for lab, t in tags() if r["s11_db" + t] > lim["s11_max"]]
    rows = ["  the match window is held on Re Zin, not on 1/gm1: M1's ro and gmb move the input resistance",
            (f"Re Zin low f = (ro+RD1)/(1+gm' ro): sets the match, {lo:g}-{hi:g} [ohm]", "re_zin_dc", 1, 1),
            (f"gm1 [mS] (information: the plan's {GM1_TARGET * 1e3:g} +-{GM1_TOL * 100:g} %, ro left out)", "gm1", 1e3),
            ("gm1 in the plan's window (information)", lambda r: "no" if r["gm1_flag"] else "yes"),
            ("gmb1 [mS]", "gmb1", 1e3),
            ("gds1 [mS]", "gds1", 1e3), ("1/gm1 [ohm]", "inv_gm1", 1, 1), ("1/(gm1 + gmb1) [ohm]", "inv_gm1_", 1, 1),
            ("Rout CG = ro + Rs (1 + gm' ro) [ohm]", "rout_cg", 1, 0),
            ("Cgs1 [fF]", "cgs1", 1e15, 1),
            ("Csb1, summed over M1's drawn instances in circuit [fF]", "csb1", 1e15, 1),
            ("Csb1 of one equivalent device (information) [fF]", "csb1_eq", 1e15, 1),
            ("C_S = Cgs1 + Csb1 + wiring [fF]", "c_s", 1e15, 1),
            f"  the pin's protection (lna_esd), a shunt at RFIN beside Ls1; its metal: {PAD_SOURCE}",
            ("the metal of lna_esd (pad, combs, strap) to substrate [fF]", "c_pad", 1e15, 1),
            ("DP (diodevdd) junction C at the bias [fF] / series R [ohm]",
             lambda r: f"{r['c_dp'] * 1e15:.1f}/{r['r_dp']:.1f}"),
            ("DN (diodevss) junction C at the bias [fF] / series R [ohm]",
             lambda r: f"{r['c_dn'] * 1e15:.1f}/{r['r_dn']:.1f}"),
            ("pin's protection, metal + DP + DN [fF]", "c_esd", 1e15, 1),
            ("VGS(M1) - VGS(M1R) = IB1 RR1 - I1 R(Ls1) [mV]", "dvgs", 1e3, 1),
            ("the same in circuit (its own I1) [mV]", "dvgs_circuit", 1e3, 1)]
    for lab, t in tags():
        rows.append((f"Zin {lab}, G1 grounded [ohm]",
                     lambda r, t=t: f"{r['zin_re' + t]:.1f}{r['zin_im' + t]:+.1f}j"))
    rows += [(f"S11 {lab}, G1 grounded [dB]", "s11_db" + t, 1, 1) for lab, t in tags()]
    rows += [(f"S11 {lab}, with CB1 (nodal) [dB]", "s11_n_db" + t, 1, 1) for lab, t in tags()]
    return table("1. Match", res, rows, flags)


def noise(res, lim):
    flags = [f"NF at {n}, {lab} = {r['nf_db' + t]:.2f} dB, over {lim['nf_max']:g} dB"
             for n, r in res.items() for lab, t in tags() if r["nf_db" + t] > lim["nf_max"]]
    rows = ["  gamma, alpha from the PSP103 channel noise sid = 4kT gamma gd0, gd0 = gds at VDS = 0",
            ("gamma1 = sid1 / (4kT gd0)", "gamma1", 1, 3), ("alpha1 = gm1 / gd0", "alpha1", 1, 3),
            ("gamma1 / alpha1", "ga1", 1, 3),
            ("gamma2 (M2)", "gamma2", 1, 3), ("alpha2 (M2)", "alpha2", 1, 3),
            ("matched limit F_M1 = sid1 / (4kT0 gm'^2 Rs)", "f_m1_text", 1, 3),
            ("matched limit F_RD1 = (T/T0)(Rs/RD1)(1 + 1/gm'Rs)^2", "f_rd1_text", 1, 3)]
    for lab, t in tags():
        rows += [f"  at {lab}: F = 1 + F_M1 + F_RD1 + F_Ls1 + F_ESD + F_stage2",
                 ("Ys = Gs + Y_Ls1 + jw C_S [mS]", lambda r, t=t: f"{r['ys_re' + t] * 1e3:.1f}{r['ys_im' + t] * 1e3:+.1f}j"),
                 ("Y of the pin's protection [mS]",
                  lambda r, t=t: f"{r['y_pin_re' + t] * 1e3:.2f}{r['y_pin_im' + t] * 1e3:+.2f}j"),
                 ("F_M1", "f_m1" + t, 1, 3), ("F_M1 with / without the pin's protection", "f_m1_scale" + t, 1, 3),
                 ("F_RD1", "f_rd1" + t, 1, 3), ("F_Ls1", "f_ls1" + t, 1, 3),
                 ("F_ESD (the diodes' series resistance)", "f_esd" + t, 1, 4),
                 ("F_stage2 (M2, M3, RD2 + R(LD2))", "f_st2" + t, 1, 3), (f"NF {lab} [dB]", "nf_db" + t)]
    return table("2. Noise", res, rows, flags)


def gain(res, lim, spread):
    flags = [f"gain at {n}, {lab} = {r['gain_db' + t]:.2f} dB, under {lim['gain_min']:g} dB"
             for n, r in res.items() for lab, t in tags() if r["gain_db" + t] < lim["gain_min"]]
    if spread > lim["spread_max"]:
        flags.append(f"3 GHz gain spread over the corners = {spread:.2f} dB, over {lim['spread_max']:g} dB")
    rows = [("C_D1 = Cdb1 + Cgd1 + wire + (CC series C_G2) [fF]", "c_d1", 1e15, 1),
            ("C_G2 = Cgs2 + Cgb2 + (1 + A) Cgd2 [fF]", "c_g2", 1e15, 1), ("A = gm2 / (Y_in3 + gds2)", "a2", 1, 2),
            ("Cdb1 in circuit / of one equivalent device [fF]", lambda r: f"{r['cdb1'] * 1e15:.1f}/{r['cdb1_eq'] * 1e15:.1f}"),
            ("Cdb2 in circuit / of one equivalent device [fF]", lambda r: f"{r['cdb2'] * 1e15:.1f}/{r['cdb2_eq'] * 1e15:.1f}"),
            ("C_x (cascode node) [fF]", "c_x", 1e15, 1), ("C_out = 200 fF + Cdb3 + Cgd3 + wiring [fF]", "c_out", 1e15, 1),
            ("gm2 [mS]", "gm2", 1e3), ("CC / (CC + C_G2) [dB]", "kcc_db")]
    for lab, t in tags():
        rows += [f"  at {lab}", ("Av1 = (gm1 + gmb1 + gds1) Z_D1, G1 grounded [dB]", "av1g_db" + t),
                 ("CB1: G1 not a perfect ground [dB]", "cb1_db" + t), ("Av1 [dB]", "av1_db" + t),
                 ("cascode share beta3 [dB]", "beta3_db" + t), ("Av2 = gm2 beta3 Z_out [dB]", "av2_db" + t),
                 (f"gain {lab} [dB]", "gain_db" + t),
                 ("|Z_D1| = |RD1 || ro1 || C_D1| [ohm]", "zd1_abs" + t, 1, 1),
                 ("S1 = d ln|Z_D1| / d ln RD1", "s1" + t, 1, 3),
                 ("|Z_out| = |(RD2 + LD2 || Cpk) || 2k || C_out| [ohm]", "zout_abs" + t, 1, 1),
                 ("S2 = d ln|Z_out| / d ln RD2", "s2" + t, 1, 3)]
    rows.append(f"  3 GHz gain spread, max - min over these corners: {spread:.2f} dB (bar {lim['spread_max']:g} dB)")
    return table("3. Gain (RFIN pin to OUT)", res, rows, flags)


HEADROOM = [("M1 at I1 = N1 IB1: VDD - I1(RD1 + R_Ls1) - Vdsat1", "hr_m1"),
            ("M3: VDD - I(LD2)(RD2 + R_LD2) - V(x) - Vdsat3", "hr_m3"),
            ("M2: V(x) - Vdsat2", "hr_m2"),
            ("IB1 source: VDD - V(ib1) - Vdsat(PMOS)", "hr_ib1"), ("IB2 source: VDD - V(ib2) - Vdsat(PMOS)", "hr_ib2"),
            ("IBC source: VDD - V(ibc) - Vdsat(PMOS)", "hr_ibc"), ("IREF source: VDD - V(iref) - Vdsat(PMOS)", "hr_iref")]
HEADROOM += [(f"{what}, in circuit: VDS - Vdsat", f"hr_{k}") for k, (_, _, _, what) in HEADROOM_DEVICES.items()]


def headroom(res, vt3=None):
    """Table 4: VDS - Vdsat of each device against +MARGIN_V (the flags); with vt3 ({row key: V}), each cell also
    gives 3 sigma of the threshold that moves it (corner.HEADROOM_VT), as the window value +- 3 sigma."""
    bar = MARGIN_V * 1e3
    flags = [f"{lab.split(':')[0]} at {n}: {r[k] * 1e3:.0f} mV over Vdsat, under {bar:.0f} mV"
             for lab, k in HEADROOM for n, r in res.items() if r[k] < MARGIN_V]
    rows = [("VDD [V]", "vdd"), f"  each device's VDS over its Vdsat; bar +{bar:.0f} mV for every row (on the value)"]
    if vt3 is None:
        rows += [(f"{lab} [mV]", k, 1e3, 0) for lab, k in HEADROOM]
    else:
        rows.append("  each cell: the value +- 3 sigma of the threshold of the devices named in [ ] (their area, all "
                    "instances; a pair as the root sum of squares): its window over mismatch")
        names = lambda k: ", ".join(HEADROOM_VT[k][1])
        rows += [(f"{lab} [{names(k)}] [mV]", lambda r, k=k: f"{r[k] * 1e3:.0f}+-{vt3[k] * 1e3:.0f}")
                 for lab, k in HEADROOM]
    return table("4. Headroom at each corner's supply", res, rows, flags)


def friis(res):
    rows = []
    for lab, t in tags():
        rows += [f"  at {lab}", ("F1 = 1 + F_M1 + F_RD1 + F_Ls1 + F_ESD [dB]", "nf1_db" + t),
                 ("G1, available gain of stage 1 [dB]", "G1_db" + t), ("F2 from stage 1's Z_out [dB]", "nf2_db" + t),
                 ("F = F1 + (F2 - 1)/G1 [dB]", "nf_db" + t)]
    return table("5. Friis split", res, rows, [])


def with_measured(res, table_csv, groups):
    """Each corner's figures with the measured sigma (or 'not measured', 'k of n run') of each group as meas_<group>,
    and the measured root sums of squares: meas_rss_ours (the budget's groups), meas_rss_others (the file's other
    groups but 'all'), each 'not measured' unless every group of the set has a sigma at that corner."""
    others = sorted({g for (_, g) in table_csv if g not in groups and g != "all"})

    def rss(cells):
        return mm.rss(cells) if cells and not any(isinstance(x, str) for x in cells) else "not measured"
    out = {}
    for n, r in res.items():
        cell = {g: measured.cell(table_csv, n, g) for g in (*groups, *others, "all")}
        out[n] = {**r, **{f"meas_{g}": v for g, v in cell.items()},
                  "meas_rss_ours": rss([cell[g] for g in groups]), "meas_rss_others": rss([cell[g] for g in others])}
    return out, others


def mismatch(res, s, table_csv, source):
    """Table 6: the 3 GHz gain's mismatch sigma per device group, the budget's own beside the measured one."""
    target = mm.SIGMA_MAX_DB
    flags = [f"3 GHz gain's mismatch sigma at {n} = {r['mm_rss_db']:.3f} dB (budget), over {target:g} dB"
             for n, r in res.items() if r["mm_rss_db"] > target]
    ours = [g for g, _, _ in mm.GROUPS]
    both, others = with_measured(res, table_csv, ours)
    rows = ["  sigma of ln I of each device from the kit's mismatch figures at its in-circuit gm/Id (mismatch.py),",
            "  carried through the loop (dIb/Ib = dVT / (Ib D)), the mirrors (1:1) and the replicas into I1 and I2,",
            f"  then into the gain by its slopes in ln I1 and ln I2 (the budget's gain model at I (1 +- {STEP:.0%}))",
            ("G1 = d gain / d ln I1, G2 = d gain / d ln I2 [dB per neper]",
             lambda r: f"{r['mm_g1']:.2f}/{r['mm_g2']:.2f}"),
            ("loop: RS [ohm] / M = I(MN1) / I(MN2)", lambda r: f"{r['mm_rs']:.0f}/{r['mm_m']:.2f}"),
            ("loop: D = RS (1 + gmb2/gm2) + 1/gm2 - M/gm1 [ohm]", "mm_loop_d", 1, 0),
            ("replicas: d ln I1 / d ln IB1, d ln I2 / d ln IB2", lambda r: f"{r['mm_k_ib1']:.2f}/{r['mm_k_ib2']:.2f}"),
            f"  G1, G2 are secants over +-{STEP:.0%} of I1, I2: where M1 sits at its saturation edge (table 4, M1's rows),",
            "  more current pushes it into triode and G1 turns negative and large; its terms follow that model"]
    for grp, label, keys in mm.GROUPS:
        draws = "+".join(str(s["mm"][k]["n"]) for k in keys)
        rows += [(f"{label} ({draws} draws): budget [dB]", f"mm_{grp}_db", 1, 3),
                 (f"    measured ({grp}) [dB]", f"meas_{grp}", 1, 3)]
    rows += [(f"root sum of squares, budget [dB] (target {target:g} dB)", "mm_rss_db", 1, 3),
             ("    measured, the same groups' root sum of squares [dB]", "meas_rss_ours", 1, 3),
             (f"    measured, groups outside the budget ({', '.join(others) or 'none'}) [dB]", "meas_rss_others", 1, 3),
             ("    measured, every device at once (group all) [dB]", "meas_all", 1, 3)]
    body = table("6. 3 GHz gain's mismatch sigma per device group", both, rows, flags, col=13)
    first, rest = body.split("\n", 3)[:3], body.split("\n", 3)[3]
    return "\n".join(first + [f"  budget: {s.get('draws', 'draws as given')}", f"  measured: {source}"] + [rest])


def spread_tally(tl, lim):
    """Table 7: the nominal corner spread plus 3 sigma at each extreme corner, against the goal's bar."""
    bar, k = tl["bar_db"], tl["k_sigma"]
    per = tl["per_corner"]
    first = next(iter(per.values()))
    lo, hi = first["vdd_lo"], first["vdd_hi"]
    flags = [f"3 GHz tally = {tl['total_db']:.2f} dB, over {bar:g} dB"] if tl["total_db"] > bar else []
    flags += [f"3 GHz tally incomplete: {why}" for why in tl["missing"]]
    rows = [("gain 3 GHz at the corner's own supply [dB]", "gain"),
            ("its mismatch sigma, budget (table 6) [dB]", "sigma", 1, 3),
            f"  information: what the supply alone moves (the tally takes each corner at its own supply)",
            (f"gain 3 GHz at {lo:g} V [dB]", "g_lo"), (f"gain 3 GHz at {hi:g} V [dB]", "g_hi"),
            (f"gain 3 GHz, {hi:g} V less {lo:g} V [dB]", "g_supply"),
            ("  of which cascode share beta3 [dB]", "beta3_supply")]
    head = [f"  tally = (G_hi - G_lo) + {k:g} sigma_hi + {k:g} sigma_lo, the spread over the corners and mismatch "
            f"(review C4)",
            f"  nominal corner spread: {tl['g_hi']:.2f} dB ({tl['hi']}) less {tl['g_lo']:.2f} dB ({tl['lo']}) = "
            f"{tl['spread_db']:.2f} dB",
            f"  {k:g} sigma at {tl['hi']}: {k * tl['sigma_hi']:.2f} dB; {k:g} sigma at {tl['lo']}: "
            f"{k * tl['sigma_lo']:.2f} dB",
            f"  tally: {tl['total_db']:.2f} dB against {bar:g} dB (the goal gain3_spread_db)"]
    head += [f"  information, corners that differ in temperature alone, {a} less {b}: gain {d:+.2f} dB"
             for a, b, d in tl["temp_pairs"]]
    head += [f"  information, corners that differ in the passive corner alone, {a} less {b}: gain {dg:+.2f} dB, where "
             f"(S1 + S2 - 2) 20 log(Rsh) alone gives {dp:+.2f} dB" for a, b, dg, dp in tl["passive_pairs"]]
    body = table(f"7. 3 GHz gain spread tally (bar {bar:g} dB, mismatch included)", per, rows, flags)
    first, rest = body.split("\n", 3)[:3], body.split("\n", 3)[3]
    return "\n".join(first + head + [rest])


def off_current(o):
    """Table 8: the power-down current per path and device at the off row's condition, and its mismatch spread."""
    c, bar = o["condition"], o["bar"]
    ua = lambda x: f"{x * 1e6:.3f}"
    lines = ["", f"8. Power-down current, EN low: {c['process']}, {c['vdd']:g} V, {c['temp']:g} C (res {c['res']}), "
             f"the {o['row']} row's condition (schematic)", "-" * 121,
             "  .op with EN low through 1 kohm to VSS, RFIN to VSS through Ls1, OUT with its 2 kohm load; each MOS's "
             f"|ids| from {offm.LISTED_A * 1e9:g} nA by its path from VDD [uA]"]
    for p in (*offm.PATHS, offm.SERIES):
        g = o["groups"][p]
        tail = f" (+ {g['small'][0]} under {offm.LISTED_A * 1e9:g} nA: {ua(g['small'][1])})" if g["small"][0] else ""
        lines.append(f"  {p}: {ua(g['sum'])}{tail}")
        lines += [f"      {cell + ' ' + name:<24}{ua(i):>8}" for cell, name, i in g["listed"]]
    lines += [f"  sum of the paths from VDD: {ua(o['counted'])} uA",
              f"  the IP's own supply current, I(VDD) less the load's: {ua(o['ip'])} uA "
              f"(the rest, junctions and gates: {ua(o['ip'] - o['counted'])} uA)",
              f"  over {o['spread']['n']} mismatch samples (the kit's mismatch libraries, seeds "
              f"{o['seeds'][0]} to {o['seeds'][-1]}): least {ua(o['spread']['least'])}, greatest "
              f"{ua(o['spread']['greatest'])}, sigma {ua(o['spread']['sigma'])} uA (bar {bar * 1e6:g} uA)"]
    if o["ip"] >= bar:
        lines.append(f"  OVER BUDGET: power-down current {ua(o['ip'])} uA, at or over {bar * 1e6:g} uA")
    if o["spread"]["greatest"] >= bar:
        lines.append(f"  OVER BUDGET: power-down current's greatest sample {ua(o['spread']['greatest'])} uA, at or "
                     f"over {bar * 1e6:g} uA")
    return "\n".join(lines)


def render(res, s, lim, spread, tl, table_csv, source, o):
    return "\n".join([bias(res, s), match(res, lim), noise(res, lim), gain(res, lim, spread),
                      headroom(res, s.get("vt3")), friis(res), mismatch(res, s, table_csv, source),
                      spread_tally(tl, lim), off_current(o)])


def flags(text):
    return [line.strip() for line in text.splitlines() if line.strip().startswith("OVER BUDGET")]
