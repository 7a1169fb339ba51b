# =============================================================================
# Makefile : COTAP simulation and tests
# =============================================================================

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test

# whole circuit and power at the typical corner
sim:
	signoff sim signoff/cotap.toml top_a --corner tt
	signoff sim signoff/cotap.toml power_a --corner tt

# what CI runs, after the list of open items
test:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	tclsh tests/run.tcl $(CONFIGS)
