# 1-5 GHz wideband LNA in IHP SG13G2: set-up, the amplifier at typical, the tests and the sign-off.
#   make typical   the whole amplifier at typical (tt, 1.2 V, 27 C, extracted core): every bench in one call
#   make test      measurement and budget tests (pytest), the wire-load and layout-rule checks, then `signoff run`
#                  on each configuration
#   make budget    the error budget at every locked corner
#   make crossings the short benches at the crossings of the ranges (outside CI), recorded in doc/crossings.md
#   make twotone   the transistor two-tone at 4.0/4.04 GHz, extracted core, tt and the four extreme corners
#                  (outside CI), recorded in doc/twotone.md
#   make bondwire  S11 and NF at the package pin with 0.5, 1 and 1.5 nH of bond wire, extracted core, tt and the
#                  four extreme corners (outside CI), recorded in doc/bondwire.md with doc/plots/bondwire.png
#   make p1db      the input 1 dB compression point at 4 GHz, extracted core, tt and the four extreme corners
#                  (outside CI), recorded in doc/p1db.md
#   make sigma     the 3 GHz gain's mismatch sigma per device group (mismatch on one group at a time, 40 samples,
#                  tt, ss_cold, ff_cold, extracted core; outside CI), recorded in doc/sigma.md and doc/sigma.csv
#   make seeds     the ac bench at the five locked corners with 10 mismatch samples for draws 1 to 8 (outside CI),
#                  recorded in doc/seeds.md
#   make layout    the drawn cells, build/gds/{lna_cg,lna_cs,lna_mirror,lna_esd,lna_bias,lna_decap}.gds (and the
#                  placement of three core cells), lna_core (the five core leaves placed and wired,
#                  build/gds/lna_core.gds), lna_ip (the deliverable: lna_core beside lna_esd, the pad's link and
#                  the supply straps, build/gds/lna_ip.gds), lna_esd's and lna_ip's extracted netlists
#                  (make extract-esd, make extract-ip) and lna_ip's LEF abstract (make lef)
#   make lef       the LEF abstracts of the cells in LEF_CELLS (default lna_ip), build/lef/CELL.lef (layout/lef.py)
#   make wireloads ip/lna_wires.spice (committed), the inter-block wire loads that ip/lna.spice includes, measured
#                  on lna_core's extraction less its leaves' (layout/wireloads.py)
#   make layout-png  the layout pictures in doc/ (committed) and lna_ip's pin map (make pinmap)
#   make pinmap    doc/pinmap_lna_ip.rst (committed), the datasheet's pin map, from lna_ip's GDS labels
#   make rules-check  LU.b and TM2.bR as the kit's rule table words them, on every drawn cell (layout/rules.py)
#   make views     what an integrator takes away, in build/views/: the IP's GDS, LEF, netlist and xschem symbol,
#                  the Verilog-A model with its card at each locked corner, the Touchstone files with their
#                  noise block, and a README listing them (python3 -m views; about 7 minutes; outside CI).
#                  For the deliverable lna_ip; CELL=lna_esd (or another drawn cell) builds them for that cell
#   make model     the Verilog-A model, model/lna.va compiled by OpenVAF into build/model/lna.osdi
#   make plots     the datasheet's curves in doc/plots/ (committed; fresh runs, extracted core; outside CI)
#   make touchstone  the IP's own two-port per corner, build/touchstone/lna_<corner>.s2p, with its noise
#                  parameters (NFmin, Gamma_opt, Rn, 0.5 to 6 GHz) in the noise block, and doc/plots/noise_params.png
#                  (outside CI)
#   make datasheet-table  doc/datasheet_results.rst from the last `signoff run signoff/lna.toml` in this tree
# Both main targets run `make setup` first, which installs what the project imports and checks the tools.

PYTHON  ?= python3
# The layout scripts need the klayout module, which the machine's $PYTHON_EXE has.
LAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
CONFIGS := signoff/lna.toml signoff/lna_cg.toml signoff/lna_cs.toml signoff/lna_mirror.toml signoff/lna_esd.toml \
           signoff/lna_bias.toml signoff/lna_decap.toml signoff/lna_core.toml signoff/lna_ip.toml
