# ============================================================================
# rules.mk                       Verilog-A model through OpenVAF
# ============================================================================

MODEL_BUILD := $(BUILD)/model
MODEL_OSDI  := $(MODEL_BUILD)/thesk.osdi

.PHONY: model

all: model

model: $(MODEL_OSDI)

# OpenVAF tunes for the host CPU unless told otherwise, so it is given a
# generic target to keep the library portable between CI hosts.
$(MODEL_OSDI): model/thesk.va model/rules.mk
	@mkdir -p $(MODEL_BUILD)
	openvaf --target_cpu generic -o $@ model/thesk.va
