# siccoldstart build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS := ring_osc clock_driver dickson pg_detector level_shifter test_mux
BUILD := build
NETLISTS := $(patsubst %,$(BUILD)/spice/%.spice,$(CELLS))
CORNERS := $(patsubst %,$(BUILD)/corners/%.spice,tt ss ff)

.PHONY: all netlists corners clean

all: netlists corners

netlists: $(NETLISTS)

corners: $(CORNERS)

# Type out the generated sheets again when their script changes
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

$(BUILD)/corners/%.spice: scripts/corner_header.sh
	@mkdir -p $(BUILD)/corners
	sh scripts/corner_header.sh $* > $@

clean:
	rm -rf $(BUILD)

# Main bench and tests
.PHONY: startup test

startup: netlists
	signoff sim signoff/siccoldstart.toml startup --corner tt

test: netlists corners
	python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install -q pytest
	python3 -m pytest -q tests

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

testmode: $(BUILD)/spice/test_mux.spice $(BUILD)/spice/level_shifter.spice corners
	$(call review_deck,testmode,testmode_ss_1v62,ss,'.temp 0' '.param vlevel=0.70 violevel=1.62' '.csparam vlevel={vlevel} violevel={violevel}')
	$(call review_deck,testmode,testmode_ss_1v98,ss,'.temp 0' '.param vlevel=0.70 violevel=1.98' '.csparam vlevel={vlevel} violevel={violevel}')
	$(call review_deck,testmode,testmode_ff_1v98,ff,'.temp 70' '.param vlevel=1.00 violevel=1.98' '.csparam vlevel={vlevel} violevel={violevel}')

sizing: netlists corners
	python3 scripts/sizing.py

# Climb rates: the fastest climb_v_per_us of the recovery bench at each corner
CLIMB_TT ?= 0.72
CLIMB_SS ?= 0.55
CLIMB_FF ?= 0.98

climb: $(BUILD)/spice/pg_detector.spice corners
	$(call review_deck,pg_detector_climb,climb_tt,tt,'.temp 27' '.param code=8 rate=$(CLIMB_TT)')
	$(call review_deck,pg_detector_climb,climb_ss,ss,'.temp 0' '.param code=5 rate=$(CLIMB_SS)')
	$(call review_deck,pg_detector_climb,climb_ff,ff,'.temp 70' '.param code=10 rate=$(CLIMB_FF)')
	$(call review_deck,pg_detector_climb,climb_ff0,ff,'.temp 0' '.param code=10 rate=$(CLIMB_FF)')
