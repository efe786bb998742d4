# siccoldstart build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS := ring_osc clock_driver dickson pg_detector level_shifter test_mux
BUILD := build
NETLISTS := $(patsubst %,$(BUILD)/spice/%.spice,$(CELLS))
CORNERS := $(patsubst %,$(BUILD)/corners/%.spice,tt ss ff ss_caplow)

.PHONY: all netlists corners layout lvs clean

all: netlists corners layout lvs

netlists: $(NETLISTS)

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

$(BUILD)/corners/%.spice: scripts/corner_header.sh
	@mkdir -p $(BUILD)/corners
	sh scripts/corner_header.sh $* > $@

clean:
	rm -rf $(BUILD)

# Main bench and tests
.PHONY: startup test

startup: netlists
	signoff sim signoff/siccoldstart.toml startup --corner tt --at vdd=0.70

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

# Size on the drawn chain, also with the capacitors at their low corner
sizing: netlists corners $(BUILD)/extracted/dickson.spice
	python3 scripts/sizing.py --corner ss --chain $(BUILD)/extracted/dickson.spice
	python3 scripts/sizing.py --corner ss_caplow --chain $(BUILD)/extracted/dickson.spice

$(BUILD)/extracted/dickson.spice: $(BUILD)/layout/dickson.gds $(BUILD)/lvs/dickson.spice
	signoff extract signoff/dickson.toml dickson

# Climb rates: the fastest climb_v_per_us of the recovery bench at each corner
CLIMB_TT ?= 0.72
CLIMB_SS ?= 0.55
CLIMB_FF ?= 0.98

climb: $(BUILD)/spice/pg_detector.spice corners
	$(call review_deck,pg_detector_climb,climb_tt,tt,'.temp 27' '.param code=8 rate=$(CLIMB_TT)')
	$(call review_deck,pg_detector_climb,climb_ss,ss,'.temp 0' '.param code=5 rate=$(CLIMB_SS)')
	$(call review_deck,pg_detector_climb,climb_ff,ff,'.temp 70' '.param code=10 rate=$(CLIMB_FF)')
	$(call review_deck,pg_detector_climb,climb_ff0,ff,'.temp 0' '.param code=10 rate=$(CLIMB_FF)')
