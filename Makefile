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

.PHONY: main all install test mc lef lef-update tb process-data characterise size study study-runs attempt-sims pair-check bench-tune check-generated netlist layout check-layout signoff datasheet clean

main: all signoff datasheet

all: install netlist tb layout check-layout lef osdi check-generated

install: $(BUILD)/.installed

$(BUILD)/.installed: pyproject.toml
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

# the view's law test reads the process data's sweeps (build/process_data/runs)
test: install process-data
	$(PYTHON) -m pytest -q -n $(JOBS)

# kappa and I0 of the lvt devices at the 15 corners (one ngspice launch a corner).
CHAR_TABLES := kappa_i0.csv device_caps.csv flicker.csv drain.csv threshold_moves.csv
JOBS ?= $(shell nproc)

characterise: install
	$(PYTHON) -m peak_range.characterise --out data --work $(BUILD)/characterise --jobs $(JOBS)

# The sizing's default target (the specification's rows), written as the attempt sizing_default.
# It reads the process data from the cache (made on first use); CI does not run it (about 110 CPU-minutes
# over the four ties).
size: install
	$(PYTHON) -m peak_range.cli size --jobs $(JOBS) --out docs/attempts/sizing_default/design.json \
	  --front docs/attempts/sizing_default/front.csv > docs/attempts/sizing_default/size_output.txt

# The study: the body-tie attempts (docs/attempts/tie_*), the row-3 attempts (docs/attempts/row3_*) and the block.
ATTEMPTS := docs/attempts/sizing_default docs/attempts/tie_source docs/attempts/tie_fixed_well docs/attempts/tie_centred \
  docs/attempts/row3_equal_inversion docs/attempts/row3_long_mn_short_mp docs/attempts/row3_wide_mp \
  docs/attempts/row3_centred docs/attempts/pick_knee_mp16_x2

# The study's table and each attempt's report, from the committed records and measurements.
study: install
	$(PYTHON) -m peak_range.study table $(ATTEMPTS) --out docs/study.md

# Measure each attempt again with ngspice (writes each attempt's measured.csv).
study-runs: install $(NETLIST)
	$(PYTHON) -m peak_range.study run $(ATTEMPTS) --netlist $(NETLIST) --work $(BUILD)/study --jobs $(JOBS)

# The attempts (default the floor_* and pick_* folders of docs/attempts; ATTEMPTS_SIM names others) measured
# on their extracted layouts by signoff's ac and dc benches at the 15 corners and its noise bench at tt_27c,
# each in a scratch copy under build/attempt_sim/; writes each one's signoff_sim_BENCH.txt and
# measured_BENCH.csv and prints each row's worst figure (peak_range.attempt_sim).
ATTEMPTS_SIM ?= $(sort $(wildcard docs/attempts/floor_*)) $(sort $(wildcard docs/attempts/pick_*))
attempt-sims: install process-data
	$(PYTHON) -m peak_range.attempt_sim $(ATTEMPTS_SIM)

# Second simulation of the fits: the pair's Isum and gm against ngspice at tt 27 C.
pair-check: install
	$(PYTHON) -m peak_range.pair_check --work $(BUILD)/pair_check

# The Verilog-A view (views/gmc_integrator.va, written by peak_range.vagen va) compiled by OpenVAF for a generic
# x86-64 CPU; the .osdi is built, never committed. Its parameters per corner are views/gmc_integrator_params.csv
# (peak_range.vagen params).
OSDI := $(BUILD)/osdi/$(CELL).osdi
.PHONY: osdi va-check va-bank
osdi: $(OSDI)

$(OSDI): views/$(CELL).va
	mkdir -p $(BUILD)/osdi
	openvaf --target_cpu generic -o $@ $<

# The view against the transistor netlist at the 15 corners, at the floor span, 0.4 V, the 1 kHz span, 0.8 V and
# 1.0 V, the corners side by side (one ngspice thread a launch): prints the table (fc, noise, a2pct, each met or
# MISSED) and the clamp's hand calculation at each floor; exits 1 while a figure misses (peak_range.vacheck).
va-check: install $(OSDI)
	$(PYTHON) -m peak_range.vacheck --osdi $(OSDI) --work $(BUILD)/va_check --jobs $(JOBS)

