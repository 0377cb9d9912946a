# Verilog-A model of the regulator, compiled for ngspice's OSDI loader

MODEL_BUILD := build/model
OPENVAF ?= openvaf

.PHONY: model
model: $(MODEL_BUILD)/wake_ldo.osdi

$(MODEL_BUILD)/wake_ldo.osdi: model/wake_ldo.va
	@mkdir -p $(MODEL_BUILD)
	$(OPENVAF) $< -o $@
