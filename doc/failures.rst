Design failures
===============

Each failure met while designing the modulator, with its cause and its fix. Each entry names the
run that gave its figures and says what that run simulated where it was not the schematic. Scratch decks were copies of a bench
with more nodes saved or other simulator options, and are not committed.

Whole-modulator transient too slow
----------------------------------

The first density run at tt (``signoff sim signoff/dsm.toml density --corner tt``) had not
finished 352 clocks after 12 minutes of one core, three times the architecture's budget of 4
minutes. Two causes: the 5 ns print step of ``.tran`` also capped the time step, and the kit's
transistor models carry a body-resistor network (``rbodymod = 1``), so the 506 transistors of the
core give 2848 equations (counted by ngspice in a 24-clock scratch deck). The fix lets the step grow
to 50 ns between clock edges, where the integrators are settled, and uses the KLU solver. The run
now takes 320 s alone (``runs/bench_times.csv``), still over the budget. Per-transistor cost is
left as it is.

Comparator decisions wrong in the whole modulator
-------------------------------------------------

With the first comparator (2 um tail switch, no load on the latch nodes), 20-clock scratch decks of
the density bench at tt took the wrong decision at second-integrator outputs of 0.1 to 0.5 V, and
the loop went into a limit cycle of seven equal bits. The latch regenerates in tens of picoseconds,
and the time step of 1 to 3 ns spanned the whole decision. Undamped trapezoidal steps then rang on
the latch nodes and reversed latches that had decided, and a looser truncation tolerance
(``trtol = 15``) made it worse. The fix is a weak tail switch (0.42/1 um) and 18 fF on each latch
node, which slows regeneration to a few hundred picoseconds while the decision still takes about
2 ns at tt, and damped trapezoidal integration (``xmu = 0.4``) in the whole-modulator benches. The
same 20-clock scratch deck, checking the bit against the sign of the second integrator, found no
wrong decision after start-up.

Long PMOS model bin at ss
-------------------------

In bias_start runs at ss_cold, PMOS devices of W = 0.42 um with L of 8 to 20 um fell into a model bin whose channel-length
modulation parameter is negative at ss, which made the bias mirrors misbehave. Every long PMOS in
the bias generator now has W of 1 um or more.

Bias start-up current
---------------------

In bias_start runs at tt, the first start-up pull-up of the constant-gm core kept drawing 0.3 uA after start-up, which
no budget allowed for. Its gate now hangs on VNB, so it turns off once the core runs.

idd measure
-----------

The supply-current bench took its averages with ``.meas`` lines and then read them in the control
block, where ngspice did not know them, so ``signoff sim signoff/dsm.toml idd --corner tt`` gave
no figure. The averages are now taken by
``meas`` in the control block after the run.

Trim windows spoiled by the next code
-------------------------------------

The first trim runs (``signoff sim signoff/dsm.toml trim --corner tt --samples 2``) read code 0 of
sample 2 at 12.74 mV in one run and 11.12 mV in the second run of the same sample, and the
single-bit steps looked nonlinear (MSB-step DNL of -3.4 and -3.5 LSB in the two samples). The bit
streams of the two runs were equal to the end of the window. The trim code of the next window was stepped a
quarter clock after the last edge of a window, before the first integrator's closing state was read
at 0.4 of that clock, and the step of trim current moved the held output by up to 10 mV. The code now
steps three quarters of a clock after that edge.

int1_gain measures and levels
-----------------------------

The first gain bench (``signoff sim signoff/dsm.toml int1_gain --corner tt``) ran over 20 minutes, and every measure in it failed: ngspice's ``meas``
takes no ``v(a,b)``, and the checks on the failed values stopped with errors instead of ending the
run. Its levels also came out at about 0.17 V per side instead of 0.32 V, because the inputs sat at
VCM while the bit was held, so the DAC kept integrating, and references still rising on phase 2
put about 0.2 V into the integrators. The bench now forms each difference as a vector before it is
measured (``meas`` keeps seven digits, about 0.1 uV on a summing node), starts every measure from a
sentinel and exits when one is left, holds the inputs at the references outside the ramp, brings
every source up within the first phase 1, and fails when a level is more than 30 mV from 0.32 V per
side. It shares one phase generator between the two levels and uses damped trapezoidal steps at
reltol 1e-5, which a scratch copy at reltol 1e-6 and tt matched within 0.02 dB.

boost_step voided by a stuck gate
---------------------------------

With the planted boost fault, the boost loop of one cascode ran to a rail and its gate did not move
at the output step. The ring figure then divided by a zero move, ngspice reported an error and the
run gave no value at ss_cold, so the fault run of ``.ci/run`` at commit 09d7c83 could not count as
caught. The bench now skips the
ring of a gate that did not move and says so. The output-resistance ratio is read as before.

int1_gain held too few clocks
-----------------------------

