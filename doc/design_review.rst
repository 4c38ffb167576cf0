Design review
=============

The plan was reviewed before design work by hunting concrete failing cases through it. Each finding
below was fixed in the plan or in the design, and the last column names the bench or run that covers
it.
The figures in the failing-case column are the review's own, from hand calculation and ideal-loop
runs of the plan, not from this design's benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 50 us bias start-up left 14 dead clocks inside the 32 settling clocks, so the density error at
       +0.5 of full scale reached about 0.014. A calibration that started at power-up took wrong bits
       into its first decision, and waiting for the bias made it run past 2048 clocks.
     - Serious
     - Bias start-up within 10 us. The density bench powers up from a 1 us supply ramp, converts zero
       input for 64 clocks, then steps to the input for 32 settling and 256 counted clocks. The
       calibration waits 256 clocks and runs six windows of 288 clocks (1984 clocks in all).
     - ``bias_start`` (1 us and 1 ms ramps), ``density`` and ``function_tt`` from power-up, and the
       ``cal_bench`` case whose model gives wrong bits for the first 60 clocks.
   * - R2
     - A trim unit current that followed the input pair's bias gave a span of +-9.3 mV cold and
       +-15.9 mV hot, leaving up to 0.7 mV after trim.
     - Serious
     - The input pair is biased from the constant-gm core and the trim unit current is made from
       REFP - REFN over a poly resistor matched to the core's, so the span is a resistor ratio times
       the reference.
     - ``trim`` prints the span, the LSB and the MSB-step DNL of each sample, and the crossing groups
       ``trim`` and ``trim_cm`` run it at ss_cold and ff_hot (``runs/crossings.csv``).
   * - R3
     - The first OTA's input common mode is VCMX + VCM - Vicm, so a sensor 0.1 V off VCM moved it by
       0.1 V between calibration and conversion and took the input headroom at ss_cold.
     - Serious
     - VCM is an output pin that sets the sensor amplifier's common mode, the datasheet allows VCM
       +-50 mV, and the first OTA must work over VCMX +-60 mV at ss_cold.
     - The crossing groups ``common_mode``, ``int1_gain_cm`` and ``trim_cm`` (``runs/crossings.csv``)
       and the row ``int1_gain_sensor_low``. The datasheet gives the sensor common mode as VCM +-50 mV.
   * - R4
     - The textbook SQNR treated full scale as twice the DAC level, so the SNDR budget was 5 dB
       optimistic and the 86 dB stretch was out of reach with plain zeros.
     - Serious
     - SQNR budgeted at 85 dB, circuit noise held to 13 uV at 125 C, resonator zeros to be tried with
       the model.
     - ``sndr`` at every corner, and the model bench's ``sqnr_db``, the same record with the circuit
       noise off. The resonator zeros are not tried.
   * - R5
     - 55 dB of plain gain times a boost of 30 left about 78 dB hot against the 80 dB row.
     - Serious
     - Plain gain of 60 dB or more and a boost ratio of 60 or more at tt, 84 dB effective on the
       schematic at every corner, long L in the boost amplifiers.
     - ``int1_gain`` at every corner and ``boost_step``, which also prints the plain gain.
   * - R6
     - A transistor-level calibration of 2016 clocks took about 29 minutes a sample and put CI at
       263 to 316 core-minutes.
     - Serious
     - The trim bench measures the offset at pinned codes in short windows of one run, runs the
       search on that table while the run is held, and continues the same run at the chosen code to
       measure the residual. Every bench is timed.
     - ``trim`` and ``runs/bench_times.csv``.
   * - R7
     - Two ideal loops that differ only in start state differ by up to 2 counts (0.0078), against the
       0.008 agreement row.
     - Minor
     - The agreement bench starts the model from the transistors' integrator states.
     - ``agreement`` at every corner.
   * - R8
     - 80 dB at 0.3 V per side is a 60 uV virtual-ground difference, below the default tolerance.
     - Minor
     - ``int1_gain`` runs at reltol 1e-5 or tighter, prints its numerical floor and fails when the
       difference is under ten times that floor.
     - ``int1_gain``.
   * - R9
     - The first integrator peaks at 0.32 V per side at -3 dBFS against a 0.3 V swing budget.
     - Minor
     - Swing of +-0.35 V per side at ss_cold, gain measured at +-0.32 V per side, the model takes
       gain against output level.
     - ``int1_gain`` at ss_cold, and the model bench, which measures the gain at 0.16 and 0.32 V per
       side and gives ``thd_stretch``.
   * - R10
     - On phase 1 the feedback factor is about 0.9, so the unity-gain frequency is twice that of
       phase 2 while the boost capacitors load the cascode nodes.
     - Minor
     - Phase margin judged on both phases with phase 1 binding, boost capacitors of 100 fF or less.
     - ``ota1_stb`` at ``loadphase`` 1 and 2.
   * - R11
     - A search that ends at code 0 never measured code 0, code 63 has no upper neighbour, and an
       offset beyond +-12 mV ended with no flag.
     - Minor
     - Saturate the neighbour code, keep 63 where the search ends there, assert CAL_RANGE at 0 or 63.
       The logic also stands in for code 0's window: the sum falls by the same step at each code, so
       a rejected MSB trial stores its magnitude over 64 in code 0's place, and the usual comparison
       picks code 0 or 1. Without it, offsets near -11.5 mV ended at code 0 with 0.50 to 0.52 mV
       left in 8 of 80 model runs.
     - The trim search saturates its neighbour (measurement tests), and ``cal_bench`` runs offsets of
       +-11.3, +-11.8, -11.48 and +-13 mV.
   * - R12
     - A drawn first OTA needs a configuration of kind analog with its own locked limits.
     - Minor
     - Its limits file is locked before the layout work starts.
     - ``signoff/ota1.toml`` includes ``signoff/ota1.limits.toml``, which the lock check compares.
   * - T1
     - The sign of the trim code was not fixed between the DAC and the search. A DAC whose code raises
       the ones-density, under a search that keeps a bit while the density is high, ends at code 63
       and leaves about 13 mV.
     - Serious
     - Raising TRIM lowers the ones-density. A 1 on bit i steers 2^i units into the drain of the
       input device whose gate is the first OTA's INP (the OTA's DINP port), a 0 into DINN. The search
       of the trim bench keeps a trial bit while the offset at the trial code is still positive, and
       works on offsets measured on the transistors.
     - ``trim``, the search cases of the measurement tests, and ``cal_bench``, whose planted fault
       reverses the decision.
   * - T2
     - Only REFP - REFN was fixed. A reference centred on VDD/2, or REFN at 0 V, moves VCM and both
       OTAs' output common mode, and at VCM = 0.4 V the first OTA cannot swing.
     - Serious
     - The reference common mode is 0.9 V +-50 mV, independent of VDD (REFP = 1.30 V, REFN =
       0.50 V). Every bench uses it.
     - Every whole-modulator bench, at 1.71 V in ``density`` at ss_cold and ss_hot. The datasheet
       gives the reference common mode as 0.9 V +-50 mV.

