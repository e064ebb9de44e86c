PYTHON ?= python3
BUILD := build
DESIGN := designs/ldo_1v8
XSCHEMRC := $(DESIGN)/xschem/xschemrc
# Many xschem runs can start together under make -j, which needs the undo buffer in memory.
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'

CELLS := $(patsubst $(DESIGN)/xschem/%.sch,%,$(filter-out $(DESIGN)/xschem/tb_%.sch,$(wildcard $(DESIGN)/xschem/*.sch)))
BENCHES := $(patsubst $(DESIGN)/xschem/tb_%.sch,%,$(wildcard $(DESIGN)/xschem/tb_*.sch))

.PHONY: all layout sizing netlists check-centroid test clean

all: sizing layout netlists

# The sizing code writes into build/, and the committed files must equal what it writes
sizing:
	@mkdir -p $(BUILD)/sizing
	cp $(DESIGN)/sizing_points.json $(BUILD)/sizing/sizing_points.json
	$(PYTHON) -m designs.ldo_1v8.sizing --output $(BUILD)/sizing --points $(BUILD)/sizing/sizing_points.json \
		> $(BUILD)/sizing.txt || { cat $(BUILD)/sizing.txt; exit 1; }
	@for file in sizing.json sizing.txt sizing_points.json; do \
		cmp -s $(DESIGN)/$$file $(BUILD)/sizing/$$file || \
		{ echo "$(DESIGN)/$$file is not what the sizing code writes; run python3 -m designs.ldo_1v8.sizing" >&2; exit 1; }; \
	done

layout:
	$(PYTHON) -m medlane.build $(BUILD)

netlists: $(CELLS:%=$(BUILD)/xschem/%.spice) $(BENCHES:%=$(BUILD)/benches/%.spice)

# A sheet netlists its sub-blocks too, so every cell netlist follows every cell sheet
$(BUILD)/xschem/%.spice: $(CELLS:%=$(DESIGN)/xschem/%.sch) $(wildcard $(DESIGN)/xschem/*.sym) | $(HOME)/.xschem
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set top_is_subckt 1' -N $(@F) -o $(@D) $(DESIGN)/xschem/$*.sch
	$(PYTHON) -m medlane.netlist_check $@

$(BUILD)/benches/%.spice: $(DESIGN)/xschem/tb_%.sch $(CELLS:%=$(DESIGN)/xschem/%.sch) $(wildcard $(DESIGN)/xschem/*.sym) | $(HOME)/.xschem
	@mkdir -p $(@D)
	$(XSCHEM) -N $(@F) -o $(@D) $<
	$(PYTHON) -m medlane.netlist_check $@

$(HOME)/.xschem:
	mkdir -p $@

check-centroid:
	$(PYTHON) -m medlane.checks.centroid --folder $(BUILD)/gds

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
