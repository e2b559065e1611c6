# ============================================================================
# Makefile   Hakos build: netlists, sequencer, benches' RTL
# ============================================================================
SHELL := /bin/bash

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds sky130A)
endif

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_VLOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist seq rtl layout seq-check run test restart-long clean
all: netlist seq rtl layout

# ---- leaf netlists ------------------------------------------------------------------------
netlist: $(NETLISTS)

# 'top_is_subckt' writes the leaf as a .subckt with its pins in the order drawn.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) \
	  -o $(abspath $(@D)) -N $(notdir $@) $< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; exit 1; }
	@! grep -n 'net[0-9]' $@ || { echo "netlist of $* has an unnamed net"; exit 1; }

# ---- sequencer: kit cells for the short benches -------------------------------------------
seq: build/seq/sshc_seq.spice
build/seq/sshc_seq.json: rtl/sshc_seq.sv rtl/sky130_cells.svh flow/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -c flow/synth.tcl
build/seq/sshc_seq.spice: build/seq/sshc_seq.json tools/seq2spice.tcl
	tclsh tools/seq2spice.tcl $< $(KIT_SPICE) $@

# Gated-clock hold and setup of the synthesised netlist, ideal wires (flow/sta_hold.tcl).
.PHONY: sta
sta: build/seq/sshc_seq.spice
	sta -no_init -no_splash -exit flow/sta_hold.tcl | tee build/seq/sta.log

# ---- sequencer RTL for d_cosim and its Icarus check ---------------------------------------
rtl: build/rtl/sshc_seq_cosim.vvp build/rtl/sshc_seq_cosim3.vvp
build/rtl/sshc_seq_cosim.vvp: rtl/sshc_seq.sv rtl/sshc_seq_cosim.sv
build/rtl/sshc_seq_cosim3.vvp: rtl/sshc_seq.sv rtl/sshc_seq_cosim3.sv
build/rtl/sshc_seq_cosim.vvp build/rtl/sshc_seq_cosim3.vvp:
	@mkdir -p $(@D)
	$(IVERILOG) -s $(basename $(notdir $@)) -o $@ $(KIT_VLOG)/primitives.v $(KIT_VLOG)/sky130_fd_sc_hd.v $^
build/rtl/seq_tb.vvp: rtl/sshc_seq.sv tests/rtl/seq_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s seq_tb -o $@ $(KIT_VLOG)/primitives.v $(KIT_VLOG)/sky130_fd_sc_hd.v $^
seq-check: build/rtl/seq_tb.vvp
	vvp -n $< | tee build/rtl/seq_tb.log
	@grep -q '^[0-9]* passed, 0 failed' build/rtl/seq_tb.log

# Outputs after reset from unknown inputs and flops, by EN and by VDDL_OK.
.PHONY: reset-check
reset-check:
	tclsh tests/rtl/reset.tcl build/rtl/reset

# The sequencer in the loop with the real-number model, and its fault cases.
.PHONY: logic-check
logic-check:
	tclsh tests/rtl/logic_bench.tcl build/rtl/logic_bench

# ---- sequencer through the stock OpenROAD flow ----------------------------------------------
# Rebuilds build/orfs from nothing and prints route violations and slack at both corners.
.PHONY: flow
flow:
	tclsh flow/run_flow.tcl

# ---- drawn switch core ----------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LEAVES := sshc_lsup sshc_drv sshc_bootdrv sshc_vbgen sshc_sw sshc_ctbank

