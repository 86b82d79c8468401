"""The two small ngspice runs of each corner, both at .op (one ac point sizes the two cmim capacitors).

bias deck:    the whole lna at .op with the stated load: IREF, IB1, IB2, IBC, I1, I(LD2), node voltages and
              the in-circuit M3 and PMOS current sources; and the kit's rppd and cmim at the drawn sizes.
device deck:  M1 alone (one device of M1's total width and fingers, its L) at I1 = N1 IB1 (source at I1 R(Ls1), drain at VDD - I1 RD1) and M2 alone at I2, the
              circuit's M2 drain current, with its drain at the circuit's V(x) (the replica M2R does not sit
              at M2's VDS, so N2 IB2 is only printed beside it); each gate is servoed to its current, and a
              copy of each device at VDS = 0 on the same gate gives gd0; each again at I (1 +- STEP) for the
              gain's slope in ln I1 and ln I2; and a copy of every device of the mismatch groups at its in-circuit
              terminal voltages, at its L and at L + sigma_L, for the length error's effect on its current.
off deck:     the whole lna at .op with EN low through 1 kohm to VSS, at the power-down row's condition, nominal
              or with the kit's mismatch libraries at a fixed seed: I(VDD), the load's current and every MOS's ids.
"""
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from .errors import NetlistError, SimulationError

NMOS = ("ids", "vgs", "vds", "vsb", "vdss", "gm", "gmb", "gds", "cgs", "cgd", "cgb", "cgsol", "cgdol",
        "cdb", "cjd", "csb", "cjs", "sid")
PMOS = ("ids", "vds", "vdss")
JUNCTIONS = ("cjd", "cdb", "cjs", "csb")
# Of a parallel group, these add (currents, conductances, capacitances, noise); the rest (voltages) are one
# member's, the same for all at .op (no mismatch is drawn in these decks).
SUMMED = {"ids", "gm", "gmb", "gds", "cgs", "cgd", "cgb", "cgsol", "cgdol", "cdb", "cjd", "csb", "cjs", "sid"}
# Devices whose in-circuit VDS - Vdsat the headroom table prints beside the stages and sources:
# key: (cell, device (group), kind, what it is)
HEADROOM_DEVICES = {
    "m1c": ("lna_cg", "XM1", "nmos", "M1"),
    "m2r": ("lna_cs", "XM2R", "nmos", "M2R, CS replica"),
    "m3r": ("lna_cs", "XM3R", "nmos", "M3R, replica cascode"),
    "mno": ("lna_mirror", "XMNO", "nmos", "MNO, mirror NMOS copy"),
    "mpd": ("lna_mirror", "XMPD", "pmos", "MPD, mirror PMOS input"),
    "mn2": ("lna_bias", "XMN2", "nmos", "MN2, bias Kx device"),
    "bp1": ("lna_bias", "XMP1", "pmos", "MP1, bias PMOS at NB"),
    "bp2": ("lna_bias", "XMP2", "pmos", "MP2, bias PMOS at ND"),
}
# The devices of the gain's mismatch groups (and MG3, the cascode gate's diode, for its transfer), probed in circuit
# for ids, gm, gmb, gds and their terminal voltages: key: (cell, device (group), kind)
MISMATCH_DEVICES = {
    "bmn1": ("lna_bias", "XMN1", "nmos"), "bmn2": ("lna_bias", "XMN2", "nmos"),
    "bmp1": ("lna_bias", "XMP1", "pmos"), "bmp2": ("lna_bias", "XMP2", "pmos"), "bmp3": ("lna_bias", "XMP3", "pmos"),
    "mni": ("lna_mirror", "XMNI", "nmos"), "mno": ("lna_mirror", "XMNO", "nmos"), "mpd": ("lna_mirror", "XMPD", "pmos"),
    "mp1": ("lna_mirror", "XMP1", "pmos"), "mp2": ("lna_mirror", "XMP2", "pmos"), "mpc": ("lna_mirror", "XMPC", "pmos"),
    "m1": ("lna_cg", "XM1", "nmos"), "m1r": ("lna_cg", "XM1R", "nmos"),
    "m2": ("lna_cs", "XM2", "nmos"), "m2r": ("lna_cs", "XM2R", "nmos"),
    "m3": ("lna_cs", "XM3", "nmos"), "m3r": ("lna_cs", "XM3R", "nmos"), "mg3": ("lna_cs", "XMG3", "nmos"),
}
Q_PARAMS = ("ids", "gm", "gmb", "gds", "vgs", "vds", "vsb")
STEP = 0.03           # relative step of I1 and I2 for the gain's slope (central difference)
R_TEST = 0.1          # volts across each stand-alone rppd
L_SHEET = (10e-6, 20e-6)   # two lengths at 4 um for the sheet resistance (per drawn square)
F_CAP = 1e9           # the one ac point that sizes CC and CB1
_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)


