# Sequencer images for the d_cosim co-simulation and the reset test

RTL_BUILD := build/rtl
IVERILOG ?= iverilog

.PHONY: rtl reset-test
rtl: $(RTL_BUILD)/test_sequencer.vvp $(RTL_BUILD)/reset_tb.vvp

# Icarus writes a vvp image that the ivlng bridge of d_cosim loads at run time
$(RTL_BUILD)/test_sequencer.vvp: rtl/test_sequencer.sv
	@mkdir -p $(RTL_BUILD)
	@echo "iverilog: $< -> $@"
	$(IVERILOG) -g2012 -o $@ $<

$(RTL_BUILD)/reset_tb.vvp: rtl/test_sequencer.sv rtl/bench/reset_tb.sv
	@mkdir -p $(RTL_BUILD)
	@echo "iverilog: $^ -> $@"
	$(IVERILOG) -g2012 -o $@ $^

# Every output must be 0 or 1 after reset, from unknown and from known inputs
reset-test: $(RTL_BUILD)/reset_tb.vvp
	$(PYTHON) measure/reset_test.py --log $(RTL_BUILD)/reset_tb.log
