"""ip/lna_core.spice is ip/lna.spice's core: the same five leaves on the same nets, without Ls1, LD2, lna_esd and
the wire loads; benches/core_ac.sp puts back Ls1 and LD2 at ip/lna.spice's values, and lna_esd on its nets."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEAVES = {"lna_bias", "lna_mirror", "lna_cg", "lna_cs", "lna_decap"}


def body(path, name):
    """(ports, lines) of .subckt NAME, single-spaced, lower case, comments and continuation-free."""
    ports, out, inside = None, [], False
    for raw in path.read_text().splitlines():
        w = raw.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt" and w[1].lower() == name:
            ports, inside = [x.lower() for x in w[2:]], True
        elif inside and w[0].lower() == ".ends":
            break
        elif inside:
            out.append(" ".join(w).lower())
    assert ports is not None, f"no .subckt {name} in {path}"
    return ports, out


def instances(lines):
    return {ln.split()[0]: ln for ln in lines if ln.startswith("x")}


def test_core_holds_the_five_leaves_of_the_top_level():
    ports, core = body(ROOT / "ip" / "lna_core.spice", "lna_core")
    assert ports == ["rfin", "out", "pk", "en", "vdd", "vss"]
    _, lna = body(ROOT / "ip" / "lna.spice", "lna")
    top = {k: v for k, v in instances(lna).items() if v.split()[-1] in LEAVES}
    assert instances(core) == top
    assert {v.split()[-1] for v in top.values()} == LEAVES
    assert all(ln.startswith("x") for ln in core)            # nothing else: no inductor, no ESD, no wire load


def test_core_bench_puts_back_the_top_level_around_the_core():
    _, lna = body(ROOT / "ip" / "lna.spice", "lna")
    inst = instances(lna)
    deck = [" ".join(ln.split()).lower() for ln in (ROOT / "benches" / "core_ac.sp").read_text().splitlines()
            if ln.strip() and not ln.startswith("*")]
    # Ls1 from RFIN to VSS and LD2 from VDD to PK, the same model and value; VSS is the bench's ground
    for name, nets in (("xls1", "rfin 0"), ("xld2", "vdd pk")):
        w = inst[name].split()
        assert f"{name} {nets} {' '.join(w[3:])}" in deck
    esd = inst["xesd"].split()
    assert esd[1:] == ["rfin", "vdd", "vss", "lna_esd"]
    assert "xesd rfin vdd 0 lna_esd" in deck
    assert "xdut rfin out pk en vdd 0 lna_core" in deck


def test_ip_holds_the_core_and_the_pad_on_the_top_level_nets():
    ports, ip = body(ROOT / "ip" / "lna_ip.spice", "lna_ip")
    assert ports == ["rfin", "out", "pk", "en", "vdd", "vss"]
    _, lna = body(ROOT / "ip" / "lna.spice", "lna")
    assert instances(ip) == {"xcore": "xcore rfin out pk en vdd vss lna_core", "xesd": instances(lna)["xesd"]}
    assert all(ln.startswith("x") for ln in ip)             # Ls1, LD2 and the wire loads stay off the cell


def test_ip_bench_puts_back_ls1_and_ld2_and_nothing_else():
    _, lna = body(ROOT / "ip" / "lna.spice", "lna")
    inst = instances(lna)
    deck = [" ".join(ln.split()).lower() for ln in (ROOT / "benches" / "ip_ac.sp").read_text().splitlines()
            if ln.strip() and not ln.startswith("*")]
    for name, nets in (("xls1", "rfin 0"), ("xld2", "vdd pk")):
        w = inst[name].split()
        assert f"{name} {nets} {' '.join(w[3:])}" in deck
    assert "xdut rfin out pk en vdd 0 lna_ip" in deck
    assert [ln for ln in deck if ln.startswith("x")] == ["xdut rfin out pk en vdd 0 lna_ip",
                                                         "xls1 rfin 0 lna_ind l=18n", "xld2 vdd pk lna_ind l=3.9n"]
    # the rest of the bench is core_ac's: the same source, load, enable and analyses
    core = [" ".join(ln.split()).lower() for ln in (ROOT / "benches" / "core_ac.sp").read_text().splitlines()
            if ln.strip() and not ln.startswith("*")]
    assert [ln for ln in deck if not ln.startswith("x")] == [ln for ln in core if not ln.startswith("x")]
