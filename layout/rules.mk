# ============================================================================
# rules.mk                       Layout of the first integrator
# ============================================================================

LAYOUT_BUILD   := $(BUILD)/layout
LAYOUT_GDS     := $(LAYOUT_BUILD)/thesk_integ_a.gds
LAYOUT_PICTURE := doc/thesk_integ_a_layout.png
MAGICRC        := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-picture

all: layout

layout: $(LAYOUT_GDS)

# ----------------------------------------------------------------------------
# Magic, placing the kit's devices and drawing every wire
# ----------------------------------------------------------------------------
# Magic keeps running after a Tcl error in a batch script, so the GDS is
# removed first and its presence is the test of success.
$(LAYOUT_GDS): layout/thesk_integ_a.tcl layout/rules.mk spice/thesk_integ_a.spice \
               $(NETLISTS)
	@mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/thesk_integ_a.tcl \
	  < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1 || true
	@if grep -q '^Error' $(LAYOUT_BUILD)/magic.log || test ! -s $@; then \
	  grep -B2 -A2 '^Error' $(LAYOUT_BUILD)/magic.log; \
	  echo "Magic wrote no layout; see $(LAYOUT_BUILD)/magic.log"; \
	  rm -f $@; exit 1; fi

# ----------------------------------------------------------------------------
# Picture for the documents
# ----------------------------------------------------------------------------
layout-picture: $(LAYOUT_PICTURE)

$(LAYOUT_PICTURE): $(LAYOUT_GDS) layout/snapshot.py
	GDS=$< PNG=$@ SIZE=1000 klayout -zz -r layout/snapshot.py
