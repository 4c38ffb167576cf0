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
inside `.ci/run` on a clean clone at commit 7949fbd, simulated in ngspice (the run at bd4c22a,
before the trim_span row, gave the same figures). Source says what the figure was simulated on:
"extracted OTA" is a bench that contains the first OTA, which then runs as the netlist that Magic
extracts from `build/layout/ota1.gds` (devices and wiring capacitance), with every other block as
its hand-written schematic with estimated wire loads; "schematic" is a bench without the first OTA.
signoff prints "met on the schematic" for every row of `signoff/dsm.toml`, whose other blocks are
not drawn, the extracted OTA's rows too. Worst is the worst value over the corners and points that
the row names, and Where is the corner that gave it.

| Row | Limit | Worst | Where | Range over all runs | Source |
|---|---|---|---|---|---|
| function_tt, ones-density error at -0.5, 0, +0.5 FS | at most 0.01 | 0 | tt | 0 | extracted OTA |
| density, ones-density error at +-0.5 FS | at most 0.01 | 0.0039 | ss_cold, -0.5 FS | 0 to 0.0039 | extracted OTA |
| int1_gain, first-integrator effective DC gain | at least 80 dB | 101.6 dB | ff_hot | 101.6 to 143.8 dB | extracted OTA |
| int1_gain_sensor_low, the same with the sensor at VCM - 50 mV | at least 80 dB | 124.7 dB | ss_cold | 124.7 dB | extracted OTA |
| ota1_pm_dm, first OTA differential phase margin | at least 60 deg | 66.0 deg | ss_cold, phase 1 load | 66.0 to 104.0 deg | extracted OTA |
| ota1 (signoff/ota1.toml), the same row | at least 60 deg | 66.0 deg | ss_cold, phase 1 load | 66.0 to 104.0 deg | extracted OTA |
| ota1_pm_cm, first OTA CMFB phase margin | at least 60 deg | 104.5 deg | tt, phase 2 load | 104.5 to 123.1 deg | extracted OTA |
| boost_ratio, output resistance boosted over plain | at least 10 | 157 | ff_hot | 157 to 985 | extracted OTA |
| boost_ring, boost settling past final value | at most 5 % | 0.65 % | tt | 0.21 to 0.65 % | extracted OTA |
| offset, after trim, 8 mismatch samples | at most 0.5 mV | 0.282 mV | tt, sample 3 | 0.017 to 0.282 mV | extracted OTA |
| offset_pretrim, before trim, 8 mismatch samples | at most 12 mV | 1.31 mV | tt, sample 3 | 0.28 to 1.31 mV | extracted OTA |
| trim_span, trim span at the input, 8 mismatch samples | 21.6 to 26.4 mV | 30.5 mV, unmet | tt, sample 5 | 24.2 to 30.5 mV | extracted OTA |
| idd, supply current while converting | at most 400 uA | 230 uA | tt | 230 uA | extracted OTA |
| overload, ones-density error at +0.5 FS after 64 clocks at -1.2 FS | at most 0.01 | 0 | ss_cold | 0 | extracted OTA |
| ota2_pm_dm, second OTA differential phase margin | at least 60 deg | 80.1 deg | tt, phase 1 load | 80.1 to 87.6 deg | schematic |
| ota2_pm_cm, second OTA CMFB phase margin | at least 60 deg | 86.5 deg | ss_cold, phase 1 load | 86.5 to 89.9 deg | schematic |
| bias_start, bias start-up after the supply ramp | at most 50 us | 6.10 us | ss_cold, 1 ms ramp | 0.84 to 6.10 us | schematic |
| decision, comparator with 1 mV at its input | at most 20 ns | 6.31 ns | ss_hot | 3.73 to 6.31 ns | schematic |
| phase_gap, non-overlap of P1 and P2 | at least 4 ns | 10.5 ns | ff_hot | 10.5 to 23.9 ns | schematic |
| phase_delay, P1D after P1 and P2D after P2 | at least 3 ns | 4.36 ns | ff_hot | 4.36 to 10.1 ns | schematic |

