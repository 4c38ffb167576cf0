# Second-order delta-sigma modulator for SKY130

This IP converts a differential voltage from a bridge-sensor instrumentation amplifier into a
single-bit stream at 1.024 MHz. It is a fully differential, switched-capacitor, second-order loop
with two delaying integrators and a clocked comparator, aimed at 80 dB SNDR in a 4 kHz band
(OSR 128) from -40 to 125 C and 1.71 to 1.89 V. The first integrator's OTA is a telescopic cascode
whose four cascode gates are each driven by a lossless switched-capacitor integrator around a
two-transistor amplifier, clocked by the modulator's own phases (Oversampled Gain-Boosting,
Section 3). A 6-bit current trim at the first OTA's input-pair drains cancels the offset, and a
small switched-capacitor branch from the second integrator back to the first moves the noise
transfer function's zeros into the band (resonator zeros).

```
 INP,INN -1k-+                     +------------ BS (bit, held by SR latch)
             |                     |
        [input_mux]--[sc_int1 + ota1]--[sc_int2 + ota2]--[comparator]-+
         sensor/short  Cs1=2p Ci1=8p    Cs2=0.5p Ci2=1p   StrongARM   |
             ^           ^   ^ DAC1        ^ DAC2                     |
      CAL ---+   TRIM -[trim_dac]          +-------- BIT, BITB <------+
 CLK -[phase_gen]- P1 P1D P2 P2D (and inverses), CLKC
 REFP,REFN - DAC1, DAC2;  [bias_gen] - every bias, VCM (output pin), VCMX
 INT2 -[resonator branch, g = 4.0e-4, crossed]- SUM1, inside sc_int1
```

## Results

Every figure below comes from `signoff run signoff/dsm.toml` and `signoff run signoff/ota1.toml`
inside `.ci/run` on a clean clone at commit 4d871df, simulated in ngspice, Icarus and the stock
OpenROAD flow. Source says what the figure was simulated on. "Extracted OTA" is a bench that
contains the first OTA, which then runs as the netlist that Magic extracts from
`build/layout/ota1.gds` (devices and wiring capacitance), with every other block as its
hand-written schematic with estimated wire loads, and "schematic" is a bench without the first OTA.
"Model" is the real-number model with its noise estimated from .noise with flicker plus kT/C, "RTL"
the calibration logic in Icarus, and "routed" its netlist after the stock flow.
signoff prints "met on the schematic" for every row of `signoff/dsm.toml`, whose other blocks are
not drawn, the extracted OTA's rows too. Worst is the worst value over the corners and points that
the row names, and Where is the corner that gave it.

