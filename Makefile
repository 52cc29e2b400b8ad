# cascodeladder: build, simulate, sign off
CELLS   := ota intcap bias lvlshift bitdrive
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG  := signoff/cascodeladder.toml
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist schematics rtl model model-params model-step ladder unit typical wake-phases trimfit signoff test clean layout layout-plot extracted

all: schematics netlist rtl model layout extracted

# the OTA's schematic is typed out from a device table; signoff's rebuilt check compares it
schematics: build/gen/ota.sch

build/gen/ota.sch: design/ota_schematic.tcl
	@mkdir -p build/gen
	tclsh $< $@

# leaf cells
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o build/xschem --netlist_filename $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# sequencer, compiled for ngspice's d_cosim (needs the Icarus that ngspice's ivlng runs)
rtl: build/rtl/wake_seq.vvp

build/rtl/wake_seq.vvp: rtl/wake_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the real-number model with its sequencer: compiled in Icarus, linted by Verilator (-Wall,
# no waiver in the model; the measuring bench waives one ZERODLY on its computed delay)
MODEL_SOURCES := rtl/wake_seq.sv model/cascodeladder_model.sv
model: build/model/model_measure.vvp

build/model/model_measure.vvp: $(MODEL_SOURCES) tb/model_measure.sv
	@mkdir -p build/model
	verilator --lint-only -Wall --timing $(MODEL_SOURCES) --top-module cascodeladder_model
	verilator --lint-only -Wall --timing $(MODEL_SOURCES) tb/model_measure.sv --top-module model_measure
	iverilog -g2012 -o $@ $(MODEL_SOURCES) tb/model_measure.sv

# the model's parameter files of the five corners, from the model bench's block runs, into
# build/model/CORNER/ for chip simulations (+cascodeladder_params=...)
MODEL_RUNS := build/signoff/cascodeladder.sim.model/spec/model
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
model-params: all
	rm -rf $(MODEL_RUNS)
	signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 > build/model/params.log 2>&1 || { tail build/model/params.log; exit 1; }
	for corner in $(CORNERS); do \
	  mkdir -p build/model/$$corner; \
	  cp $(MODEL_RUNS)/$$corner/cascodeladder_model.par build/model/$$corner/ || exit 1; \
	done

# the model's edge at three steps on the typical corner's parameters (the step's error)
model-step: model-params
	tclsh benches/model.tcl -steps build/model/tt/cascodeladder_model.par \
	  $$(sed -n 's/^trim_code = //p' $(MODEL_RUNS)/tt/command.log) 0.5 1 2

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
	$(PYTHON_EXE) layout/plot.py $< docs/ota_layout.png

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
	mv build/wake_phases.md docs/wake_phases.md

# trim law: the ac bench's trim tables at five corners, fitted; the report is committed
# signoff sim exits non-zero when any row misses at a corner it is not held at (edge_code8
# away from typical), so its status is not used: the fit stops on a missing or garbled table
TRIM_RUNS := build/signoff/cascodeladder.sim.ac/spec/ac
trimfit: all
	rm -rf $(TRIM_RUNS)
	-signoff sim $(CONFIG) ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 > build/trimfit.log 2>&1
	tclsh design/trim_fit.tcl -runs $(TRIM_RUNS) \
	  -label " at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- xschem spice benches || echo ' with uncommitted changes')" > build/trim_fit.md
	mv build/trim_fit.md docs/trim_fit.md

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