The rows int1_gain_sensor_low, decision, phase_gap, phase_delay, overload and trim_span are the
project's own (`signoff/dsm.toml`); the others are the specification's. trim_span holds the trim DAC
to the architecture's span of 24 mV +-10 %, and it is unmet: the span moves by about +-12 % between
mismatch samples, and the row is listed in `signoff/pending` with its figures. The offset after trim
still meets its row. The ota1 configuration also passes the kit's KLayout DRC deck and Magic's rules
with no error, and LVS matches `circuits/ota1.spice` (24797 um2). As signoff notes, the extraction
takes device and wiring capacitance but not wire resistance, and the DRC run leaves out the density
and antenna rules.

The rows sndr, sndr_stretch, thd_stretch and agreement need the model, and the rows cal_bench,
cal_reset, cal_clocks, cal_route, cal_setup and cal_hold need the calibration logic. Neither is
built yet, so those rows have no figure and are listed in `signoff/pending` (the stretch rows are
printed and gate nothing). The run plants a crossed sampling capacitor in a boost integrator
(`tests/faults/boost_plates_crossed.patch`, in the schematic and in the layout script), which drops
boost_ratio to about 1, and `signoff/ota1.toml` plants crossed boost-integrator gates in the layout
script alone, which LVS catches. A further planted case, the boost integrator's phases exchanged,
only drops boost_ratio to 219 at tt (985 clean) and is not caught by the specification's limit of
10, so it is listed in `signoff/pending` rather than run.

### Run times

`runs/bench_times.csv` holds each bench's run times in the CI run at commit 7949fbd on 8 cores,
written from its folder by `runs/bench_times.tcl`. The whole `.ci/run` took 1965 s, over CI's
30-minute aim; its spec check packed about 12,100 core-seconds of runs into 1729 s. Most of the
rise comes from the extracted OTA. Scratch copies of the CI runs, with ngspice's `rusage`, took 600
s for int1_gain at tt extracted against 354 s with the schematic OTA (two at a time on the
machine), and 200 s for boost_step at tt against 88 s (beside other runs). The extraction gives
one device for each drawn unit, 122 MOS devices against 66 in the flattened schematic, which raises
the device-evaluation time at each time point by about 1.7 times: int1_gain takes the same number
of time points either way (97,389 against 96,521). In boost_step the 439 extracted coupling
capacitors also add 31 % more time points (33,449 against 25,540; 25,718 with them taken out). The
whole-modulator density bench takes 370 s a run (median).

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

You need ngspice, Tcl, GNU make, Magic, Netgen, KLayout and `signoff`, the project's sign-off tool,
on the PATH, and the sky130A kit under `PDK_ROOT`. `runs/bench_times.tcl` also needs tcllib.

```
make            # draw the first OTA, regenerate the test records, then run the modulator at tt and print its ones-density at +-0.5 of full scale
make layout     # draw the first OTA: build/layout/ota1.gds and its picture doc/ota1_layout.png
make test       # measurement tests, then signoff run on every configuration in signoff/
make crossings  # the crossing runs outside CI, appended to runs/crossings.csv
```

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
after these runs, and their spans of up to 28.3 mV would miss it. The worst figures
(`runs/crossings.csv`):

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
| benches/ | ngspice decks and the trim command bench |
| meas/ | density, offset and overload measurements (Tcl) |
| layout/ | the first OTA's Magic layout script and the script that draws its picture |
| crossings/ | the crossing configuration and the script that runs a crossing group and records it |
| tests/ | measurement tests, their synthetic records (tests/cases, written by make_cases.tcl) and the planted faults (tests/faults) |
| signoff/ | the sign-off configurations, the specification's limits and the pending list |
| doc/ | design review, design failures and the layout picture |
| runs/ | bench run times (written by bench_times.tcl from a signoff run's folder), the crossing record and the time-step check |