The first gain bench held the integrators for 40 clocks after the ramp, to save a third of the
run, on the reasoning that the boost loops settle within 3 clocks. The specification defines the
figure from the settled virtual-ground error after 64 clocks, so the bench did not measure the row
as defined. It holds 64 clocks since commit c1029e3, where ``signoff sim signoff/dsm.toml int1_gain --corner
tt`` read 120.66 dB alone in about 210 s (``runs/bench_times.csv``).

Boost drain references on a fixed level
---------------------------------------

The boost loops held each NMOS cascode's source at VRN, a current times a poly resistor to ground,
and each PMOS load's drain at VDD less another such drop. With the bias of bias_gen, VRN moved
from 0.25 V at ss_cold to 0.56 V at ff_hot while the input pair's source stayed between 0.17 and
0.23 V, so the input pair kept 82 mV across drain and source at ss_cold and the NMOS cascode kept
20 mV at the lowest output at ff_hot (operating points of ``ota1_stb`` at each corner, the circuit
of commit 1673ff0 with the bench fed by bias_gen). VRN is now a Vgs difference above TAIL: a standard-threshold
diode at four times the density of a low-threshold follower, which puts the input pair's drain 0.16
to 0.19 V above its source at the four corners and at ff_hot_low, ff_cold_high, ss_cold_lowrc and
ff_hot_highrc of ``crossings/dsm_crossings.toml`` (operating points printed by a scratch copy of
``ota1_stb`` on the circuit of commit 3271efc). VRP is a follower in its own well on the load's
gate, so the load keeps its overdrive plus about 70 mV. The NMOS cascodes were widened to W/L 96 so
that they stay saturated at the lowest output with the higher drain level at ff_hot.

Trim DACs slowed the block benches
----------------------------------

With bias and trim currents from bias_gen and trim_dac, ``signoff sim signoff/dsm.toml boost_step
--corner tt`` took 149 s against 34 s with ideal trim currents, because each trim DAC held 63 unit
cells of two transistors each. Each bit is now one source and one cascode of 2^i unit fingers. The
kit's mismatch model scales each device's threshold spread with 1/sqrt(W L), so a bit of 2^i
fingers draws the spread of 2^i parallel units. The same run then took 58 s.

int1_gain levels moved by start-up
----------------------------------

Fed by bias_gen, which needs a few microseconds to start, the first gain bench started its clock
at 1 us and ended its upper level at 0.28 V per side (``signoff sim signoff/dsm.toml int1_gain
--corner tt``), outside the bench's 0.32 +-0.03 V check. The integrator had taken -72 mV from
clocks run before the bias was up. With the clock held until 4 us, raising the held bit during the
static phase 2 of start-up switched a floating sampling plate onto REFP and put -0.2 V into the
upper integrator. The bit now rises 30 ns after the first clock edge, as the comparator's does,
and both levels land within 5 mV of 0.32 V per side at tt.

Comparator decisions depend on the time step
--------------------------------------------

The 18 fF on the latch nodes was meant to make the whole-modulator benches resolve every
decision. The density bench at tt and +0.5 of full scale was run with the CI setting (maximum step
50 ns, xmu 0.4) and with a scratch copy at a maximum step of 2 ns and xmu 0.5 (``runs/timestep_check.csv``).
The CI setting read 193 ones in 297 s and the fine one 192 ones in 764 s. The first decision after
power-up, at zero input, went opposite ways, and 144 of the 352 clocks differ. Each setting
reproduced its own bitstream exactly when run again. Checked against the sign of the second
integrator at the comparator clock, the CI setting took 4 of 353 decisions the wrong way, at
inputs of 5.7 to 10.8 mV, and the fine setting took 1, at 2.9 mV. The comparator bench resolves
1 mV within 4 ns at tt with 100 ps steps. The loop shapes such errors like quantization error and
the figures differ by one count of the 2.56 allowed, but the whole-modulator benches do not
resolve the comparator below about 10 mV, and the density figures carry about one count of
time-step error. The setting is left as it is, because the fine step takes two and a half times as
long.

Bias start-up with rising references
------------------------------------

``bias_start`` first held REFP and REFN at their final values from time zero. With the references
ramped with the supply, the 1 ms ramp at ss_cold reads 6.1 us against 0 before
(``signoff sim signoff/dsm.toml bias_start --corner ss_cold``). The last signal into its 5 % band
is the trim reference current, a fraction of REFP - REFN, which follows the still-rising
references. The core itself settles before the supply reaches 95 %.

Layout script
-------------

Magic exits with 0 when its script fails, so a broken ``layout/ota1.tcl`` first left an old GDS in
place. ``make layout`` now deletes the GDS before the run and fails when none is written. The kit's
MOS generator centres a device on its whole outline, gate contact included, so the script reads
the pin positions from each drawn device instead of assuming them. Guard rings with contacts on all
four sides at full coverage put contacts into each other at the corners and broke the mcon rules;
the top and bottom rows now stop short of the corners. Magic's capm.11 rule wants unrelated metal3
at least 1.34 um from a MIM capacitor, which set the wiring channels beside the capacitors. The
first LVS of the drawn OTA failed on the schematic's estimated wire capacitors, which are ideal
elements and cannot be drawn, so they were removed once the layout existed.

