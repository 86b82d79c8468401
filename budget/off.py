"""The power-down current per device, at the power-down row's condition (netlist.off_condition: idd_off_hot, ff at
1.32 V and 105 C): the whole lna at .op with EN low through 1 kohm to VSS, RFIN to VSS through Ls1 alone, OUT
with its 2 kohm load, whose current (through LD2 and RD2) is not the IP's.

Every current the IP draws from VDD enters through a MOS with its drain or source on VDD (among them the EN
header MHD over RD1, which carries M1's leakage), or through a resistor from VDD into the M2/M3 stack (LD2,
RD2). So the IP's own current is
    I_IP = I(VDD) - I(load) = sum over the paths of |ids| of each path's device at VDD (MHD; M3 for the
           resistor-fed stack) + the junctions' and gates' leakage,
and a device below one of these (M2 under M3, an NMOS under a PMOS source) carries a share of the same current:
it is listed but not added. Then the same .op with the kit's mismatch libraries at seeds 1 to 10 (fixed) gives
the spread of I_IP: least, greatest and the samples' sigma.
"""
import math
import statistics

CELLS = ("lna_bias", "lna_mirror", "lna_cg", "lna_cs")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PATHS = ("M1, through RD1 and the EN header MHD", "the M2/M3 stack, through LD2 and RD2", "the bias PMOS MP1, MP2, MP3",
         "the mirror's PMOS MPD and its sources MP1, MP2, MPC", "the rest, each with a terminal on VDD")
NAMED = {("lna_cg", "XMHD"): 0, ("lna_cs", "XM3"): 1,
         ("lna_bias", "XMP1"): 2, ("lna_bias", "XMP2"): 2, ("lna_bias", "XMP3"): 2,
         ("lna_mirror", "XMPD"): 3, ("lna_mirror", "XMP1"): 3, ("lna_mirror", "XMP2"): 3, ("lna_mirror", "XMPC"): 3}
SERIES = "below a counted device (a share of its current, not added)"
SEEDS = tuple(range(1, 11))
LISTED_A = 1e-9       # devices listed from 1 nA


def stem(name):
    """The budget device an instance belongs to: XMN1a -> XMN1 (a lettered run), XMPEN -> XMPEN."""
    head, last = name[:-1], name[-1]
    return head if last.islower() and head and head == head.upper() else name


def devices(d):
    """[(cell, device, [instances], kind, nodes)] of every MOS in the IP's cells, a lettered run as one device."""
    out = []
    for cell in CELLS:
        seen = {}
        for inst in d.cells[cell].values():
            if inst.model in MOS:
                seen.setdefault(stem(inst.name), []).append(inst)
        for name, members in seen.items():
            g = d.group(cell, name) if len(members) > 1 else None      # checks the run is one parallel device
            insts = g.members if g else members
            out.append((cell, name, [i.name for i in insts], insts[0].model.split("_")[-1], insts[0].nodes))
    return out


def path_of(cell, name, nodes):
    """Index into PATHS of a device that draws from VDD, or SERIES for one below such a device."""
    if (cell, name) in NAMED:
        return NAMED[(cell, name)]
    drain, source = nodes[0].lower(), nodes[2].lower()
    return len(PATHS) - 1 if "vdd" in (drain, source) else SERIES


def paths(devs, ids):
    """Group the devices' |ids| (A) by path: {path: {'sum': A, 'listed': [(cell, device, A)], 'small': (n, A)}}
    with the SERIES devices under their own key, listed only."""
    out = {p: {"sum": 0.0, "listed": [], "small": [0, 0.0]} for p in (*PATHS, SERIES)}
    for cell, name, _, _, nodes in devs:
        i = abs(ids[(cell, name)])
        p = path_of(cell, name, nodes)
        row = out[SERIES if p == SERIES else PATHS[p]]
        row["sum"] += i
        if i >= LISTED_A:
            row["listed"].append((cell, name, i))
        else:
            row["small"][0] += 1
            row["small"][1] += i
    for row in out.values():
        row["listed"].sort(key=lambda x: -x[2])
    return out


def ip_current(i_vdd, i_load):
    """The IP's own supply current: I(VDD) less the load resistor's, I_IP = I(VDD) - I(load)."""
    return i_vdd - i_load


def counted(groups):
    """Sum of the paths from VDD (the SERIES devices not added)."""
    return sum(groups[p]["sum"] for p in PATHS)


def spread(totals):
    """Least, greatest and the samples' sigma (n - 1) of the mismatch samples' I_IP."""
    v = [float(x) for x in totals]
    if len(v) < 2 or not all(math.isfinite(x) for x in v):
        raise ValueError(f"not a set of samples: {totals!r}")
    return {"least": min(v), "greatest": max(v), "sigma": statistics.stdev(v), "n": len(v)}
