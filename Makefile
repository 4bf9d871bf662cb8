# dobra-lna build, simulation and sign-off

CELLS     := lna_stage1 lna_stage2 det_pair lna_bias atest_mux
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS   := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MERGED    := build/merged/lna_top.spice
BENCHES   := sp noise chip infer detector power startup two_tone
SIGNOFF   := signoff

.PHONY: all build netlist rtl layout merged test sim check calibrate sweep reltol crossings infer-bond layout-png plots results clean \
        seq seq-reset flow model-params model-defaults model-compression model-band model-bond model-records \
        infer-track tone-level

all: build

build: netlist rtl layout merged build/layout/lna_top.lef

netlist: $(NETLISTS)

# xschem wants a ~/.xschem; an empty HOME has none
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# drawn cells: each script writes its GDS into the current folder
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@[ -s $@ ] || { echo "magic wrote no $@ (see build/layout/$*.log)"; exit 1; }

# the top cell reads its children's GDS, so they come first
build/layout/lna_top.gds: $(CELLS:%=build/layout/%.gds)

# the top cell's schematic: the leaf netlists and the upper level in one file,
# since LVS takes subcircuits only from the cell's own files
build/spice/lna_top.spice: $(NETLISTS) spice/lna_top.spice
	@mkdir -p build/spice
	cat $^ > $@

# LEF abstract of the top cell, pins and obstructions from its GDS
build/layout/lna_top.lef: build/layout/lna_top.gds scripts/lef.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/scripts/lef.tcl > lna_top_lef.log 2>&1 < /dev/null
	@[ -s $@ ] || { echo "magic wrote no $@ (see build/layout/lna_top_lef.log)"; exit 1; }

# Magic's extraction of the core's top cell (signoff extract, which also
# matches it to the schematic), with each transistor's parallel fingers merged
# into one instance; scripts/merge_fingers.tcl says why the merged netlist is
# the same circuit. The whole-macro configuration simulates it. The leaf cells
# are extracted by their own configurations.
merged: $(MERGED)

build/merged/lna_top.spice: build/layout/lna_top.gds build/spice/lna_top.spice signoff/lna_top.toml scripts/merge_fingers.tcl
	@mkdir -p build/merged
	@$(SIGNOFF) extract signoff/lna_top.toml lna_top > build/merged/lna_top.log 2>&1 || { cat build/merged/lna_top.log; exit 1; }
	tclsh scripts/merge_fingers.tcl build/extracted/lna_top.spice $@

rtl: build/rtl/lna_seq.vvp

build/rtl/lna_seq.vvp: rtl/lna_seq.sv rtl/lna_seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

test:
	tclsh tests/run_tests.tcl

# typical corner, one bench at a time
sim: build
	@mkdir -p build/sim
	@for bench in $(BENCHES); do \
	    echo "== $$bench"; \
	    $(SIGNOFF) sim signoff/dobra_lna.toml $$bench --corner tt --samples 0 > build/sim/$$bench.log 2>&1; \
	    status=$$?; cat build/sim/$$bench.log; [ $$status -eq 0 ] || exit 1; \
	done
	@echo "== rows at tt"
	@cat $(BENCHES:%=build/sim/%.log) | grep '^row ' | sort

check: build test
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

calibrate: build
	tclsh scripts/calibrate.tcl $(REUSE)

sweep:
	tclsh scripts/m1_sweep.tcl

reltol: build
	tclsh scripts/infer_reltol.tcl $(REUSE)

# crossings of the specification's ranges, outside CI
crossings: build
	tclsh scripts/crossings.tcl

# bond-wire term of the inferred gain, then one infer transient at 2.5 nH
infer-bond: build
	$(SIGNOFF) sim signoff/dobra_lna.toml infer_bond --corner tt,ss_cold,ff_cold --at lbond=1.5e-9,2.5e-9 --samples 0
	$(SIGNOFF) sim signoff/dobra_lna.toml infer --corner ss_cold --at lbond=2.5e-9 --samples 0

# inferred gain against S21 with the mixer load swept from about 5 to 17 dB of S21
# signoff sim fails where infer.tcl refuses a run under the floor, and the
# table still lists that run with its ratio, so its status is ignored here.
infer-track: build
	-$(SIGNOFF) sim signoff/dobra_lna.toml infer_track --corner tt,ss_cold --at s21_target=5,8,11,14,17 \
	    --samples 0 -j 2 --out build/infer_track
	tclsh scripts/infer_track.tcl build/infer_track/spec/infer_track

# detector steps against the tone level at every corner, for infer.tcl's reference window
tone-level: build
	$(SIGNOFF) sim signoff/dobra_lna.toml tone_level --corner tt,ss_hot,ss_cold,ff_cold,ff_cold_high \
	    --samples 0 -j 2 --out build/tone_level

# pictures of the drawn cells for the documents
PYTHON_EXE ?= python3
layout-png: layout
	@mkdir -p doc/img
	@for gds in $(LAYOUTS); do \
	    cell=$$(basename $$gds .gds); \
	    $(PYTHON_EXE) scripts/layout_png.py $$gds doc/img/$$cell.png || exit 1; \
	done

# datasheet curves from a whole signoff run (RUN is its build/signoff/dobra_lna folder)
RUN ?= build/signoff/dobra_lna
plots:
	tclsh scripts/plots.tcl $(RUN) doc/img

# CLONE is the checkout whose build/signoff/dobra_lna holds the run, by default this one
results:
	tclsh scripts/results.tcl $(CLONE)

clean:
	rm -rf build

# sequencer reset test and stock flow, as CI runs them
seq-reset:
	$(SIGNOFF) sim signoff/dobra_lna.toml seq_reset --corner tt

flow:
	$(SIGNOFF) sim signoff/dobra_lna.toml flow --corner tt

# sequencer testbench around the model, outside signoff
seq:
	tclsh scripts/seq.tcl

# real-number model: its bench at every corner into build/model, then the records from those parameters;
# MODEL_FLAGS=--schematic fits it on the schematic, which needs only the netlists
MODEL_CORNERS := tt ss_hot ss_cold ff_cold ff_cold_high
MODEL_FLAGS :=

model-params: $(if $(findstring --schematic,$(MODEL_FLAGS)),netlist build/spice/lna_top.spice,build)
	@for corner in $(MODEL_CORNERS); do \
	    $(SIGNOFF) sim signoff/dobra_lna.toml model --corner $$corner $(MODEL_FLAGS) --out build/model/$$corner || exit 1; \
	done

model-compression:
	tclsh scripts/model_records.tcl compression $(MODEL_CORNERS)

model-band:
	tclsh scripts/model_records.tcl band $(MODEL_CORNERS)

model-bond:
	tclsh scripts/model_records.tcl bond $(MODEL_CORNERS)

# the model's parameter defaults from one fit, by default the tt fit of make model-params
MODEL_DEFAULTS ?= build/model/tt/spec/model/tt/model_params.txt
model-defaults:
	tclsh scripts/model_defaults.tcl $(MODEL_DEFAULTS)

model-records: model-params
	$(MAKE) model-compression model-band model-bond
