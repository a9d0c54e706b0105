# convergence of the whole circuit on the cases that stopped, 21 load variants a case

JOBS ?= 4
# power is its own bench, the capacitive run at 2 ns
CONVERGENCE_CASES ?= cap50 convert res8 power sequence50 sequence64

.PHONY: convergence

# run outside CI, results recorded in the design notes
convergence: build
	tclsh scripts/convergence.tcl -cases '$(CONVERGENCE_CASES)' -jobs $(JOBS)
