# WADQ build

CELLS      := wadq_bias wadq_trimdac wadq_unit wadq_array wadq_driver wadq_comparator wadq_load
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
PYTHON     ?= python3
export PDK := ihp-sg13g2

.PHONY: all netlists layout extracted layout-png rtl syn flow stimuli vectors test clean plots

all: netlists layout extracted rtl syn flow stimuli

netlists: $(NETLISTS)

# xschem needs a writable HOME/.xschem, and memory undo when several run at once
build/xschem/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" \
	  -o $(CURDIR)/build/xschem -N $(@F) $(CURDIR)/$<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# Array layout: Magic writes the .mag files into build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/wadq_array.mag

build/layout/wadq_array.mag: layout/wadq_array.tcl layout/wadq_array_unit.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -f $@

# Extracted array for the benches of the whole IP, its fingers merged so that they run as fast as
# on the schematic; its capacitors are Magic's, unchanged
extracted: build/extracted/wadq_array.merged.spice

build/extracted/wadq_array.spice: build/layout/wadq_array.mag build/xschem/wadq_array.spice build/xschem/wadq_unit.spice
	signoff extract signoff/wadq_array.toml wadq_array
	@test -f $@

build/extracted/wadq_array.merged.spice: build/extracted/wadq_array.spice layout/merge_fingers.py layout/netlist_text.py
	$(PYTHON) layout/merge_fingers.py $< $@

# Layout picture for the documents, from the GDS that the extraction writes
layout-png: doc/wadq_array_layout.png

doc/wadq_array_layout.png: build/extracted/wadq_array.spice layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py -rd gds=build/extracted/wadq_array.gds -rd cell=wadq_array -rd png=$@ -rd width=1400

# Datasheet plots: each script runs its bench through signoff sim and plots from the run folders
plots: all
	$(PYTHON) plots/settling_ss_hot.py doc/settling_ss_hot.png
	$(PYTHON) plots/trim_search.py doc/trim_search.png
	$(PYTHON) plots/unit_mismatch.py doc/unit_mismatch.png

rtl: build/rtl/wadq_ctrl.vvp

build/rtl/wadq_ctrl.vvp: rtl/wadq_ctrl_cosim.sv rtl/wadq_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

vectors: tests/cases/controller_vectors.txt

tests/cases/controller_vectors.txt: model/controller_vectors.py model/controller.py
	$(PYTHON) model/controller_vectors.py $@

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# Controller netlist on the kit's cells, for its power
LIBERTY_TYP := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

syn: build/syn/wadq_ctrl.v

build/syn/wadq_ctrl.v: rtl/wadq_ctrl.sv
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/syn/yosys.log -p "read_slang $<; synth -top wadq_ctrl; \
	  dfflibmap -liberty $(LIBERTY_TYP); abc -liberty $(LIBERTY_TYP); opt_clean; \
	  stat -liberty $(LIBERTY_TYP); write_verilog -noattr $@"

# Controller through the kit's OpenROAD flow, for the power of the routed netlist with its clock tree
# in the whole-circuit bench (about 5 minutes on two cores)
FLOW_RESULTS := build/flow/results/ihp-sg13g2/wadq_ctrl/base

flow: $(FLOW_RESULTS)/6_final.spef

$(FLOW_RESULTS)/6_final.spef: rtl/wadq_ctrl.sv $(wildcard flow/*) benches/flow.py
	$(PYTHON) benches/flow.py build/flow
	@test -f $(FLOW_RESULTS)/6_final.v

STIMULI := benches/whole_stimulus.inc benches/settle_stimulus.inc

stimuli: $(STIMULI)

benches/%_stimulus.inc: benches/stimuli.py model/controller.py
	$(PYTHON) benches/stimuli.py $* $@

# Crossed corners: the shortest bench of each block where supply, temperature, process and
# passives cross, outside CI. Run with make -j2 crossed; every run's log stays in build/crossed.
CROSSED_CORNERS := ss_high_cold ff_low_hot sf_low_hot ss_bcs_cold
CROSSED_BENCHES := array settle trim comparator
CROSSED_LOGS    := $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),build/crossed/$(bench).$(corner).log))

define CROSSED_CONFIG
include = "signoff/wadq.toml"
name = "wadq_crossed"

[[corner]]
name = "ss_high_cold"
process = "ss"
vdd = 1.32
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_low_hot"
process = "ff"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "sf_low_hot"
process = "sf"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ss_bcs_cold"
process = "ss"
vdd = 1.08
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"
endef
export CROSSED_CONFIG

.PHONY: crossed

crossed: $(CROSSED_LOGS)
	@grep -H -E "^(row|exit status|[a-z_]+ [a-z_]+:)" $(CROSSED_LOGS) || true

build/crossed/wadq_crossed.toml: Makefile
	@mkdir -p $(@D)
	@echo "$$CROSSED_CONFIG" > $@

# A failing row is a result here, so a run's exit status is kept in its log and never stops make
build/crossed/%.log: build/crossed/wadq_crossed.toml all
	@echo "crossed: $(basename $*) at $(subst .,,$(suffix $*))"
	@start=$$(date +%s); signoff sim $< $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 -j 1 \
	  --out build/crossed/$* > $@ 2>&1; status=$$?; \
	  echo "exit status $$status after $$(( $$(date +%s) - start )) s" >> $@

# Records over mismatch (make targets, not sign-off)
RECORDS := records/wadq_records.toml
RECORD_RUNS := build/signoff/wadq_records.sim

.PHONY: offset-record trim-record

offset-record: netlists
	signoff sim $(RECORDS) offset --corner ff_cold,ss_hot --samples 30 -j 2
	$(PYTHON) benches/offset_record.py $(RECORD_RUNS).offset/spec/offset doc/offset_record.txt

trim-record: netlists
	signoff sim $(RECORDS) trimsteps --corner tt,ff_cold --samples 30 -j 2
	$(PYTHON) benches/trim_record.py $(RECORD_RUNS).trimsteps/spec/trimsteps doc/trim_steps.txt tt ff_cold

# Model records (numpy, outside CI)
.PHONY: osr-sweep spectrum

osr-sweep: doc/osr_sweep.txt doc/osr_sweep.png

doc/osr_sweep.txt doc/osr_sweep.png &: model/osr_sweep.py model/wadq_model.py model/loop.py model/dac.py model/spectrum.py model/controller.py
	$(PYTHON) model/osr_sweep.py doc/osr_sweep.txt doc/osr_sweep.png

spectrum: doc/model_spectrum.png

doc/model_spectrum.png: model/spectrum_plot.py model/wadq_model.py model/loop.py model/dac.py model/spectrum.py model/controller.py
	$(PYTHON) model/spectrum_plot.py $@
