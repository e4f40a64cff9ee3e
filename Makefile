# kanrex: simulate at typical, test, sign off
CONFIG := signoff/kanrex.toml
CORNER := tt_27c
PYTHON := python3
BENCHES := main sens433 sens915 pce433 clamp coldstart ilim iq loop pgood s11

.PHONY: all table layout test pytest signoff corners clean

all: table

# the macro at typical, one bench after another, then the table
table:
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# drawn blocks, each from its own Magic script, into build/layout
LAYOUTS := $(wildcard layout/*.tcl)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@for script in $(LAYOUTS); do \
		gds=build/layout/$$(basename $$script .tcl).gds; \
		$(MAGIC) $$script < /dev/null > /dev/null || exit 1; \
		test -f $$gds || { echo "$$script wrote no $$gds"; exit 1; }; \
		echo "built $$gds"; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
