# ============================================================================
# rules.mk                       Layout of the drawn blocks
# ============================================================================

LAYOUT_BUILD    := $(BUILD)/layout
LAYOUT_BLOCKS   := thesk_integ_a thesk_integ_b thesk_bias
LAYOUT_GDS      := $(patsubst %,$(LAYOUT_BUILD)/%.gds,$(LAYOUT_BLOCKS))
LAYOUT_PICTURES := $(patsubst %,doc/%_layout.png,$(LAYOUT_BLOCKS))
MAGICRC         := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-picture

all: layout

layout: $(LAYOUT_GDS)

# ----------------------------------------------------------------------------
# Magic, placing the kit's devices and drawing every wire
# ----------------------------------------------------------------------------
# Magic keeps running after a Tcl error in a batch script, so the GDS is
# removed first and its presence is the test of success.
$(LAYOUT_BUILD)/%.gds: layout/%.tcl layout/common.tcl layout/integ_center.tcl layout/rules.mk $(NETLISTS)
	@mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl \
	  < /dev/null > $(LAYOUT_BUILD)/$*.log 2>&1 || true
	@if grep -q '^Error' $(LAYOUT_BUILD)/$*.log || test ! -s $@; then \
	  grep -B2 -A2 '^Error' $(LAYOUT_BUILD)/$*.log; \
	  echo "Magic wrote no layout; see $(LAYOUT_BUILD)/$*.log"; \
	  rm -f $@; exit 1; fi

$(LAYOUT_BUILD)/thesk_integ_a.gds: spice/thesk_integ_a.spice
$(LAYOUT_BUILD)/thesk_integ_b.gds: spice/thesk_integ_b.spice

# ----------------------------------------------------------------------------
# Pictures for the documents
# ----------------------------------------------------------------------------
layout-picture: $(LAYOUT_PICTURES)

doc/%_layout.png: $(LAYOUT_BUILD)/%.gds layout/snapshot.py
	GDS=$< PNG=$@ SIZE=1000 klayout -zz -r layout/snapshot.py
