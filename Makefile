# Delta-sigma modulator IP

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CASES := tests/cases
BENCH ?= density
CORNER ?= tt

CROSSING_CORNERS := ff_hot_low,ff_cold_high,ss_cold_lowrc,ss_hot_lowrc,ff_hot_highrc,ff_cold_highrc,tt_highrc,tt_lowrc

.PHONY: all build cases layout modulator test meas-test signoff bench crossings cal-flow density-sweep boost-step-wave model-spectrum cal-transistor datasheet clean

all: build modulator

# Draw the layout, regenerate the synthetic test records and check them against the committed ones
build: cases layout
	git diff --exit-code -- $(CASES)

cases:
	cd $(CASES) && tclsh make_cases.tcl

# Drawn blocks, each from its script, and their pictures
# Magic exits with 0 after a script fails, so the GDS is removed first and looked for after.
LAYOUTS := ota1 sc_int1 trim_dac comparator

layout: $(LAYOUTS:%=layout-%)

layout-%:
	rm -f build/layout/$*.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$*.tcl < /dev/null
	test -s build/layout/$*.gds
	klayout -zz -rd gds=build/layout/$*.gds -rd png=doc/$*_layout.png -r layout/png.py

# Whole modulator on transistors at the typical corner, +-0.5 of full scale
modulator:
	signoff sim signoff/dsm.toml density --corner tt --at xin=-0.5,0.5

test: meas-test signoff

meas-test:
	tclsh tests/meas_tests.tcl

# Every configuration runs, so that one failure does not hide another; the target fails after them
signoff:
	@failed=""; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff: failed:$$failed"; exit 1; fi

# One bench at one corner while designing
bench:
	signoff sim signoff/dsm.toml $(BENCH) --corner $(CORNER)

# Crossing runs outside CI, recorded in runs/crossings.csv
# A failed group is recorded by its script and the next group still runs, so that one miss does not
# cost the time of the groups after it. The target fails at the end if any group failed. Each group
# runs on every core, so run the target alone on the machine.
crossings:
	@failed=""; \
	group() { name=$$1; shift; tclsh crossings/run.tcl $$name "$$@" || failed="$$failed $$name"; }; \
	group blocks bias_start ota2_stb comparator phase_gen resonator --corner $(CROSSING_CORNERS); \
	group ota1 ota1_stb boost_step int1_gain --corner $(CROSSING_CORNERS); \
	group density density --corner $(CROSSING_CORNERS) --at xin=-0.5,0.5; \
	group common_mode density --corner ss_cold --at xin=-0.5,0.5 --at sensor_offset=-0.05,0.05 --at ref_cm=0.85,0.95; \
	group calibration_change density --corner ss_cold --at xin=-0.5,0.5 --at cal_clocks=32; \
	group int1_gain_cm int1_gain --corner ss_cold,ff_hot --at sensor_offset=-0.05,0.05; \
	group trim trim --corner ss_cold,ff_hot --samples 2 --at end_codes=1; \
	group trim_cm trim --corner ss_cold,ff_hot --samples 2 --at sensor_offset=-0.05,0.05; \
	if [ -n "$$failed" ]; then echo "crossings: failed:$$failed"; exit 1; fi; \
	echo "crossings: every group ran"

# Calibration logic through the stock OpenROAD flow, routed and timed at the slow and fast corners
cal-flow:
	tclsh flow/cal.tcl

# Ones-density against DC input at tt on transistors, recorded in runs/density_sweep.csv
# Ten runs, two at a time, about 27 minutes
density-sweep: layout
	tclsh runs/density_sweep.tcl

# Boost step waveform of the extracted first OTA at tt, recorded in runs/boost_step_tt.csv
boost-step-wave: layout
	tclsh runs/boost_step.tcl

# Model spectrum at -6 dBFS at tt, recorded in runs/model_spectrum_tt.csv
model-spectrum: layout
	tclsh runs/model_spectrum.tcl -run

# Start-up calibration on transistors at tt, the logic in d_cosim, recorded in runs/cal_transistor.csv
# Two runs at a time, about 35 minutes
cal-transistor: layout
	tclsh runs/cal_transistor.tcl

# Datasheet plots from the records in runs/
datasheet:
	tclsh doc/plots.tcl

clean:
	rm -rf build
