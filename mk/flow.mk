# ------------------------------------------------------------------------------
# flow.mk                  sequencer through the OpenROAD flow
# ------------------------------------------------------------------------------

.PHONY: flow

# every run empties build/flow first
flow:
	$(PYTHON) flow/seq_flow.py
