# Baseband VGA: the VC sweep at typical, the tests and the sign-off
PYTHON ?= python3
SWEEP = build/signoff/vga.sim.sweep/spec/sweep/tt
TWOTONE = build/twotone
MODEL = build/model
MODEL_CORNERS = tt,ss_hot,ff_hot
CROSSINGS = build/crossings
MONTECARLO = build/montecarlo
MONTECARLO_CORNERS = tt,ff_hot
MONTECARLO_SAMPLES = 100
VIEWS = build/views
VIEWS_JOBS = 4

# The design a record was made from; its own generated files in doc/ don't make it dirty
DESCRIBE = { git describe --always; git diff --quiet HEAD -- . ':(exclude)doc' || echo dirty; } | paste -sd-

.PHONY: blocks all sweep twotone model-runs linearity intermod curves test unit rules signoff layout layout-png crossings montecarlo views clean

all: sweep

# Python packages that the measurements, benches and tests import
build/.deps: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# VGA at tt over VC: gain, bandwidth and THD, with the results table and plots
sweep: build/.deps layout
	signoff sim signoff/vga.toml sweep --corner tt
	$(PYTHON) tools/report.py $(SWEEP) doc/img build/sweep_tt.md

# Two-tone intermodulation at 9 dB gain and tt on the transistors, for make intermod
twotone: build/.deps layout
	rm -rf $(TWOTONE)
	mkdir -p $(TWOTONE)
	$(DESCRIBE) >$(TWOTONE)/design.txt
	date +%s >$(TWOTONE)/started.txt
	signoff sim signoff/vga.toml twotone --corner tt -j 1 --out $(TWOTONE)/runs >$(TWOTONE)/sim.log 2>&1; \
		echo $$? >$(TWOTONE)/status.txt
	date +%s >$(TWOTONE)/ended.txt

# The model bench at the corners of the long sweeps; a failed sim is recorded, not stopped on
model-runs: build/.deps layout
	rm -rf $(MODEL)
	mkdir -p $(MODEL)
	$(DESCRIBE) >$(MODEL)/design.txt
	date +%s >$(MODEL)/started.txt
	signoff sim signoff/vga.toml model --corner $(MODEL_CORNERS) -j 3 --out $(MODEL)/runs >$(MODEL)/sim.log 2>&1; \
		echo $$? >$(MODEL)/status.txt
	date +%s >$(MODEL)/ended.txt

# Gain against VC from the model at three corners, with its slope and deviation from a straight line
linearity: model-runs
	$(PYTHON) tools/linearity.py $(MODEL) doc/linearity.md doc/img/linearity.png

# IM3, IIP3 and OIP3 against gain from the model, beside the transistors at 9 dB
intermod: model-runs twotone
	$(PYTHON) tools/intermod.py $(MODEL) $(TWOTONE) doc/intermod.md doc/img/intermod.png

# Datasheet curves at tt from the bw, settle and curves benches, with their table in doc/curves.md.
# Every bench runs even when one fails; the drawing step reports it and exits 1.
curves: build/.deps layout
	$(PYTHON) tools/curves.py run build/curves
	$(PYTHON) tools/curves.py draw build/curves doc/img doc/curves.md

# The whole VGA drawn: every block, the top cell, its LEF and its extraction with the fingers merged;
# vga_core's own extraction for signoff/core.toml
layout: build/extracted/vga.merged.spice build/extracted/vga_core.merged.spice build/layout/vga.lef

# Every drawn block: its own script, which imports the drawing primitives
BLOCKS = vga_core vga_gm12 vga_cmfb vga_bias vga_ctrl vga_capbank

build/layout/%.gds: layout/%.py layout/draw.py build/.deps
	mkdir -p build/layout
	$(PYTHON) layout/$*.py $@

blocks: $(BLOCKS:%=build/layout/%.gds)