def kit_mismatch():
    """The kit's MOS mismatch figures, from its moslv mismatch library: per kind, a_vt (V m) and a_mu (m), the
    threshold and mobility errors over sqrt(W L), and sigma_l, sigma_w (m), drawn once per instance."""
    path = kit() / "models" / "sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise SimulationError(f"no mismatch library {path}")
    found = dict(re.findall(r"^\s*\.param\s+sg13g2_lv_(\w+_mm)\s*=\s*(\S+)", path.read_text(), re.M | re.I))
    out = {}
    for kind in ("nmos", "pmos"):
        try:
            v = {k: float(found[f"{kind}_{k}_mm"]) for k in ("delvto", "factuo", "dl", "dw")}
        except (KeyError, ValueError) as e:
            raise SimulationError(f"{path}: no {kind} mismatch figure {e}") from None
        # the library divides delvto and factuo by sqrt(m l w 1e12): W L in um^2, so A is in V um and um
        out[kind] = {"a_vt": v["delvto"] * 1e-6, "a_mu": v["factuo"] * 1e-6, "sigma_l": v["dl"], "sigma_w": v["dw"]}
    return out


def kit():
    """The kit's ngspice folder under $PDK_ROOT; raise if it is not there."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    ng = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (ng / "models" / "cornerMOSlv.lib").is_file():
        raise SimulationError(f"no IHP SG13G2 ngspice models under {ng}")
    return ng


def spiceinit():
    osdi = kit() / "osdi"
    return "\n".join(["set num_threads=1", "set ng_nomodcheck",
                      f"osdi '{osdi / 'psp103.osdi'}'", f"osdi '{osdi / 'r3_cmc.osdi'}'", ""])


def header(title, c, seed=None):
    """The kit's libraries at corner c; with a seed, their mismatch libraries and that seed."""
    m = kit() / "models"
    mm = "" if seed is None else "_mismatch"
    return "\n".join([f"* budget: {title}, corner {c['name']}" + ("" if seed is None else f", mismatch seed {seed}"),
                      f".lib {m / 'cornerMOSlv.lib'} mos_{c['process']}{mm}",
                      f".lib {m / 'cornerRES.lib'} res_{c['res']}{mm}",
                      f".lib {m / 'cornerCAP.lib'} cap_{c['cap']}{mm}",
                      f".lib {m / 'cornerDIO.lib'} dio_{c['process']}",
                      f".temp {c['temp']}", ".options reltol=1e-4" + ("" if seed is None else f" seed={seed}"), ""])


def probes(prefix, path, params):
    """'let' lines naming each operating-point probe of one device: prefix_param. path may be a list, the
    paths of a parallel group's members: then SUMMED parameters are the members' sum, the others the first's."""
    paths = [path] if isinstance(path, str) else list(path)
    if not paths:
        raise NetlistError(f"{prefix}: a group with no members")
    return [f"let {prefix}_{p} = " + (" + ".join(f"@{q}[{p}]" for q in paths) if p in SUMMED else f"@{paths[0]}[{p}]")
            for p in params]