Review of the first landing
---------------------------

Runs on the schematic of the design on transistors at the four corners then showed the failing
cases below. The covering runs name their rows, and the figures that CI gives for them are in the
README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The first OTA's block benches fed 10 uA and 7.25 uA from ideal sources and a fixed VCMX,
       while bias_gen gives 7.15 uA at ss_cold and 14.6 uA at ff_hot, trim currents of 1.80 to
       2.22 uA and VCMX from 0.738 to 0.766 V. Gain, phase margin and boost were judged at an
       operating point that the chip never has.
     - Serious
     - ``int1_gain``, ``ota1_stb``, ``boost_step`` and ``ota2_stb`` take every bias, VCM and VCMX
       from bias_gen and the trim currents from trim_dac at code 32, with the references as in the
       whole-modulator benches. Only the loop breaks of ``ota1_stb`` and the output forcing and
       common-mode servo of ``boost_step`` stay ideal, each marked as such.
     - ``int1_gain``, ``ota1_pm_dm``, ``ota1_pm_cm``, ``boost_ratio``, ``boost_ring``,
       ``ota2_pm_dm``, ``ota2_pm_cm`` at every corner.
   * - B2
     - The boost loops' drain references were a current times a poly resistor, so VRN moved from
       0.249 V at ss_cold to 0.537 V at ff with 1.71 V and 125 C. At ss_cold with the sensor at VCM
       - 50 mV the input pair kept 46 mV across drain and source, and only the boost held the gain.
     - Serious
     - VRN is a Vgs difference above the input pair's source and VRP a follower on the loads'
       gate, so the input pair keeps 0.16 to 0.19 V and the loads their overdrive plus about 70 mV
       at every corner. The NMOS cascodes are wider so that they stay saturated at the lowest
       output with the higher drain level.
     - ``int1_gain_sensor_low`` (ss_cold, sensor at VCM - 50 mV), ``int1_gain`` at every corner,
       and the crossing groups ``ota1`` and ``int1_gain_cm`` in ``runs/crossings.csv``.
   * - B3
     - The comparator's decision time and the phase generator's non-overlap and delay had
       architecture budgets and no bench.
     - Minor
     - ``comparator`` times the decision from the comparator clock with 1 mV of either sign, and
       ``phase_gen`` loads each phase with the switch gates that it drives in the core.
     - ``decision`` (at most 20 ns), ``phase_gap`` (at least 4 ns) and ``phase_delay`` (at least
       3 ns) at every corner.
   * - B4
     - The comparator latch was slowed with 18 fF so that the simulator's time step would resolve
       it, which left the density figures dependent on the time-step setting.
     - Minor
     - The density bench was run once at a 2 ns maximum step without damping and compared clock
       by clock with the CI setting. The figures differ by one count, and the CI setting misses
       decisions below about 10 mV. The setting is kept and the result recorded.
     - ``runs/timestep_check.csv`` and the note in ``doc/failures.rst``.
   * - B5
     - After 64 clocks at -1.2 of full scale the integrators sit at the rails and need about 30
       clocks to recover, so the following +0.5 FS window read 190 ones against 192 at ss_cold.
     - Minor
     - The case is kept as a row. It read 190 ones on the schematic before the OTA was drawn (an
       error of 0.0078 against 0.01), so the recovery is left as it is. With the drawn first OTA
       and the low-threshold sampling switches it reads 192 ones (``signoff run`` at commit
       bd4c22a).
     - ``overload`` at ss_cold.
   * - B6
     - ``bias_start`` held REFP and REFN at their final values from time zero. With the references
       ramped with the supply, start-up at ss_cold on a 1 ms ramp grows from 0 to 6.1 us.
     - Minor
     - The references ramp with the supply in ``bias_start``, as in the whole-modulator benches.
     - ``bias_start`` at every corner, both ramps.

