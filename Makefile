# Hakos: build everything from source into build/. Nothing under build/ is committed.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist seq
all: seq
all: netlist

netlist: $(NETLISTS)

# One xschem run a leaf; 'top_is_subckt' writes the leaf as a .subckt with its pins in the order drawn.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) \
	  -o $(abspath $(@D)) -N $(notdir $@) $< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; exit 1; }

# Sequencer: Yosys to sky130_fd_sc_hd, then SPICE of kit cells (port order from the kit's cell SPICE).
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
seq: build/seq/sshc_seq.spice
build/seq/sshc_seq.json: rtl/sshc_seq.sv rtl/sky130_cells.svh flow/synth.ys
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/seq/synth.log flow/synth.ys
build/seq/sshc_seq.spice: build/seq/sshc_seq.json tools/seq2spice.py
	python3 tools/seq2spice.py $< $(KIT_SPICE) $@

# The main job: today the ideal flip bench (the transistor mems_flip bench is not built yet).
.PHONY: run test clean
run: all
	python3 benches/ideal_flip.py
test: all
	bash tools/test.sh
clean:
	rm -rf build
