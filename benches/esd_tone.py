"""A large tone at RFIN of the whole IP, powered and unpowered: every MOS's largest terminal voltage, and the
rectified currents.

    python3 benches/esd_tone.py [--dbm P] [--ghz F]

(--dbm and --ghz run another tone by hand; signoff runs the stated absolute maximum, PIN_DBM at F_TONE.)

A command bench (signoff), once for each corner, in $SIGNOFF_DIR. The circuit is the ac bench's: the whole IP
(ip/lna.spice, with Ls1 and LD2) on the cells of $SIGNOFF_NETLIST, a 50 ohm source behind the outside 10 pF DC
block, the stated load (200 fF || 2 kohm) at OUT, EN tied to VDD through 1 kohm. The source's tone has the
available power that the datasheet states as the IP's absolute maximum, PIN_DBM at F_TONE. Two transients:
powered (VDD at the corner's supply, from the operating point) and unpowered (VDD held at 0 V by its source,
as in the esd_dc bench: a chip's rail is a low impedance, and a held rail takes the whole diode current).

The MOS devices and the nodes their terminals sit on are read from the netlist (rfmeas.esd_tone); only those
nodes, the pad's and rails' currents and each ESD diode's own current are saved. rfmeas.esd_tone checks that
the last two windows of 10 ns (whole periods of the tone) agree and takes the figures from the last.

Prints, for each state (on, off): tone_<state>_vmax_v (the largest of every MOS's |Vgs|, |Vgd|, |Vds|, |Vgb|),
tone_<state>_vgsd_v (largest |Vgs| or |Vgd|: an extracted device may swap d and s), tone_<state>_vds_v,
tone_<state>_vgb_v; the means over the window of the current into the pad through the DC block
(tone_<state>_iin_ua, zero once settled), each diode's forward current (tone_<state>_idp_ma, _idn_ma), Ls1's
current (tone_<state>_ils1_ma, to VSS) and the current drawn from the supply (tone_<state>_idd_ma; unpowered,
negative when the pad pushes current into the rail); powered, the change of that current from the quiescent
one (tone_on_didd_ma), I1 and I2 before the tone (i1_ma, i2_ma); then tone_vmax_v, the larger of the two
states' vmax (the row's figure), and tone_pin_dbm and tone_ghz, the tone it was taken at. Messages on stderr
(the worst device of each state). Exits 1, with no figure, when a simulation or a measurement fails.
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfmeas.bias import check_bias                        # noqa: E402
from rfmeas.esd_tone import (enumerate_mos, node_names, read_record,   # noqa: E402
                             settled_figures, worst)
from rfmeas.errors import MeasurementError                # noqa: E402
from rfmeas.spicerun import command_main, simulate        # noqa: E402
from rfmeas.twotone import open_amplitude                 # noqa: E402
from rfmeas.wrdata import read                            # noqa: E402

# The absolute maximum input stated in the datasheet: available power from a 50 ohm source, at 3 GHz where the
# input is matched (see the bench's row in signoff/lna.toml). +10 dBm was the first pick and fails the row at
# ss_cold (1.678 V, M1's gate to the pad's negative peak), +7 dBm leaves 11 mV there (1.639 V): +5 dBm is stated.
PIN_DBM = 5.0
F_TONE = 3e9
RS = 50.0
WINDOW = 10e-9                # s, each of the two compared windows: 30 periods at 3 GHz
T_STOP = 100e-9               # s: 300 periods; the DC block and Ls1 settle in about 1 ns, G2 behind RB2 in tens
STEPS_PER_PERIOD = 100        # largest time step: a 0.05 % error on a sampled peak
TOP_NODES = ("rfin", "out", "en", "vdd", "0")      # Xdut's nets, in lna's port order
CHUNK = 24                    # node voltages per wrdata file (short command lines)
DIODES = {"idp": "@d.xdut.xesd.xdp.diodevdd_2kv[id]", "idn": "@d.xdut.xesd.xdn.diodevss_2kv[id]"}
CURRENTS = ("iin", "idd", "ils1", "idp", "idn")


def amplitude(pin_dbm, rs=RS):
    """Open-circuit peak voltage of a source of rs with available power pin_dbm (rfmeas.twotone)."""
    return open_amplitude(pin_dbm, rs)


def deck(header, netlist, state, vdd, nodes, dbm=PIN_DBM, f=F_TONE):
    name = f"esd_tone_{state}"
    saves = " ".join(f"v({n})" for n in nodes)
    chunks = [nodes[k:k + CHUNK] for k in range(0, len(nodes), CHUNK)]
    writes = "\n".join(f"wrdata {name}_v{k}.dat " + " ".join(f"v({n})" for n in c) for k, c in enumerate(chunks))
    period = 1 / f
    return f"""* esd_tone, {state}: {dbm:g} dBm available at {f / 1e9:g} GHz
