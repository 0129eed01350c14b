# ============================================================================
# Makefile   builds the readout's netlists and runs its checks
# ============================================================================

SHELL    := /bin/bash
PYTHON   ?= python3
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETGEN_SETUP ?= $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells rtl layout pex plot chain wake test unit signoff clean memory mismatch crossings
.PHONY: model-records model-1n kernel

all: cells rtl layout pex

# ----------------------------------------------------------------------------
# Leaf cells from xschem
# ----------------------------------------------------------------------------

cells: $(NETLISTS)

# xschem exits 0 on a broken schematic, so the netlist is checked for its subcircuit.
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $(abspath $<) > $@.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat $@.log; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Integrator layout
# ----------------------------------------------------------------------------

layout: build/gds/integrator.gds

# Magic exits 0 after a script error, so the GDS is removed first and checked.
build/gds/integrator.gds: layout/integrator.tcl
	@mkdir -p $(@D)
	@rm -f $@
	TMPDIR=/tmp magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/integrator.log 2>&1
	@test -s $@ || { tail -20 $(@D)/integrator.log; exit 1; }

# The readout's benches simulate this netlist. Magic writes a merged
# device's count as M, which ngspice multiplies by, and the kit's mismatch
# reads mult, so both are given. Magic gives the merged device the junction
# areas and perimeters of all its fingers, which ngspice would multiply
# again, so they are divided by the count. Magic's note on floating nets is
# dropped. The result is matched with netgen against the same extraction
# with every finger a device (wiring capacitors left out of both, which
# differ where fingers merge; the kit's setup compares the MIM devices as
# black boxes, by connection only), and written only if they match.
pex: build/pex/integrator_core.spice

build/pex/integrator_core.spice: build/gds/integrator.gds layout/extract.tcl
	@mkdir -p $(@D)
	@rm -f $@ $(@D)/integrator_core.merged.spice $(@D)/integrator_core.fingers.spice $(@D)/match.out
	TMPDIR=/tmp magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > $(@D)/extract.log 2>&1
	@test -s $(@D)/integrator_core.merged.spice || { tail -20 $(@D)/extract.log; exit 1; }
	sed -e 's/ \*\*FLOATING//' $(@D)/integrator_core.merged.spice | awk '\
	  /^X/ && / M=[0-9]+$$/ { count = substr($$NF, 3); \
	    for (i = 1; i <= NF; i++) if ($$i ~ /^(ad|as|pd|ps)=/) { \
	      split($$i, pair, "="); $$i = pair[1] "=" pair[2] / count } \
	    $$0 = $$0 " mult=" count } { print }' > $(@D)/integrator_core.unchecked.spice
	grep -v '^C' $(@D)/integrator_core.unchecked.spice > $(@D)/match.merged.spice
	grep -v '^C' $(@D)/integrator_core.fingers.spice > $(@D)/match.fingers.spice
	netgen -batch lvs "$(@D)/match.merged.spice integrator_core" \
	  "$(@D)/match.fingers.spice integrator_core" $(NETGEN_SETUP) $(@D)/match.out \
	  > $(@D)/match.log 2>&1
	@grep -qx 'Final result: Circuits match uniquely.' $(@D)/match.out || \
	  { echo "the merged netlist does not match Magic's per-finger netlist, see $(@D)/match.out"; exit 1; }
	mv $(@D)/integrator_core.unchecked.spice $@

plot: build/gds/integrator.gds
	$${PYTHON_EXE:-python3} layout/plot.py

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv benches/sequencer_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ benches/sequencer_cosim.sv rtl/sequencer.sv

# ----------------------------------------------------------------------------
# Sequencer bench and flow
# ----------------------------------------------------------------------------

.PHONY: sequencer flow

FLOW_HOME    ?= /opt/orfs/flow
FLOW_WORK    := build/flow
FLOW_REPORTS := $(FLOW_WORK)/reports/sky130hd/sequencer/base
FLOW_LOGS    := $(FLOW_WORK)/logs/sky130hd/sequencer/base

sequencer: build/rtl/sequencer_tb.vvp build/rtl/sequencer_reset.vvp
	vvp -n build/rtl/sequencer_tb.vvp
	vvp -n build/rtl/sequencer_reset.vvp

build/rtl/sequencer_tb.vvp build/rtl/sequencer_reset.vvp: build/rtl/%.vvp: benches/%.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# Every call starts the flow afresh, so the figures never come from an
# older netlist or configuration.
flow:
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(CURDIR)/$(FLOW_WORK) > $(FLOW_WORK)/flow.log 2>&1 || \
	  { tail -30 $(FLOW_WORK)/flow.log; exit 1; }
	$(PYTHON) -m ammeter.flow_report $(FLOW_REPORTS) $(FLOW_LOGS)

# ----------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------

chain: all
	signoff sim signoff/ammeter.toml chain --corner tt

# Outside CI: +20 nA in all three conversions after wake-up, at every corner.
wake: all
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/ammeter.toml chain --corner $$corner --at repeat=1 || exit 1; \
	done

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole; only a last line of SIGNOFF PASS is signed off.
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test: unit signoff

