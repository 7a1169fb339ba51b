# =============================================================================
# Makefile : COTAP simulation, layout and tests
# =============================================================================

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/cotap_*.tcl))

.PHONY: sim logic layout pictures sweep crossings flow test

# whole circuit and power at the typical corner
sim:
	signoff sim signoff/cotap.toml top_a --corner tt
	signoff sim signoff/cotap.toml power_a --corner tt

# Icarus benches of the debounce around the model
logic:
	signoff sim signoff/cotap.toml logic

# drawn blocks, one Magic script each
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1 \
		|| { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

# pictures of the drawn blocks
PICTURES := $(patsubst build/layout/%.gds,build/doc/%.png,$(LAYOUTS))

pictures: $(PICTURES)

build/doc/%.png: build/layout/%.gds layout/render.py
	@mkdir -p build/doc
	$(PYTHON_EXE) layout/render.py $< $@

# Vx against the electrode, 0.5 C to 3 C, at every corner
CORNERS  := tt slow_cold fast_hot
SWEEP_A  := 5p,7.5p,10p,12.5p,15p,20p,25p,30p
SWEEP_B  := 1.25p,1.875p,2.5p,3.125p,3.75p,5p,6.25p,7.5p
BANK_A   := 10p
BANK_B   := 2.5p

sweep:
	@mkdir -p build/sweep
	@for corner in $(CORNERS); do \
	    for range in a b; do \
	        case $$range in a) points=$(SWEEP_A); bank=$(BANK_A);; b) points=$(SWEEP_B); bank=$(BANK_B);; esac; \
	        signoff sim benches/sweep.toml sweep_$$range --corner $$corner --at cp=$$points \
	            > build/sweep/$${corner}_$$range.log 2>&1 || exit 1; \
	        printf '%-10s %s ' $$corner $$range; \
	        tclsh benches/sweep.tcl build/signoff/sweep.sim.sweep_$$range/spec/sweep_$$range \
	            $$bank build/sweep/$${corner}_$$range.dat || exit 1; \
	    done; \
	done

# each block's shortest bench at the crossings of the ranges, once
CROSSINGS := slow_cold fast_hot_low slow_bcs_low slow_bcs_high fast_wcs_low fast_wcs_high
BLOCK_BENCHES := clockgen vddd_off capbank_block resolve comparator_block pump_block

# the shortest whole-circuit bench that judges the routed debounce
CROSSING_BENCHES := $(BLOCK_BENCHES) top_range

crossings: layout
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSINGS); do \
	        signoff sim benches/crossings.toml $$bench --corner $$corner \
	            --out build/crossings/$${bench}_$$corner > build/crossings/$${bench}_$$corner.log 2>&1 \
	            || { echo "$$bench $$corner failed"; exit 1; }; \
	        grep -h "^$$bench $$corner:" build/crossings/$${bench}_$$corner.log; \
	    done; \
	done

# debounce through the stock flow, then its routed netlist on transistors at tt
flow:
	tclsh flow/run.tcl build/flow
	@signoff sim benches/debounce.toml debounce_block --corner tt > build/flow/debounce_block.log 2>&1 \
		|| { tail -20 build/flow/debounce_block.log; exit 1; }
	@grep -h '^debounce_block tt:' build/flow/debounce_block.log
	@grep -Eq '^debounce_block tt:.* touch_wrong=0(,|$$)' build/flow/debounce_block.log \
		|| { echo "touch of the routed debounce is wrong or missing"; exit 1; }

# what CI runs, after the list of open items
test: layout flow
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	tclsh tests/run.tcl $(CONFIGS)