| Row | Limit | Worst | Where | Range over all runs | Source |
|---|---|---|---|---|---|
| function_tt, ones-density error at -0.5, 0, +0.5 FS | at most 0.01 | 0 | tt | 0 | extracted OTA |
| density, ones-density error at +-0.5 FS | at most 0.01 | 0.0039 | ss_cold, -0.5 FS | 0 to 0.0039 | extracted OTA |
| int1_gain, first-integrator effective DC gain | at least 80 dB | 99.3 dB | ff_hot | 99.3 to 143.6 dB | extracted OTA |
| int1_gain_sensor_low, the same with the sensor at VCM - 50 mV | at least 80 dB | 129.7 dB | ss_cold | 129.7 dB | extracted OTA |
| ota1_pm_dm, first OTA differential phase margin | at least 60 deg | 66.3 deg | ss_cold, phase 1 load | 66.3 to 103.3 deg | extracted OTA |
| ota1 (signoff/ota1.toml), the same row | at least 60 deg | 66.3 deg | ss_cold, phase 1 load | 66.3 to 103.3 deg | extracted OTA |
| ota1_pm_cm, first OTA CMFB phase margin | at least 60 deg | 98.5 deg | tt, phase 2 load | 98.5 to 111.1 deg | extracted OTA |
| boost_ratio, output resistance boosted over plain | at least 10 | 149 | ff_hot | 149 to 1034 | extracted OTA |
| boost_ring, boost settling past final value | at most 5 % | 0.72 % | ff_hot | 0.29 to 0.72 % | extracted OTA |
| offset, after trim, 8 mismatch samples | at most 0.5 mV | 0.203 mV | tt, sample 6 | 0.019 to 0.203 mV | extracted OTA |
| offset_pretrim, before trim, 8 mismatch samples | at most 12 mV | 1.28 mV | tt, sample 2 | 0.33 to 1.28 mV | extracted OTA |
| trim_span, trim span at the input, 8 mismatch samples | 21.6 to 26.4 mV | 25.9 mV | tt, sample 3 | 22.2 to 25.9 mV | extracted OTA |
| resonator_g, resonator gain with its sign | 3.4e-4 to 4.5e-4 | 3.89e-4 | ff_hot | 3.89e-4 to 4.16e-4 | extracted OTA |
| resonator_g_samples, the same on 8 mismatch samples | 3.4e-4 to 4.5e-4 | 3.98e-4 | tt, sample 7 | 3.98e-4 to 4.07e-4 | extracted OTA |
| idd, supply current while converting | at most 400 uA | 236 uA | tt | 236 uA | extracted OTA |
| overload, ones-density error at +0.5 FS after 64 clocks at -1.2 FS | at most 0.01 | 0 | ss_cold | 0 | extracted OTA |
| ota2_pm_dm, second OTA differential phase margin | at least 60 deg | 80.1 deg | tt, phase 1 load | 80.1 to 87.6 deg | schematic |
| ota2_pm_cm, second OTA CMFB phase margin | at least 60 deg | 86.5 deg | ss_cold, phase 1 load | 86.5 to 89.8 deg | schematic |
| bias_start, bias start-up after the supply ramp | at most 50 us | 5.62 us | ss_cold, 1 ms ramp | 2.23 to 5.62 us | schematic |
| decision, comparator with 1 mV at its input | at most 20 ns | 6.29 ns | ss_hot | 3.71 to 6.29 ns | schematic |
| phase_gap, non-overlap of P1 and P2 | at least 4 ns | 10.5 ns | ff_hot | 10.5 to 23.9 ns | schematic |
| phase_delay, P1D after P1 and P2D after P2 | at least 3 ns | 4.38 ns | ff_hot | 4.38 to 10.1 ns | schematic |
| sndr, SNDR at -6 dBFS in 4 kHz, noise estimated | at least 80 dB | 84.8 dB | ff_hot | 84.8 to 86.3 dB | model |
| sndr_stretch, the same, stretch | at least 86 dB | 84.8 dB, unmet at ss_hot and ff_hot | ff_hot | 84.8 to 86.3 dB | model |
| thd_stretch, THD at -3 dBFS, stretch | at most -90 dB | -91.4 dB | tt | -93.5 to -91.4 dB | model |
| agreement, model against transistors on ones-density | at most 0.008 | 0.0039 | ss_cold | 0 to 0.0039 | model and extracted OTA |
| cal_bench, failed checks of the calibration bench | 0 | 0 | no corner | 0 | RTL and model |
| cal_reset, outputs unknown after reset | 0 | 0 | no corner | 0 | RTL |
| cal_clocks, clocks from reset to CAL_DONE | at most 2048 | 1984 | no corner | 1984 | RTL and model |
| cal_route, routing and DRC violations | 0 | 0 | no corner | 0 | routed |
| cal_setup, worst setup slack, 5 % derate | at least 0 ns | 291.6 ns | slow Liberty | 291.6 ns | routed |
| cal_hold, worst hold slack, 5 % derate | at least 0 ns | 0.186 ns | fast Liberty | 0.186 ns | routed |

The rows int1_gain_sensor_low, resonator_g, resonator_g_samples, decision, phase_gap,
phase_delay, overload and trim_span are the project's own (`signoff/dsm.toml`), and the others are
the specification's. trim_span holds the trim DAC to the architecture's span of 24 mV +-10 % on
every mismatch sample. The stretch rows are printed and gate nothing: thd_stretch is met at every
corner, and sndr_stretch at tt and ss_cold only (86.10 and 86.25 dB), as `signoff/pending` records.
The model's SQNR, the same record without circuit noise, reads 88.2 dB at tt, 88.2 dB at ss_cold,
88.8 dB at ss_hot and 87.9 dB at ff_hot. The ota1 configuration also passes the kit's KLayout DRC deck and
Magic's rules with no error, and LVS matches `circuits/ota1.spice` (25133 um2). As signoff notes,
the extraction takes device and wiring capacitance but not wire resistance, and the DRC run leaves
out the density and antenna rules.