layout: build/layout/sshc_core.mag build/core/sshc_core.spice
build/layout/sshc_core.mag: layout/sshc_core.tcl
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag $(@D)/*.gds # Magic would load and add to the cells of the last run
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) >magic.log 2>&1
	@test -s $@ || { echo "layout: Magic wrote no sshc_core.mag, see build/layout/magic.log"; exit 1; }

# LVS schematic: the leaves and the core in one file. Wire-load estimates are ideal
# capacitors, which LVS refuses, so they are dropped here.
build/core/sshc_core.spice: spice/sshc_core.spice $(addprefix build/xschem/,$(addsuffix .spice,$(CORE_LEAVES)))
	@mkdir -p $(@D)
	{ for leaf in $(CORE_LEAVES); do grep -v '^C' build/xschem/$$leaf.spice; echo; done; \
	  grep -v -i '^\.include\|^cw_' $<; } >$@

# Picture of the drawn core in the kit's layer colours, for the datasheet.
.PHONY: png
png: doc/sshc_core_layout.png
doc/sshc_core_layout.png: build/layout/sshc_core.mag tools/layout_png.py
	klayout -zz -rd gds=build/layout/sshc_core.gds -rd png=$@ -r tools/layout_png.py

# ---- datasheet plots ------------------------------------------------------------------------
# `make plots` reruns every bench below from nothing, two at a time, and draws the PNGs of
# doc/ with gnuplot, which is installed from Debian when missing.
PLOT_CORNERS := tt_3v0_27c ss_2v0_0c ff_3v6_70c
PLOT_RUNS    := $(addprefix model_,$(PLOT_CORNERS)) $(foreach c,$(PLOT_CORNERS),mems_$(c) cold_$(c))
PLOT_LOGS    := $(addprefix build/plots/,$(addsuffix .log,$(PLOT_RUNS)))
PLOT_PNGS    := doc/fe_flips.png doc/fe_vs.png doc/cold_start.png

.PHONY: plots plot-runs gnuplot
plots: netlist seq rtl png gnuplot
	rm -rf build/plots $(PLOT_PNGS)
	$(MAKE) --no-print-directory -j2 plot-runs
	tclsh tools/plots.tcl build/plots doc

gnuplot:
	@command -v gnuplot >/dev/null || { \
	  sudo=$$( [ $$(id -u) -eq 0 ] || echo sudo ); \
	  $$sudo apt-get install -y gnuplot-nox || { $$sudo apt-get update && $$sudo apt-get install -y gnuplot-nox; }; }
	@command -v gnuplot >/dev/null || { echo "plots: gnuplot is missing and could not be installed"; exit 1; }

plot-runs: $(PLOT_LOGS)

# The log is kept beside the run folder, because signoff empties the folder first. It only
# takes its final name once the run has passed, so a failed run is never plotted.
define plot_run
	@mkdir -p $(@D)
	@echo "signoff sim $(1) --corner $(2)"
	@start=$$(date +%s); \
	signoff sim signoff/sshc.toml $(1) --corner $(2) --samples 0 --out $(basename $@) >$@.part 2>&1; \
	status=$$?; echo "elapsed_s = $$(( $$(date +%s) - start ))" >>$@.part; \
	if [ $$status -ne 0 ]; then tail -20 $@.part; echo "plots: $(1) at $(2) failed, see $@.part"; exit 1; fi; \
	mv $@.part $@
endef

build/plots/mems_%.log:
	$(call plot_run,mems_flip,$*)
build/plots/cold_%.log:
	$(call plot_run,cold_start,$*)
build/plots/model_%.log:
	$(call plot_run,model,$*)

# ---- main job and tests -------------------------------------------------------------------
# The main job: the whole circuit flipping a MEMS piezo at the typical corner.
run: all
	signoff sim signoff/sshc.toml mems_flip --corner tt_3v0_27c --samples 0 --out build/run
	tclsh tools/flipfe.tcl build/run/spec/mems_flip/tt_3v0_27c/mems_flip.txt --each
test: all
	tclsh tools/test.tcl

# The restart cases too long for CI (EN toggles, VDDL ramps and dips), at tt and ff.
restart-long: all
	for bench in restart_long restart_ramp; do for corner in tt_3v0_27c ff_3v6_70c; do \
	  signoff sim signoff/sshc.toml $$bench --corner $$corner --samples 0 --out build/restart_long/$$bench-$$corner \
	  || exit 1; done; done

# The start synchroniser sweep with ten 10 ps steps either side of each boundary, at every
# corner (CI runs one step either side); `make -j3 seq-sweep` runs the corners together.
SWEEP_CONFIG := signoff/sweep/sshc_sweep.toml
SWEEP_LOGS   := $(foreach c,tt_3v0_27c ss_2v0_0c ff_3v6_70c,build/sweep/wide/$(c).log)

.PHONY: seq-sweep
seq-sweep: $(SWEEP_LOGS)
	@grep -H "^seq_sweep\|^row\|FAILED" $(SWEEP_LOGS)
$(SWEEP_LOGS): | $(NETLISTS) build/seq/sshc_seq.spice
	@mkdir -p $(@D)
	signoff sim $(SWEEP_CONFIG) seq_sweep --corner $(basename $(notdir $@)) --samples 0 --at half=10 \
	  --out $(basename $@) >$@ 2>&1 || echo FAILED >>$@

# ---- corner crossings, once outside CI -------------------------------------------------------
# Each block's shortest bench at the crossings of signoff/crossings/sshc_crossings.toml;
# `make -j4 crossings` runs four at a time. A run that fails leaves its log and the word FAILED.
CROSS_CONFIG  := signoff/crossings/sshc_crossings.toml
CROSS_BENCHES := bias_startup zc_trip zc_loop sw_flip sw_ron ls_block vddlok rtimer
CROSS_CORNERS := ss_2v0_70c ff_2v0_70c ss_3v6_0c ss_2v0_0c_rclow ff_3v6_70c_rchigh
CROSS_LOGS    := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),build/crossings/$(b).$(c).log))

.PHONY: crossings
crossings: $(CROSS_LOGS)
	@grep -H "^row\|FAILED" $(CROSS_LOGS)
$(CROSS_LOGS): | $(NETLISTS) build/seq/sshc_seq.spice
	@mkdir -p $(@D)
	signoff sim $(CROSS_CONFIG) $(word 1,$(subst ., ,$(notdir $@))) --corner $(word 2,$(subst ., ,$(notdir $@))) \
	  --samples 0 --out $(basename $@) >$@ 2>&1 || echo FAILED >>$@

clean:
	rm -rf build