Review of the model and logic landings
--------------------------------------

A reading of the model, its block runs, the agreement bench, the calibration logic and its bench,
the flow script and the SNDR measurement, with scratch runs of the noise deck, the calibration bench
and the model, found no serious fault. Its minor findings and what answers them:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model's swing limits are constants, not measured.
     - Minor
     - Kept as the architecture's budget (0.7 V differential for the first integrator, 0.8 V for
       the second), and said so in the model's parameter file and the README.
     - ``model.par`` of every model run.
   * - M2
     - The noise run checked only the A-side boost gates against the rails.
     - Minor
     - It checks all four gates in both phases.
     - The noise block run of ``model`` at every corner.
   * - M3
     - The calibration bench never set an MSB-step DNL, while the transistors show up to
       +-0.46 LSB.
     - Minor
     - Twenty cases with +0.5 and -0.5 LSB of MSB-step DNL, most within an LSB of the mid-code
       offset.
     - ``cal_bench``.

Review of the resonator change
------------------------------

The resonator branch and the CPU budget were worked through the loop by hand and with ideal-loop
runs of the model's equations before the change was built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The run counts times the median run times of the CI run at commit 85719b1 added to 16,219
       core-seconds before any resonator run, against 12,000. Eight of the seventeen
       whole-modulator records were the agreement bench repeating the density stimulus.
     - Serious
     - Block runs inside a command bench run one after another. The comparator and phase
       generator benches let the truncation error set the step instead of a fixed small maximum
       step, the gain runs loosen the truncation tolerances at the same Newton tolerance, the model
       measures both gain levels in one run, the trim bench continues its table's run at the chosen
       code, and the agreement bench keeps one transistor record a corner.
     - The CPU time of ``.ci/run`` (10,643 core-seconds in 1671 s at commit 4d871df on 8 cores,
       10,441 in 5357 s at commit ecebb26 on 2) and ``runs/bench_times.csv`` and
       ``runs/bench_times_2cores.csv``; the old and new settings of each changed bench in
       ``runs/timestep_gain.csv``, ``runs/timestep_blocks.csv`` and ``runs/trim_run.csv``.
   * - C2
     - Wired like the input branch, from INT2P to SUM1P, the branch adds g times V2. With +3.5e-4
       the loop's SQNR at 1 kHz falls from 84.0 to 79.9 dB and the SNDR with the circuit noise to
       79.1 dB, under the 80 dB row, while every DC row passes.
     - Serious
     - The branch is crossed, INT2N into SUM1P and INT2P into SUM1N, sampling in phase 1 and
       delivering in phase 2. g is measured with its sign.
     - ``resonator_g`` at every corner, and the planted case
       ``tests/faults/resonator_uncrossed.patch``, which it catches.
   * - C3
     - A branch of one 2.8 fF capacitor is about a quarter edge, against 1 % for Ci1, so the
       capacitor corners move g from 3.51e-4 to 2.98e-4, where THD at -3 dBFS is -89.0 dB. THD
       stays under -90 dB only for g from about 3.4e-4 to 4.5e-4.
     - Serious
     - g = 4.0e-4 nominal, from a T of equal 51.6 fF units: two in series and fourteen to VSS,
       g = Cu/(16 Ci1).
     - ``resonator_g`` (3.4e-4 to 4.5e-4) at every corner, ``resonator_g_samples`` on the trim
       bench's eight mismatch samples, and ``thd_stretch``.
   * - C4
     - The trim bench's window estimate FS mean(d) + dV1/(b1 N) misses g/b1 times the mean of V2,
       up to 87 uV in a 24-clock window, enough to pick another code in about one case in six.
     - Serious
     - The estimate adds g/b1 times the mean of the recorded V2, with g measured on the same
       mismatch sample before the windows are run.
     - ``offset`` and the measurement tests on an ideal loop with g = 4.0e-4.
   * - C5
     - At g = 3.5e-4 the notch sits at 2.16 kHz, not at the in-band optimum of 2.31 kHz.
     - Minor
     - g = 4.0e-4 puts it at fclk sqrt(g a2)/(2 pi) = 2.31 kHz.
     - ``resonator_g`` at tt.

