# convergence of the whole circuit on the cases that stopped, 21 load variants a case

JOBS ?= 4
CONVERGENCE_CASES ?= cap50 convert res8

.PHONY: convergence

# run outside CI, results recorded in the design notes
convergence: build
	tclsh scripts/convergence.tcl -cases '$(CONVERGENCE_CASES)' -jobs $(JOBS)