# ----------------------------------------------------------------------------
# Records outside CI, tables in doc/records
# ----------------------------------------------------------------------------

RECORDS   := benches/records.toml
CROSSINGS := benches/crossings.toml
SIMS      := build/signoff
CROSSING_BENCHES := bias loop az_loop boost_loop buffer_loop cmfb_loop az_range ota_gain \
                    buffer noise
STEP_FIGURES := $(shell echo step_{1..12}_mv zero_mv we_{autozero,reset,window}_{p20,m20}_uv | tr ' ' ',')
INL_FIGURES  := $(shell echo inl_{1..9}_mv | tr ' ' ',')

# each electrode at tt, ss_cold and ff_hot
memory: all
	@mkdir -p build/records
	signoff sim $(RECORDS) memory --at cel=20p,1n > build/records/memory.txt
	for run in $(SIMS)/records.sim.memory/spec/memory/*/; do \
	  cp $$run/command.log build/records/memory_$$(basename $$run).log || exit 1; \
	done
	$(PYTHON) -m ammeter.records figures:$(STEP_FIGURES) doc/records/memory.md \
	  build/records/memory_*.log
	$(PYTHON) -m ammeter.records figures:$(INL_FIGURES) doc/records/memory_inl.md \
	  build/records/memory_*1n.log

# trim at tt over 5 samples, zero-current conversion over 10
mismatch: all
	@mkdir -p build/records
	rm -f build/records/mismatch_*
	signoff sim $(RECORDS) trim --corner tt --at cel=20p --samples 5 -j 2 \
	  > build/records/mismatch_trim.txt || true
	for run in $(SIMS)/records.sim.trim/spec/trim/*/; do \
	  cp $$run/command.log build/records/mismatch_trim_$$(basename $$run).log || exit 1; \
	done
	signoff sim $(RECORDS) zero --corner tt --samples 10 -j 4 > build/records/mismatch_zero.txt || true
	for run in $(SIMS)/records.sim.zero/spec/zero/*/; do \
	  cp $$run/run.log build/records/mismatch_zero_$$(basename $$run).log || exit 1; \
	done
	$(PYTHON) -m ammeter.records figures:trim_code,trim_code_ideal,gain_error_signed_pct,trim_zero_mv \
	  doc/records/mismatch_trim.md build/records/mismatch_trim_*.log
	$(PYTHON) -m ammeter.records figures:zero_mv,zero_error_pa \
	  doc/records/mismatch_zero.md build/records/mismatch_zero_*.log

# each block's shortest bench at every corner and crossing
crossings: all
	@mkdir -p build/records
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CROSSINGS) $$bench > build/records/crossings_$$bench.txt; \
	  cp $(SIMS)/crossings.sim.$$bench/spec/table.md build/records/crossings_$$bench.md || exit 1; \
	done
	$(PYTHON) -m ammeter.records rows doc/records/crossings.md \
	  $(CROSSING_BENCHES:%=build/records/crossings_%.md)

# ----------------------------------------------------------------------------
# Model records outside CI, tables in doc/records
# ----------------------------------------------------------------------------

MODEL_RUN     := $(SIMS)/ammeter.sim.model/spec/model/tt
STEP_MODEL    := $(shell echo conversion_{1..8}_{model,transistor,difference}_mv | tr ' ' ',')
KERNEL_FIGURES := kernel_count,kernel_mean_mv,kernel_spread_mv,kernel_model_mv,kernel_ratio,kernel_ratio_sampling_pct

# the model alone, with the parameters of the model bench at tt
model-records: all
	@mkdir -p build/records
	signoff sim signoff/ammeter.toml model --corner tt > build/records/model_tt.txt
	cp $(MODEL_RUN)/parameters.json build/records/model_tt.json
	$(PYTHON) -m ammeter.model_records build/records/model_tt.json doc/records/model.md

# model against transistors with the 1 nF electrode, at tt
model-1n: all
	@mkdir -p build/records
	signoff sim $(RECORDS) model_1n --corner tt > build/records/model-1n.txt
	cp $(SIMS)/records.sim.model_1n/spec/model_1n/tt/command.log build/records/model-1n_tt.log
	$(PYTHON) -m ammeter.records figures:$(STEP_MODEL),settled_model_mv,agreement_pct \
	  doc/records/model-1n.md build/records/model-1n_tt.log

# 30 conversions under a seeded white current noise, at tt
kernel: all
	@mkdir -p build/records
	signoff sim $(RECORDS) kernel --corner tt > build/records/kernel.txt
	cp $(SIMS)/records.sim.kernel/spec/kernel/tt/command.log build/records/kernel_tt.log
	$(PYTHON) -m ammeter.records figures:$(KERNEL_FIGURES) doc/records/kernel.md build/records/kernel_tt.log

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Datasheet record and plots, outside CI
# ----------------------------------------------------------------------------

.PHONY: transfer plots

SPEC ?= build/signoff/ammeter/spec

# inl and trim conversions from the logs of a whole sign-off
transfer:
	$(PYTHON) -m ammeter.transfer $(SPEC) doc/records/transfer.md

# needs matplotlib
plots:
	$(PYTHON) doc/plots.py
