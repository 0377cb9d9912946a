# Sequencer through the OpenROAD flow

.PHONY: flow
flow:
	$(PYTHON) flow/sequencer_flow.py
