# siccoldstart build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS := ring_osc clock_driver dickson pg_detector level_shifter test_mux
BUILD := build
NETLISTS := $(patsubst %,$(BUILD)/spice/%.spice,$(CELLS))
CORNERS := $(patsubst %,$(BUILD)/corners/%.spice,tt ss ff sf fs ss_caplow)

.PHONY: all netlists corners layout lvs rtl clean

all: netlists corners layout lvs rtl

netlists: $(NETLISTS) $(BUILD)/spice/dickson_junction.spice

corners: $(CORNERS)

# Type out the generated sheets again when their script changes
.PRECIOUS: xschem/%.sch

xschem/%.sch: xschem/generate/%.py xschem/generate/sheet.py
	python3 $< $@

$(BUILD)/xschemrc: $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
	@mkdir -p $(BUILD) $(HOME)/.xschem
	cp $< $@

# Netlist one leaf cell as a .subckt with its junction areas
$(BUILD)/spice/%.spice: xschem/%.sch $(BUILD)/xschemrc
	@mkdir -p $(BUILD)/spice
	xschem -n -s -q -x --rcfile $(BUILD)/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o $(BUILD)/spice $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# Sidewall diodes that every run of the extracted chain carries beside it
$(BUILD)/spice/dickson_junction.spice: $(BUILD)/spice/dickson.spice scripts/junction.py
	python3 scripts/junction.py $< $@

# Draw the Dickson chain with the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/dickson.gds

$(BUILD)/layout/dickson.gds: layout/dickson.tcl
	@mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dickson.tcl > $(BUILD)/layout/dickson.log 2>&1 </dev/null || { tail -20 $(BUILD)/layout/dickson.log; exit 1; }
	@grep '^dickson:' $(BUILD)/layout/dickson.log
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# Picture of the drawn chain for the documents
PYTHON_EXE ?= python3
LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
.PHONY: picture

picture: doc/dickson_layout.png

doc/dickson_layout.png: $(BUILD)/layout/dickson.gds
	$(PYTHON_EXE) -c "import klayout.lay as lay; view = lay.LayoutView(); view.load_layout('$<', True); view.load_layer_props('$(LYP)'); view.max_hier(); view.zoom_fit(); view.save_image('$@', 1400, 220)"

# Netlist the chain for LVS, without the deep n-well diodes that Magic does not extract
lvs: $(BUILD)/lvs/dickson.spice

$(BUILD)/lvs/%.spice: xschem/%.sch $(BUILD)/xschemrc
	@mkdir -p $(BUILD)/lvs
	xschem -n -s -q -x --rcfile $(BUILD)/xschemrc --tcl 'set top_is_subckt 1; set lvs_ignore 1; set undo_type memory' -o $(BUILD)/lvs $<
	@grep -q '^\.subckt $*' $@ || { echo "LVS netlist of $* has no .subckt"; rm -f $@; exit 1; }
	@! grep -q 'diode_ps2dn' $@ || { echo "LVS netlist of $* still has deep n-well diodes"; rm -f $@; exit 1; }

# Compile the counter and the model, as their benches do
rtl: $(BUILD)/rtl/osc_counter.vvp $(BUILD)/rtl/coldstart_model.vvp

$(BUILD)/rtl/osc_counter.vvp: rtl/osc_counter.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $<

$(BUILD)/rtl/coldstart_model.vvp: model/coldstart_model.sv model/coldstart_tb.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $^

$(BUILD)/corners/%.spice: scripts/corner_header.sh
	@mkdir -p $(BUILD)/corners
	sh scripts/corner_header.sh $* > $@

clean:
	rm -rf $(BUILD)

# Main bench and tests
.PHONY: startup test

startup: netlists layout lvs
	signoff sim signoff/siccoldstart.toml startup --corner tt --at vdd=0.70

test: netlists corners
	python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install -q pytest
	python3 -m pytest -q tests

# Datasheet curves from their own runs, outside CI
CURVES := $(BUILD)/curves
CURVE_SIM = signoff sim signoff/siccoldstart.toml -j 2
.PHONY: curves

curves: netlists layout lvs
	$(CURVE_SIM) startup --corner tt,ss,ff --at vdd=0.70 --out $(CURVES)/startup
	$(CURVE_SIM) regulation --corner tt --at vdd=0.80 --at iload=1e-6 --out $(CURVES)/regulation
	$(CURVE_SIM) osc_trim --corner tt,ss,ff --at sweep=1 --out $(CURVES)/osc_trim
	$(CURVE_SIM) pg_trim --corner tt,ss,ff --at temp=0,27,70 --samples 0 --out $(CURVES)/pg_trim
	python3 scripts/curves.py $(CURVES) doc

# Design-review runs, outside CI
REVIEW := $(BUILD)/review
.PHONY: review welltie testmode sizing climb

review: welltie testmode sizing climb

