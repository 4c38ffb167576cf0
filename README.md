# Second-order delta-sigma modulator for SKY130

This IP converts a differential voltage from a bridge-sensor instrumentation amplifier into a
single-bit stream at 1.024 MHz. It is a fully differential, switched-capacitor, second-order loop
with two delaying integrators and a clocked comparator, aimed at 80 dB SNDR in a 4 kHz band
(OSR 128) from -40 to 125 C and 1.71 to 1.89 V. The first integrator's OTA is a telescopic cascode
whose four cascode gates are each driven by a lossless switched-capacitor integrator around a
two-transistor amplifier, clocked by the modulator's own phases (Oversampled Gain-Boosting,
Section 3). A 6-bit current trim at the first OTA's input-pair drains cancels the offset.

```
 INP,INN -1k-+                     +------------ BS (bit, held by SR latch)
             |                     |
        [input_mux]--[sc_int1 + ota1]--[sc_int2 + ota2]--[comparator]-+
         sensor/short  Cs1=2p Ci1=8p    Cs2=0.5p Ci2=1p   StrongARM   |
             ^           ^   ^ DAC1        ^ DAC2                     |
      CAL ---+   TRIM -[trim_dac]          +-------- BIT, BITB <------+
 CLK -[phase_gen]- P1 P1D P2 P2D (and inverses), CLKC
 REFP,REFN - DAC1, DAC2;  [bias_gen] - every bias, VCM (output pin), VCMX
```

## Results

Every figure below comes from `signoff run signoff/dsm.toml` and `signoff run signoff/ota1.toml`
inside `.ci/run` on a clean clone at commit 85719b1, simulated in ngspice, Icarus and the stock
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
| function_tt, ones-density error at -0.5, 0, +0.5 FS | at most 0.01 | 0.0039 | tt, 0 FS | 0 to 0.0039 | extracted OTA |
| density, ones-density error at +-0.5 FS | at most 0.01 | 0.0039 | ss_cold, -0.5 FS | 0 to 0.0039 | extracted OTA |
| int1_gain, first-integrator effective DC gain | at least 80 dB | 100.7 dB | ff_hot | 100.7 to 141.8 dB | extracted OTA |
| int1_gain_sensor_low, the same with the sensor at VCM - 50 mV | at least 80 dB | 124.2 dB | ss_cold | 124.2 dB | extracted OTA |
| ota1_pm_dm, first OTA differential phase margin | at least 60 deg | 66.2 deg | ss_cold, phase 1 load | 66.2 to 104.0 deg | extracted OTA |
| ota1 (signoff/ota1.toml), the same row | at least 60 deg | 66.2 deg | ss_cold, phase 1 load | 66.2 to 104.0 deg | extracted OTA |
| ota1_pm_cm, first OTA CMFB phase margin | at least 60 deg | 104.5 deg | tt, phase 2 load | 104.5 to 123.1 deg | extracted OTA |
| boost_ratio, output resistance boosted over plain | at least 10 | 160 | ff_hot | 160 to 992 | extracted OTA |
| boost_ring, boost settling past final value | at most 5 % | 0.56 % | ss_cold | 0.23 to 0.56 % | extracted OTA |
| offset, after trim, 8 mismatch samples | at most 0.5 mV | 0.191 mV | tt, sample 5 | 0.006 to 0.191 mV | extracted OTA |
| offset_pretrim, before trim, 8 mismatch samples | at most 12 mV | 2.03 mV | tt, sample 6 | 0.06 to 2.03 mV | extracted OTA |
| trim_span, trim span at the input, 8 mismatch samples | 21.6 to 26.4 mV | 21.9 mV | tt, sample 4 | 21.9 to 25.6 mV | extracted OTA |
| idd, supply current while converting | at most 400 uA | 228 uA | tt | 228 uA | extracted OTA |
| overload, ones-density error at +0.5 FS after 64 clocks at -1.2 FS | at most 0.01 | 0 | ss_cold | 0 | extracted OTA |
| ota2_pm_dm, second OTA differential phase margin | at least 60 deg | 80.1 deg | tt, phase 1 load | 80.1 to 87.6 deg | schematic |
| ota2_pm_cm, second OTA CMFB phase margin | at least 60 deg | 86.5 deg | ss_cold, phase 1 load | 86.5 to 89.8 deg | schematic |
| bias_start, bias start-up after the supply ramp | at most 50 us | 5.67 us | ss_cold, 1 ms ramp | 0.51 to 5.67 us | schematic |
| decision, comparator with 1 mV at its input | at most 20 ns | 6.31 ns | ss_hot | 3.73 to 6.31 ns | schematic |
| phase_gap, non-overlap of P1 and P2 | at least 4 ns | 10.5 ns | ff_hot | 10.5 to 23.9 ns | schematic |
| phase_delay, P1D after P1 and P2D after P2 | at least 3 ns | 4.36 ns | ff_hot | 4.36 to 10.1 ns | schematic |
| sndr, SNDR at -6 dBFS in 4 kHz, noise estimated | at least 80 dB | 82.8 dB | ff_hot | 82.8 to 83.9 dB | model |
| sndr_stretch, the same, stretch | at least 86 dB | 82.8 dB, unmet | ff_hot | 82.8 to 83.9 dB | model |
| thd_stretch, THD at -3 dBFS, stretch | at most -90 dB | -84.1 dB, unmet | tt | -84.6 to -84.1 dB | model |
| agreement, model against transistors on ones-density at +-0.5 FS | at most 0.008 | 0.0039 | ss_cold | 0 to 0.0039 | model and extracted OTA |
| cal_bench, failed checks of the calibration bench | 0 | 0 | no corner | 0 | RTL and model |
| cal_reset, outputs unknown after reset | 0 | 0 | no corner | 0 | RTL |
| cal_clocks, clocks from reset to CAL_DONE | at most 2048 | 1984 | no corner | 1984 | RTL and model |
| cal_route, routing and DRC violations | 0 | 0 | no corner | 0 | routed |
| cal_setup, worst setup slack, 5 % derate | at least 0 ns | 291.6 ns | slow Liberty | 291.6 ns | routed |
| cal_hold, worst hold slack, 5 % derate | at least 0 ns | 0.186 ns | fast Liberty | 0.186 ns | routed |

