# ============================================================================
# Makefile   builds, tests and signs off rivet-sampler
# ============================================================================

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3
export TMPDIR   := /tmp

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := bias driver level_shifter sample_switch cdac comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists units schematics logic model test conversion signoff clean
.DELETE_ON_ERROR:

all: netlists units logic model layout extracted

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

# The converter benches take the array with each bit's units merged into
# one instance by m, which keeps every unit's area and perimeter but gives
# the bit one mismatch draw. core_cdac, which draws the array's mismatch,
# simulates every unit.
units: build/units/cdac.spice

build/units/cdac.spice: build/xschem/cdac.spice scripts/merge_units.tcl scripts/lib/units.tcl
	tclsh scripts/merge_units.tcl $< $@

# Schematics are written from their device lists, and the driver and the
# comparator are drawn from theirs; the written ones are committed, and a
# test checks that they match
schematics:
	cd xschem && for list in *.cell; do \
	    if [ -f $${list%.cell}.draw ]; then \
	        tclsh draw_schematic.tcl $${list%.cell}.draw || exit 1; \
	    else \
	        tclsh gen_schematic.tcl $$list || exit 1; \
	    fi; \
	done

include mk/logic.mk
include mk/model.mk
include mk/layout.mk
include mk/flow.mk
include mk/plots.mk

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

# ----------------------------------------------------------------------------
# Runs outside CI, recorded in the design notes
# ----------------------------------------------------------------------------

CROSSINGS := fast_hot_low slow_cold_split slow_hot_fast_passives fast_cold_slow_passives

.PHONY: crossings overrange trim-step

# Shortest bench of each block at the crossings of the specified ranges,
# and the whole converter where the phase level shifter is weakest
crossings: all
	for corner in $(CROSSINGS); do \
	    for bench in loop startup settle; do \
	        signoff sim signoff/crossings.toml $$bench --corner $$corner --out build/crossings/$$corner.$$bench || exit 1; \
	    done; \
	done
	signoff sim signoff/crossings.toml adc_ramp --corner slow_cold_split --out build/crossings/slow_cold_split.adc_ramp

# Steps to and from 1.32 V, the absolute maximum input
overrange: all
	signoff sim signoff/rivet.toml settle --corner typical --at step_low=0.82 --at step_up=0,1 --at track_ns=45 --out build/overrange

# Trim step at -40, 27 and 105 C over the mismatch samples
trim-step: all
	signoff sim signoff/rivet.toml trim_step --corner typical --samples 30 --out build/trim_step
