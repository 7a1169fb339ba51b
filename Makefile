# =============================================================================
# Makefile : COTAP simulation, layout and tests
# =============================================================================

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/cotap_*.tcl))
PADCELL := build/padcell/padcell_wiring.spice
COSIM   := build/cosim/cotap_debounce
MACRO   := build/layout/cotap.gds
ROUTED  := build/flow/cotap_debounce.spice build/flow/results/ihp-sg13g2/cotap_debounce/base/6_final.gds

.PHONY: sim logic layout padcell cosim pictures sweep crossings offset flow datasheet datasheet-tools test

# whole circuit and power at the typical corner
sim: layout $(PADCELL) $(COSIM)
	signoff sim signoff/cotap.toml top_a --corner tt
	signoff sim signoff/cotap.toml power_a --corner tt

# Icarus benches of the debounce around the model
logic:
	signoff sim signoff/cotap.toml logic

# drawn blocks, one Magic script each, then the core and the macro
layout: $(LAYOUTS) $(MACRO)

build/layout/%.gds: layout/%.tcl layout/helpers.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1 \
		|| { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

# cotap_core and cotap, with the macro's LEF
$(MACRO): layout/cotap.tcl layout/helpers.tcl $(LAYOUTS) $(ROUTED)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cotap.tcl </dev/null > build/layout/cotap.log 2>&1 \
		|| { tail -20 build/layout/cotap.log; exit 1; }
	@for built in $@ build/layout/cotap_core.gds build/layout/cotap.lef; do \
	    test -s $$built || { echo "layout/cotap.tcl wrote no $$built"; tail -20 build/layout/cotap.log; exit 1; }; \
	done

# pad metal and wiring of the kit's analog pad cell, from its drawn layout
padcell: $(PADCELL)

$(PADCELL): layout/padcell.tcl benches/top/padcell.tcl
	@mkdir -p build/padcell
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/padcell.tcl </dev/null > build/padcell/extract.log 2>&1 \
		|| { tail -20 build/padcell/extract.log; exit 1; }
	tclsh benches/top/padcell.tcl build/padcell/sg13g2_IOPadAnalog_flat.spice $@

# debounce RTL for d_cosim, the debounce of the whole-circuit benches whose
# question is analog
cosim: $(COSIM)

$(COSIM): rtl/cotap_debounce.sv benches/top/debounce_cosim.v
	@mkdir -p build/cosim
	iverilog -g2012 -s debounce_cosim -o $@ benches/top/debounce_cosim.v rtl/cotap_debounce.sv

# pictures of the drawn blocks and the macro
PICTURES := $(patsubst build/layout/%.gds,build/doc/%.png,$(LAYOUTS) $(MACRO))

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

sweep: layout $(PADCELL) $(COSIM)
	@mkdir -p build/sweep
	@for corner in $(CORNERS); do \
	    for range in a b; do \
	        case $$range in a) points=$(SWEEP_A); bank=$(BANK_A);; b) points=$(SWEEP_B); bank=$(BANK_B);; esac; \
	        signoff sim benches/top/sweep.toml sweep_$$range --corner $$corner --at cp=$$points \
	            > build/sweep/$${corner}_$$range.log 2>&1 || exit 1; \
	        printf '%-10s %s ' $$corner $$range; \
	        tclsh benches/top/sweep.tcl build/signoff/sweep.sim.sweep_$$range/spec/sweep_$$range \
	            $$bank build/sweep/$${corner}_$$range.dat || exit 1; \
	    done; \
	done

# each block's shortest bench at the crossings of the ranges, once
CROSSINGS        := slow_cold,fast_hot_low,slow_bcs_low,slow_bcs_high,fast_wcs_low,fast_wcs_high
CROSSING_BENCHES := clockgen vddd_off capbank_block resolve comparator_block pump_block top_range debounce_block

# the supplies apart, with the benches that hang on both domains
SPLIT_CROSSINGS  := slow_cold_split,fast_hot_split,slow_hot
SPLIT_BENCHES    := clockgen top_range resolve vddd_off debounce_block
CROSSING_JOBS    ?= 6