# Run one review deck in its own folder: $(1) deck, $(2) folder, $(3) corner, $(4) extra lines
define review_deck
	@mkdir -p $(REVIEW)/$(2)
	{ cat $(BUILD)/corners/$(3).spice; printf '%b\n' $(4); } > $(REVIEW)/$(2)/corner.spice
	sed 's#\.\./\.\./spice/#$(CURDIR)/$(BUILD)/spice/#' benches/design/$(1).sp > $(REVIEW)/$(2)/deck.sp
	cd $(REVIEW)/$(2) && ngspice -b deck.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	@echo "== $(2)"; grep -E '^[a-z_]+ += ' $(REVIEW)/$(2)/run.log | sed 's/ *from=.*\| *targ=.*\| *at=.*//'
	@! grep -qiE '^error|no such vector|out of interval' $(REVIEW)/$(2)/run.log || { echo "$(2): a measurement failed"; exit 1; }
endef

welltie: corners
	$(call review_deck,welltie,welltie_ss,ss,'.temp 0' '.param vphi=0.70 fclk=6e6 vlo=1.0 vstep=0.15' '.csparam fclk={fclk}')
	$(call review_deck,welltie,welltie_ff,ff,'.temp 70' '.param vphi=1.00 fclk=15e6 vlo=1.0 vstep=0.45' '.csparam fclk={fclk}')

testmode: netlists
	signoff sim review/crossings.toml testmode --corner ss --at vddio=1.62,1.98 --out $(REVIEW)/testmode_ss
	signoff sim review/crossings.toml testmode --corner ff --at vddio=1.98 --out $(REVIEW)/testmode_ff

# Size on the drawn chain, also with the capacitors at their low corner
sizing: netlists corners $(BUILD)/extracted/dickson.spice
	python3 scripts/sizing.py --corner ss --chain $(BUILD)/extracted/dickson.spice
	python3 scripts/sizing.py --corner ss_caplow --chain $(BUILD)/extracted/dickson.spice

$(BUILD)/extracted/dickson.spice: $(BUILD)/layout/dickson.gds $(BUILD)/lvs/dickson.spice
	signoff extract signoff/dickson.toml dickson

# Ring frequency from 0.55 to 1.00 V at 0, 27 and 70 C and the stopped input current,
# each corner on its 27 C ftrim code from osc_trim (bits B2 B1 B0)
RING_CODE_TT ?= 3
RING_CODE_SS ?= 5
RING_CODE_FF ?= 2
.PHONY: ring-supply

# $(1) corner, $(2) its temperature, $(3) its code
define ring_supply
	@mkdir -p $(REVIEW)/ring_supply_$(1)
	sed -e 's/CORNER/$(1)/g' -e 's/TEMP/$(2)/g' \
	    -e 's/B2/$(if $(filter 4 5 6 7,$(3)),vin,0)/' -e 's/B1/$(if $(filter 2 3 6 7,$(3)),vin,0)/' \
	    -e 's/B0/$(if $(filter 1 3 5 7,$(3)),vin,0)/' benches/design/ring_osc_supply.sp > $(REVIEW)/ring_supply_$(1)/deck.sp
	ngspice -b $(REVIEW)/ring_supply_$(1)/deck.sp > $(REVIEW)/ring_supply_$(1)/run.log 2>&1 || { tail -20 $(REVIEW)/ring_supply_$(1)/run.log; exit 1; }
	@echo "== ring_supply $(1), ftrim $(3)"; grep -E '^(frequency|stopped)' $(REVIEW)/ring_supply_$(1)/run.log
	@! grep -qiE '^error|no such vector|out of interval|failed' $(REVIEW)/ring_supply_$(1)/run.log || { echo "ring_supply $(1): a measurement failed"; exit 1; }
endef

ring-supply: ring-supply-tt ring-supply-ss ring-supply-ff

# One corner each, so that `make -j3 ring-supply` runs them side by side
.PHONY: ring-supply-tt ring-supply-ss ring-supply-ff
ring-supply-tt: netlists corners
	$(call ring_supply,tt,27,$(RING_CODE_TT))

ring-supply-ss: netlists corners
	$(call ring_supply,ss,0,$(RING_CODE_SS))

ring-supply-ff: netlists corners
	$(call ring_supply,ff,70,$(RING_CODE_FF))

# Ring cold start from a 1 us step to 0.70 and 1.00 V at each corner's temperature,
# each corner on its 27 C ftrim code
.PHONY: ring-step

