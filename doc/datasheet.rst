Second-order delta-sigma modulator for SKY130
=============================================

This IP converts the differential output of a bridge-sensor instrumentation amplifier into a
single-bit stream at 1.024 MHz. It is a fully differential, switched-capacitor, second-order loop
with two delaying integrators and a clocked comparator, made for 80 dB SNDR in a 4 kHz band (OSR
128) from -40 to 125 C and 1.71 to 1.89 V. The first integrator's OTA is a telescopic cascode whose
four cascode gates are each driven by a switched-capacitor integrator clocked by the modulator's own
phases (oversampled gain boosting). At start-up a calibration block ties the input to VCM and
searches a 6-bit trim code that cancels the first OTA's offset.

The IP has two parts: the analog core ``dsm_core`` (``circuits/dsm_core.spice``, transistors of the
sky130A kit, with the first OTA drawn in ``layout/ota1.tcl``) and the calibration logic ``dsm_cal``
(``rtl/dsm_cal.sv``, SystemVerilog for sky130_fd_sc_hd). You connect them as in the block diagram.

Block diagram
-------------

::

    INP,INN -1k-+                     +------------------------------- BS
                |                     |
           [input_mux]--[sc_int1 + ota1]--[sc_int2 + ota2]--[comparator]-+
            sensor/short  Cs1=2p Ci1=8p    Cs2=0.5p Ci2=1p   StrongARM   |
                ^           ^   ^ DAC1        ^ DAC2                     |
          CAL --+   TRIM -[trim_dac]          +-------- BIT, BITB <------+
    CLK -[phase_gen]- P1 P1D P2 P2D (and inverses), CLKC
    REFP,REFN - DAC1, DAC2;  [bias_gen] - every bias, VCM (output pin), VCMX
    INT2 -[resonator branch, g = 4.0e-4, crossed]- SUM1, inside sc_int1

    CLK, RST_N, BS --> [dsm_cal] --> TRIM[5:0], CAL (to the core), CAL_DONE, CAL_RANGE

The loop coefficients are Cs1/Ci1 = 0.25 at the input and the first DAC, Cs2/Ci2 = 0.5 and Cd2/Ci2
= 0.25 at the second integrator. A resonator branch in the first integrator subtracts g = 4.0e-4
of the second integrator's output each clock, which moves the two zeros of the noise transfer
function from DC to +-2.31 kHz inside the band. The branch is a T of equal MIM units, so g follows
the integrating capacitor over the capacitor corners (3.9e-4 to 4.2e-4, transistors).

.. image:: ota1_layout.png
   :alt: Layout of the first OTA with its four boost integrators and common-mode feedback
   :width: 480

The first OTA, drawn from the kit's device generators with a common-centroid input pair, occupies
25133 um2 and passes the kit's KLayout DRC deck and Magic's rules with no error, and netgen LVS.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Pin
     - Block
     - Direction
     - Function
   * - VDD, VSS
     - core
     - supply
     - 1.71 to 1.89 V
   * - INP, INN
     - core
     - input
     - Differential input, each side through the sensor amplifier's 1 kOhm, common mode at VCM
       +-50 mV
   * - REFP, REFN
     - core
     - input
     - Reference, 1.30 V and 0.50 V at the nominal common mode of 0.9 V
   * - VCM
     - core
     - output
     - (REFP + REFN)/2, the common mode for the sensor amplifier's output (see below for its load)
   * - CLK
     - core, logic
     - input
     - 1.024 MHz clock, 50 % duty cycle, full swing
   * - BS
     - core
     - output
     - Bitstream, 1 for a positive input. It changes 19.5 ns (ff_hot) to 38.9 ns (ss_hot) after CLK
       rises, so sample it on CLK falling (``bs_after_clk_ns`` of the extracted comparator,
       ``signoff run signoff/comparator.toml`` at 321e6c8).
   * - TRIM5..TRIM0
     - core
     - input
     - Offset trim code from ``dsm_cal``. Raising the code lowers the ones-density.
   * - CAL
     - core
     - input
     - High ties both sides of the first integrator's input to VCM, from ``dsm_cal``
   * - RST_N
     - logic
     - input
     - Low resets the calibration, and a rising edge starts it
   * - BS
     - logic
     - input
     - The core's bitstream, sampled on CLK falling
   * - TRIM[5:0]
     - logic
     - output
     - Trim code to TRIM5..TRIM0 of the core, 32 during reset and the wait
   * - CAL
     - logic
     - output
     - To CAL of the core, high from reset until the search ends
   * - CAL_DONE
     - logic
     - output
     - High once the search has ended and the final code is applied, until the next reset
   * - CAL_RANGE
     - logic
     - output
     - High with CAL_DONE when the search ended at code 0 or 63

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Range
     - Note
   * - Supply VDD
     - 1.71 to 1.89 V
     -
   * - Temperature
     - -40 to 125 C
     -
   * - Reference common mode (REFP + REFN)/2
     - 0.9 V +-50 mV
     - independent of VDD
   * - Full scale REFP - REFN
     - 0.8 V differential
     - ones-density (1 + vin/0.8 V)/2
   * - Sensor common mode at INP, INN
     - VCM +-50 mV
     -
   * - Source resistance at INP, INN
     - 1 kOhm each side
     - as in every bench
   * - Clock
     - 1.024 MHz
     - OSR 128 for a 4 kHz band

