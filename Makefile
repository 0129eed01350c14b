# ============================================================================
# Makefile   builds the readout's netlists and runs its checks
# ============================================================================

PYTHON   ?= python3
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells rtl layout plot chain test unit signoff clean

all: cells rtl layout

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

plot: build/gds/integrator.gds
	$(PYTHON_EXE) layout/plot.py

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv benches/sequencer_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ benches/sequencer_cosim.sv rtl/sequencer.sv

# ----------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------

chain: all
	signoff sim signoff/ammeter.toml chain --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole; only a last line of SIGNOFF PASS is signed off.
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test: unit signoff

clean:
	rm -rf build