BENCHES := ac noise sp startup power tran off enable pkg lg_bias lg_mirror model esd_dc esd_tone

.PHONY: setup tools typical test pytest signoff budget budget-record crossings seeds sigma twotone bondwire p1db leaves layout draw-ip layout-png pinmap lef model plots touchstone datasheet-table extract-esd extract-ip wireloads wireloads-check rules-check views clean

setup: tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The machine's tools that no registry serves: a missing one stops the run here, with its name.
tools:
	@for t in ngspice openvaf signoff klayout magic netgen xschem; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" || { echo "missing kit: PDK_ROOT/ihp-sg13g2 (PDK_ROOT='$$PDK_ROOT')" >&2; exit 1; }
	@$(LAYOUT_PY) -c "import klayout.db" 2>/dev/null || { echo "missing tool: the klayout module in $(LAYOUT_PY) (set PYTHON_EXE)" >&2; exit 1; }

# Every bench at typical in one `signoff sim` call on the machine's cores (TYPICAL_J, default nproc), and startup at
# the 10 us ramp of its row in a call of its own beside it (signoff refuses an --at that a deck does not use), its
# output printed after the first's; signoff's output as printed. Exit 1 if either call exits non-zero.
TYPICAL_J ?= $(shell nproc)
typical: setup layout model
	@mkdir -p build/typical; \
	signoff sim signoff/lna.toml startup --corner tt --samples 0 --at tramp=1e-5 --out build/typical/startup \
	  > build/typical/startup.log 2>&1 & su=$$!; \
	signoff sim signoff/lna.toml $(filter-out startup,$(BENCHES)) --corner tt --samples 0 -j $(TYPICAL_J) \
	  --out build/typical/all; rc=$$?; \
	wait $$su || rc=1; cat build/typical/startup.log; exit $$rc

test: setup model pytest wireloads-check rules-check signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout model
	@set -e; for c in $(CONFIGS); do signoff run $$c; done

# The drawn leaves alone (the planted layout faults of a leaf rebuild only these: lna_core's LVS would refuse them).
leaves:
	$(LAYOUT_PY) layout/draw.py
	$(LAYOUT_PY) layout/draw_bias.py
	$(LAYOUT_PY) layout/draw_decap.py

layout: leaves
	$(LAYOUT_PY) layout/draw_core.py
	$(LAYOUT_PY) layout/draw_ip.py
	$(PYTHON) layout/extract_esd.py
	$(PYTHON) layout/extract_ip.py
	$(LAYOUT_PY) layout/lef.py $(LEF_CELLS)

# lna_ip's GDS alone, from the GDS of its two cells that make layout wrote (the planted fault ip_link_open rebuilds
# only this).
draw-ip:
	$(LAYOUT_PY) layout/draw_ip.py

# The abstracts that the configurations of kind analog name (lef = [...]): from each drawn cell's GDS and the
# labels of its top cell (layout/lef.py); a missing GDS fails with its name.
LEF_CELLS ?= lna_cg lna_cs lna_mirror lna_esd lna_ip
lef:
	$(LAYOUT_PY) layout/lef.py $(LEF_CELLS)

# The views of CELL (default lna_ip, the deliverable) in build/views/: every input is checked before any
# simulation, and a missing one (today lna_ip's GDS and subcircuit) stops the target with its name.
CELL ?= lna_ip
views: setup layout model
	$(PYTHON) -m views --cell $(CELL)

# ip/lna_wires.spice from `signoff extract` of lna_core and of each of its five leaves: each inter-cell net's
# capacitance in the core's extraction less the leaves' (layout/wireloads.py); commit the file it writes.
wireloads: setup layout
	$(PYTHON) layout/wireloads.py

# The committed ip/lna_wires.spice against a fresh extraction (into build/): fails, naming each element that moved by
# more than 1 % (or 0.02 fF), when the layout changed and make wireloads was not run and committed (make test runs it).
wireloads-check: layout
	$(PYTHON) layout/wireloads.py --check

