# Sequencer through the stock OpenROAD flow, and its routed netlist for ngspice

FLOW_DIR ?= build/flow

.PHONY: flow
flow: $(FLOW_DIR)/seq_routed.spice

$(FLOW_DIR)/seq_routed.spice: rtl/seq.sv flow/run.sh flow/config.mk flow/seq.sdc flow/tracks.tcl flow/fastroute.tcl
	flow/run.sh $(FLOW_DIR)
