# =============================================================================
# Makefile : COTAP simulation, layout and tests
# =============================================================================

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/cotap_*.tcl))

.PHONY: sim layout test

# whole circuit and power at the typical corner
sim:
	signoff sim signoff/cotap.toml top_a --corner tt
	signoff sim signoff/cotap.toml power_a --corner tt

# drawn blocks, one Magic script each
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1 \
		|| { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

# what CI runs, after the list of open items
test: layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	tclsh tests/run.tcl $(CONFIGS)