Calibration pin drive in the density bench
------------------------------------------

Driving CAL from a voltage source behind 1 kOhm, with edge points of its own, changed the default
density run's bitstream from clock 34 on, although the count stayed at 192 (scratch runs of
``signoff sim signoff/dsm.toml density --corner tt --at xin=0.5``). The extra node and time points
moved the numerical path, as in the time-step note above. CAL is now driven by a current source
beside the existing 1 kOhm to ground, the same drive as a source behind 1 kOhm, with its default
edge points on those of the input step, and the default run is unchanged to the byte.

Sampling switches off near mid-supply at ss_cold
------------------------------------------------

The first crossing runs of the trim bench at ss_cold (``tclsh crossings/run.tcl trim_cm trim
--corner ss_cold,ff_hot --samples 2 --at sensor_offset=-0.05,0.05`` at commit e0bbe61) read a
table that was not monotonic in the code, an MSB-step DNL of -6.9 LSB, a span of 31.5 mV, and
residuals of up to 5.8 mV once the sensor was switched in. The transmission gates of sc_int1 and
sc_int2 were standard-threshold devices. At 1.71 V and -40 C both halves are nearly off at 0.9 V,
and an operating-point scratch deck gave 51 kOhm for the input gate of sc_int1 against 1.9 kOhm
at tt, so the 2 pF sampling capacitor did not settle within phase 1 and the charge it took
depended on the source impedance. Both gates now use low-threshold devices, which give 2.0 kOhm
(sc_int1) and 11 kOhm (sc_int2) at 0.9 V at ss_cold, and an off leakage of 33 pA at ff_hot. The same
ss_cold runs with the sensor at VCM + 50 mV then read a monotonic table, MSB-step DNL of -0.22 and
-0.07 LSB, and residuals of 0.16 mV (``signoff sim signoff/dsm.toml trim --corner ss_cold
--samples 2 --at sensor_offset=0.05``, working tree after commit e0afb66).

Boost lost to wiring coupling in the first layout
-------------------------------------------------

On the first drawn OTA, ``signoff sim signoff/dsm.toml boost_step --corner ff_hot`` read a
boost_ratio of 8.7 extracted against 196 on the schematic, and int1_gain at ff_hot read 76.4 dB
against 99.6 dB. Runs on copies of the extracted netlist with classes of coupling capacitors
removed put the loss on the boost integrators' summing nodes. The summing node's metal3 track ran
between the P1 and P2 tracks and beside the plate tracks, so 1.0 to 1.3 fF of clock wiring and 0.8
to 2.1 fF of plate wiring kicked the summing node, and with it the cascode gate, by about 50 mV at
every clock edge, and the cascode nodes swung by 40 mV between phases. The layout now keeps the
clocks and the summing node in separate channels by putting the switches' gate contacts on the far
side, keeps the summing node to one short track beside G and X, puts a grounded riser between the
switch terminals, lets the integrating capacitor's G plate screen the summing plate, and runs the
clock buses in a band of their own between supply screens. The clock couplings to the summing
nodes are now 0.04 fF and the plate couplings 0.08 fF or less, and the extracted boost_ratio at
ff_hot is 157 and int1_gain 101.6 dB.

Bitstream later than the plan's 30 ns
-------------------------------------

The architecture's timing has BS change within 30 ns of CLK rising. The comparator bench
(``bs_after_clk_ns`` in ``signoff run signoff/dsm.toml`` at commit bd4c22a) reads 16.2 ns at ff_hot,
21.5 ns at tt, 32.3 ns at ss_cold and 33.3 ns at ss_hot. The comparator clock CLKC rises with P1,
after the non-overlap gap, 23.3 ns at ss_cold and 23.9 ns at ss_hot, and the latch and the SR latch
add about 8 ns. The calibration logic samples BS on CLK falling, 488 ns after it rises, so no row
depends on the 30 ns. Clocking the comparator from P2 falling instead of P1 rising would take the
gap out of the path; it is not done, and the case is listed in ``signoff/pending`` (``bs_timing``).

Density run past the time-out at ff_cold_high
---------------------------------------------

In the crossing group ``density`` (``tclsh crossings/run.tcl density density --corner ... --at
xin=-0.5,0.5 -j 2`` at commit bd4c22a, beside other crossing runs), both density runs at ff with
1.89 V and -40 C and low resistors and capacitors ran past signoff's 30-minute time-out, while the
other fourteen took about 14 minutes. Scratch copies of the deck cut to 40 clocks took 148 s at
ff_cold_high and 51 s at tt, alone: 195 accepted time points a clock against 115, nearly all in
the 50 ns after each clock edge, where the fastest edges of the range are, and 1.7 times the time
per point. The schematic OTA in the same deck took 129 s, so the extraction is not the cause.
Nothing in the circuit was wrong; the crossing configuration now doubles signoff's time-outs
(``patience = 2``), and the two runs were made again.

