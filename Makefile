# ============================================================================
# Makefile   builds, tests and signs off rivet-sampler
# ============================================================================

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export TMPDIR   := /tmp

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := bias driver level_shifter sample_switch cdac comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists schematics logic test conversion signoff clean
.DELETE_ON_ERROR:

all: netlists logic layout

# ----------------------------------------------------------------------------
# Leaf cells from xschem
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit $* in $@"; exit 1; }

# Schematics are written from their device lists; the written ones are
# committed, and a test checks that they match
schematics:
	cd xschem && for list in *.cell; do tclsh gen_schematic.tcl $$list || exit 1; done

include mk/logic.mk
include mk/layout.mk

# ----------------------------------------------------------------------------
# Tests, a conversion, sign-off
# ----------------------------------------------------------------------------

test: all
	tclsh tests/all.tcl

conversion: all
	signoff sim signoff/rivet.toml adc_ramp --corner typical

signoff: all
	signoff run signoff/rivet.toml

clean:
	rm -rf build