The rows int1_gain_sensor_low, decision, phase_gap, phase_delay, overload and trim_span are the
project's own (`signoff/dsm.toml`), and the others are the specification's. trim_span holds the trim
DAC to the architecture's span of 24 mV +-10 %. It is met, with little margin: the span still moves
by about 6 % (one sigma) between mismatch samples, most of it from the first OTA's own bias mirrors,
as `doc/failures.rst` and `signoff/pending` record. The stretch rows are printed and gate nothing. The ota1 configuration also passes the kit's KLayout DRC deck and Magic's rules
with no error, and LVS matches `circuits/ota1.spice` (24797 um2). As signoff notes, the extraction
takes device and wiring capacitance but not wire resistance, and the DRC run leaves out the density
and antenna rules.

The run plants a crossed sampling capacitor in a boost integrator
(`tests/faults/boost_plates_crossed.patch`, in the schematic and in the layout script), which drops
boost_ratio to about 1, and `signoff/ota1.toml` plants crossed boost-integrator gates in the layout
script alone, which LVS catches. Two more planted cases are run: both sampling capacitors of the
first integrator drawn at a tenth of their area (`tests/faults/sampling_capacitor_tenth.patch`),
which takes the model's SNDR to 64.5 to 65.2 dB over the four corners, and the calibration's
decision reversed (`tests/faults/cal_decision_inverted.patch`), which fails 38 checks of the
calibration bench. A
further planted case, the boost integrator's phases exchanged, only drops boost_ratio to 219 at tt
(985 clean) and is not caught by the specification's limit of 10, so it is listed in
`signoff/pending` rather than run.

### Run times

`runs/bench_times.csv` holds each bench's run times in the CI run at commit 85719b1 on 8 cores,
written from its folder by `runs/bench_times.tcl`. The whole `.ci/run` took 2684 s, well over CI's
30-minute aim, and its spec check of `signoff/dsm.toml` took 2220 s. The model bench takes 495 s a
corner (median) and the agreement bench 555 s, each running up to seven ngspice runs at once; the
first-integrator gain bench takes 544 s, the trim bench 556 s a sample and the density bench 296 s
a run. The planted faults add 441 s, most of it the model at four corners. The extracted first OTA
raises the time of every bench that holds it: scratch copies of the CI runs, with ngspice's
`rusage`, took 600 s for int1_gain at tt extracted against 354 s with the schematic OTA, because
the extraction gives one device for each drawn unit (122 MOS devices against 66 in the flattened
schematic) and about 1.7 times the device-evaluation time at each time point.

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
| BS | output | bitstream; changes 16.2 ns (ff_hot) to 33.3 ns (ss_hot) after CLK rises, so sample it on CLK falling |
| VCM | output | (REFP + REFN)/2, the common mode for the sensor amplifier |

Full scale is REFP - REFN = 0.8 V differential, so the ones-density is (1 + vin/0.8 V)/2.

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

## First OTA layout