Model parameters silently left at their defaults
------------------------------------------------

The first model record at tt (``signoff sim signoff/dsm.toml model --corner tt`` on the working
tree before commit 5f48a5a, block runs on the extracted first OTA) read an SNDR of -11 dB. Icarus compares a string against string literals in a ``case`` statement as bit vectors of
different widths, so every line of the parameter file went to no branch, vvp printed a run-time
error for each line and carried on, and exited with 0. The model then ran on its defaults and the
calibration ended at code 0. The parameters are now set through an ``if`` chain, and the model
bench and the agreement bench fail on any line of a vvp log that holds ``ERROR``. The same record
then read 82.9 dB (model, noise estimated).

Noise totals read as powers
---------------------------

The first noise block run (the same model bench at tt, extracted first OTA) put 6.1e-5 V2 across
both sampling capacitors in phase 1, about 15,000
times their kT/C. ngspice gives the integrated noise of ``.noise`` (``onoise_total``) as an rms
voltage, not a power. Squared, it reads 3.77e-9 V2 at tt against 2kT/C = 4.1e-9 V2 for 2 pF, and
the block run now squares it. ``meas`` does not take a noise analysis either, so the spectrum's
points at 10 Hz, 100 Hz, 1 kHz and 100 kHz are read by index, and the run checks their
frequencies.

Boost summing nodes left floating in the noise run
--------------------------------------------------

