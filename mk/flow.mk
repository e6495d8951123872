FLOW_RUN_DIR := build/flow

.PHONY: flow flow-clean

# The sequencer through Yosys and the stock OpenROAD flow, with the sign-off figures.
flow:
	tclsh flow/flow.tcl

flow-clean:
	rm -rf $(FLOW_RUN_DIR)