Keep the sensor common mode within 50 mV of VCM. The first OTA's input common mode in conversion
is VCMX + VCM - Vicm, while the calibration sees it at VCMX with the input tied to VCM, so a larger
difference moves the OTA away from the operating point at which its offset was trimmed and costs
its input pair headroom at ss_cold.

Using the IP
------------

Start-up
~~~~~~~~

Bring up VDD, REFP and REFN together, as every bench does, and hold RST_N low until the supply is
within its range. The bias generator starts within 5.7 us of the supply reaching 95 % at every
corner (``bias_start``, 1 us and 1 ms ramps, schematic, CI run at 4d871df; 5.62 us at ss_cold). The density benches power
up from a 1 us ramp and count the bits from the 97th clock on, and meet their rows. The calibration
waits 256 clocks after RST_N rises, so you may release RST_N as soon as the supply and references
are up.

Calibration
~~~~~~~~~~~

While RST_N is low, CAL is high and TRIM holds 32. After RST_N rises, ``dsm_cal`` waits 256 clocks
for the analog start-up and then runs a 6-bit successive approximation, MSB first. Each trial code
is applied for 32 settling clocks and a 256-clock window in which BS is summed with triangular
weights (two cascaded 128-clock sums). A trial bit is kept while the sum says that the ones-density
is still above one half. The search measures both codes that straddle the answer and keeps the one
whose sum is nearer zero. It then applies that code, releases CAL and asserts CAL_DONE. The result is
held until the next reset, and you can calibrate again at any time by pulsing RST_N low.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step
     - Clocks
     - Time at 1.024 MHz
   * - Wait after RST_N rises
     - 256
     - 250 us
   * - Each of 6 trials (32 settling, 256 summed)
     - 288
     - 281.25 us
   * - Whole calibration, RST_N rising to CAL_DONE
     - 1984
     - 1.9375 ms

The sensor may stay connected during calibration, because CAL disconnects it from the first
integrator. BS during calibration carries the offset measurement, so discard it until CAL_DONE
rises.

The logic was also run in ngspice's d_cosim beside the whole modulator on transistors at tt, the
first OTA extracted (``make cal-transistor``, ``runs/cal_transistor.csv`` at commit f0588e4, the
design with the resonator, its term added to the offset estimate with g = 4.03e-4 from the bench's
own block run). It chose code 31 with CAL_DONE at clock 1984, and the offset read over 64 clocks at
that code was +0.200 mV. The trim bench's search on the same netlist also picks code 31, where its
24-clock window reads a residual of 0.160 mV.

CAL_RANGE is asserted when the search ends at code 0 or code 63. The trim spans about +-12 mV at
the input, so CAL_RANGE means that the offset may lie outside that span and the residual offset may
exceed the specification's 0.5 mV. Treat a conversion made with CAL_RANGE high as untrimmed.

Reading the bitstream
~~~~~~~~~~~~~~~~~~~~~

Sample BS on CLK falling. A ones-density d over a window stands for vin = 0.8 V x (2d - 1), so the
mean of +1 for a one and -1 for a zero is the input as a share of full scale. Decimate by 128 to an
8 kHz output rate with a filter of at least third order (a sinc^3 filter, or a sinc^3 filter
followed by a FIR that flattens the band), because the quantization noise rises at 40 dB a decade
above the band. The SNDR figures below are taken over DC to 4 kHz from the undecimated bitstream.
After CAL_DONE rises, drop the output words until the decimation filter has filled with conversion
bits (three words for a sinc^3 filter decimating by 128).