Review of the drawn-core and chopped-mode plans
-----------------------------------------------

The plans for the drawn first stage and the chopped mode were read against the built circuits, the
calibration logic, the model and the measured CI times, without simulation. The items of the
chopped mode (D1 to D3, D6 and D7) belong to that mode and are listed with it when it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D4
     - The built sc_int1 had the MIM's top plate, the kit's first terminal, on LP and OUTP, so the
       bottom plate's parasitic of about 1 % of C hung on the summing node, and LVS checks plate
       order.
     - Minor
     - The top plates of Cs1, Ci1 and the T's output unit sit on the summing-node side, in the
       schematic and in ``layout/sc_int1.tcl``.
     - LVS of sc_int1 in ``signoff/sc_int1.toml`` and ``signoff/dsm.toml``.
   * - D5
     - 0.1 fF from the resonator T's input node to its output node or to the summing node moves g
       by about 3 %.
     - Minor
     - The T is drawn in an array of its own, its input node kept away from the right plates and
       the summing nodes. The extraction gives 0.008 fF from GLP to GRP (0.25 % of g) and none from
       GLP to either summing node.
     - ``resonator_g`` at every corner and ``resonator_g_cold_samples``, extracted.
   * - D8
     - W = 1 um, L = 20 um units gave sigma(MSB-step DNL) of about 0.06 LSB, so 0.1 LSB on eight
       samples passed about half the time.
     - Minor
     - Each unit is two W = 2 um, L = 20 um fingers in series (the kit's models end at L = 20 um),
       sigma 0.031 LSB over 120 seeds on the schematic, drawn in a common-centroid array with each
       bit's stacks spread about the centre.
     - ``trim_msb_dnl`` in ``signoff/trim_dac.toml``, the DC bench of the drawn DAC on eight samples.