The noise block run holds the phases static and sets the floating nodes' operating point through
1 GH paths, as the OTA's stability bench does. The first version named the boost integrators'
summing nodes as the schematic does (``xota.xbna.sum``). In Magic's extraction the OTA is flat and
the node is ``xbna_sum``, so ngspice made new, unconnected nodes and the boost integrators had no DC
path. In ``signoff sim signoff/dsm.toml model --corner ss_cold,ss_hot,ff_hot`` on the working
tree before commit 5f48a5a, the operating point at ss_cold left the flicker spectrum four decades
low (6.6e-17 V2/Hz at 10 Hz, against 2.7e-13 from the same noise deck rerun once mended on that
run's header and extracted netlist), and the model's SNDR there was optimistic. signoff
renames such nodes in the decks that it runs, but not in a command bench's own decks. The block run
now takes the separator from the netlist, prints both boost gates' operating points and fails when
either sits at a rail. The model bench's runs also fail on any ngspice line that reports an error
or a fatal model check, as signoff does for its decks.

Trim span high on the nominal netlist
-------------------------------------

The trim_span row read 24.2 to 30.5 mV over the eight samples at tt (signoff run at bd4c22a)
against 21.6 to 26.4 mV, and the model's block run at tt gave 27.1 mV on the nominal netlist. A DC
scratch deck of bias_gen, trim_dac and the first OTA's input pair with its bias chain held the
pair's drains at VRN, as the boost loops do, and drove the differential input until the two drain
currents balanced at codes 0 and 63. On the nominal netlist it read 26.94 mV at tt, 27.51 mV at
ss_cold, 28.32 mV at ss_hot and 25.29 mV at ff_hot. ITRIM was 2.00 uA at tt and a unit finger
carried 0.233 uA, 16 % more than the tenth that the W=2 L=4 reference diode and the W=1 L=20 units
were sized for. A mirror between two lengths takes its ratio from their threshold difference, which
gave 13 to 20 % over the four corners.

The reference diode is now nine unit fingers (W=9 L=20), so that the ratio is a count of equal
devices, and the force resistor has 18 units instead of 17, which centres the span between ss_cold
and ff_hot. The same deck then reads 24.25 mV at tt, 25.18 mV at ss_cold, 24.89 mV at ss_hot and
22.93 mV at ff_hot. What is left over the corners comes from the input pair's gm times the core's
resistor, which is 5.5 % under its tt value at ss_cold and 7.2 % over it at ff_hot, because the
constant-gm core and the low-threshold input pair run at different inversion levels.

Trim span spread between mismatch samples
-----------------------------------------

Over 400 seeds of the kit's mismatch, the DC scratch deck gave a span spread of 7.1 % (one sigma) at
tt, against 1.9 % for the full-scale trim current and 6.9 % for the input pair's gm. Each device's
threshold was then shifted by 1 mV in turn on the nominal netlist, and the change of span was
weighted by that device's own threshold spread, read from 120 seeds. The kit gives narrow NMOS
devices more spread than the area law: XMNB1 of the OTA (W=0.5 L=2) draws 5.2 mV against 3.4 mV.
The shares add up to 7.0 %, as the seeds do. Of the variance, 56 % lies in the first OTA's own bias
mirrors (XMNT0, XMNB1, XMPB1, XMPB0, XDN0), 36 % in the constant-gm core and its IB1 mirror (XMP1,
XMN1, XMP2, XMN2, XMPB1) and 8 % in the trim reference (XMREF, XMNF, XMNO, XMPT1, XMPT2). The largest
one-sigma shares of the span are the OTA's XMNT0 (3.6 %), the core's XMP1 (3.2 %) and the OTA's
XMNB1 (2.7 %). The trim current follows
REFP - REFN over the force resistor, while the input pair's gm follows its tail current through
five mirrors of small devices, whose mismatch the trim current does not share.

Two changes were run through ``signoff sim signoff/dsm.toml trim --corner tt --samples 8 -j 2``, on
a copy of the working tree after commit ef21a34 with the extracted OTA:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Deck at tt: nominal, spread
     - Span over 8 samples at tt
     - Row
   * - 1
     - reference diode of ten unit fingers (W=10 L=20), 17 force units
     - 23.02 mV, 7.1 %
     - 21.07 to 25.76 mV, two samples under 21.6 mV
     - unmet
   * - 2
     - nine fingers and 18 force units, the constant-gm core, IB1, IB2, VCMX and force-tail mirrors
       at W=8 L=4 units instead of W=4 L=2, and the force pair at W=8 L=2 instead of W=4 L=1
     - 24.25 mV, 5.9 %
     - 21.91 to 25.59 mV
     - met

In the second attempt the offset after trim reads 0.006 to 0.19 mV and before trim 0.06 to 2.03 mV.
The larger core moves IB1 by -0.6 % at tt, -0.5 % at ss_cold, -1.8 % at ss_hot and -0.6 % at ff_hot,
and VCMX by under 1 mV (DC deck). The same circuit with two samples (``--corner ss_cold --samples
2`` and ``--corner ff_hot --samples 2``) reads 22.92 and 24.98 mV at ss_cold, and 21.59 and 22.75 mV
at ff_hot. The first ff_hot sample is 0.006 mV under the lower limit, which the row holds at tt only.
``idd`` at tt reads 227.9 uA (230 uA before), and ``density`` at ss_cold and +0.5 of full scale
reads an error of 0.0039. XMNF and XMNO at W=16 L=8 as well took the full-scale spread from 1.5 to
0.9 % in the deck, but the fourfold gate load on TGATE made ITRIM undershoot by about 40 % of a 10
mV step on REFN in a scratch transient at tt, where the present size settles without one, so they
stay at W=8 L=4.

The deck puts the second attempt's spread at 5.9 % over 200 seeds, 5.4 % of it from the OTA's
bias mirrors, and 89 % of the seeds fall within 21.6 to 26.4 mV, so a set of eight samples meets the
row about 40 % of the time. A scratch copy of the OTA with XDN0, XMNB1, XMNB3, XMPB0 to XMPB2, XMNT0
and XMT at twice their W and L gives 3.8 %, and also lowers the nominal gm by 7 % at tt. That changes
the drawn OTA and its layout, and is not done.

Bias start-up read late with trapezoidal steps
----------------------------------------------

With the larger bias core, ``signoff sim signoff/dsm.toml bias_start --corner tt,ss_cold,ss_hot,ff_hot
-j 2`` read 20.7 us at ss_cold after the 1 us ramp, and IB1 ended at 7.198 uA against 7.106 uA after
the 1 ms ramp. In a scratch copy that saved the device currents, every device had settled within 3
us, while the current through the 0 V sense source of the consumer diode crept from 6.25 to 7.2 uA
over 60 us. This is an error current of the trapezoidal steps, which grow to 3 ns in this bench. The
same copy read 1.43 us with a 0.3 ns step and 1.44 us with Gear steps. The old core showed the same
creep, about 0.5 %, and read 2.57 us. The bench now integrates with Gear steps, at the same run time,
and reads 0.51 to 5.67 us over the four corners and both ramps, against 0.85 to 5.94 us for the old
bias generator with Gear steps. The bench's stand-in for the trim DAC's reference diode follows the
new nine-finger diode.

CI past its time on a loaded machine
------------------------------------

``.ci/run`` on a clean clone of commit 1831044 with an empty HOME took 7366 s on a machine of the
same kind, past CI's 120 minutes, with 52,600 core-seconds of CPU, and its check of
``signoff/dsm.toml`` ended in ERROR: two trim samples had not finished within signoff's 30 minutes.
signoff runs as many benches at once as the machine has cores, and the model and agreement benches
each started up to seven ngspice runs of their own inside that pool, so 12 to 21 ngspice processes
shared 8 cores for most of the run. The same tree had taken 2684 s on another machine.

Measured alone on this machine with ngspice's ``rusage`` (scratch copies of the signoff run decks at
tt, commit 1831044), the cost was out of proportion in three places:

- The comparator and phase generator benches forced a maximum step of 100 ps and 50 ps, so 6 clocks
  took 69,000 and 138,000 time points (45 s and 57 s) for under 130 devices.
