"""benches/esd_dc.sp's top level is ip/lna.spice's less Ls1: the same leaves on the same nets, so that the DC
bench sweeps the IP as built, only without the inductor that would hold RFIN under the diodes' knees."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def subckt(path, name):
    """(ports, instance lines with single spaces, lower case) of .subckt NAME in a SPICE file."""
    body, ports, inside = [], None, False
    for raw in path.read_text().splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            ports, inside = [w.lower() for w in words[2:]], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside:
            body.append(" ".join(words).lower())
    assert ports is not None, f"no .subckt {name} in {path}"
    return ports, body


def test_dc_top_level_is_the_ip_less_ls1():
    ports, lna = subckt(ROOT / "ip" / "lna.spice", "lna")
    bench_ports, bench = subckt(ROOT / "benches" / "esd_dc.sp", "lna_esd_dc")
    assert bench_ports == ports
    instances = [ln for ln in lna if ln.startswith("x")]
    ls1 = [ln for ln in instances if ln.split()[0] == "xls1"]
    assert len(ls1) == 1
    # the wire loads (capacitors) play no part at DC; every other instance of the IP is there, none besides
    assert sorted(bench) == sorted(ln for ln in instances if ln not in ls1)
