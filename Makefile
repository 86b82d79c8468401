# 1-5 GHz wideband LNA in IHP SG13G2: set-up, the amplifier at typical, the tests and the sign-off.
#   make typical   the whole amplifier at typical (tt, 1.2 V, 27 C, schematic): every bench, figures printed
#   make test      measurement and budget tests (pytest), then `signoff run` on each configuration
#   make budget    the error budget at every locked corner
#   make crossings the short benches at the crossings of the ranges (outside CI), recorded in doc/crossings.md
#   make layout    the drawn core cells, build/gds/{lna_cg,lna_cs,lna_mirror}.gds (and the placement of the three)
#   make layout-png  the layout pictures in doc/ (committed)
# Both main targets run `make setup` first, which installs what the project imports and checks the tools.

PYTHON  ?= python3
# The layout scripts need the klayout module, which the machine's $PYTHON_EXE has.
LAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
CONFIGS := signoff/lna.toml signoff/lna_cg.toml signoff/lna_cs.toml signoff/lna_mirror.toml
BENCHES := ac noise sp startup power tran off enable pkg lg_bias lg_mirror

.PHONY: setup tools typical test pytest signoff budget crossings layout layout-png clean

setup: tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The machine's tools that no registry serves: a missing one stops the run here, with its name.
tools:
	@for t in ngspice signoff; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" || { echo "missing kit: PDK_ROOT/ihp-sg13g2 (PDK_ROOT='$$PDK_ROOT')" >&2; exit 1; }
	@$(LAYOUT_PY) -c "import klayout.db" 2>/dev/null || { echo "missing tool: the klayout module in $(LAYOUT_PY) (set PYTHON_EXE)" >&2; exit 1; }

# One bench at a time at typical; startup takes the 10 us ramp of its row.
typical: setup layout
	@set -e; for b in $(BENCHES); do \
	  at=""; [ $$b = startup ] && at="--at tramp=1e-5"; \
	  signoff sim signoff/lna.toml $$b --corner tt --samples 0 $$at | grep -E "^$$b tt" ; \
	done

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@set -e; for c in $(CONFIGS); do signoff run $$c; done

layout:
	$(LAYOUT_PY) layout/draw.py

layout-png: layout
	$(LAYOUT_PY) layout/png.py

budget: setup
	$(PYTHON) -m budget

# Slow and cold, fast and hot, passives against transistors, each at 1.08 and 1.32 V (crossings/corners.toml):
# ac, noise, sp, off, power, enable and startup (1 us ramp) through signoff sim; failures are recorded too.
crossings: setup layout
	$(PYTHON) -m crossings

clean:
	rm -rf build
