"""Noise parameters of the IP at the pad (NFmin, Gamma_opt, Rn), 0.5 to 6 GHz: the noise bench's source stepped.

    python3 benches/noiseparams.py        a command bench (benches/extra.toml), one run a corner

The deck is benches/noise.sp itself, taken apart by rfmeas.noiseparams (parse_deck): its supply, EN through
1 kohm, the DC block, the whole lna and the stated load at OUT (2 kohm noiseless, 200 fF), its op and bias
lines; its source, the noiseless Rs, gets an ideal inductor in series, and at each of 23 frequencies Rs, that
inductor and the (ideal) DC block are set for nine source impedances at the pad. The kit's models, the corner
and the cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the extracted core as signoff has it), the top
level from ip/lna.spice. The fit (rfmeas.noiseparams) gives the two-port of the IP at the pad, the outside DC
block de-embedded: it is part of the source.

Writes noiseparams.dat (the fitted parameters at each frequency) in $SIGNOFF_DIR, and prints the figures of
rfmeas.noiseparams.figures (np_nfbench_3g_db is the NF that the fit gives for the noise bench's own source,
50 ohm through its 10 pF block), i1_ma and i2_ma, as `name = value`; exit 1, with no figure, on any failure.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfmeas import noiseparams                          # noqa: E402
from rfmeas.bias import check_bias, read_bias           # noqa: E402
from rfmeas.spicerun import command_main                # noqa: E402

DECK = ROOT / "benches" / "noise.sp"


def bench():
    return noiseparams.parse_deck(DECK.read_text(), str(DECK.relative_to(ROOT)), base=ROOT)


def measure(run, header, netlist):
    b = bench()
    p = noiseparams.run_sweep(run, b, includes=(header, netlist))
    bias = read_bias(run)
    check_bias(bias["i1"], bias["i2"])
    noiseparams.write_table(run / noiseparams.TABLE, p)
    figs = noiseparams.figures(p, b.source)
    figs["i1_ma"], figs["i2_ma"] = bias["i1"] * 1e3, bias["i2"] * 1e3
    return figs


def main():
    return command_main("noiseparams", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"),
                        lambda env: measure(Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"],
                                            env["SIGNOFF_NETLIST"]))


if __name__ == "__main__":
    sys.exit(main())
