# the logic through ORFS, outside sign-off

.PHONY: flow

# ORFS steps only on timestamps, so each run starts clean
flow:
	rm -rf build/flow
	tclsh flow/flow.tcl build/flow
