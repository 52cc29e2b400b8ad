# cascodeladder: build, simulate, sign off
CELLS   := ota intcap bias lvlshift bitdrive
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG  := signoff/cascodeladder.toml
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: plots tables all netlist schematic-plot rtl ladder unit typical wake-phases trimfit signoff test clean layout layout-plot extracted seqbench seqflow

all: netlist rtl layout extracted

# leaf cells
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o build/xschem --netlist_filename $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# the committed picture of the OTA's schematic: xschem draws it in batch as SVG (light colours,
# the sheet's whole area), xschem/plot.py turns that into a small PNG
schematic-plot: xschem/ota.sch xschem/plot.py
	@mkdir -p build/schematic $(HOME)/.xschem
	rm -f build/schematic/ota.svg
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' \
	  --command 'xschem print svg build/schematic/ota.svg 3560 1000 -180 -1330 4200 -90; exit' \
	  xschem/ota.sch < /dev/null
	@[ -s build/schematic/ota.svg ] || { echo "schematic-plot: xschem wrote no SVG"; exit 1; }
	$(PYTHON_EXE) xschem/plot.py build/schematic/ota.svg doc/ota_schematic.png

# sequencer, compiled for ngspice's d_cosim (needs the Icarus that ngspice's ivlng runs)
rtl: build/rtl/wake_seq.vvp

build/rtl/wake_seq.vvp: rtl/wake_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the sequencer's self-checking bench and reset test in Icarus, and the stock OpenROAD flow
# on it (run folder build/seqflow, two cores); signoff runs both as command benches
seqbench:
	tclsh tb/seqbench.tcl

seqflow:
	tclsh flow/seqflow.tcl

# the OTA drawn in Magic, in batch; Magic exits 0 after a script error, so the log and the
# GDS (written last) decide
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/ota.gds

build/layout/ota.gds: layout/ota.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1
	@if grep -q '^Error' build/layout/magic.log || [ ! -s $@ ]; then grep -i -A3 '^Error' build/layout/magic.log; echo "layout: magic failed, see build/layout/magic.log"; rm -f $@; exit 1; fi
	@grep '^ota:' build/layout/magic.log

# Magic's extraction of the drawn OTA (signoff extract: the LVS match, flat, every finger an
# instance), then its parallel fingers merged into one instance each with m = fingers and
# every parasitic capacitor kept: the netlist signoff/ota.toml names as the OTA's extracted
extracted: build/extracted/ota_merged.spice

# (extracted from a copy of signoff/ota.toml without its extracted key, which names the
# merged netlist this rule is the source of)
build/extracted/ota.spice: build/layout/ota.gds build/xschem/ota.spice signoff/ota.toml
	@mkdir -p build/extracted
	grep -v '^extracted = ' signoff/ota.toml > build/extracted/ota_magic.toml
	signoff extract build/extracted/ota_magic.toml ota

build/extracted/ota_merged.spice: layout/merge_fingers.tcl build/extracted/ota.spice
	tclsh layout/merge_fingers.tcl build/extracted/ota.spice $@

# the committed picture of the layout, drawn by KLayout from the GDS
layout-plot: build/layout/ota.gds
	$(PYTHON_EXE) layout/plot.py $< doc/ota_layout.png

# the datasheet's plots (doc/*.png) from the data files of a whole run's benches; matplotlib in a
# venv of build/. PLOT_RUNS is the run's spec folder, PLOT_LABEL names the run in each picture.
PLOT_RUNS  := build/signoff/cascodeladder/spec
PLOT_LABEL := signoff run signoff/cascodeladder.toml in $(PLOT_RUNS), tree at $(shell git rev-parse --short HEAD 2>/dev/null)
PLOTS      := response noise wake
plots: build/venv/bin/python
	build/venv/bin/python doc/plots.py $(PLOT_RUNS) "$(PLOT_LABEL)" doc $(PLOTS)

# the datasheet's generated tables from the same run: results of both configurations, trim table
REPORTS := build/signoff/cascodeladder/report.json build/signoff/ota/report.json
tables:
	python3 doc/results.py "$(PLOT_LABEL)" $(REPORTS) > build/results.md
	python3 doc/trim_table.py $(PLOT_RUNS) "$(PLOT_LABEL)" > build/trim_table.md
	mv build/results.md doc/results.md
	mv build/trim_table.md doc/trim_table.md

build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib==3.11.2

# ladder synthesis, checked against the specification's function
ladder:
	tclsh design/ladder.tcl -check

# the filter at typical: response after trim and the wake-up
typical: all
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) tran --corner tt

# wake-up at four phases of the tone against I1's release, five corners; the table is committed
wake-phases: all
	signoff sim $(CONFIG) tran --corner tt,ss_cold,ss_hot,ff_cold,ff_hot \
	  --at tone_offset=0,90,180,270 -j $$(nproc) > build/wake_phases.log 2>&1 || { tail build/wake_phases.log; exit 1; }
	tclsh benches/wake_phases.tcl build/wake_phases.log \
	  " at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- xschem spice benches rtl signoff layout || echo ' with uncommitted changes')" > build/wake_phases.md
	mv build/wake_phases.md doc/wake_phases.md

# trim law: the ac bench's trim tables at five corners, fitted; the report is committed
# signoff sim exits non-zero when any row misses at a corner it is not held at (edge_code8
# away from typical), so its status is not used: the fit stops on a missing or garbled table
TRIM_RUNS := build/signoff/cascodeladder.sim.ac/spec/ac
trimfit: all
	rm -rf $(TRIM_RUNS)
	-signoff sim $(CONFIG) ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 > build/trimfit.log 2>&1
	tclsh design/trim_fit.tcl -runs $(TRIM_RUNS) \
	  -label " at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- xschem spice benches || echo ' with uncommitted changes')" > build/trim_fit.md
	mv build/trim_fit.md doc/trim_fit.md

# the whole sign-off of both configurations: the filter, and the drawn OTA alone; only
# SIGNOFF PASS is signed off. Both run even when the first fails.
signoff: all
	@status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/ota.toml || status=1; \
	exit $$status

# own measurement scripts: short tests with known answers
unit:
	@passed=0; failed=0; \
	for test in tests/*.test; do \
	  if tclsh $$test; then passed=$$((passed+1)); else failed=$$((failed+1)); echo "FAILED: $$test"; fi; \
	done; \
	echo "unit: $$passed passed, $$failed failed"; [ $$failed -eq 0 ]

test: ladder unit signoff

clean:
	rm -rf build