# A bank of 16 channels (every sixth of tests/cases/bank_100.txt at the tool's spans, tt_27c) in one deck, run once
# with the view and once with the transistor netlist: the ac and a 20 ms .tran with a 1 kHz current into each
# channel. Prints each channel's fc and 1 kHz amplitude (met or MISSED) and both CPU times; not a timed test; exits 1
# while a figure misses (peak_range.vabank).
va-bank: install $(OSDI)
	$(PYTHON) -m peak_range.vabank --osdi $(OSDI) --work $(BUILD)/va_bank

# The bank of tests/cases/bank_100.txt tuned by the tool at the 15 corners, then at tt_27c, ss_m20c and
# fs_85c five channels by ngspice's bisection on the schematic (one launch a corner), picked at each corner
# between the tool's floor and top there: both spans, their difference in mV, both CPU times. Not a timed
# test; exits 1 while a channel misses 5 mV, the two flag it differently, or a corner compares nothing.
bench-tune: install $(NETLIST)
	$(PYTHON) -m peak_range.tune bench $(DESIGN) --fc-list tests/cases/bank_100.txt --netlist $(NETLIST) \
	  --work $(BUILD)/tune --out $(BUILD)/tune/bank_100.csv

# Wall time, CPU time and peak memory of `peak-range size --fc 1000`, the whole default search and the bank
# tuning against ngspice's bisection, each a child command in its own folder (peak_range.bench_size);
# not in CI, and no time is a limit (docs/benchmarks.md).
.PHONY: bench-size
bench-size: install $(NETLIST)
	$(PYTHON) -m peak_range.bench_size --work $(BUILD)/bench_size --jobs $(JOBS)

# The ac bench at the corner crossings of signoff/gmc_integrator_crossings.toml (docs/crossings.md), on the
# extracted layout, one run a crossing; not in CI (about 45 CPU-seconds). The corners are that file's own.
# Prints each crossing's figures and each ac row met or missed, and fails while a row misses at a crossing.
CROSSINGS_CONFIG := signoff/$(CELL)_crossings.toml
CROSSINGS = $(shell $(PYTHON) -c "import tomllib; print(','.join(c['name'] for c in tomllib.load(open('$(CROSSINGS_CONFIG)', 'rb'))['corner']))")
.PHONY: crossings
crossings: install process-data $(GDS)
	signoff sim $(CROSSINGS_CONFIG) ac --samples 0 --corner $(CROSSINGS)

# The process data that the benches read (runs/ and data/, as peak_range.process_data lays a set out),
# made here from the committed sources; check-generated compares its tables with data/.
PROCESS_DATA := $(BUILD)/process_data
process-data: $(PROCESS_DATA)/complete

$(PROCESS_DATA)/complete: peak_range/characterise.py peak_range/templates/characterise.sp.j2 peak_range/spice.py
	rm -rf $(PROCESS_DATA)
	$(PYTHON) -m peak_range.characterise --out $(PROCESS_DATA)/data --work $(PROCESS_DATA)/runs --jobs $(JOBS)
	touch $@

# Remake the committed tables (in build/process_data) and compare them with data/ by value
# (peak_range.generated: numbers to a relative 1e-5, text and comment lines exactly); remake the Verilog-A
# view's parameters from the process data's sweeps (ngspice .op and .noise runs, about 6 s) and its source,
# and compare them with views/.
VA_REMADE := $(BUILD)/va_remade
check-generated: install process-data
	$(PYTHON) -m peak_range.generated data $(PROCESS_DATA)/data $(CHAR_TABLES)
	$(PYTHON) -m peak_range.vagen params --runs $(PROCESS_DATA)/runs --out $(VA_REMADE)/$(CELL)_params.csv \
	  --work $(VA_REMADE)/work --jobs $(JOBS)
	$(PYTHON) -m peak_range.generated views $(VA_REMADE) $(CELL)_params.csv
	$(PYTHON) -m peak_range.vagen va --out $(VA_REMADE)/$(CELL).va
	cmp views/$(CELL).va $(VA_REMADE)/$(CELL).va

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

