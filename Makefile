# Delta-sigma modulator IP

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CASES := tests/cases
BENCH ?= density
CORNER ?= tt

.PHONY: all build cases layout modulator test meas-test signoff bench clean

all: build modulator

# Draw the layout, regenerate the synthetic test records and check them against the committed ones
build: cases layout
	git diff --exit-code -- $(CASES)

cases:
	cd $(CASES) && tclsh make_cases.tcl

# First OTA drawn from its script, and its picture
# Magic exits with 0 after a script fails, so the GDS is removed first and looked for after.
layout:
	rm -f build/layout/ota1.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ota1.tcl < /dev/null
	test -s build/layout/ota1.gds
	klayout -zz -rd gds=build/layout/ota1.gds -rd png=doc/ota1_layout.png -r layout/ota1_png.py

# Whole modulator on transistors at the typical corner, +-0.5 of full scale
modulator:
	signoff sim signoff/dsm.toml density --corner tt --at xin=-0.5,0.5

test: meas-test signoff

meas-test:
	tclsh tests/meas_tests.tcl

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# One bench at one corner while designing
bench:
	signoff sim signoff/dsm.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