def control(lets, extra=""):
    names = [line.split()[1] for line in lets]
    body = lets + [f"print {n}" for n in names]
    return "\n".join([".control", "op", *body, extra, ".endc", ".end", ""])


def num(x):
    return f"{x:.9g}"


def bias_deck(d, c):
    """The whole lna at .op, and the stand-alone passives of the corner."""
    top = {inst.model: inst.name.lower() for inst in d.cells["lna"].values()}
    for cell in ("lna_bias", "lna_mirror", "lna_cg", "lna_cs", "lna_decap", "lna_esd"):
        if cell not in top:
            raise NetlistError(f"lna has no instance of {cell}")
    # the in-circuit paths of a budget device: one for each member of its parallel group
    x = lambda cell, dev, kind="nmos": [f"n.xdut.{top[cell]}.{n.lower()}.nsg13_lv_{kind}"
                                        for n in d.group(cell, dev).names()]
    rd1, rd2, rr1 = d.dev("lna_cg", "XRD1"), d.dev("lna_cs", "XRD2"), d.dev("lna_cg", "XRR1")
    cc, cb1 = d.dev("lna_cs", "XCC"), d.dev("lna_cg", "XCB1")
    ls1, ld2 = d.dev("lna", "XLs1").name.lower(), d.dev("lna", "XLD2").name.lower()
    cs = top["lna_cs"]
    lines = [header("bias of the whole lna and the kit passives", c),
             *[f".include {p}" for p in d.files()],
             f"Vdd vdd 0 {num(c['vdd'])}", "Ren vdd en 1k", "Xdut rfin out en vdd 0 lna",
             "Rl out 0 2k", "Cl out 0 200f",
             "* rppd at the drawn sizes of RD1, RD2, RR1, and two lengths at W = 4 um for the sheet resistance",
             f"Vt_rd1 t_rd1 0 {R_TEST}", rd1.spice("Xt_rd1", ["t_rd1", "0", "0"]),
             f"Vt_rd2 t_rd2 0 {R_TEST}", rd2.spice("Xt_rd2", ["t_rd2", "0", "0"]),
             f"Vt_rr1 t_rr1 0 {R_TEST}", rr1.spice("Xt_rr1", ["t_rr1", "0", "0"]),
             f"Vt_sa t_sa 0 {R_TEST}", f"Xt_sa t_sa 0 0 rppd w=4u l={num(L_SHEET[0])}",
             f"Vt_sb t_sb 0 {R_TEST}", f"Xt_sb t_sb 0 0 rppd w=4u l={num(L_SHEET[1])}",
             "* CC and CB1 at their drawn sizes, sized by one ac point",
             "Vt_cc t_cc 0 dc 0 ac 1", cc.spice("Xt_cc", ["t_cc", "0"]),
             "Vt_cb1 t_cb1 0 dc 0 ac 1", cb1.spice("Xt_cb1", ["t_cb1", "0"]),
             "* each ESD device of lna_esd alone, its PAD at the circuit's RFIN (a follower) and its VDD at the",
             "* supply: R and C of its junction in series, from one ac point",
             "Et_esd t_esd 0 rfin 0 1",
             *[f"Vt_{n} t_esd p_{n} dc 0 ac 1\nXt_{n} vdd p_{n} 0 {model}" for n, model in d_esd(d)], ""]
    lets = [f"let v_{n} = v({p})" for n, p in (
        ("out", "out"), ("d1", "xdut.d1"), ("iref", "xdut.iref"), ("ib1", "xdut.ib1"), ("ib2", "xdut.ib2"),
        ("ibc", "xdut.ibc"), ("x", f"xdut.{cs}.x"))]
    lets += [f"let i_ls1 = i(l.xdut.{ls1}.lser)", f"let i_ld2 = i(l.xdut.{ld2}.lser)"]
    lets += [f"let r_{n} = {R_TEST}/(-i(vt_{n}))" for n in ("rd1", "rd2", "rr1", "sa", "sb")]
    lets += probes("m1", x("lna_cg", "XM1"), ("ids", "vgs"))
    # junctions of M1 and M2 as drawn (M1 eight instances, M2 six: two outer diffusions an instance, against two
    # in one device of 32 or 30 fingers), summed over each group; the stand-alone runs give everything else
    lets += probes("m1j", x("lna_cg", "XM1"), JUNCTIONS) + probes("m2j", x("lna_cs", "XM2"), JUNCTIONS)
    lets += probes("m1r", x("lna_cg", "XM1R"), ("vgs",))
    lets += probes("m2", x("lna_cs", "XM2"), ("ids", "vds", "vdss"))
    lets += probes("m3", x("lna_cs", "XM3"), NMOS)
    for dev, name in (("XMP1", "mp1"), ("XMP2", "mp2"), ("XMPC", "mpc")):
        lets += probes(name, x("lna_mirror", dev, "pmos"), PMOS)
    lets += probes("mref", x("lna_bias", "XMP3", "pmos"), PMOS)
    lets += probes("mco", x("lna_bias", "XMCO"), ("ids",))     # the supply compensation IC, out of IREF
    for key, (cell, dev, kind) in MISMATCH_DEVICES.items():
        lets += probes(f"q_{key}", x(cell, dev, kind), Q_PARAMS)
    lets += [f"let v_ns = v(xdut.{top['lna_bias']}.ns)", f"let v_r3 = v(xdut.{cs}.r3)"]   # RS's and RG3's drops
    for key, (cell, dev, kind, _) in HEADROOM_DEVICES.items():
        lets += probes(key, x(cell, dev, kind), ("vds", "vdss"))
    lets += ["let v_rfin = v(rfin)", f"let v_vd1 = v(xdut.{top['lna_cg']}.vd1)"]   # RD1's top, under the EN header
    # the supply current by branch (table 0): every device with a terminal on VDD that carries a bias current
    for key, (cell, dev, kind) in SUPPLY_BRANCHES.items():
        lets += probes(f"br_{key}", x(cell, dev, kind), ("ids",))
    lets += ["let i_vdd = -i(vdd)"]
    caps = [f"let c_{n} = -imag(i(vt_{n}))/(2*pi*{F_CAP:g})\nprint c_{n}" for n in ("cc", "cb1")]
    # Z = 1/Y of each ESD branch (the ac source drives PAD through Vt, whose current flows out of its + node)
    esd = [f"let z_{n} = 1/(-i(vt_{n}))\nlet r_{n} = real(z_{n})\nlet c_{n} = -1/(2*pi*{F_CAP:g}*imag(z_{n}))\n"
           f"print r_{n}\nprint c_{n}" for n, _ in d_esd(d)]
    ac = "\n".join([f"ac lin 1 {F_CAP:g} {F_CAP:g}", *caps, *esd])
    extra = ["c_cc", "c_cb1"] + [f"{q}_{n}" for n, _ in d_esd(d) for q in ("r", "c")]
    return "\n".join(lines) + control(lets, ac), [line.split()[1] for line in lets] + extra