The run plants a crossed sampling capacitor in a boost integrator
(`tests/faults/boost_plates_crossed.patch`, in the schematic and in the layout script), which drops
boost_ratio to about 1, and `signoff/ota1.toml` plants crossed boost-integrator gates in the layout
script alone, which LVS catches. Three more planted cases are run: both sampling capacitors of the
first integrator drawn at a tenth of their area (`tests/faults/sampling_capacitor_tenth.patch`),
which takes the model's SNDR to 69.5 to 70.6 dB over the four corners, the resonator branch wired
uncrossed (`tests/faults/resonator_uncrossed.patch`), which turns g negative (-4.13e-4 to -3.88e-4), and the
calibration's decision reversed (`tests/faults/cal_decision_inverted.patch`), which fails
76 checks of the calibration bench. A further planted case, the boost integrator's phases
exchanged, only drops boost_ratio to 219.6 at tt (1034 clean, both at commit f0588e4) and is not
caught by the specification's limit of 10, so it is listed in `signoff/pending` rather than run.

### Run times

`runs/bench_times.csv` holds each bench's run times and CPU in the CI run at commit 4d871df on 8
cores, written from its folder by `runs/bench_times.tcl` and from the processes that
`runs/cpu_sampler.tcl` read once a second beside it. The whole `.ci/run` took 1671 s and 10,643
core-seconds of CPU (user plus system of every process, from `time`), against the aim of 1800 s and
12,000 core-seconds: its check of `signoff/dsm.toml` took 1255 s for the rows and 397 s for the
planted faults. By CPU the largest benches are the density bench (2491 s over nine runs), the trim
bench (2301 s over eight samples), the agreement bench (1324 s), the first-integrator gain bench
(965 s) and the model (802 s), and the planted faults add 1258 s, most of it the model at four
corners. A whole-modulator clock costs about 0.8 s of CPU with eight runs on the machine. The
extracted first OTA has 122 MOS devices against 66 in the flattened schematic, and scratch runs of
the gain bench at commit 85719b1 took about 1.7 times as long with it as with the schematic.

The same `.ci/run` on a clean clone of commit ecebb26, held to two cores of this machine with
`taskset -c 0,1` (signoff then runs two benches at a time) and nothing else running, took 5357 s
and 10,441 core-seconds and ended in SIGNOFF PASS for both configurations, within CI's cut of
120 minutes, with all 136 row values of `signoff/dsm.toml` equal to those of the run at 4d871df; its bench times are in `runs/bench_times_2cores.csv`, written by the same script. Its
longest single run, an agreement run at ff_hot, took 383 s (348 s the longest in the 8-core run).

Every bench runs at most one simulator process, and the model, agreement and trim benches run their
block runs one after another, so signoff's job count bounds the load on the machine. The
comparator and phase generator benches let the truncation error set the step at a tighter
tolerance instead of a 100 ps or 50 ps maximum step, the gain runs keep reltol 1e-5 with looser
truncation tolerances, and the trim bench holds its run after the table and continues it at the
chosen code instead of starting a second run. Each changed setting was run with the old and the new
one and recorded in `runs/timestep_blocks.csv`, `runs/timestep_gain.csv` and `runs/trim_run.csv`.
The whole-modulator benches keep their settings, because every change tried there changed the
bitstream.

## Using the IP

The core is `circuits/dsm_core.spice`, a hand-written netlist of the kit's devices that wires the
leaf blocks in `circuits/`.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| INP, INN | input | differential input through the sensor's 1 kOhm, common mode at VCM +-50 mV |
| REFP, REFN | input | reference, 1.30 V and 0.50 V (common mode 0.9 V +-50 mV, independent of VDD) |
| CLK | input | 1.024 MHz clock |
| TRIM5..TRIM0 | input | offset trim code; raising it lowers the ones-density |
| CAL | input | high ties both inputs to VCM for calibration |
| BS | output | bitstream; changes 19.5 ns (ff_hot) to 38.9 ns (ss_hot) after CLK rises, so sample it on CLK falling |
| VCM | output | (REFP + REFN)/2, the common mode for the sensor amplifier |

BS's delays are the comparator bench's `bs_after_clk_ns` on the extracted comparator (`signoff run
signoff/comparator.toml` at 321e6c8). Full scale is REFP - REFN = 0.8 V differential, so the
ones-density is (1 + vin/0.8 V)/2.

## Commands

