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
nodes, the pad's and rails' currents and each ESD diode's own current are saved. Each transient runs the state's
SETTLE_PERIODS of the tone, then two windows of 10 ns (whole periods); rfmeas.esd_tone checks that the two
windows agree and takes the figures from the last. A state that is not settled runs once more with twice its
settling periods; still not settled, the bench fails.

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
from rfmeas.esd_tone import (NotSettledError, enumerate_mos, node_names,   # noqa: E402
                             read_record, settled_figures, worst)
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
# Periods of the tone run before the two windows, per state: enough for rfmeas.esd_tone's check that the last two
# windows agree, at every locked corner with 10 ns to spare. Powered, G2 behind RB2 creeps under the rectified tone
# for tens of ns: the check passed from 65 ns of run at ss_cold (not at 60), from 50 to 60 ns at the other corners;
# unpowered, from 40 ns at ss_cold (not at 30) and 30 ns elsewhere (a 100 ns run of each cut short, signoff sim,
# extracted core, no mismatch). A state found not settled runs once more with twice its periods before the windows.
SETTLE_PERIODS = {"on": 165, "off": 90}
RETRY_FACTOR = 2
# Largest time step: a 0.05 % error on a sampled peak. 50 a period cut the run by a tenth only (the solver's own
# step control takes over) and moved the mean pad currents by up to 2.6 uA (tt and ss_cold): kept at 100.
STEPS_PER_PERIOD = 100
TOP_NODES = ("rfin", "out", "en", "vdd", "0")      # Xdut's nets, in lna's port order
CHUNK = 24                    # node voltages per wrdata file (short command lines)
DIODES = {"idp": "@d.xdut.xesd.xdp.diodevdd_2kv[id]", "idn": "@d.xdut.xesd.xdn.diodevss_2kv[id]"}
CURRENTS = ("iin", "idd", "ils1", "idp", "idn")


def amplitude(pin_dbm, rs=RS):
    """Open-circuit peak voltage of a source of rs with available power pin_dbm (rfmeas.twotone)."""
    return open_amplitude(pin_dbm, rs)


def t_stop(f, settle_periods, window=WINDOW):
    """End of the run: the settling periods, then the two compared windows (whole periods of f)."""
    return (settle_periods + 2 * round(window * f)) / f


def deck(header, netlist, state, vdd, nodes, dbm=PIN_DBM, f=F_TONE, settle_periods=None):
    name = f"esd_tone_{state}"
    tstop = t_stop(f, SETTLE_PERIODS[state] if settle_periods is None else settle_periods)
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
tran {period / STEPS_PER_PERIOD:.6g} {tstop:.9g} 0 {period / STEPS_PER_PERIOD:.6g}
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
    periods = round(WINDOW * f)
    settle = SETTLE_PERIODS[state]
    for last_try in (False, True):
        simulate(run, f"esd_tone_{state}", deck(header, netlist, state, vdd, nodes, dbm, f, settle))
        files = [run / f"esd_tone_{state}_i.dat"] + sorted(run.glob(f"esd_tone_{state}_v*.dat"))
        t, volts, amps = read_record(files, nodes, CURRENTS, f, periods)
        try:
            per_dev, means = settled_figures(t, volts, amps, devices, f, periods)
            break
        except NotSettledError as e:
            if last_try:
                raise
            print(f"esd_tone {state}: {e}; run again with {RETRY_FACTOR * settle} periods before the windows",
                  file=sys.stderr)
            settle *= RETRY_FACTOR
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