- The first-integrator gain bench ran 80 clocks at reltol 1e-5 with the default charge tolerance,
  which sets the step at every clock edge: 69,000 accepted and 28,000 rejected time points, 860 a
  clock, 393 s. The model's gain and step block runs shared that setting.
- A whole-modulator clock cost 0.72 s: 449 transistors, 122 of them the extracted first OTA (12 of
  those shorted dummies), 114 accepted and 35 rejected time points a clock and 5.4 Newton iterations
  a point, 74 % of the time in device evaluation. The iteration limit (itl4 of 20 and 50) changed
  nothing, device bypass saved 19 % but changed the bitstream, and Gear steps doubled the cost.

The block runs of the model, agreement and trim benches now run one after another, so no bench runs
more than one ngspice process and signoff's job count bounds the load. The comparator and phase
generator benches let the truncation error set the step at a tighter reltol, the gain bench and the
model's gain and step runs keep reltol 1e-5 and loosen chgtol and trtol, the model measures both
gain levels in one run, the agreement bench keeps one transistor record a corner, and the trim
bench holds its run after the table and continues it at the chosen code instead of starting a
second run. The old and new settings of each are in ``runs/timestep_blocks.csv``,
``runs/timestep_gain.csv`` and ``runs/trim_run.csv``. The whole-modulator settings are left as they
are, because every change tried there changed the bitstream. The model's time-outs of 40 minutes
are back at signoff's default, and the overload row, the longest of the project's rows, comes first
among them, because signoff starts the rows in their order.

The first whole run after these changes (commit 213df3f, with the resonator) took 1936 s and
11,796 core-seconds on this machine; the faults alone took 424 s, because signoff gives each of the
four planted faults a quarter of the cores, so the model's four corners ran in two waves. After the
trim bench's single run and the looser truncation tolerances, ``.ci/run`` on a clean clone of commit
4d871df took 1671 s and 10,643 core-seconds (``runs/bench_times.csv``). Held to two cores with
``taskset -c 0,1``, ``.ci/run`` on a clean clone of commit ecebb26 took 5357 s and 10,441
core-seconds and passed (``runs/bench_times_2cores.csv``), within CI's cut of 120 minutes.

Model records move with sub-microvolt parameters
------------------------------------------------

The model bench at tt read 86.05 dB SNDR and 89.19 dB SQNR with its gain and step block runs at
reltol 1e-5, and 85.36 and 88.81 dB at reltol 1e-4 with trtol 15 (``signoff sim signoff/dsm.toml
model --corner tt``, working tree after commit 1831044 with the resonator branch). The parameters
moved by 0.05 dB of gain, 0.02 % of trim step and 0.64 uV of offset, and the calibration chose code
31 in both. A single-bit loop's in-band quantization noise depends on its DC offset through its
idle patterns, so one 131,072-clock record scatters by about +-0.5 dB with any such change. The
figures of a record are therefore compared with the stretch row only as a whole, and each record
names its run.

Trim span redrawn by the resonator
----------------------------------

With the resonator branch, ``.ci/run`` on a clean clone of commit 213df3f read trim_span at 23.6 to
27.3 mV over the eight samples, the fourth 0.9 mV over the row's 26.4 mV. Two things had moved. The
kit draws each device's mismatch in netlist order, and the branch's devices come before the first
OTA and the trim DAC, so the eight samples were a new set. The nominal span had also risen by about
4 %, because the branch's right plate (48 fF through the T) is switched between VCMX and the summing
node and samples the OTA's offset as Cs1 does, which the trim current's offset shares. The spread
between samples left no room for either: a DC scratch deck (the model's phase-2 noise deck at its
operating point, trim codes 0 and 63, 16 seeds) put it at 5.4 % one sigma, most of it in the first
OTA's bias mirrors and the constant-gm core.

The first OTA's bias mirrors are now four times the area, drawn as unit fingers so that each ratio
is a count (XDN0 four units of W=1 L=4 against one for XMNB1 to XMNB4, XMPB0 and XMPB2 at W=4 L=4),
and its tail diode XMNT0 is twice as wide at twice the current (XMPB1 two units, 2.5 uA more).
bias_gen's core, its IB1 and IB2 mirrors, the VCMX replica and the trim force tail are four times the
area too. The layout script draws the new sizes, and DRC and LVS pass. The same DC deck then gives
3.5 %. The first attempt kept XMNB1 at W=1 against a single W=4 XDN0 and XMPB1 at one W=8 finger, and
the tail fell from 114 to 89 uA at tt (a DC scratch deck of the bias chain), because the narrow
device carries less current than its ratio. With unit fingers the tail is 117 uA. Seven samples at
tt then read 23.3 to 27.1 mV, a mean of 24.8 mV (the eighth gave no value, from a bench edit made
during the run), so the trim output mirror XMNO is now 0.968 of its force copy, which centres the
span: ``signoff sim signoff/dsm.toml trim --corner tt --samples 8``
on the working tree then read 22.2 to 25.9 mV.