# $(1) corner, $(2) its temperature, $(3) its code, $(4) input
define ring_step
	@mkdir -p $(REVIEW)/ring_step_$(1)_$(4)
	sed -e 's/CORNER/$(1)/g' -e 's/TEMP/$(2)/g' -e 's/VIN/$(4)/g' \
	    -e 's/B2/$(if $(filter 4 5 6 7,$(3)),vin,0)/' -e 's/B1/$(if $(filter 2 3 6 7,$(3)),vin,0)/' \
	    -e 's/B0/$(if $(filter 1 3 5 7,$(3)),vin,0)/' benches/design/ring_osc_step.sp > $(REVIEW)/ring_step_$(1)_$(4)/deck.sp
	ngspice -b $(REVIEW)/ring_step_$(1)_$(4)/deck.sp > $(REVIEW)/ring_step_$(1)_$(4)/run.log 2>&1 || { tail -20 $(REVIEW)/ring_step_$(1)_$(4)/run.log; exit 1; }
	@echo "== ring_step $(1) $(4) V, ftrim $(3)"; grep -E '^(first|window|settled)' $(REVIEW)/ring_step_$(1)_$(4)/run.log
endef

ring-step: netlists corners
	$(call ring_step,tt,27,$(RING_CODE_TT),0.70)
	$(call ring_step,tt,27,$(RING_CODE_TT),1.00)
	$(call ring_step,ss,0,$(RING_CODE_SS),0.70)
	$(call ring_step,ss,0,$(RING_CODE_SS),1.00)
	$(call ring_step,ff,70,$(RING_CODE_FF),0.70)
	$(call ring_step,ff,70,$(RING_CODE_FF),1.00)

# Climb rates: the fastest climb_v_per_us of the recovery bench at each corner
CLIMB_TT ?= 0.89
CLIMB_SS ?= 0.56
CLIMB_FF ?= 1.01

climb: $(BUILD)/spice/pg_detector.spice corners
	$(call review_deck,pg_detector_climb,climb_tt,tt,'.temp 27' '.param code=8 rate=$(CLIMB_TT)')
	$(call review_deck,pg_detector_climb,climb_ss,ss,'.temp 0' '.param code=5 rate=$(CLIMB_SS)')
	$(call review_deck,pg_detector_climb,climb_ff,ff,'.temp 70' '.param code=10 rate=$(CLIMB_FF)')
	$(call review_deck,pg_detector_climb,climb_ff0,ff,'.temp 0' '.param code=10 rate=$(CLIMB_FF)')

# Block benches at the corner crossings, outside CI, two runs at a time
CROSSINGS := $(BUILD)/crossings
CROSSING_CORNERS := ss_cold,ff_hot_low,ff_cold_high,tt_cold,tt_hot,ss_rclow,ff_rchigh
CROSSINGS_JOBS ?= 2
CROSSING_SIM = signoff sim review/crossings.toml -j $(CROSSINGS_JOBS)
CROSSING_PARTS := osc_trim pg_trim testmode regulation_low regulation_typical regulation_high
.PHONY: crossings $(addprefix crossings-,$(CROSSING_PARTS))

# Run the parts one after another, go on past a failed one, and fail at the end
crossings: netlists
	@failed=""; \
	for part in $(CROSSING_PARTS); do $(MAKE) --no-print-directory crossings-$$part || failed="$$failed $$part"; done; \
	for part in $(CROSSING_PARTS); do echo "== $$part"; cat $(CROSSINGS)/$$part/spec/table.md 2>/dev/null; done; \
	if [ -n "$$failed" ]; then echo "crossings failed:$$failed"; exit 1; fi

crossings-osc_trim: netlists
	$(CROSSING_SIM) osc_trim --corner $(CROSSING_CORNERS) --out $(CROSSINGS)/osc_trim

crossings-pg_trim: netlists
	$(CROSSING_SIM) pg_trim --corner $(CROSSING_CORNERS) --samples 0 --out $(CROSSINGS)/pg_trim

crossings-testmode: netlists
	$(CROSSING_SIM) testmode --corner $(CROSSING_CORNERS) --out $(CROSSINGS)/testmode

# Regulation at the input of each case: 1 uA at the low inputs, no load at 1.00 V for overshoot
crossings-regulation_low: netlists
	$(CROSSING_SIM) regulation --corner ss_cold,ff_hot_low,ss_rclow --at vdd=0.70 --at iload=1e-6 --out $(CROSSINGS)/regulation_low

crossings-regulation_typical: netlists
	$(CROSSING_SIM) regulation --corner tt_cold,tt_hot --at vdd=0.80 --at iload=1e-6 --out $(CROSSINGS)/regulation_typical

crossings-regulation_high: netlists
	$(CROSSING_SIM) regulation --corner ff_cold_high,ff_rchigh --at vdd=1.00 --at iload=0 --out $(CROSSINGS)/regulation_high

# Test-mode counter: Icarus benches and the stock flow, outside signoff
.PHONY: logic flow

logic:
	python3 benches/logic.py

flow:
	python3 benches/flow.py

# Trim procedure on the schematic at tt, ss and ff, two corners at a time
.PHONY: trim-procedure

trim-procedure: netlists corners
	python3 scripts/trim_procedure.py

# Cold starts on the model over inputs and loads, outside CI, two runs at a time
.PHONY: model-sweep

model-sweep: netlists corners layout lvs
	python3 scripts/model_sweep.py --jobs 2