# LU.b and TM2.bR as the kit's rule table words them, on every drawn cell (layout/rules.py): the kit's KLayout deck,
# which signoff's DRC runs, checks both more loosely (LU.b by whole Activ polygons, TM2.bR not within one polygon).
# Prints each finding as CELL:drc:CELL/RULE and fails on any, or on a missing GDS (make test runs it).
rules-check: layout
	$(LAYOUT_PY) layout/rules.py

# lna_esd's extracted netlist, build/extracted/lna_esd.spice, from its GDS (the ESD devices by the kit's KLayout
# LVS deck, the wiring's capacitance by Magic): signoff's own extraction does not know the kit's ESD devices.
extract-esd:
	$(PYTHON) layout/extract_esd.py

# lna_ip's extracted netlist, build/extracted/lna_ip.spice: lna_core as `signoff extract` gives it, lna_esd's own
# (make extract-esd first), and what lna_ip's drawing adds, Magic's lna_ip less its two cells (layout/extract_ip.py).
extract-ip:
	$(PYTHON) layout/extract_ip.py

model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	@mkdir -p build/model
	openvaf model/lna.va -o $@

layout-png: layout
	$(LAYOUT_PY) layout/png.py
	$(LAYOUT_PY) layout/pinmap.py lna_ip

# The datasheet's pin map of lna_ip, doc/pinmap_lna_ip.rst (committed), from its GDS labels (layout/pinmap.py).
pinmap: layout
	$(LAYOUT_PY) layout/pinmap.py lna_ip

# The budget prints make sigma's measured sigma per device group beside its own: SIGMA_CSV (default doc/sigma.csv,
# from make sigma); without that file it fails and says so.
SIGMA_CSV ?= doc/sigma.csv
budget: setup
	$(PYTHON) -m budget --sigma-csv $(SIGMA_CSV)

# The committed record of the budget, doc/budget.txt, written by this target from the committed netlists.
budget-record: setup
	@git diff --quiet HEAD -- ip/ budget/ $(SIGMA_CSV) || { echo "budget-record: commit ip/, budget/ and $(SIGMA_CSV) first" >&2; exit 1; }
	@git ls-files --error-unmatch $(SIGMA_CSV) >/dev/null 2>&1 || { echo "budget-record: $(SIGMA_CSV) is not a committed file (make sigma writes doc/sigma.csv)" >&2; exit 1; }
	@{ echo "Generated by \`make budget-record\` (python3 -m budget --sigma-csv $(SIGMA_CSV)) on $$(date -u +%F) at git revision $$(git rev-parse --short HEAD) (schematic netlists of ip/, the kit's models; of the layout only lna_esd's extracted metal on RFIN, a constant in budget/corner.py; the measured sigma per device group from $(SIGMA_CSV)); its full output follows, unedited."; \
	  $(PYTHON) -m budget --sigma-csv $(SIGMA_CSV); } > doc/budget.txt.new \
	  && mv doc/budget.txt.new doc/budget.txt || { rm -f doc/budget.txt.new; exit 1; }

# Slow and cold, fast and hot, passives against transistors, each at 1.08 and 1.32 V, and ss_hot_bcs at 1.32 V
# (crossings/corners.toml): ac, noise, sp, off, power, enable and startup (1 us ramp), two `signoff sim` calls a
# crossing, each one's output recorded as printed in doc/crossings.md; exit 1 if any call exited non-zero.
crossings: setup layout
	bash crossings/run.sh doc/crossings.md

# S11, gain, NF and K at the five locked corners, the start-up at tt and the model's two-tone spectrum at tt
# (model bench), from fresh runs (build/plots/), drawn
# into doc/plots/ with its README; the layout pictures come from layout-png.
plots: setup layout-png model
	$(PYTHON) -m plots

# At each locked corner one `signoff sim benches/extra.toml sp noise noiseparams -j 2` call: the sp bench, its DC
# blocks and load de-embedded, and the noise parameters fitted from the noise bench with its source stepped
# (benches/noiseparams.py), written with scikit-rf; the fit's NF at the noise bench's own source must agree with
# the noise bench within 0.1 dB at 1, 3 and 5 GHz (exit 1 if not). About 80 s a corner.
touchstone: setup layout
	$(PYTHON) -m plots.touchstone

