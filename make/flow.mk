FLOW_BUILD := build/flow

.PHONY: flow flow-test

# the logic through the kit's stock OpenROAD flow, about two minutes on one core
flow:
	tclsh flow/run.tcl $(FLOW_BUILD)

# reader test
flow-test:
	tclsh tests/flow.test