crossings: layout $(PADCELL) $(COSIM)
	@mkdir -p build/crossings
	@for run in $(foreach bench,$(CROSSING_BENCHES),$(bench)@$(CROSSINGS)) \
	        $(foreach bench,$(SPLIT_BENCHES),$(bench)@$(SPLIT_CROSSINGS)); do \
	    bench=$${run%%@*}; corners=$${run#*@}; out=build/crossings/$${bench}_$${corners%%,*}; \
	    signoff sim -j $(CROSSING_JOBS) benches/blocks/crossings.toml $$bench --corner $$corners \
	        --out $$out > $$out.log 2>&1 || { echo "$$bench at $$corners failed"; exit 1; }; \
	    grep -h "^$$bench [a-z_]*[ :]" $$out.log; \
	done

# debounce through the stock flow and its routed subcircuit; the sign-off
# bench debounce_block simulates that subcircuit at every corner
flow: $(ROUTED)

$(ROUTED) &: rtl/cotap_debounce.sv $(wildcard flow/*)
	tclsh flow/run.tcl build/flow

# datasheet curves from their own runs, one --out folder a run
DATASHEET     := build/datasheet
DATASHEET_SIM := signoff sim -j 1
MODEL_CURVE   := benches/model/model_curve.sv model/cotap_model.sv rtl/cotap_debounce.sv
SWEEP_DATA    := $(foreach corner,$(CORNERS),build/sweep/$(corner)_a.dat build/sweep/$(corner)_b.dat)
DATASHEET_PNG := $(patsubst %,doc/datasheet_%.png,transfer offset power timing)

# A change to a netlist, a deck or a drawn block makes every run again.
SIMULATED     := $(wildcard spice/*.spice benches/*/*.sp benches/*/*.spice) $(LAYOUTS) $(PADCELL) $(COSIM)

datasheet: datasheet-tools layout $(PADCELL) $(COSIM) $(foreach corner,$(CORNERS),$(DATASHEET)/model_$(corner).params) \
		$(DATASHEET_PNG) $(DATASHEET)/timing.dat \
		$(foreach corner,$(CORNERS),$(DATASHEET)/noise_$(corner).log)
	@cat $(DATASHEET)/power.dat $(DATASHEET)/timing.dat
	@head -1 $(DATASHEET)/offset.dat
	@for corner in $(CORNERS); do head -1 $(DATASHEET)/noise_$$corner.log; done

datasheet-tools:
	@command -v gnuplot >/dev/null || { export DEBIAN_FRONTEND=noninteractive; \
	    apt-get update -q && apt-get install -y -q gnuplot-nox; }
	@for tool in gnuplot iverilog vvp tclsh signoff; do \
	    command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; \
	done

# The transfer curve has no model line without the model's own parameters.
$(DATASHEET)/model_%.params: $(SIMULATED) benches/model/model.tcl benches/model/model_tb.sv $(MODEL_CURVE)
	@mkdir -p $(DATASHEET)
	$(DATASHEET_SIM) signoff/cotap.toml model --corner $* --out $(DATASHEET)/model_$* \
		> $(DATASHEET)/model_$*.log 2>&1 \
		|| { tail -5 $(DATASHEET)/model_$*.log; echo "the model bench failed at $*"; exit 1; }
	@test -s $(DATASHEET)/model_$*/spec/model/$*/cotap_model.params \
		|| { echo "the model bench wrote no $(DATASHEET)/model_$*/spec/model/$*/cotap_model.params"; exit 1; }
	cp $(DATASHEET)/model_$*/spec/model/$*/cotap_model.params $@

$(DATASHEET)/model_curve_%.dat: $(DATASHEET)/model_%.params $(MODEL_CURVE) benches/datasheet/datasheet.tcl
	tclsh benches/datasheet/datasheet.tcl params $< > $(DATASHEET)/model_curve_$*.args
	iverilog -g2012 -s model_curve $$(cat $(DATASHEET)/model_curve_$*.args) \
		-o $(DATASHEET)/model_curve_$*.vvp $(MODEL_CURVE)
	vvp -n $(DATASHEET)/model_curve_$*.vvp +out=$@.tmp > $(DATASHEET)/model_curve_$*.log
	@mv $@.tmp $@

define DATASHEET_RUN
$(DATASHEET)/$(1)_%.log: $(SIMULATED)
	@mkdir -p $(DATASHEET)
	$(DATASHEET_SIM) $(2) $(1) --corner $$* $(3) --out $(DATASHEET)/$(1)_$$* > $$@.tmp 2>&1 \
		|| { tail -5 $$@.tmp; exit 1; }
	@mv $$@.tmp $$@
endef
$(foreach bench,power_a power_b clockgen top_a,$(eval $(call DATASHEET_RUN,$(bench),signoff/cotap.toml)))
$(eval $(call DATASHEET_RUN,offset,signoff/cotap.toml,--samples 30))
$(eval $(call DATASHEET_RUN,resolve,benches/blocks/crossings.toml))
$(eval $(call DATASHEET_RUN,noise,benches/datasheet/datasheet.toml))

$(DATASHEET)/power.dat: $(foreach corner,$(CORNERS),$(DATASHEET)/power_a_$(corner).log $(DATASHEET)/power_b_$(corner).log)
	tclsh benches/datasheet/datasheet.tcl power $@ $(DATASHEET) $(CORNERS)

$(DATASHEET)/timing.dat: $(foreach corner,$(CORNERS),$(DATASHEET)/clockgen_$(corner).log \
		$(DATASHEET)/resolve_$(corner).log $(DATASHEET)/top_a_$(corner).log)
	tclsh benches/datasheet/datasheet.tcl timing $@ $(DATASHEET) $(CORNERS)

# comparator offset from 30 fixed-seed mismatch samples at every corner
offset: layout $(foreach corner,$(CORNERS),$(DATASHEET)/offset_$(corner).dat)
	@for corner in $(CORNERS); do echo "$$corner: $$(head -1 $(DATASHEET)/offset_$$corner.dat)"; done

$(DATASHEET)/offset_%.dat: $(DATASHEET)/offset_%.log
	tclsh benches/datasheet/datasheet.tcl offset $@ $(DATASHEET)/offset_$*/spec/offset 30

$(DATASHEET)/offset.dat: $(DATASHEET)/offset_tt.log
	tclsh benches/datasheet/datasheet.tcl offset $@ $(DATASHEET)/offset_tt/spec/offset 30

# gnuplot only warns about a missing file and draws the rest, so every
# warning fails the plot.
PLOT = gnuplot -e "$(1)" $(2) 2> $@.err && ! grep -i . $@.err || { cat $@.err; rm -f $@; exit 1; }

# The sweep runs only when one of its tables is missing or older than what
# it simulates, since it makes 48 whole-circuit runs.
$(SWEEP_DATA) &: $(SIMULATED) benches/top/sweep.tcl
	$(MAKE) sweep

$(DATASHEET)/datasheet_transfer.png: $(foreach corner,$(CORNERS),$(DATASHEET)/model_curve_$(corner).dat) \
		benches/datasheet/datasheet_transfer.gp $(SWEEP_DATA)
	@for data in $(SWEEP_DATA); do test -s $$data || { echo "no $$data"; exit 1; }; done
	$(call PLOT,sweep='build/sweep'; curves='$(DATASHEET)'; out='$@',benches/datasheet/datasheet_transfer.gp)

$(DATASHEET)/datasheet_offset.png: $(DATASHEET)/offset.dat benches/datasheet/datasheet_offset.gp
	$(call PLOT,data='$<'; out='$@',benches/datasheet/datasheet_offset.gp)

$(DATASHEET)/datasheet_power.png: $(DATASHEET)/power.dat benches/datasheet/datasheet_power.gp
	$(call PLOT,data='$<'; out='$@',benches/datasheet/datasheet_power.gp)

$(DATASHEET)/datasheet_timing.png: $(DATASHEET)/top_a_tt.log benches/datasheet/datasheet_timing.gp
	$(call PLOT,data='$(DATASHEET)/top_a_tt/spec/top_a/tt/top.dat'; out='$@',benches/datasheet/datasheet_timing.gp)

doc/datasheet_%.png: $(DATASHEET)/datasheet_%.png
	cp $< $@

# what CI runs, after the list of open items
test: layout $(PADCELL) $(COSIM) flow
	@echo "Open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi
	tclsh tests/run.tcl $(CONFIGS)
