# kanrex: simulate at typical, build the layouts, test, sign off
CONFIG := signoff/kanrex.toml
CORNER := tt_27c
PYTHON := python3
PYTHON_EXE ?= python3
JOBS ?= $(shell nproc)
BENCHES := ilim iq loop pgood model main sens433 sens915 pce433 yield433 pinload clamp gap rise coldstart \
	s11 kneeramp
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(wildcard layout/kanrex_*.tcl)
CONFIGS := $(filter-out signoff/kanrex.limits.toml,$(wildcard signoff/kanrex*.toml))
CROSSINGS := ss_70c,ff_0c,sf_27c,fs_27c,ss_0c_low,ff_70c_high
OSDI := build/model/kanrex.osdi

.PHONY: all table layout model plots test pytest signoff crossings coldstart-power clamp-modes model-sweeps \
	datasheet datasheet-sweeps datasheet-text clean

all: table

# every bench at one corner, one signoff run a bench, as many at once as there are cores; each
# bench's rows are printed as it ends, a missed row is printed, a failed simulation stops make
TYPICAL := build/typical
# runs a bench makes at one corner, where more than one
RUNS_pinload := 2
RUNS_clamp := 2
RUNS_coldstart := 2
RUNS_s11 := 2
RUNS_gap := 4
RUNS_rise := 6

table: layout $(OSDI)
	rm -rf $(TYPICAL)
	mkdir -p $(TYPICAL)
	$(MAKE) --no-print-directory -j $(JOBS) --output-sync=line $(BENCHES:%=$(TYPICAL)/%/spec)
	$(PYTHON) -m kanrex.table $(BENCHES:%=$(TYPICAL)/%/spec)

$(TYPICAL)/%/spec:
	@echo "$* started $$(date +%T)"
	@signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0 \
		-j $(or $(RUNS_$*),1) --out $(TYPICAL)/$* > $(TYPICAL)/$*.log 2>&1 \
		|| [ $$? -eq 1 ] || { tail -n 20 $(TYPICAL)/$*.log; exit 1; }
	@echo "$* ended $$(date +%T)"; grep -E "^row |^$* " $(TYPICAL)/$*.log || true

# Magic exits with 0 even when a script fails, so each GDS is checked
layout:
	mkdir -p build/layout
	for script in $(LAYOUTS); do \
		cell=$$(basename $$script .tcl); \
		rm -f build/layout/$$cell.gds; \
		$(MAGIC) $$script < /dev/null > build/layout/$$cell.log 2>&1; \
		test -s build/layout/$$cell.gds || { echo "$$script wrote no GDS"; exit 1; }; \
	done

# Verilog-A model of the macro, compiled for ngspice
model: $(OSDI)

$(OSDI): model/kanrex.va
	@command -v openvaf >/dev/null 2>&1 || { echo "openvaf is not on PATH: it compiles $<" >&2; exit 1; }
	mkdir -p $(dir $@)
	openvaf $< -o $@

# small pictures of the layouts for the documents
plots: layout
	for script in $(LAYOUTS); do \
		cell=$$(basename $$script .tcl); \
		$(PYTHON_EXE) layout/plot.py build/layout/$$cell.gds doc/plots/$${cell}_layout.png; \
	done

pytest: $(OSDI)
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the macro last
signoff: layout $(OSDI)
	for config in $(filter-out $(CONFIG),$(CONFIGS)) $(CONFIG); do \
		signoff run $$config || exit 1; \
	done

test: pytest signoff

# the limiter, detector and macro benches at the corner crossings, outside CI, then each drawn
# block alone; a sweep that fails stops none of the others, and fails the target at the end
crossings: layout
	status=0; \
	signoff sim sweeps/crossings.toml limiter ilim loop iq pgood main coldstart clamp \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings || [ $$? -eq 1 ] \
		|| status=1; \
	$(PYTHON) -m kanrex.table build/crossings/spec || status=1; \
	signoff sim sweeps/rect_crossings.toml rect_leak --corner $(CROSSINGS) -j $(JOBS) \
		--out build/crossings_rect || [ $$? -eq 1 ] || status=1; \
	cat build/crossings_rect/spec/table.md || status=1; \
	signoff sim sweeps/vbias_crossings.toml vbias_offset --corner $(CROSSINGS) -j $(JOBS) \
		--out build/crossings_vbias || [ $$? -eq 1 ] || status=1; \
	cat build/crossings_vbias/spec/table.md || status=1; \
	exit $$status

