# ============================================================================
# layout.mk   drawn layouts and their pictures
# ============================================================================

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3

LAYOUT_CELLS := bias driver comparator level_shifter sample_switch

.PHONY: layout extracted layout-png

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

extracted: $(LAYOUT_CELLS:%=build/merged/%.spice)

# Magic writes rppd without EXTBlock, so every GDS gets it added afterwards.
# An error in a layout script does not fail Magic, so the old GDS is removed
# first and a script that stops early leaves none.
build/gds/%.gds: layout/%.tcl layout/devices.tcl layout/extblock.py
	@mkdir -p $(dir $@)
	rm -f $@
	cd build/gds && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(abspath $<) < /dev/null > $*.magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py $@

# Magic writes every finger as a device of its own, which made the driver
# 492 transistors. The benches simulate the extraction with its parallel
# fingers merged (62), with every extracted capacitor kept.
build/merged/%.spice: build/gds/%.gds build/xschem/%.spice scripts/merge_fingers.tcl scripts/lib/fingers.tcl
	signoff extract signoff/extract.toml $*
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@

# ----------------------------------------------------------------------------
# Layout pictures for the documents
# ----------------------------------------------------------------------------

layout-png: $(LAYOUT_CELLS:%=build/gds/%.gds)
	for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) scripts/layout_png.py $$cell || exit 1; done