Loading VCM
~~~~~~~~~~~

VCM is the midpoint of a divider of eight poly resistors of about 23.4 kOhm each (res_high_po,
1 um by 71 um) between REFP and REFN, decoupled on chip by 5.2 pF. Its output resistance is four
units in parallel with four. Computed from the kit's resistor model (sheet resistance, head
resistance and temperature coefficient at each corner), it is 47 kOhm at tt, 51 kOhm at ss_cold,
56 kOhm at ss_hot and 43 kOhm at ff_hot. VCM also feeds the second integrator's and both
CMFBs' switched capacitors inside the core, so give it a high-impedance load (a gate, such as the
sensor amplifier's common-mode input).

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Load on VCM
     - Effect (56 kOhm, the highest corner)
   * - DC current I
     - VCM moves by I x 56 kOhm, which is 1.1 mV for 20 nA.
   * - Capacitance C
     - Time constant 56 kOhm x (5.2 pF + C). Up to 470 pF, VCM settles to 0.1 mV within the
       calibration's 256-clock wait (9.1 time constants in 250 us).
   * - Switched capacitance
     - Draws C x dV x 1.024 MHz on average. 1 pF switched through 0.1 V each clock draws 102 nA and
       moves VCM by 5.7 mV, so buffer VCM for such a load.

Performance
-----------

Every row of the sign-off is listed below at each corner of ``signoff/dsm.limits.toml``: tt (1.80 V,
27 C), ss_cold (1.71 V, -40 C, high passives), ss_hot (1.71 V, 125 C, high passives) and ff_hot
(1.89 V, 125 C, low passives). A cell holds the worst figure over the row's points (load phases,
inputs, ramps) and mismatch samples at that corner. A dash marks a corner at which the row does not
run. Source says what the figure was simulated on:

- Extracted is a bench that contains the first OTA, which then runs as the netlist that Magic
  extracts from its layout (devices and wiring capacitance), with every other block as its
  schematic with estimated wire loads.
- Schematic is a bench without the first OTA.
- Model is the real-number model, whose noise is estimated from .noise (flicker included) plus
  kT/C.
- RTL is the calibration logic in Icarus, and routed is its netlist after the stock OpenROAD flow.

Every figure below comes from ``signoff run signoff/dsm.toml`` and ``signoff run
signoff/ota1.toml`` inside ``.ci/run`` on a clean clone at commit 4d871df. The table is written by
``doc/performance.tcl`` from that run's ``spec/values.csv`` files.

.. include:: performance.rst

