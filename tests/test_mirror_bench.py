"""benches/mirror_out.sp loads the mirror with the IP's own CG and CS cells: its RF terminations must be
ip/lna.spice's, and its ratios n_ib1, n_ib2 the mirror's output-to-input widths (MP1, MP2 against MPD)."""
import re
from pathlib import Path

import pytest

from decklines import instance, lines

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "mirror_out.sp"


def size_um(path, name, key):
    m = re.search(rf"\b{key}=([\d.]+)u\b", instance(path, name))
    assert m, f"{path.name}: no {key}=...u on {name}"
    return float(m.group(1))


def bench_param(name):
    found = [ln for ln in lines(BENCH) if re.fullmatch(rf"\.param {name} = (\d+)", ln)]
    assert len(found) == 1, f"no single .param {name} in {BENCH.name}"
    return int(found[0].rsplit(" ", 1)[1])


@pytest.mark.parametrize("name", ["xls1", "xld2"])
def test_rf_terminations_are_the_top_levels_inductors(name):
    # the same lna_ind and value as ip/lna.spice; only the nets differ (VSS is the bench's ground)
    top = instance(ROOT / "ip" / "lna.spice", name).split()
    bench = instance(BENCH, name).split()
    assert bench[3:] == top[3:]
    assert [("0" if n == "vss" else n) for n in top[1:3]] == bench[1:3]


@pytest.mark.parametrize("param, output", [("n_ib1", "xmp1"), ("n_ib2", "xmp2")])
def test_ratios_are_the_mirrors_widths(param, output):
    mirror = ROOT / "ip" / "lna_mirror.spice"
    assert size_um(mirror, output, "l") == size_um(mirror, "xmpd", "l")
    ratio = size_um(mirror, output, "w") / size_um(mirror, "xmpd", "w")
    assert bench_param(param) == pytest.approx(ratio, abs=1e-9)


def test_the_loads_are_the_ips_cells():
    config = (ROOT / "signoff" / "lna_mirror.toml").read_text()
    for cell in ("lna_cg", "lna_cs", "lna_ind"):
        assert f'"ip/{cell}.spice"' in config
    kinds = {ln.split()[0]: ln.split()[-1] for ln in lines(BENCH) if ln.startswith("x")}
    assert kinds["xcg"] == "lna_cg" and kinds["xcs"] == "lna_cs"
    # each mirror output reaches its load through its meter and nothing else
    for meter, net in (("vm1", "ib1"), ("vm2", "ib2"), ("vmc", "ibc")):
        assert instance(BENCH, meter).split()[1:] == [net, net + "l", "0"]
    assert instance(BENCH, "xcg").split()[3] == "ib1l"
    assert instance(BENCH, "xcs").split()[4:6] == ["ib2l", "ibcl"]