# The top script reads the blocks' GDS, and writes vga.em.json beside its own for the em bench
build/layout/vga.gds: layout/vga.py layout/draw.py $(BLOCKS:%=build/layout/%.gds) $(wildcard netlist/*.spice)
	$(PYTHON) layout/vga.py build/layout $@

build/layout/vga.lef: build/layout/vga.gds layout/vga_lef.py
	$(PYTHON) layout/vga_lef.py $< $@

build/extracted/%.merged.spice: build/layout/%.gds layout/extract.toml $(wildcard netlist/*.spice) tools/merge_fingers.py
	signoff extract layout/extract.toml $*
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@

layout-png: build/layout/vga.gds build/layout/vga_core.gds
	$(PYTHON) tools/layout_png.py build/layout/vga.gds doc/img/vga_layout.png
	$(PYTHON) tools/layout_png.py build/layout/vga_core.gds doc/img/vga_core_layout.png

test: unit rules signoff

# The kit's layout rules that the sign-off's DRC deck leaves out, on every drawn cell; exits 1 on a miss
rules: build/.deps blocks build/layout/vga.gds
	$(PYTHON) tools/kit_rules.py $(BLOCKS:%=build/layout/%.gds) build/layout/vga.gds

unit: build/.deps
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when one fails; SIGNOFF FAIL of any exits 1,
# SIGNOFF OPEN (all failures listed in signoff/pending) exits 0.
# The design label goes into each run's folder after the run, because signoff empties the folder first
# and refuses one that it did not make.
signoff: build/.deps layout
	@status=0; \
	for config in vga core blocks top; do \
	  start=$$(date +%s); \
	  design=$$($(DESCRIBE)); \
	  signoff run signoff/$$config.toml || status=1; \
	  if [ -f build/signoff/$$config/.signoff ]; then echo "$$design" >build/signoff/$$config/design.txt; fi; \
	  echo "signoff/$$config.toml took $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# Block benches and the whole VGA's rows at the twelve crossings of the corner ranges, outside CI.
# Three crossings run at once, each with one ngspice at a time; sim exits 1 on a miss, which the record reports.
CROSSING_SIM = signoff sim $(CROSSINGS)/vga_crossings.toml $$(cat $(CROSSINGS)/benches.txt) --corner "$$1" \
	--samples 0 -j 1 --out $(CROSSINGS)/runs/"$$1" >$(CROSSINGS)/runs/"$$1".log 2>&1; echo $$? >$(CROSSINGS)/runs/"$$1".status

crossings: build/.deps layout
	rm -rf $(CROSSINGS)
	mkdir -p $(CROSSINGS)/runs
	$(DESCRIBE) >$(CROSSINGS)/design.txt
	date +%s >$(CROSSINGS)/started.txt
	$(PYTHON) tools/crossings.py config signoff/vga.toml $(CROSSINGS)
	signoff validate $(CROSSINGS)/vga_crossings.limits.toml
	signoff validate $(CROSSINGS)/vga_crossings.toml
	xargs -a $(CROSSINGS)/corners.txt -n 1 -P 3 sh -c '$(CROSSING_SIM)' crossing
	$(PYTHON) tools/crossings.py record $(CROSSINGS) doc/crossings.md

# Mismatch of the gain range at tt and ff_hot, with its table and histograms in doc/.
# sim exits 1 on a miss or a failed sample, which the table reports, so its status is kept rather than stopping make.
montecarlo: build/.deps layout
	rm -rf $(MONTECARLO)
	mkdir -p $(MONTECARLO)
	$(DESCRIBE) >$(MONTECARLO)/design.txt
	date +%s >$(MONTECARLO)/started.txt
	signoff sim signoff/vga.toml gain --corner $(MONTECARLO_CORNERS) --samples $(MONTECARLO_SAMPLES) -j 2 \
		--out $(MONTECARLO)/runs >$(MONTECARLO)/sim.log 2>&1; echo $$? >$(MONTECARLO)/status.txt
	date +%s >$(MONTECARLO)/ended.txt
	$(PYTHON) tools/montecarlo.py $(MONTECARLO) doc/montecarlo.md doc/img/montecarlo.png \
		--corners $(MONTECARLO_CORNERS) --samples $(MONTECARLO_SAMPLES)

# Every row on the schematics beside the last make signoff run on the extraction, in doc/views.md, outside CI.
# signoff run exits 1 on SIGNOFF FAIL, which the record reports, so its status is kept rather than stopping make.
VIEWS_RUN = signoff run $(VIEWS)/vga_schematic.toml -j $(VIEWS_JOBS) --out $(VIEWS)/run

views: build/.deps
	rm -rf $(VIEWS)
	mkdir -p $(VIEWS)
	$(DESCRIBE) >$(VIEWS)/design.txt
	echo '$(VIEWS_RUN)' >$(VIEWS)/command.txt
	$(PYTHON) tools/views.py config signoff/vga.toml $(VIEWS)
	signoff validate $(VIEWS)/vga_schematic.toml
	date +%s >$(VIEWS)/started.txt
	$(VIEWS_RUN) >$(VIEWS)/sim.log 2>&1; echo $$? >$(VIEWS)/status.txt
	date +%s >$(VIEWS)/ended.txt
	$(PYTHON) tools/views.py record $(VIEWS) build/signoff/vga doc/views.md

clean:
	rm -rf build