# Table 0's supply branches: name -> (cell, device, kind); with I1 (through the header MHD) and I(LD2), these are
# every path from VDD that carries bias current (the rest, switches and leakage, is their difference from I(VDD))
SUPPLY_BRANCHES = {
    "core_mn1": ("lna_bias", "XMP1", "pmos"), "core_mn2": ("lna_bias", "XMP2", "pmos"),
    "iref": ("lna_bias", "XMP3", "pmos"), "eq_ma1": ("lna_bias", "XMA1", "nmos"), "eq_ml": ("lna_bias", "XML", "pmos"),
    "comp": ("lna_bias", "XMCS", "pmos"), "mir_mpd": ("lna_mirror", "XMPD", "pmos"),
    "mir_ma1": ("lna_mirror", "XMA1", "nmos"), "mir_ml": ("lna_mirror", "XML", "pmos"),
    "ib1": ("lna_mirror", "XMP1", "pmos"), "ib2": ("lna_mirror", "XMP2", "pmos"), "ibc": ("lna_mirror", "XMPC", "pmos"),
}


def d_esd(d):
    """(short name, kit subcircuit) of each ESD device of lna_esd: dp, dn."""
    return [(n[1:].lower(), d.dev("lna_esd", n).model) for n in ("XDP", "XDN")]