`layout/ota1.tcl` is a Magic script that places the kit's own device generators (the `sky130::`
procedures of the kit's Magic Tcl library) for every device of `circuits/ota1.spice`, its four boost
integrators, common-mode feedback and drain references included, and wires them with straight
segments that the script places itself. The input pair is a two-dimensional common centroid inside
a guard ring with the tail beside it, the cascode and load pairs are interdigitated with dummies at
the ends of each row, the four boost integrators are drawn alike and placed symmetrically, and the
boost integrators' summing nodes are screened from the clock lines and the sampling plates.
`make layout` writes `build/layout/ota1.gds` (never committed) and `doc/ota1_layout.png`.

![First OTA layout](doc/ota1_layout.png)

`signoff/ota1.toml` signs off the drawn OTA: the kit's KLayout DRC deck and Magic's rules, LVS
against `circuits/ota1.spice`, and the `ota1_stb` bench on the extracted netlist at every corner.
`signoff/dsm.toml` gives ota1 the same layout, so every bench that contains the first OTA runs on
its extracted netlist. A planted layout slip, the gates of the two NMOS cascodes' boost integrators
crossed (`tests/faults/layout_boost_gates_crossed.patch`), is caught by LVS.

## Model

`model/dsm_model.sv` is a real-number SystemVerilog model of the loop. Each clock the comparator
decides on the second integrator's output, and both integrators take their charge with the DAC set
by that bit. The first integrator conserves charge at its summing node with an effective gain that
falls with the square of its output level, transfers only part of its charge where the settling is
incomplete, and clips at its swing. The trim code moves the input-referred offset by the measured
step. Noise enters at the input as a seeded white sequence and a flicker sequence (first-order
sections every half decade from 1 Hz).

`benches/model.tcl` is one command bench. At the corner that signoff gives it, it runs five block
runs in parallel on the same netlists as the other benches, the first OTA extracted, each fed by
bias_gen and trim_dac:

| Block run | Gives |
|---|---|
| two first integrators held at +-0.16 and +-0.32 V per side, 16 clocks | effective gain at both levels |
| one first integrator at trim codes 0 and 63, then a 1.2 V input step | offset against code, the charge ratio b1, settling error |
| .noise of the first integrator with each phase held | kT/C of phase 1, OTA and switch noise of phase 2, flicker from 10 Hz to 1 kHz |
| .ac of the second OTA on its phase 2 load | the second integrator's gain |

ngspice has no periodic noise analysis, so the sampled noise is an estimate: the noise integrated
across both sampling capacitors in each phase held static, phase 2 above 100 kHz with its white
floor below, is what each phase leaves on them. The bench writes `model.par` in its run folder,
runs the calibration logic and the model in Icarus, and measures three records of 131,072 clocks
with `meas/sndr.tcl`: a 1023 Hz tone at -6 dBFS (`sndr_db`), the same without circuit noise
(`sqnr_db`), and -3 dBFS (`thd_db`). The CI run at commit 85719b1 gave:

| Corner | sndr_db | sqnr_db | thd_db | int1 gain, 0.16 / 0.32 V per side | b1 | trim LSB | white noise a clock | flicker K |
|---|---|---|---|---|---|---|---|---|
| tt | 83.87 | 84.96 | -84.11 | 129.1 / 120.8 dB | 0.2499 | 0.387 mV | 99.5 uV | 3.6e-12 V2 |
| ss_cold | 83.56 | 84.17 | -84.16 | 141.8 / 135.2 dB | 0.2499 | 0.404 mV | 77.1 uV | 2.8e-12 V2 |
| ss_hot | 83.18 | 84.04 | -84.57 | 122.9 / 109.1 dB | 0.2499 | 0.398 mV | 108.8 uV | 5.0e-12 V2 |
| ff_hot | 82.75 | 85.11 | -84.49 | 113.1 / 100.2 dB | 0.2498 | 0.364 mV | 126.6 uV | 6.7e-12 V2 |

Spread over the Nyquist band, the white noise puts 6.8 uV (ss_cold) to 11.2 uV (ff_hot) in the
4 kHz band, and the flicker 3.8 to 5.9 uV from the record's lowest bin to 4 kHz, against the
architecture's 13 uV of circuit noise. The loop's own quantization noise sets the SNDR near 84.5 dB, so the 86 dB stretch row is out of
reach with plain (1 - z^-1)^2 zeros, as the design review found. With ideal integrators and no
noise the model reads a THD of -85.5 dB at -3 dBFS, a third harmonic that the single-bit loop makes
itself, so the -90 dB stretch row is out of reach for this loop too. Both are listed in
`signoff/pending`.

`benches/agreement.tcl` runs the density bench's own deck at +-0.5 of full scale on transistors,
reads both integrators' states at the first counted clock, and starts the model there on the same
input for the 256 counted clocks. The model runs without noise, because ngspice's devices are
silent in a transient.

## Calibration logic