You need ngspice, Tcl with tcllib, GNU make, Magic, Netgen, KLayout, Icarus Verilog, Yosys,
OpenROAD and `signoff`, the project's sign-off tool, on the PATH, the sky130A kit under `PDK_ROOT`
and the stock OpenROAD flow under `FLOW_HOME`. The datasheet's plots need gnuplot.

```
make            # draw the first OTA, regenerate the test records, then run the modulator at tt and print its ones-density at +-0.5 of full scale
make layout     # draw the first OTA: build/layout/ota1.gds and its picture doc/ota1_layout.png
make test       # measurement tests, then signoff run on every configuration in signoff/
make crossings  # the crossing runs outside CI, appended to runs/crossings.csv
make cal-flow   # the calibration logic through the stock OpenROAD flow
make datasheet  # the datasheet's plots from the records in runs/
```

`make density-sweep`, `make boost-step-wave` and `make model-spectrum` remake the records that the
datasheet's plots are drawn from, and `make cal-transistor` runs the calibration logic beside the
whole modulator on transistors at tt and records its result in `runs/cal_transistor.csv`. These run
outside CI.

`make bench BENCH=ota1_stb CORNER=tt` runs one bench at one corner. `.ci/run` installs what CI
needs, runs `make build` (which draws the layout) and `make test`, and prints `signoff/pending`.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is listed in `signoff/pending`, each with its figure and reason.

## Drawn blocks

