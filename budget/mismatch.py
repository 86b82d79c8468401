"""The 3 GHz gain's mismatch per device group, as equations: each device's current error from the kit's mismatch
figures, carried through the bias loop, the mirrors and the replicas into I1 and I2, then into the gain.

A device's error is delta = d ln I at fixed terminal voltages (a stronger device: delta > 0). From the kit's moslv
mismatch library (budget.spice.kit_mismatch): a threshold error A_VT / sqrt(W L), a mobility factor A_mu / sqrt(W L)
(W, L of the whole device: its draws average by area), and a length error sigma_L and width error sigma_W drawn
once per instance of the kit (one per finger where the cell is extracted, netlist.draws):
    sigma_delta^2 = (gm/Id)^2 A_VT^2 / (W L) + A_mu^2 / (W L) + eps_L^2 / n + (sigma_W / (W / n))^2 / n
eps_L = ln(I(L + sigma_L) / I(L)) of a copy of the device at its own terminal voltages (one extra .op); the
mobility factor is taken to move the current one for one (an upper bound where velocity saturates), the width
error likewise. Nothing here runs a simulator: every function is one formula with its derivation beside it.
"""
import math

DB_PER_NEPER = 20 / math.log(10)     # a change of ln|A| by 1 is 8.686 dB


def sigma_ln_i(gm_id, w, l, n, kit):
    """sigma of ln I of one device of total width w and length l (m) drawn n times, at its gm/Id (1/V):
    sqrt((gm/Id)^2 A_VT^2/(W L) + A_mu^2/(W L) + eps_L^2/n + (sigma_W n/W)^2/n).
    kit: {'a_vt' (V m), 'a_mu' (m), 'eps_l' (the copy's ln I change at L + sigma_L), 'sigma_w' (m)}."""
    if not (w > 0 and l > 0 and n >= 1 and gm_id > 0):
        raise ValueError(f"not a device: W {w}, L {l}, {n} draws, gm/Id {gm_id}")
    area = w * l
    return math.sqrt((gm_id * kit["a_vt"]) ** 2 / area + kit["a_mu"] ** 2 / area + kit["eps_l"] ** 2 / n
                     + (kit["sigma_w"] * n / w) ** 2 / n)


def sigma_vt(a_vt, w, l):
    """Threshold sigma of a device of total area W L: A_VT / sqrt(W L) (V)."""
    return a_vt / math.sqrt(w * l)


def loop_d(rs, gm1, gm2, gmb2, m):
    """The constant-gm loop's denominator D (ohm). The loop holds VGS1(M Ib) = VGS2(Ib) + Ib RS, with MN1 at
    M Ib and MN2's source (and VSB) at Ib RS. A threshold error dVT1 of MN1 (dVT2 of MN2) then gives
        dVT1 + M dIb / gm1 = dVT2 + dIb / gm2 + (gmb2 / gm2) RS dIb + RS dIb,
    so dIb / Ib = (dVT1 - dVT2) / (Ib D), D = RS (1 + gmb2/gm2) + 1/gm2 - M/gm1 (gm1, gm2 the whole MN1, MN2).
    Square law with gmb2 = 0: Ib D = (Vov1 - Vov2) / 2, so dIb/Ib = 2 dVT / (Ib RS)."""
    d = rs * (1 + gmb2 / gm2) + 1 / gm2 - m / gm1
    if not d > 0:
        raise ValueError(f"loop denominator D = {d} ohm: the loop has no stable point there")
    return d


def bias_transfers(rs, gm1, gm2, gmb2, m, r3):
    """d ln IREF per delta of each bias device. A delta of MN1 is a threshold error -delta M Ib / gm1 (MN2:
    -delta Ib / gm2); a delta of MP1 raises M by delta (as MN1 weaker: +delta M Ib / gm1), of MP2 lowers it and
    lowers MP3's copy of MP2's current; IREF = I(MP3) - IC, so d ln IREF = r3 d ln I(MP3), r3 = I(MP3) / IREF:
        a = (M / gm1) / D, b = (1 / gm2) / D
        MN1: -a r3    MN2: +b r3    MP1: +a r3    MP2: -(a + 1) r3    MP3: +r3"""
    d = loop_d(rs, gm1, gm2, gmb2, m)
    a, b = m / gm1 / d, 1 / gm2 / d
    return {"bmn1": -a * r3, "bmn2": b * r3, "bmp1": a * r3, "bmp2": -(a + 1) * r3, "bmp3": r3}