Boost step stopped at the hot corners
-------------------------------------

With the first OTA's bias mirrors enlarged, ``.ci/run`` on a clean clone of commit ad65ab0 gave no
boost_ratio at ss_hot and ff_hot: ngspice stopped with a time step too small at 37.6 and 43.5 us,
at a clock edge of the boosted amplifier, naming the branch of the source that forces the held
amplifier's output. Nothing in the circuit moved there: a scratch copy that saved the held
amplifier's cascode gates, common-mode control and output current (ff_hot) showed them flat, the
current at -0.16 uA. The bench asked for an absolute current tolerance of 1e-15 A on a source that
carries 0.16 uA. At 1e-14 A, a ten-millionth of that current, every corner converges, and at tt the
ratio reads 1034 against 1030 and the plain gain 72.84 dB as before (``runs/timestep_blocks.csv``).
The iteration limit (itl4 of 40) and Gear of order 2 did not help.

SNDR stretch, attempt 1: resonator zeros
----------------------------------------

The plain (1 - z^-1)^2 loop sets the SQNR at -6 dBFS near 85 dB, under the 86 dB stretch row at any
circuit noise. A crossed branch with g = 4.0e-4 moves the zeros to +-2.31 kHz. The model bench at the
four corners (``signoff sim signoff/dsm.toml model --corner C``, working tree after commit 1831044
with the resonator branch and the new block-run settings) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - sndr_db
     - sqnr_db (no circuit noise)
     - thd_db at -3 dBFS
     - white noise a clock
   * - tt
     - 85.36
     - 88.81
     - -91.70
     - 99.3 uV
   * - ss_cold
     - 86.92
     - 87.98
     - -92.75
     - 77.0 uV
   * - ss_hot
     - 85.15
     - 88.61
     - -92.78
     - 108.6 uV
   * - ff_hot
     - 84.27
     - 88.32
     - -92.60
     - 126.4 uV

THD now meets its stretch row at every corner (-84.1 dB before), and the SQNR rose by 3 to 4 dB. The
SNDR stretch is met at ss_cold only. At 125 C the sampled noise of the 2 pF capacitors alone is 89.7
dB below a -6 dBFS sine, so with about 88.5 dB of SQNR the hot corners cannot pass about 86 dB, and
the estimated circuit noise (12.6 uV in band at ff_hot) leaves about 84.5 dB.

SNDR stretch, attempt 2: balanced reference gates
-------------------------------------------------

The phase-2 noise of the first integrator was broken down by device with ngspice's ``.noise`` on
scratch copies of the model's noise block run at ff_hot (working tree after commit 1831044 with the
resonator branch). Of 1.02e-8 V2, the first OTA's input pair gave 35 %, the summing switches 13 %,
the boost amplifiers 11 %, the reference gates 17 % (PMOS 10 %, NMOS 6 %), the loads 10 % and the
tail's bias diode 4 %. The tail's noise is common-mode and turned differential because the two
reference paths differ: the REFP path through the gate's PMOS was 1011 Ohm and the REFN path through
its NMOS 557 Ohm. Sampled OTA noise follows the noise bandwidth, not the transconductance, and the
scratch runs bore that out:

.. list-table::
   :header-rows: 1

   * - Change in the scratch copy
     - Noise power at ff_hot
     - At ss_hot
     - Supply current
   * - summing switches twice as wide
     - +1.7 %
     -
     - 0
   * - reference gates twice as wide
     - -0.5 %
     -
     - 0
   * - IB1 1.25, 1.5 and 2 times
     - +1.2, +2.1 and +3.5 %
     -
     - +54, +104 and +191 uA
   * - IB1 0.75 times
     - -1.5 %
     - -0.9 %
     - -56 uA
   * - reference gates' NMOS at W = 1.6 um instead of 4 um
     - -6.1 %
     - -5.0 %
     - 0

The reference gates' NMOS is now 1.6 um wide, so the REFN path sits at 570 to 1110 Ohm over the
corners, near the REFP path, and costs no current. The step block run's settling error did not move
(9.83e-5 at ff_hot, 8.88e-5 at ss_hot), and no switch change moved the flicker coefficient.
The model bench on tree copies with and without the change (same commit) read 84.27 and 84.65 dB at
ff_hot and 85.15 and 85.17 dB at ss_hot, one record each, within a record's scatter of about
+-0.5 dB. The CI run at commit 4d871df, with both attempts and the enlarged bias mirrors, read:

.. list-table::
   :header-rows: 1

   * - Corner
     - sndr_db
     - sqnr_db (no circuit noise)
     - thd_db at -3 dBFS
     - white noise a clock
   * - tt
     - 86.10
     - 88.16
     - -91.36
     - 96.1 uV
   * - ss_cold
     - 86.25
     - 88.17
     - -92.48
     - 75.0 uV
   * - ss_hot
     - 84.91
     - 88.76
     - -93.54
     - 105.9 uV
   * - ff_hot
     - 84.79
     - 87.93
     - -92.56
     - 122.6 uV

