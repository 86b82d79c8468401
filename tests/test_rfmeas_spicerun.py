"""The command benches' ngspice run (rfmeas/spicerun.py simulate): a stand-in `ngspice` first on PATH, written
by each test, prints what a failed ngspice run prints, or exits 1 after writing its data; every such run must
raise SimulationError. A clean stand-in run raises nothing, and a real ngspice run of a model card with a
parameter the device does not know (ngspice ignores it and exits 0) fails too."""
import os
import shutil

import pytest

from rfmeas.spicerun import SimulationError, simulate

DECK = "* stand-in deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
CHATTER = ("echo 'Note: No compatibility mode selected!'\n"
           "echo 'Circuit: * stand-in deck'\n"
           "echo 'No. of Data Rows : 111'\n")


def stand_in(tmp_path, monkeypatch, body):
    """An executable `ngspice` (a shell script of BODY) in tmp_path/bin, first on PATH; its run folder."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "ngspice"
    exe.write_text("#!/bin/sh\necho \"$@\" > args\n" + CHATTER + body)
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir()
    return run


def test_a_clean_run_passes_and_leaves_its_deck_and_log(tmp_path, monkeypatch):
    run = stand_in(tmp_path, monkeypatch, "echo 'v(a) = 1.000000e+00'\nexit 0\n")
    simulate(run, "op", DECK)
    assert (run / "op.sp").read_text() == DECK
    assert (run / "args").read_text() == "-b op.sp\n"              # batch mode, on the deck, in the run folder
    assert "v(a) = 1.000000e+00" in (run / "op.log").read_text()


# Lines as ngspice 45 prints them (its own strings), each holding one pattern of the scan only.
@pytest.mark.parametrize("line, pattern", [
    ("Error: unknown subckt: xdut.xbias en xdut.iref vdd 0 lna_bias", "Error: unknown subckt"),
    ("unrecognized parameter (bogus) - ignored", r"unrecognized parameter \(bogus\)"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.5e-09, timestep = 1.25e-20", "Timestep too small"),
    ("TWObiasSolve: No Convergence", "No Convergence"),
    ("singular matrix:  check node xdut.g1", "singular matrix"),
])
@pytest.mark.parametrize("stream", ["stdout", "stderr"])
def test_a_run_that_exits_0_with_a_failure_in_its_output_fails(tmp_path, monkeypatch, line, pattern, stream):
    redirect = " >&2" if stream == "stderr" else ""
    run = stand_in(tmp_path, monkeypatch, f"echo '{line}'{redirect}\necho 'v(a) = 1.000000e+00'\nexit 0\n")
    with pytest.raises(SimulationError, match=rf"ngspice run op failed \(exit 0\): .*{pattern}"):
        simulate(run, "op", DECK)
    assert line in (run / "op.log").read_text()


def test_a_run_that_writes_its_data_but_exits_1_fails(tmp_path, monkeypatch):
    run = stand_in(tmp_path, monkeypatch, "printf ' frequency vin\\n 1.0e+09 1.0e+00\\n' > ac.dat\nexit 1\n")
    with pytest.raises(SimulationError, match=r"ngspice run ac failed \(exit 1\).*see .*ac\.log"):
        simulate(run, "ac", DECK)
    assert (run / "ac.dat").is_file()                              # the data alone does not make a good run


def test_a_model_parameter_that_ngspice_ignores_fails_a_real_run(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = ("* a diode card with a parameter the device does not know\nV1 a 0 1\nR1 a b 1k\nD1 b 0 dmod\n"
            ".model dmod d is=1e-14 bogus=3\n.control\nop\nprint v(b)\n.endc\n.end\n")
    with pytest.raises(SimulationError, match=r"\(exit 0\): .*unrecognized parameter \(bogus\)"):
        simulate(tmp_path, "card", deck)
    simulate(tmp_path, "clean", deck.replace(" bogus=3", ""))      # the same deck without it runs clean
