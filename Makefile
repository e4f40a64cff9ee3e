# kanrex: simulate at typical, build the layouts, test, sign off
CONFIG := signoff/kanrex.toml
CORNER := tt_27c
PYTHON := python3
PYTHON_EXE ?= python3
JOBS ?= $(shell nproc)
BENCHES := main sens433 sens915 pce433 yield433 clamp coldstart ilim iq loop pgood s11 model
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(wildcard layout/kanrex_*.tcl)
CONFIGS := $(filter-out signoff/kanrex.limits.toml,$(wildcard signoff/kanrex*.toml))
CROSSINGS := ss_70c,ff_0c,sf_27c,fs_27c,ss_0c_low,ff_70c_high
OSDI := build/model/kanrex.osdi

.PHONY: all table layout model plots test pytest signoff crossings coldstart-power model-sweeps clean

all: table

# every bench at one corner on all cores; a missed row is printed, a failed simulation stops make
table: layout $(OSDI)
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --samples 0 -j $(JOBS) \
		--out build/typical || [ $$? -eq 1 ]
	$(PYTHON) -m kanrex.table build/typical/spec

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

# the shortest benches at the corner crossings, outside CI: the macro, then each drawn block alone
crossings: layout
	signoff sim sweeps/crossings.toml ilim loop iq pgood main coldstart --corner $(CROSSINGS) \
		--samples 0 -j $(JOBS) --out build/crossings || [ $$? -eq 1 ]
	$(PYTHON) -m kanrex.table build/crossings/spec
	signoff sim sweeps/rect_crossings.toml rect_leak --corner $(CROSSINGS) -j $(JOBS) \
		--out build/crossings_rect || [ $$? -eq 1 ]
	cat build/crossings_rect/spec/table.md
	signoff sim sweeps/vbias_crossings.toml vbias_offset --corner $(CROSSINGS) -j $(JOBS) \
		--out build/crossings_vbias || [ $$? -eq 1 ]
	cat build/crossings_vbias/spec/table.md

# lowest available power at 433 MHz from which a cold macro reaches 1 V in 10 us, outside CI
COLD_POWERS := -12,-11.5,-11,-10.5,-10,-9.5,-9,-8.5,-8,-7.5
coldstart-power: layout
	signoff sim $(CONFIG) coldstart --corner tt_27c,ss_0c,ff_70c --samples 0 --at band=0 \
		--at gap_run=0 --at pav_dbm=$(COLD_POWERS) -j $(JOBS) --out build/coldstart_power \
		|| [ $$? -eq 1 ]
	$(PYTHON) -m kanrex.coldpower build/coldstart_power/spec

# the model against power, load and frequency at three corners, beside the transistors' points,
# outside CI; each model bench already runs three ngspice at once
model-sweeps: layout $(OSDI)
	signoff sim $(CONFIG) model --corner tt_27c,ss_0c,ff_70c --samples 0 -j 1 \
		--out build/model_sweeps/runs || [ $$? -eq 1 ]
	$(PYTHON) -m kanrex.model_sweeps build/model_sweeps/runs/spec/model build/model_sweeps

clean:
	rm -rf build