def servoed(dev, tag, i, vs, vd):
    """One device alone at a forced drain current: Iset into the gate and F drawing Id out of it, so KCL at
    the gate holds Id = Iset; source at vs, drain at vd, bulk at VSS."""
    return [f"Vs{tag} s{tag} 0 {num(vs)}", f"Vd{tag} d{tag} 0 {num(vd)}", f"Vm{tag} d{tag} d{tag}m 0",
            dev.spice(f"X{tag}", [f"d{tag}m", f"g{tag}", f"s{tag}", "0"]), f"Iset{tag} 0 g{tag} {num(i)}",
            f"Fsrv{tag} g{tag} 0 Vm{tag} 1"]


def at_voltages(dev, tag, kind, v, dl=0.0):
    """A copy of one device (its equivalent, at L + dl) with its gate, drain and bulk held at the in-circuit
    vgs, vds, vsb (PSP's own signs: a PMOS's are source-referred magnitudes), source at 0."""
    sgn = 1 if kind == "nmos" else -1
    e = dev.equivalent()
    p = {**e.params, "l": num(e.num("l") + dl)}
    line = " ".join([f"X{tag}", f"d{tag}", f"g{tag}", "0", f"b{tag}", e.model, *(f"{k}={x}" for k, x in p.items())])
    return [f"Vg{tag} g{tag} 0 {num(sgn * v['vgs'])}", f"Vd{tag} d{tag} 0 {num(sgn * v['vds'])}",
            f"Vb{tag} b{tag} 0 {num(-sgn * v['vsb'])}", line]


def device_deck(d, c, i1, vs1, vd1, i2, vd2, vd3, r_ls1=0.0, rd1=0.0, op=None, sigma_l=None):
    """M1 and M2 alone at their budget currents, a copy of each at VDS = 0 on the same gate for gd0, and each
    at I (1 +- STEP) (M1's source and drain moved with its current through R(Ls1) and RD1; M3 beside M2 at the
    same current, from V(x) to V(out) = vd3) for the gain's slope.
    With op (the bias run's figures) and sigma_l ({kind: m}), a copy of every MISMATCH_DEVICES device at its
    in-circuit voltages at L and at L + sigma_l."""
    m1, m2, m3 = d.group("lna_cg", "XM1"), d.group("lna_cs", "XM2"), d.group("lna_cs", "XM3")   # equivalents
    lines = [header("M1, M2 and M3 alone at their budget currents, the mismatch groups' devices at theirs", c),
             "* M1: source at I1 R(Ls1), drain at VDD - I1 RD1, Id = I1", *servoed(m1, "m1", i1, vs1, vd1),
             m1.spice("Xm1z", ["sm1", "gm1", "sm1", "0"]),
             "* M2: source at VSS, drain at the circuit's V(x), Id = I2", *servoed(m2, "m2", i2, 0.0, vd2),
             m2.spice("Xm2z", ["sm2", "gm2", "sm2", "0"]),
             f"* each again at I (1 +- {STEP:g}) for the gain's slope in ln I"]
    nodeset = ["v(gm1)=0.65", "v(gm2)=0.55"]
    for sign, sfx in ((1, "p"), (-1, "n")):
        j1, j2 = i1 * (1 + sign * STEP), i2 * (1 + sign * STEP)
        lines += servoed(m1, f"m1{sfx}", j1, vs1 + (j1 - i1) * r_ls1, vd1 - (j1 - i1) * rd1)
        lines += servoed(m2, f"m2{sfx}", j2, 0.0, vd2)
        lines += servoed(m3, f"m3{sfx}", j2, vd2, vd3)         # M3 carries I2, its source at V(x)
        nodeset += [f"v(gm1{sfx})=0.65", f"v(gm2{sfx})=0.55", f"v(gm3{sfx})={vd2 + 0.55:.3f}"]
    lets = probes("m1", "n.xm1.nsg13_lv_nmos", NMOS) + probes("m1z", "n.xm1z.nsg13_lv_nmos", ("gds",))
    lets += probes("m2", "n.xm2.nsg13_lv_nmos", NMOS) + probes("m2z", "n.xm2z.nsg13_lv_nmos", ("gds",))
    for sfx in ("p", "n"):
        for dev in ("m1", "m2", "m3"):
            lets += probes(f"{dev}{sfx}", f"n.x{dev}{sfx}.nsg13_lv_nmos", ("ids", "gm", "gmb", "gds"))
    if op is not None:
        lines.append("* every device of the mismatch groups at its in-circuit voltages, at L and at L + sigma_L")
        for key, (cell, name, kind) in MISMATCH_DEVICES.items():
            g = d.group(cell, name)
            v = {p: op[f"q_{key}_{p}"] for p in ("vgs", "vds", "vsb")}
            for sfx, dl in (("l0", 0.0), ("l1", sigma_l[kind])):
                lines += at_voltages(g, f"{key}{sfx}", kind, v, dl)
                lets += probes(f"{key}{sfx}", f"n.x{key}{sfx}.nsg13_lv_{kind}", ("ids",))
    lines += [".nodeset " + " ".join(nodeset), ""]
    return "\n".join(lines) + control(lets), [line.split()[1] for line in lets]