# lowest available power at 433 MHz from which a cold macro reaches 1 V in 10 us, beside the
# tuned 1 V sensitivity at the same corners, outside CI
COLD_POWERS := -13,-12.5,-12,-11.5,-11,-10.5,-10,-9.5
coldstart-power: layout
	signoff sim $(CONFIG) coldstart --corner tt_27c,ss_0c,ff_70c --samples 0 --at band=0 \
		--at gap_run=0 --at pav_dbm=$(COLD_POWERS) -j $(JOBS) --out build/coldstart_power \
		|| [ $$? -eq 1 ]
	signoff sim $(CONFIG) sens433 --corner tt_27c,ss_0c,ff_70c --samples 0 -j $(JOBS) \
		--out build/coldstart_sens || [ $$? -eq 1 ]
	$(PYTHON) -m kanrex.coldpower build/coldstart_power/spec build/coldstart_sens/spec

# clamp runs at 0 dBm, 433 MHz, across a 2 us RF gap and a BAND change, outside CI
clamp-modes: layout
	signoff sim sweeps/clamp_modes.toml clamp_mode --corner ss_0c,ff_70c --samples 0 \
		--at mode=0,1 -j $(JOBS) --out build/clamp_modes || [ $$? -eq 1 ]
	cat build/clamp_modes/spec/table.md

# the model against power, load and frequency at three corners, beside the transistors' points,
# outside CI; each model bench already runs three ngspice at once
model-sweeps: layout $(OSDI)
	signoff sim $(CONFIG) model --corner tt_27c,ss_0c,ff_70c --samples 0 -j 1 \
		--out build/model_sweeps/runs || [ $$? -eq 1 ]
	$(PYTHON) -m kanrex.model_sweeps build/model_sweeps/runs/spec/model build/model_sweeps

# the datasheet from a CI run's signoff folder: its sweeps outside CI, then doc/datasheet.py
RUN ?= build/signoff/kanrex
COMMIT ?= $(shell git -C $(RUN) rev-parse HEAD 2>/dev/null)
SHEET := build/datasheet
SHEET_SIM := signoff sim sweeps/datasheet.toml --samples 0 -j $(JOBS)
# each sweep folder gets the commit of the tree that made it, once the sweep has passed
STAMP = echo $$(git rev-parse --short=7 HEAD)$$(git diff --quiet HEAD || echo -dirty) >

datasheet: datasheet-sweeps model-sweeps
	$(STAMP) build/model_sweeps/commit
	$(MAKE) datasheet-text

datasheet-sweeps: plots
	rm -rf $(SHEET)
	mkdir -p $(SHEET)/layout
	$(STAMP) $(SHEET)/layout/commit
	$(SHEET_SIM) limiter_iv --corner tt_27c,ss_0c,ff_70c --out $(SHEET)/limiter
	$(STAMP) $(SHEET)/limiter/commit
	$(SHEET_SIM) match --corner tt_27c --at band=0,1 --out $(SHEET)/match
	$(STAMP) $(SHEET)/match/commit
	$(SHEET_SIM) coldwave --corner tt_27c,ss_0c --at band=0,1 --out $(SHEET)/coldwave
	$(STAMP) $(SHEET)/coldwave/commit

datasheet-text:
	@test -n "$(COMMIT)" || { echo "no commit found for $(RUN): give COMMIT=<hash>"; exit 1; }
	$(PYTHON) doc/datasheet.py $(RUN) --commit $(COMMIT)

clean:
	rm -rf build