The stretch row is therefore met at tt and ss_cold and missed by about 1.1 dB at the hot corners.
What is left there is the first OTA's own noise in phase 2 (input pair, boost amplifiers and loads,
about two thirds of that phase) and its flicker, which a redrawn first OTA or the chopped first
stage of the specification's later work would have to lower, and the sampled noise of the 2 pF
capacitors, which the specification fixes.

Resonator reset switches slow and cold
--------------------------------------

The crossing record at commit 9c3b458 read g = 4.335e-4 on sample 2 at ss_cold, against 4.165e-4
nominal and the row's 4.5e-4. The resonator bench on the schematic at ss_cold, 8 samples, read g
from 3.83e-4 to 4.93e-4 (sample 4 failed the row) and left the right plates up to 50.6 mV from VCMX
at the end of phase 1 and up to 17 mV from the summing node at the end of phase 2. The T's
switches XGXP, XGRP and XGSP were standard-threshold and 0.42 um wide, passing 0.75 V from a 1.71 V
gate with body bias, so they did not settle within the phase. A right plate left e from VCMX adds
15/16 Cu e of charge, and where e follows V2 the error enters g. The switches are now low-threshold
at the same width, and the resonator bench reads both right plates at the end of every phase. On
the drawn sc_int1 at ss_cold the 8 samples read g from 4.24e-4 to 4.39e-4 and the right plates at
most 1.2 uV from VCMX (``signoff sim signoff/dsm.toml resonator --corner ss_cold --samples 8``,
working tree after commit 4299749 with sc_int1 and the comparator extracted). The rows
``resonator_reset`` and ``resonator_reset_cold_samples`` bound that distance at 50 uV, which moves
g by at most 0.4 %.

Trim windows read b1 as 0.25
----------------------------

With sc_int1 drawn (working tree after commit 4299749), ``signoff sim signoff/dsm.toml trim --corner tt --samples 2`` read the table's
windows up to 0.5 mV off their neighbours (code 1 above code 0 on one sample), an MSB-step DNL of
-2.9 and +3.0 LSB, and a span of 20.1 and 20.9 mV, under the trim_span row's 21.6 mV. The window
estimate divides the first integrator's move by b1 = 0.25, while the drawn capacitors give 0.2514:
Magic adds the plate-to-plate capacitance of each unit, 4.3 % of a 2 pF unit, and the summing node
carries 100 fF of wiring. The integrator term is up to FS/N, about 67 mV in a 24-clock window, so
0.6 % of it is 0.4 mV. The trim bench now takes b1 from its own resonator run, which reads it from
a 1.2 V input step, and the same two samples read spans of 21.8 and 22.7 mV and MSB-step DNL of
+0.17 and -0.41 LSB. The first try at the fix moved the windows 32 clocks later instead, which
changed nothing.

Looser time steps in the whole modulator
----------------------------------------

The whole-modulator transients are the larger part of CI's CPU, and most of a clock's 110 to 150
time points fall within 50 ns of its two edges. ``runs/timestep_modulator.csv`` holds the settings
tried on the density deck at tt, 320 clocks, with the comparator drawn. A truncation tolerance of
10 read 209 ones at +0.5 of full scale against 192, a tolerance of 15 read the right counts, and
20 stopped both runs: BS sat between the rails when it was read. The comparator had not decided
through the whole of phase 1 on 16 to 21 clocks, at inputs up to 13.5 mV, and decided at the
falling clock edge instead. With damped trapezoidal steps of more than a few regeneration time
constants the integration holds the StrongARM at its balance point, and a larger truncation
tolerance lets the steps grow that far before the decision has grown. Undamped trapezoidal steps
(xmu 0.5) stopped a run at a tolerance of 20 too. The counts were not monotonic in the tolerance,
so no looser setting could be shown safe with a few runs. Device bypass changed no count: the
density deck with and without it read the same ones at tt and ss_cold and both signs, with the
same time points, in about two thirds of the time once the trim DAC was drawn
(``signoff sim`` on scratch copies of the deck in a copy of the tree committed as 321e6c8). The
density, overload, idd and trim decks use it. On two trim samples bypass moved the table's windows
by up to 0.1 mV, within their own scatter, and the search chose the same code on one sample and the
neighbouring code on the other. The first-integrator block runs at reltol 1e-5 do not: with bypass
the int1_gain bench's clock-to-clock wander at tt rose from 0.0003 to 0.12 uV, and its
virtual-ground difference of 0.86 uV fell under ten times that floor, so the bench stopped (``.ci/run``
on a clean clone of commit 0e39110). The drawn blocks still made a whole-modulator clock about 1.4 times as
long as before with bypass, and 2 times without (``runs/timestep_modulator.csv``, the first 96
clocks at tt): the trim DAC's 186 extracted devices cost 20 %, the first integrator's extraction 12 %
and the comparator's 4 %.