Four blocks are drawn, each by one Magic script under `layout/` that places the kit's own device
generators (the `sky130::` procedures of the kit's Magic Tcl library) for every device of its
schematic and wires them with straight segments. The scripts share the drawing procedures of
`layout/draw.tcl`: units split from a device's fingers, rows with guard rings and dummies, metal3
channels with a track a net, metal2 risers, metal4 trunks and mirrored placement. `make layout`
writes `build/layout/CELL.gds` (never committed) and `doc/CELL_layout.png` for each.

| Block | Area | Matching as drawn |
|---|---|---|
| ota1, first OTA with its boost integrators and CMFB | 25,133 um2 | input pair in a two-dimensional common centroid, cascode and load pairs interdigitated with dummies, the four boost integrators alike and placed symmetrically, their summing nodes screened from the clocks and the sampling plates |
| sc_int1, first integrator's capacitors, switches and resonator branch | 52,629 um2 | Cs1 and Ci1 as one row of ten 2 pF units and a dummy, each side's centroid at the centre; the resonator T's 32 units in an array of their own, its input node kept away from the right plates and the summing nodes (0.008 fF to GRP); switches and clock lines mirrored between the sides; MIM top plates on the summing-node side |
| trim_dac, six-bit trim DAC | 48,534 um2 | 77 unit stacks (63 of the bits, 9 of the reference, 5 of the cascode bias) in 11 rows of 7, point-symmetric about the centre stack, with poly-stripe dummies at the row ends; one cascode a bit and the steering beside the array |
| comparator, StrongARM with SR latch | 3,852 um2 | two mirrored halves about the centre line, each with its input device, cross-coupled pair, precharge devices, regeneration capacitor and first inverter, the tail on the axis, the latch and buffers apart |

![First OTA layout](doc/ota1_layout.png)
![First integrator layout](doc/sc_int1_layout.png)
![Trim DAC layout](doc/trim_dac_layout.png)
![Comparator layout](doc/comparator_layout.png)

Each drawn block has a configuration of its own (`signoff/ota1.toml`, `signoff/sc_int1.toml`,
`signoff/trim_dac.toml`, `signoff/comparator.toml`) with the kit's KLayout DRC deck and Magic's rules,
LVS against its schematic and one row on the block alone: the first OTA's phase margin, the
resonator gain g, the trim DAC's MSB-step DNL at DC on eight mismatch samples
(`benches/trim_dac.sp`), and the comparator's decision time. `signoff/dsm.toml` gives the four
blocks the same layouts, so every bench of the modulator runs on their extracted netlists, and the
other five blocks stay hand-written schematics with estimated wire loads. Two planted layout slips
are caught by LVS: the gates of the two NMOS cascodes' boost integrators crossed
(`tests/faults/layout_boost_gates_crossed.patch`) and the resonator branch wired uncrossed in the
layout alone (`tests/faults/layout_resonator_uncrossed.patch`).

The trim DAC's unit is two W = 2 um, L = 20 um fingers in series, because the kit's models end at
L = 20 um and the architecture's sigma(MSB-step DNL) of 0.035 LSB needs L = 40 um: a DC run over
120 seeds on the schematic gives 0.031 LSB. Its 186 extracted devices, against 53 in the old
schematic, cost every bench that holds the DAC about a third more time, which device bypass in the
whole-modulator benches takes back.

## Model

`model/dsm_model.sv` is a real-number SystemVerilog model of the loop. Each clock the comparator
decides on the second integrator's output, and both integrators take their charge with the DAC set
by that bit. The first integrator conserves charge at its summing node with an effective gain that
falls with the square of its output level, transfers only part of its charge where the settling is
incomplete, and clips at its swing. It also loses g times the second integrator's output held when
phase 1 starts, the charge of the resonator branch. The trim code moves the input-referred offset
by the measured step. Noise enters at the input as a seeded white sequence and a flicker sequence
(first-order sections every half decade from 1 Hz).

`benches/model.tcl` is one command bench. At the corner that signoff gives it, it runs five block
runs one after another on the same netlists as the other benches, the first OTA extracted, each fed
by bias_gen and trim_dac:

| Block run | Gives |
|---|---|
| two first integrators held at +-0.16 V per side, then at +-0.32 V, 16 clocks each | effective gain at both levels |
| one first integrator at trim codes 0 and 63, then a 1.2 V input step | offset against code, the charge ratio b1, settling error |
| one first integrator whose second-integrator inputs step to +0.4 V and then -0.4 V differential, 8 clocks each | the resonator gain g with its sign |
| .noise of the first integrator with each phase held | kT/C of phase 1, OTA and switch noise of phase 2, flicker from 10 Hz to 1 kHz |
| .ac of the second OTA on its phase 2 load | the second integrator's gain |

The swing limits (0.7 V differential for the first integrator, 0.8 V for the second) are not
measured: they are the architecture's budget, and the parameter file says so.

ngspice has no periodic noise analysis, so the sampled noise is an estimate: the noise integrated
across both sampling capacitors in each phase held static, phase 2 above 100 kHz with its white
floor below, is what each phase leaves on them. The bench writes `model.par` in its run folder,
runs the calibration logic and the model in Icarus, and measures three records of 131,072 clocks
with `meas/sndr.tcl`: a 1023 Hz tone at -6 dBFS (`sndr_db`), the same without circuit noise
(`sqnr_db`), and -3 dBFS (`thd_db`). The CI run at commit 4d871df gave:

| Corner | sndr_db | sqnr_db | thd_db | int1 gain, 0.16 / 0.32 V per side | b1 | g | trim LSB | white noise a clock | flicker K |
|---|---|---|---|---|---|---|---|---|---|
| tt | 86.10 | 88.16 | -91.36 | 130.3 / 124.1 dB | 0.2499 | 4.03e-4 | 0.372 mV | 96.1 uV | 3.7e-12 V2 |
| ss_cold | 86.25 | 88.17 | -92.48 | 137.8 / 143.8 dB | 0.2499 | 4.16e-4 | 0.376 mV | 75.0 uV | 2.8e-12 V2 |
| ss_hot | 84.91 | 88.76 | -93.54 | 117.1 / 103.4 dB | 0.2498 | 4.16e-4 | 0.357 mV | 105.9 uV | 5.4e-12 V2 |
| ff_hot | 84.79 | 87.93 | -92.56 | 112.1 / 99.3 dB | 0.2498 | 3.89e-4 | 0.366 mV | 122.6 uV | 6.6e-12 V2 |

The resonator raised the SQNR from 84.0 to 85.1 dB (CI run at 85719b1, plain zeros) to 87.9 to
88.8 dB, and the THD from -84.1 dB to -91.4 dB or better, which meets its stretch row at every
corner. The SNDR meets the 86 dB stretch row at tt and ss_cold. At 125 C the sampled noise of the
2 pF capacitors alone is 89.7 dB below a -6 dBFS sine, so with about 88 dB of SQNR the hot corners
cannot pass about 86 dB, and the estimated circuit noise leaves them near 85 dB. One record's SNDR
also moves by up to about 0.7 dB with sub-microvolt changes of the offset, which alter the loop's
idle patterns (`doc/failures.rst`).

`benches/agreement.tcl` runs the density bench's own deck on transistors, reads both integrators'
states at the first counted clock, and starts the model there on the same input for the 256 counted
clocks. It takes one record a corner, +0.5 of full scale at tt and ff_hot and -0.5 at ss_cold and
ss_hot, because the density bench already holds both signs at every corner on transistors. The
model runs without noise, because ngspice's devices are silent in a transient.

## Resonator

A branch from the second integrator back to the first moves the two zeros of the noise transfer
function from DC to +-f0 = fclk sqrt(g a2)/(2 pi) inside the band. With g = 4.0e-4 the notch sits at
2.31 kHz, the in-band optimum fb/sqrt(3). The ideal loop's SQNR at -6 dBFS rises from 84.7 to
87.5 dB and its THD at -3 dBFS falls from -85.5 to -92.4 dB (the model with its default, ideal
parameters and no noise, 131,072 clocks, `vvp` on `benches/model_tb.sv` with g at 0 and 4.0e-4).

Each side of the branch (`circuits/sc_int1.spice`, devices XG*) samples the opposite output of the
second integrator in phase 1 and delivers its charge into the first integrator's summing node in
phase 2, through a T of equal 51.6 fF MIM units: one in series from the sampled plate, one in series
to the summing node and fourteen from the middle node to VSS, so g = Cu/(16 Ci1). All sixteen units
are the same drawing, so g follows Ci1 over the capacitor corners to within the edge effect of a
unit, and the middle node is reset to VCMX in phase 1 with the right plate. The branch is crossed
(INT2N into SUM1P) so that it subtracts g times V2. Built like the input branch, from INT2P into
SUM1P, it would add it, and that loop loses about 4 dB while every DC row still passes.

`benches/resonator.tcl` measures g with its sign on transistors at each corner (row
`resonator_g`, 3.4e-4 to 4.5e-4, the window in which THD at -3 dBFS stays under -90 dB), and the trim
bench measures it again on each mismatch sample (row `resonator_g_samples`) before its offset
windows, whose estimate adds g/b1 times the mean of the recorded second-integrator output. The
planted case `tests/faults/resonator_uncrossed.patch` wires the branch uncrossed and is caught by
`resonator_g`. In the CI run at commit 4d871df g reads 4.03e-4 at tt, 4.16e-4 at ss_cold and
ss_hot (high passives) and 3.89e-4 at ff_hot (low passives), 3.98e-4 to 4.07e-4 over the eight
mismatch samples, and -4.13e-4 to -3.88e-4 with the planted case.

The branch's right plate, 48 fF through the T, is switched between VCMX and the summing node as
Cs1 is, so it also samples the first OTA's offset, and the trim current's with it: the trim span at
the input rose by about 4 %. The trim DAC's output mirror is now 0.968 of its force copy, which
centres the span again (`doc/failures.rst`).

## Calibration logic

`rtl/dsm_cal.sv` waits 256 clocks after RST_N rises, then searches the trim code MSB first. Each
trial code has 32 settling clocks and a 256-clock window in which BS is summed with triangular
(sinc2) weights, and a trial bit is kept while the sum says that the ones-density is above one
half. The search measures both codes that straddle the answer and keeps the one of smaller
magnitude, releases CAL and asserts CAL_DONE at clock 1984, and asserts CAL_RANGE at code 0 or 63.
A rejected MSB trial stands in for code 0's window with its magnitude over 64, since the sum falls
by the same step at every code.

`benches/cal_bench.tcl` runs the logic around the model in Icarus, with the resonator at its
nominal g: 22 offsets across and beyond the trim span at both signs, trim steps of 0.343 to
0.419 mV, a start-up whose bits are wrong for 60 clocks, and 20 cases with an MSB-step DNL of +0.5
or -0.5 LSB, most within an LSB of the mid-code offset, where that step decides the code. Each is
checked for its residual offset against the specification's 0.5 mV, CAL_RANGE and the clock count
(the worst residual of the DNL cases is 0.297 mV in the CI run at commit 4d871df). Then a reset
test that drives every input unknown, floating and toggling in
reset and counts unknown outputs after it. `flow/cal.tcl` takes the logic through Yosys and the
stock OpenROAD flow for sky130_fd_sc_hd to a routed block (571 cells, 5928 um2 in `signoff sim
signoff/dsm.toml cal_flow` at df8785f), and times it with
the slow (ss, 100 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) Liberty, each loaded alone, with a
5 % derate. `make cal-flow` runs it alone.

## Crossings

The four corners of `signoff/dsm.toml` leave out crossings that the specification's ranges allow.
`crossings/dsm_crossings.toml` includes `signoff/dsm.toml` and adds eight corners: ff at 1.71 V and
125 C, ff at 1.89 V and -40 C, ss at 1.71 V with low resistors and capacitors at -40 C and 125 C, ff
at 1.89 V with high ones at -40 C and 125 C, and tt with high and with low ones. `make crossings`
runs each block's shortest bench and the density bench there, the sensor common mode at VCM +-50 mV
and the reference common mode at 0.85 V and 0.95 V in the density bench at ss_cold, the change from
calibration to conversion, and the trim bench with two mismatch samples at ss_cold and ff_hot, with
the trim codes 0 and 63 and with the sensor common mode moved. `crossings/run.tcl` appends every
figure and signoff's verdict of each row to `runs/crossings.csv` with its commit and command,
failures too. These runs are outside CI (about six core-hours at bd4c22a).

The crossings ran at commit bd4c22a and again at commit 9c3b458, the design with the resonator
and the redrawn bias mirrors; `runs/crossings.csv` keeps both records. At 9c3b458 every crossing
run met every row that it judged, on the extracted first OTA where the bench holds it and on the
schematic in the blocks group (`make crossings`; the last three groups ran again with the same
commands after the machine restarted during the first run). The worst figures of that record:

| Crossing group | Worst figures at 9c3b458 |
|---|---|
| ota1: ota1_stb, boost_step, int1_gain at the eight corners | int1_gain 94.1 dB (ff_hot_low), 96.8 dB with the sensor at VCM - 50 mV (ff_hot_highrc); ota1_pm_dm 65.1 deg (ss_cold_lowrc); ota1_pm_cm 96.4 deg; boost_ratio 92 (ff_hot_low); boost_ring 1.14 % |
| int1_gain_cm: int1_gain at ss_cold and ff_hot, sensor at VCM +-50 mV | 86.3 dB (ff_hot, VCM - 50 mV) |
| density: +-0.5 FS at the eight corners | ones-density error 0.0039 |
| common_mode: density at ss_cold, sensor at VCM +-50 mV, reference common mode 0.85 and 0.95 V | ones-density error 0.0039 |
| calibration_change: CAL high for 64 clocks, then density at ss_cold | ones-density error 0 |
| blocks: bias_start, ota2_stb, comparator, phase_gen, resonator at the eight corners | ota2_pm_dm 78.6 deg, ota2_pm_cm 86.3 deg, bias_start 6.6 us (ss_cold_lowrc, 1 ms ramp), decision 5.2 ns, phase_gap 9.6 ns, phase_delay 4.1 ns, BS 27.5 ns after CLK, g 3.89e-4 to 4.16e-4 |
| trim and trim_cm: two mismatch samples at ss_cold and ff_hot, codes 0 and 63, sensor at VCM +-50 mV | offset after trim 0.172 mV; span 22.2 to 23.3 mV; LSB 0.353 to 0.370 mV; MSB-step DNL -0.43 to +0.11 LSB; g 3.91e-4 to 4.34e-4; offset +9.8 to +13.5 mV at code 0 and -9.5 to -12.6 mV at code 63 |

## Files

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE |
| benches/ | ngspice decks, and the command benches: trim, resonator, model, agreement and calibration (with their testbenches) |
| meas/ | density, offset, overload and SNDR measurements (Tcl) |
| model/ | the real-number model of the modulator (SystemVerilog) |
| rtl/ | the calibration logic (SystemVerilog) |
| flow/ | the calibration logic's script and constraints for the stock OpenROAD flow |
| layout/ | the first OTA's Magic layout script and the script that draws its picture |
| crossings/ | the crossing configuration and the script that runs a crossing group and records it |
| tests/ | measurement tests, their synthetic records (tests/cases, written by make_cases.tcl) and the planted faults (tests/faults) |
| signoff/ | the sign-off configurations, the specification's limits and the pending list |
| doc/ | the datasheet, its plots and their script, design review, design failures and the layout picture |
| runs/ | bench run times and CPU on 8 and on 2 cores (written by bench_times.tcl from a signoff run's folder and the record of cpu_sampler.tcl), the crossing record, the time-step and tolerance comparisons (timestep_check.csv, timestep_blocks.csv, timestep_gain.csv), the trim bench's one-run comparison (trim_run.csv), and the density sweep, boost step, model spectrum and transistor calibration records with their scripts |