def diode_r(gm, gmb, r=0.0):
    """dV/dI at the gate of a diode over a source resistor r (bulk at VSS): dI = gm dVGS - gmb dVSB, VSB = I r,
    so dV = dI (r + (1 + gmb r) / gm)."""
    return r + (1 + gmb * r) / gm


def cg_transfers(gm1, gmb1, gds1, i1, r_ls1, rd1, gm_r, gmb_r, rr1, ib1):
    """d ln I1 per d ln IB1 and per delta of M1R and M1. G1 = V(ib1) through RB1: dG1 = diode_r(M1R, RR1) dIB1,
    and a delta of M1R moves its VGS by -delta IB1 / gm_r. M1 at its source through R(Ls1), its drain through RD1:
        dI1 (1 + (gm1 + gmb1) R_Ls1 + gds1 (RD1 + R_Ls1)) = gm1 dG1 + delta1 I1 = D1 ...
        ib1: gm1 IB1 diode_r / (I1 D1)    m1r: -gm1 IB1 / (gm_r I1 D1)    m1: 1 / D1"""
    d1 = 1 + (gm1 + gmb1) * r_ls1 + gds1 * (rd1 + r_ls1)
    return {"ib1": gm1 * ib1 * diode_r(gm_r, gmb_r, rr1) / (i1 * d1), "m1r": -gm1 * ib1 / (gm_r * i1 * d1),
            "m1": 1 / d1}


def cs_transfers(gm2, gds2, i2, gm3_, gm_2r, gds_2r, ib2, gm_3r_, ibc, r_diode_c):
    """d ln I2 per d ln IB2, d ln IBC and per delta of M2R, M3R, M2, M3. G2 = M2R's gate (RB2 carries no
    current): dG2 = (IB2 / gm_2r) (d ln IB2 - delta_2R) - (gds_2r / gm_2r) dV(xr). M3 holds x = V(ibc) - VGS3, so
    dx = dV(ibc) - dI2 / gm3' + delta3 I2 / gm3'; the replica's xr = V(ibc) + delta_3R IB2 / gm_3r' (IB2 fixed).
        dI2 (1 + gds2 / gm3') = gm2 dG2 + gds2 (dV(ibc) + delta3 I2 / gm3') + delta2 I2,  c = 1 + gds2 / gm3'
        ib2: gm2 IB2 / (gm_2r I2 c)    m2r: -(the same)    m2: 1 / c    m3: (gds2 / gm3') / c
        m3r: -gm2 gds_2r IB2 / (gm_2r gm_3r' I2 c)    ibc: IBC r_c (gds2 - gm2 gds_2r / gm_2r) / (I2 c)
    with r_c = dV(ibc)/dIBC, the cascode gate diode MG3 over RG3 (diode_r)."""
    c = 1 + gds2 / gm3_
    k = gm2 * ib2 / (gm_2r * i2 * c)
    return {"ib2": k, "m2r": -k, "m2": 1 / c, "m3": gds2 / gm3_ / c,
            "m3r": -k * gds_2r / gm_3r_, "ibc": ibc * r_diode_c * (gds2 - gm2 * gds_2r / gm_2r) / (i2 * c)}


