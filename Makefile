# peak-range: build and sign off gmc_integrator.
# `make` runs the main job; `make test` passes the tests.

PYTHON ?= python3
CELL := gmc_integrator
KIT_XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
# xschem and matplotlib get their own folders here, so an empty HOME works.
export MPLCONFIGDIR := $(CURDIR)/$(BUILD)/matplotlib

NETLIST := $(BUILD)/netlist/$(CELL).spice
GDS := $(BUILD)/gds/$(CELL).gds
DESIGN := design/$(CELL).json

.PHONY: main all install test netlist layout check-layout signoff clean

main: all signoff

all: install netlist layout check-layout

install: $(BUILD)/.installed

$(BUILD)/.installed: pyproject.toml
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

test: install
	$(PYTHON) -m pytest -q

netlist: $(NETLIST)

$(NETLIST): xschem/$(CELL).sch
	mkdir -p $(BUILD)/netlist $(BUILD)/xschem_home
	HOME=$(CURDIR)/$(BUILD)/xschem_home xschem -n -s -q -x --rcfile $(KIT_XSCHEMRC) \
	  --tcl "set lvs_netlist 1; set top_is_subckt 1" \
	  -o $(BUILD)/netlist -N $(CELL).spice $<
	test -s $@

layout: $(GDS)

# No install here: signoff remakes the layout in a fault copy, which must not reinstall.
$(GDS): $(DESIGN) $(wildcard peak_range/layout/*.py)
	mkdir -p $(BUILD)/gds
	$(PYTHON) -m peak_range.layout $(DESIGN) $@

check-layout: $(GDS)
	$(PYTHON) -m peak_range.layout.check $(GDS)

signoff: all
	signoff run signoff/$(CELL).toml

clean:
	rm -rf $(BUILD)