.include {header}
.include {netlist}
.include {ROOT / 'ip' / 'lna.spice'}
Vdd  vdd 0 {vdd}
Ren  vdd en 1k
Vs   src 0 dc 0 sin(0 {amplitude(dbm):.9g} {f:.9g})
Rs   src a {RS:g}
Cblk a rfin 10p
Xdut rfin out en vdd 0 lna
Rl   out 0 2k
Cl   out 0 200f
.control
set wr_singlescale
set wr_vecnames
save v(src) v(a) vdd#branch l.xdut.xls1.lser#branch l.xdut.xld2.lser#branch {DIODES['idp']} {DIODES['idn']}
save {saves}
tran {period / STEPS_PER_PERIOD:.6g} {T_STOP:.6g} 0 {period / STEPS_PER_PERIOD:.6g}
let iin = (v(src) - v(a))/{RS:g}
let idd = -i(vdd)
let ils1 = i(l.xdut.xls1.lser)
let ild2 = i(l.xdut.xld2.lser)
let idp = {DIODES['idp']}
let idn = {DIODES['idn']}
wrdata {name}_i.dat {' '.join(CURRENTS)} ild2
{writes}
.endc
.end
"""


def run_state(run, header, netlist, state, vdd, devices, nodes, dbm, f):
    simulate(run, f"esd_tone_{state}", deck(header, netlist, state, vdd, nodes, dbm, f))
    files = [run / f"esd_tone_{state}_i.dat"] + sorted(run.glob(f"esd_tone_{state}_v*.dat"))
    periods = round(WINDOW * f)
    t, volts, amps = read_record(files, nodes, CURRENTS, f, periods)
    per_dev, means = settled_figures(t, volts, amps, devices, f, periods)
    v, dev, pair = worst(per_dev)
    print(f"esd_tone {state}: largest {pair} {v:.4f} V at {dev} "
          f"({len(devices)} MOS, {len(nodes)} nodes)", file=sys.stderr)
    p = f"tone_{state}_"
    figs = {p + "vmax_v": v,
            p + "vgsd_v": max(max(d["vgs"], d["vgd"]) for d in per_dev.values()),
            p + "vds_v": max(d["vds"] for d in per_dev.values()),
            p + "vgb_v": max(d["vgb"] for d in per_dev.values()),
            p + "iin_ua": means["iin"] * 1e6,
            p + "idp_ma": means["idp"] * 1e3, p + "idn_ma": means["idn"] * 1e3,
            p + "ils1_ma": means["ils1"] * 1e3, p + "idd_ma": means["idd"] * 1e3}
    first = read(files[0])
    return figs, {k: float(first.vecs[k][0]) for k in ("ils1", "ild2", "idd")}


def measure(run, header, netlist, vdd, dbm=PIN_DBM, f=F_TONE):
    if round(WINDOW * f) < 10 or abs(WINDOW * f - round(WINDOW * f)) > 1e-6:
        raise MeasurementError(f"tone {f / 1e9:g} GHz: {WINDOW * 1e9:g} ns must hold 10 or more whole periods")
    devices = enumerate_mos([netlist, ROOT / "ip" / "lna.spice"], "lna", TOP_NODES)
    nodes = node_names(devices)
    figs_on, q = run_state(run, header, netlist, "on", vdd, devices, nodes, dbm, f)
    check_bias(q["ils1"], q["ild2"])          # the operating point before the tone: the IP on
    figs_off, _ = run_state(run, header, netlist, "off", 0.0, devices, nodes, dbm, f)
    figs = {**figs_on, "tone_on_didd_ma": figs_on["tone_on_idd_ma"] - q["idd"] * 1e3,
            "i1_ma": q["ils1"] * 1e3, "i2_ma": q["ild2"] * 1e3, **figs_off}
    figs["tone_vmax_v"] = max(figs["tone_on_vmax_v"], figs["tone_off_vmax_v"])
    figs["tone_pin_dbm"], figs["tone_ghz"] = dbm, f / 1e9
    return figs


def main(argv):
    parser = argparse.ArgumentParser(prog="esd_tone.py", description=__doc__.splitlines()[0])
    parser.add_argument("--dbm", type=float, default=PIN_DBM, help="available power, dBm")
    parser.add_argument("--ghz", type=float, default=F_TONE / 1e9, help="tone frequency, GHz")
    args = parser.parse_args(argv)

    def go(env):
        vdd = float(env["SIGNOFF_VDD"])
        if not 0.5 < vdd < 2:
            raise MeasurementError(f"SIGNOFF_VDD = {vdd:g} V is no supply of this IP")
        return measure(Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd,
                       args.dbm, args.ghz * 1e9)
    return command_main("esd_tone", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"), go)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