# The device groups, named as make sigma's (sigma/__main__.py GROUPS), each with its devices (spice.MISMATCH_DEVICES)
GROUPS = (
    ("bias_mn1", "bias MN1, the 1x diode", ("bmn1",)),
    ("bias_mn2", "bias MN2, the Kx device", ("bmn2",)),
    ("bias_pmos", "bias PMOS pair MP1, MP2 and MP3", ("bmp1", "bmp2", "bmp3")),
    ("mirror_nmos", "mirror NMOS pair MNI, MNO", ("mni", "mno")),
    ("mirror_mpd", "mirror PMOS input MPD", ("mpd",)),
    ("src_ib1", "mirror IB1 source MP1", ("mp1",)),
    ("src_ib2", "mirror IB2 source MP2", ("mp2",)),
    ("src_ibc", "mirror IBC source MPC", ("mpc",)),
    ("m1r", "CG replica M1R", ("m1r",)),
    ("m2r", "CS replica M2R", ("m2r",)),
    ("m3r", "replica cascode M3R", ("m3r",)),
    ("m1", "M1", ("m1",)),
    ("m2", "M2", ("m2",)),
    ("m3", "cascode M3", ("m3",)),
)
DEVICES = tuple(k for _, _, keys in GROUPS for k in keys)
SIGMA_MAX_DB = 0.22    # the plan's sigma target at every corner (architecture section 11, doc/plan-mismatch.md)


# Each device's path to the stage currents: which of IREF's outputs it moves (1: as IREF does) and how.
MIRROR = {"mni": -1.0, "mno": 1.0, "mpd": -1.0}     # IB = IREF exp(delta_MNO - delta_MNI + delta_out - delta_MPD)
SOURCES = {"mp1": "ib1", "mp2": "ib2", "mpc": "ibc"}


def stage_transfers(bias, cg, cs):
    """(d ln I1, d ln I2) per delta of every device, from bias_transfers (d ln IREF), the mirrors (1:1 into IB1,
    IB2, IBC), cg_transfers and cs_transfers:
        d ln I1 = cg[ib1] d ln IB1 + the CG's own;  d ln I2 = cs[ib2] d ln IB2 + cs[ibc] d ln IBC + the CS's own."""
    out = {}
    common = {**bias, **MIRROR}                           # moves IB1, IB2 and IBC alike
    for k, t in common.items():
        out[k] = (cg["ib1"] * t, (cs["ib2"] + cs["ibc"]) * t)
    out["mp1"] = (cg["ib1"], 0.0)
    out["mp2"] = (0.0, cs["ib2"])
    out["mpc"] = (0.0, cs["ibc"])
    for k in ("m1r", "m1"):
        out[k] = (cg[k], 0.0)
    for k in ("m2r", "m3r", "m2", "m3"):
        out[k] = (0.0, cs[k])
    return out


def gain_slope(gain_of, h=0.03):
    """d gain / d ln I (dB per neper) by a central difference of the budget's gain model at I (1 +- h):
    (gain(+h) - gain(-h)) / (ln(1 + h) - ln(1 - h)). gain_of(sign) is the gain (dB) at I (1 + sign h)."""
    if not 0 < h < 0.2:
        raise ValueError(f"relative step {h} outside (0, 0.2)")
    return (gain_of(+1) - gain_of(-1)) / (math.log1p(h) - math.log1p(-h))


def group_sigma(devices, sigma, transfer, g1, g2):
    """The gain's sigma (dB) of one device group and its I1, I2 sigmas (relative): the devices draw independently,
        sigma_gain^2 = sum_k ((G1 t1_k + G2 t2_k) sigma_k)^2,  sigma_I1^2 = sum_k (t1_k sigma_k)^2 (I2 alike),
    G1, G2 the gain's slopes in ln I1, ln I2 (dB per neper), (t1_k, t2_k) = stage_transfers of device k."""
    if not devices:
        raise ValueError("a group with no devices")
    sq = lambda f: math.sqrt(sum(f(k) ** 2 for k in devices))
    return (sq(lambda k: (g1 * transfer[k][0] + g2 * transfer[k][1]) * sigma[k]),
            sq(lambda k: transfer[k][0] * sigma[k]), sq(lambda k: transfer[k][1] * sigma[k]))


def rss(values):
    """Root sum of squares of independent sigmas."""
    v = [float(x) for x in values]
    if not v or not all(math.isfinite(x) and x >= 0 for x in v):
        raise ValueError(f"not a set of sigmas: {values!r}")
    return math.sqrt(sum(x * x for x in v))