# The LEF abstract, by Magic's lef write from the built GDS (views/write_lef.tcl). lef/ holds the
# committed copy (make lef-update); signoff's rebuilt check holds it equal to the one built here.
LEF := $(BUILD)/lef/$(CELL).lef
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
lef: $(LEF)

$(LEF): $(GDS) views/write_lef.tcl
	mkdir -p $(BUILD)/lef
	magic -dnull -noconsole -rcfile $(MAGICRC) views/write_lef.tcl > $(BUILD)/lef/magic.log 2>&1
	{ echo "# Generated by make lef (views/write_lef.tcl, Magic's lef write) from the GDS that make layout draws; do not edit."; cat $@; } > $@.tmp
	mv $@.tmp $@

lef-update: $(LEF)
	mkdir -p lef
	cp $(LEF) lef/$(CELL).lef

# The symbol's test bench: its netlist (xschem) and the kit's combined section (tt) beside it.
TB_NETLIST := $(BUILD)/netlist/$(CELL)_tb.spice
tb: $(TB_NETLIST)

$(TB_NETLIST): xschem/$(CELL)_tb.sch xschem/$(CELL).sym xschem/$(CELL).sch
	mkdir -p $(BUILD)/netlist $(BUILD)/xschem_home
	HOME=$(CURDIR)/$(BUILD)/xschem_home xschem -n -s -q -x --rcfile $(KIT_XSCHEMRC) \
	  --tcl "append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" \
	  -o $(BUILD)/netlist -N $(CELL)_tb.spice $<
	$(PYTHON) -c "import os, peak_range.spice as s; os.replace(s.write_models('$(BUILD)/netlist', 'tt'), '$(BUILD)/netlist/models_tt.spice')"
	test -s $@

check-layout: $(GDS)
	$(PYTHON) -m peak_range.layout.check $(GDS)

# 300 mismatch samples of the ac bench at tt 27 C on the extracted block, and their summary (mean, sigma,
# sigma/mean of fc at the tool's 1 kHz span, a histogram in build/mc/); CI draws the locked 30 in signoff run.
# The summary is given the same count, and fails on any other count of samples or a gap in their numbers.
mc: all
	signoff sim signoff/$(CELL).toml ac --corner tt_27c --samples 300
	$(PYTHON) -m peak_range.mc --samples 300 --spec $(BUILD)/signoff/$(CELL).sim.ac/spec \
	  --png $(BUILD)/mc/fc_fixed_span.png

signoff: all
	signoff run signoff/$(CELL).toml

# The datasheet, build/datasheet/datasheet.md with each plot's PNG and its points' CSV in
# build/datasheet/datasheet/, from the last signoff run's tables and the benches' printed sweeps
# (peak_range.datasheet); it names that run. It runs no simulation: `make signoff` first. A missing
# or garbled table stops it, and nothing is written.
DATASHEET := $(BUILD)/datasheet/datasheet.md
.PHONY: datasheet-check datasheet-update
datasheet: install
	rm -rf $(BUILD)/datasheet
	$(PYTHON) -m peak_range.cli datasheet $(BUILD)/signoff/$(CELL) --out $(DATASHEET)

# The built datasheet against the committed docs/datasheet.md: figures to 1e-4, plots by their points,
# the run and date lines left out (peak_range.datasheet_check). Exits 1 while the committed copy is stale.
datasheet-check: datasheet
	$(PYTHON) -m peak_range.datasheet_check $(DATASHEET) docs/datasheet.md

# The only target that rewrites docs/datasheet.md and docs/datasheet/.
datasheet-update: datasheet
	rm -rf docs/datasheet
	mkdir -p docs/datasheet
	cp $(BUILD)/datasheet/datasheet/*.png $(BUILD)/datasheet/datasheet/*.csv docs/datasheet/
	cp $(DATASHEET) docs/datasheet.md

clean:
	rm -rf $(BUILD)