def off_deck(d, c, devs, seed=None):
    """The whole lna at .op with EN low through 1 kohm to VSS at condition c (with the kit's mismatch libraries at
    a seed, if given): I(VDD), the load's current (a 0 V source under the 2 kohm) and every device's ids, summed
    over its instances. devs: [(cell, device, [instances], kind, nodes)] (off.devices). Probes o<i>_ids."""
    top = {inst.model: inst.name.lower() for inst in d.cells["lna"].values()}
    lines = [header("power-down current, EN low", c, seed), *[f".include {p}" for p in d.files()],
             f"Vdd vdd 0 {num(c['vdd'])}", "Ren en 0 1k", "Xdut rfin out en vdd 0 lna",
             "Rl out ol 2k", "Vl ol 0 0", "Cl out 0 200f", ""]
    lets = ["let i_vdd = -i(vdd)", "let i_load = i(vl)", "let i_ip = -i(vdd) - i(vl)"]   # the IP's own, in full
    for k, (cell, _, insts, kind, _) in enumerate(devs):
        lets += probes(f"o{k}", [f"n.xdut.{top[cell]}.{n.lower()}.nsg13_lv_{kind}" for n in insts], ("ids",))
    return "\n".join(lines) + control(lets), [line.split()[1] for line in lets]


def run(deck, names):
    """Run one deck in its own temporary folder; return {name: value} for every name, or raise.
    No wall-clock limit: each .op is bounded by ngspice's own iteration counts (itl1, gmin and source
    stepping), so a run ends the same way on a loaded machine as on an idle one."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimulationError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix="budget_") as tmp:
        Path(tmp, ".spiceinit").write_text(spiceinit())
        Path(tmp, "deck.sp").write_text(deck)
        p = subprocess.run([exe, "-b", "deck.sp"], cwd=tmp, capture_output=True, text=True)
    vals, wanted = {}, set(names)
    for line in p.stdout.splitlines():
        m = _LINE.match(line)
        if m and m.group(1).lower() in wanted:
            try:
                vals[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                raise SimulationError(f"unparsed ngspice line: {line!r}") from None
    missing = [n for n in names if n not in vals or not math.isfinite(vals[n])]
    if p.returncode != 0 or missing:
        tail = "\n".join((p.stdout + p.stderr).splitlines()[-15:])
        raise SimulationError(f"{deck.splitlines()[0]}: ngspice exit {p.returncode}, "
                              f"missing {missing[:6]}{'...' if len(missing) > 6 else ''}\n{tail}")
    return {n: vals[n] for n in names}