# IIP3 of the transistors (benches/twotone.sp through signoff sim, extracted core, samples 0) at tt and the four
# extreme locked corners, each at -35 and -25 dBm per tone, with the slopes of the fundamental and of IM3 between
# them, and the model's IIP3 beside it where the model bench exists; failures are recorded too.
twotone: setup layout model
	$(PYTHON) -m twotone

# The ac bench for mismatch draws 1 to 8 (`signoff sim ... --seed S`, five locked corners, 10 samples each), each
# call's output recorded as printed in doc/seeds.md; exit 1 if any call exited non-zero.
seeds: setup layout
	bash seeds/run.sh doc/seeds.md

# The gain's sigma per device group: signoff's ac deck at tt, ss_cold and ff_cold with mismatch on one group at
# a time (mm_ok=0 on the rest), 40 samples each, one ngspice a run on the machine's cores.
sigma: setup layout
	$(PYTHON) -m sigma --record doc/sigma

# S11 and NF at the package pin (benches/ac_bond.sp, noise_bond.sp in benches/extra.toml) with 0.5, 1 and 1.5 nH, and
# the pad's own ac and noise beside them, at tt and the four extreme locked corners; the curve at tt.
bondwire: setup layout
	$(PYTHON) -m plots.bondwire

# The input 1 dB compression point at 4 GHz (benches/p1db.sp in benches/extra.toml, rfmeas p1db) at tt and the four
# extreme locked corners, one `signoff sim` call, -j 3; its output recorded as printed. Exit 1 if the call did.
P1DB_CMD = signoff sim benches/extra.toml p1db --corner tt,ss_hot,ss_hot_bcs,ss_cold,ff_cold --samples 0 -j 3 --out build/p1db
p1db: setup layout
	@mkdir -p build; echo "+ $(P1DB_CMD)"; $(P1DB_CMD) > build/p1db.log 2>&1; rc=$$?; cat build/p1db.log; \
	{ echo "# Input 1 dB compression point at 4 GHz"; echo; \
	  echo "Generated by \`make p1db\`, $$(date -u '+%Y-%m-%d %H:%M UTC'), at git revision $$(git rev-parse --short HEAD);"; \
	  echo "not edited by hand. A record outside CI: no row judges it."; echo; \
	  echo "The bench \`benches/p1db.sp\` (configuration \`benches/extra.toml\`): the whole \`lna\` driven by a 50 ohm"; \
	  echo "source through the outside 10 pF DC block, one 4 GHz sine swept in available power from -40 to -7"; \
	  echo "dBm (1 dB apart from -20 dBm), each power a transient of 60 ns from its own operating point; 200 fF in"; \
	  echo "parallel with 2 kohm at OUT, EN tied to VDD through 1 kohm. Its post, \`python3 -m rfmeas p1db\`, reads each"; \
	  echo "power back from the source EMF, |E|^2/(8 x 50 ohm), takes the tone's gain |V(OUT)/E| over the last"; \
	  echo "10 periods, and gives p1db_dbm, the available power at which that gain has fallen 1 dB below the"; \
	  echo "lowest power's, interpolated between the two points around it; av_ss_db is |V(OUT)/V(RFIN)| at the"; \
	  echo "lowest power, vout_p1db_mv the tone's amplitude at OUT at P1dB, settle_db the largest change of the"; \
	  echo "gain over the last 10 ns of a transient (beyond 0.02 dB, no figure). rfmeas/p1db.py says the rest."; \
	  echo; \
	  echo "Netlists: the drawn cells (lna_bias, lna_cg, lna_cs, lna_mirror, lna_esd, lna_decap) from their"; \
	  echo "extraction (\`make layout\`), as the closing line says. The call's output"; \
	  echo "follows as printed, with its exit status."; \
	  echo; echo "    \$$ $(P1DB_CMD)"; sed 's/^/    /' build/p1db.log; echo "    exit status $$rc"; } > doc/p1db.md; \
	echo "p1db: record in doc/p1db.md"; exit $$rc

# The datasheet's per-corner tables from the sign-off run that `make signoff` (or .ci/run) left in build/.
datasheet-table:
	$(PYTHON) -m plots.datasheet

clean:
	rm -rf build