`rtl/dsm_cal.sv` waits 256 clocks after RST_N rises, then searches the trim code MSB first. Each
trial code has 32 settling clocks and a 256-clock window in which BS is summed with triangular
(sinc2) weights, and a trial bit is kept while the sum says that the ones-density is above one
half. The search measures both codes that straddle the answer and keeps the one of smaller
magnitude, releases CAL and asserts CAL_DONE at clock 1984, and asserts CAL_RANGE at code 0 or 63.
A rejected MSB trial stands in for code 0's window with its magnitude over 64, since the sum falls
by the same step at every code.

`benches/cal_bench.tcl` runs the logic around the model in Icarus: 22 offsets across and beyond
the trim span at both signs, trim steps of 0.343 to 0.419 mV, and a start-up whose bits are wrong
for 60 clocks, each checked for its residual offset against the specification's 0.5 mV, CAL_RANGE
and the clock count; then a reset test that drives every input unknown, floating and toggling in
reset and counts unknown outputs after it. `flow/cal.tcl` takes the logic through Yosys and the
stock OpenROAD flow for sky130_fd_sc_hd to a routed block (571 cells, 5902 um2), and times it with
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
failures too. These runs are outside CI (about six core-hours).

Every crossing run at commit bd4c22a met every row that it judged then, on the extracted OTA where
the bench holds the first OTA and on the schematic in the blocks group, except that both density
runs at ff_cold_high ran past signoff's time-out beside other runs; made again at commit d11c7cd,
which only doubles the crossing configuration's time-outs, they met it too. The trim_span row came
after these runs, and their spans of up to 28.3 mV would miss it. The trim reference and the bias
core were then resized (commit 85719b1), and the trim bench with two samples read spans of 22.9 and
25.0 mV at ss_cold and 21.6 and 22.8 mV at ff_hot (`signoff sim` on the same circuits), one ff_hot
sample 0.006 mV under the row's 21.6 mV. The crossing groups were not run again. The worst figures
of the crossing runs (`runs/crossings.csv`):

| Crossing group | Worst figures |
|---|---|
| ota1: ota1_stb, boost_step, int1_gain at the eight corners | int1_gain 92.6 dB (ff_hot_low), 95.9 dB with the sensor at VCM - 50 mV (ss_hot_lowrc); ota1_pm_dm 64.9 deg (ss_cold_lowrc); ota1_pm_cm 103.0 deg; boost_ratio 83 (ff_hot_low); boost_ring 0.78 % |
| int1_gain_cm: int1_gain at ss_cold and ff_hot, sensor at VCM +-50 mV | 87.3 dB (ff_hot, VCM - 50 mV) |
| density: +-0.5 FS at the eight corners | ones-density error 0.0039 |
| common_mode: density at ss_cold, sensor at VCM +-50 mV, reference common mode 0.85 and 0.95 V | ones-density error 0.0039 |
| calibration_change: CAL high for 64 clocks, then density at ss_cold | ones-density error 0 |
| blocks: bias_start, ota2_stb, comparator, phase_gen at the eight corners | ota2_pm_dm 78.6 deg, ota2_pm_cm 86.2 deg, bias_start 11.0 us (ff_cold_highrc, 1 us ramp), decision 5.2 ns, phase_gap 9.6 ns, phase_delay 4.1 ns, BS 27.5 ns after CLK |
| trim and trim_cm: two mismatch samples at ss_cold and ff_hot, codes 0 and 63, sensor at VCM +-50 mV | offset after trim 0.374 mV; span 23.3 to 28.3 mV; LSB 0.369 to 0.449 mV; MSB-step DNL -0.33 to +0.28 LSB; offset +11.9 to +13.3 mV at code 0 and -10.8 to -14.8 mV at code 63 |

## Files

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE |
| benches/ | ngspice decks, and the command benches: trim, model, agreement and calibration (with their testbenches) |
| meas/ | density, offset, overload and SNDR measurements (Tcl) |
| model/ | the real-number model of the modulator (SystemVerilog) |
| rtl/ | the calibration logic (SystemVerilog) |
| flow/ | the calibration logic's script and constraints for the stock OpenROAD flow |
| layout/ | the first OTA's Magic layout script and the script that draws its picture |
| crossings/ | the crossing configuration and the script that runs a crossing group and records it |
| tests/ | measurement tests, their synthetic records (tests/cases, written by make_cases.tcl) and the planted faults (tests/faults) |
| signoff/ | the sign-off configurations, the specification's limits and the pending list |
| doc/ | the datasheet, its plots and their script, design review, design failures and the layout picture |
| runs/ | bench run times (written by bench_times.tcl from a signoff run's folder), the crossing record, the time-step check, and the density sweep, boost step, model spectrum and transistor calibration records with their scripts |
