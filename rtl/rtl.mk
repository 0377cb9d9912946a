# Sequencer build for the d_cosim co-simulation in ngspice

RTL_BUILD := build/rtl
IVERILOG ?= iverilog

.PHONY: rtl
rtl: $(RTL_BUILD)/test_sequencer.vvp

# Icarus writes a vvp image that the ivlng bridge of d_cosim loads at run time
$(RTL_BUILD)/test_sequencer.vvp: rtl/test_sequencer.sv
	@mkdir -p $(RTL_BUILD)
	@echo "iverilog: $< -> $@"
	$(IVERILOG) -g2012 -o $@ $<
