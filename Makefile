# ============================================================================
# Makefile   builds the readout's netlists and runs its checks
# ============================================================================

PYTHON   ?= python3
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells schematics rtl chain wake test unit signoff clean

all: cells rtl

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

# The OTA, fd_ota, trim array and nonoverlap sheets are written from size tables.
schematics:
	for cell in ota trim_array nonoverlap fd_ota; do \
	  $(PYTHON) cells/generate_$$cell.py || exit 1; \
	done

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

clean:
	rm -rf build