The calibration logic's rows run once, under tt, because neither Icarus nor the flow's own slow and
fast timing depends on the corner. The stretch rows are printed and gate nothing. With the
resonator zeros ``thd_stretch`` is met at every corner, and ``sndr_stretch`` at tt and ss_cold. At
ss_hot and ff_hot the SNDR stays near 85 dB: the sampled noise of the 2 pF sampling capacitors
alone lies 89.7 dB below a -6 dBFS sine at 125 C, and the loop's own quantization noise about 88 dB
below it (the model's SQNR, 87.9 to 88.8 dB). The supply current is that of the core alone, 236 uA
at 1.80 V (0.43 mW) at tt, extracted first OTA, CI run at 4d871df. The calibration logic's current is
not included.

Figure of merit
~~~~~~~~~~~~~~~

The Schreier figure of merit, SNDR + 10 log10(bandwidth / power), uses the 4 kHz band and the core's
supply current at tt, 236 uA at 1.80 V (425 uW), so 10 log10(4 kHz / 425 uW) = 69.7 dB:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Where
     - SNDR at -6 dBFS (model)
     - Power
     - Figure of merit
   * - tt
     - 86.1 dB
     - 425 uW
     - 155.8 dB
   * - worst corner (ff_hot SNDR, tt power)
     - 84.8 dB
     - 425 uW
     - 154.5 dB

The SNDR is the specification's, at -6 dBFS, not a peak SNDR over input level. What is drawn, the first OTA with its boost integrators and common-mode feedback, occupies 25133 um2
(0.025 mm2). The other blocks are schematics, so the core's area is not known yet.

The plots below are drawn by ``doc/plots.tcl`` (``make datasheet``) from the records in ``runs/``,
and each names the command and commit that made its record.

Ones-density against DC input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: density_sweep.png
   :alt: Ones-density against DC input at tt, with the ideal line and the error

The whole modulator on transistors (first OTA extracted) at tt, from power-up, with the DC input
stepped in after 64 clocks at zero and the ones counted over 256 clocks after 32 settling clocks.
From -0.9 to +0.9 of full scale every point lies within 0.0032 of the ideal density (0.8 counts in
256), the largest at -0.1. The points are in ``runs/density_sweep.csv``, written by
``make density-sweep`` at commit f0588e4, the design with the resonator.

Spectrum
~~~~~~~~

.. image:: model_spectrum.png
   :alt: Spectrum of the model's bitstream at -6 dBFS at tt

The model's bitstream at -6 dBFS at tt over 131072 clocks, with noise estimated from .noise with
flicker plus kT/C (``runs/model_spectrum_tt.csv``, written by ``runs/model_spectrum.tcl`` from the
model bench's record of the CI run at commit 4d871df, with the resonator). Every bin in the 4 kHz
band is drawn, and above the band the bins are averaged in power over groups of 1/100 decade. The
noise shaping's notch at 2.31 kHz lies under the circuit noise, which the model adds at the input.

Gain boosting
~~~~~~~~~~~~~

.. image:: boost_step.png
   :alt: Output current and boost gate moves after a 100 mV output step at tt

The extracted first OTA at tt with its outputs forced and stepped by 100 mV on each side. The
upper plot compares the output current of the boosted OTA with that of the same OTA with its boost
integrators held (the plain cascode). The step moves the plain cascode's current by 25 nA, while
the boosted current is back within 0.1 nA of its value before the step two clocks later. The
boosted output resistance is 1034 times the plain cascode's, whose own gain is 72.8 dB. The lower
plot shows each boost loop's cascode gate at the end of every clock, settling with 0.56 % excursion
past its final value (``runs/boost_step_tt.csv``, written by ``runs/boost_step.tcl`` at commit
f0588e4).

Crossings
~~~~~~~~~

Outside CI, each block's shortest bench also ran at the crossings that the operating ranges allow:
ff at 1.71 V and 125 C, ff at 1.89 V and -40 C, ss at 1.71 V with low passives at -40 C and 125 C,
ff at 1.89 V with high passives at -40 C and 125 C, and tt with high and with low passives
(``make crossings``, recorded in ``runs/crossings.csv`` at commit 9c3b458, the design with the
resonator; the record of the earlier design at bd4c22a stays in the same file). Every run met every
row that it judged, on the extracted first OTA where the bench contains it.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Crossing group
     - Worst figures
   * - ``ota1``: ota1_stb, boost_step and int1_gain at the eight crossings
     - int1_gain 94.1 dB (ff at 1.71 V, 125 C), ota1_pm_dm 65.1 deg, ota1_pm_cm 96.4 deg,
       boost_ratio 92, boost_ring 1.14 %
   * - ``int1_gain_cm``: int1_gain at ss_cold and ff_hot, sensor at VCM +-50 mV
     - 86.3 dB (ff_hot, VCM - 50 mV)
   * - ``density``: +-0.5 FS at the eight crossings
     - ones-density error 0.0039
   * - ``common_mode``: density at ss_cold, sensor at VCM +-50 mV, reference common mode 0.85 and
       0.95 V
     - ones-density error 0.0039
   * - ``calibration_change``: CAL high for 64 clocks, then density at ss_cold
     - ones-density error 0
   * - ``blocks``: bias_start, ota2_stb, comparator, phase_gen and resonator at the eight crossings
     - ota2_pm_dm 78.6 deg, ota2_pm_cm 86.3 deg, bias_start 6.6 us, decision 5.2 ns, phase_gap
       9.6 ns, phase_delay 4.1 ns, BS 27.5 ns after CLK, g 3.89e-4 to 4.16e-4
   * - ``trim`` and ``trim_cm``: two mismatch samples at ss_cold and ff_hot, codes 0 and 63,
       sensor at VCM +-50 mV
     - offset after trim 0.172 mV, span 22.2 to 23.3 mV, LSB 0.353 to 0.370 mV, MSB-step DNL
       -0.43 to +0.11 LSB, g 3.91e-4 to 4.34e-4
