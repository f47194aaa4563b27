# ============================================================================
# rules.mk                       Sequencer library for d_cosim
# ============================================================================

SEQ_BUILD   := $(BUILD)/seq
SEQ_SOURCES := rtl/thesk_seq_cosim.sv rtl/thesk_seq.sv
SEQ_LIBRARY := $(SEQ_BUILD)/thesk_seq_cosim.so

.PHONY: cosim

all: cosim

cosim: $(SEQ_LIBRARY)

# ----------------------------------------------------------------------------
# Verilator build through vlnggen
# ----------------------------------------------------------------------------
# vlnggen names its output after a .v source. Given only .sv sources it
# writes .so and _obj_dir into the working folder, so it runs inside the build
# folder and the library is renamed. It also exits 0 when Verilator fails,
# so the library itself is the test of success.
$(SEQ_LIBRARY): $(SEQ_SOURCES) rtl/rules.mk
	rm -rf $(SEQ_BUILD)
	mkdir -p $(SEQ_BUILD)
	cd $(SEQ_BUILD) && ngspice vlnggen -- -Wall --top-module thesk_seq_cosim \
	  $(addprefix $(CURDIR)/,$(SEQ_SOURCES)) < /dev/null > vlnggen.log 2>&1 || \
	  { cat vlnggen.log; exit 1; }
	@test -f $(SEQ_BUILD)/.so || \
	  { cat $(SEQ_BUILD)/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv $(SEQ_BUILD)/.so $@
