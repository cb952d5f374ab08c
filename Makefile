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

.PHONY: main all install test characterise size study study-runs pair-check check-generated netlist layout check-layout signoff clean

main: all signoff

all: install netlist layout check-layout check-generated

install: $(BUILD)/.installed

$(BUILD)/.installed: pyproject.toml
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

test: install
	$(PYTHON) -m pytest -q

# kappa and I0 of the lvt devices at the 15 corners (one ngspice launch a corner).
CHAR_TABLES := kappa_i0.csv device_caps.csv flicker.csv drain.csv threshold_moves.csv
JOBS ?= $(shell nproc)

characterise: install
	$(PYTHON) -m peak_range.characterise --out data --work $(BUILD)/characterise --jobs $(JOBS)

# The sizing's default target. It rewrites design/gmc_integrator.json, which the
# layout reads; the schematic follows it by hand (issue 5), so CI does not run it.
size: install
	test -d $(BUILD)/characterise/tt_27c || $(MAKE) characterise
	$(PYTHON) -m peak_range.cli size --band 200:20k --c 1p --dr 38 --dr-kind dldr-sine --jobs $(JOBS)

# The study: the body-tie attempts (docs/attempts/tie_*) and the row-3 attempts (docs/attempts/row3_*).
ATTEMPTS := docs/attempts/sizing_default docs/attempts/tie_source docs/attempts/tie_fixed_well docs/attempts/tie_centred \
  docs/attempts/row3_equal_inversion docs/attempts/row3_long_mn_short_mp docs/attempts/row3_wide_mp \
  docs/attempts/row3_centred

# The study's table and each attempt's report, from the committed records and measurements.
study: install
	$(PYTHON) -m peak_range.study table $(ATTEMPTS) --out docs/study.md

# Measure each attempt again with ngspice (writes each attempt's measured.csv).
study-runs: install $(NETLIST)
	$(PYTHON) -m peak_range.study run $(ATTEMPTS) --netlist $(NETLIST) --work $(BUILD)/study --jobs $(JOBS)

# Second simulation of the fits: the pair's Isum and gm against ngspice at tt 27 C.
pair-check: install
	$(PYTHON) -m peak_range.pair_check --work $(BUILD)/pair_check

# Remake the committed tables in build/ and compare them with data/.
check-generated: install
	rm -rf $(BUILD)/generated
	$(PYTHON) -m peak_range.characterise --out $(BUILD)/generated/data --work $(BUILD)/generated/work --jobs $(JOBS)
	$(PYTHON) -m peak_range.generated data $(BUILD)/generated/data $(CHAR_TABLES)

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
