Phase generator non-overlap and delay on its switch loads

.param tclk = 976.5625n
.param tstart = 1u
.param nclocks = 6
.param tstop = {tstart + nclocks*tclk + 20n}
.csparam tclk = {tclk}
.csparam tstart = {tstart}
.csparam nclocks = {nclocks}
.csparam vdd = {vdd}

* Supply ramp
VDD vdd 0 PWL(0 0 1u {vdd})

* Clock through 50 ohm with 2 ns edges
VCLK clks 0 PULSE(0 {vdd} {tstart} 2n 2n {tclk/2-2n} {tclk})
RCLK clks clk 50

XPG vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db clkc phase_gen

* Switch channels at 0.9 V
* Most switches on the phase lines pass nodes between 0.5 and 1.3 V, so each switch load's source and drain sit at 0.9 V.
VSW sw 0 PWL(0 0 1u 0.9)

* Load P1 and P1B
* Each line carries the gates that it reaches in dsm_core, one finger for each switch of that size.
XP1A sw p1 sw 0 sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ sc_int1 bottom plates, 6 um each
XP1B sw p1 sw 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ sc_int2 plate resets, 1 um each
XP1C sw p1 sw 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=8 ad=0.974 as=0.974 pd=11.36 ps=11.36 $ ota1 boost and CMFB switches, 0.42 um each
XP1D sw p1 sw 0 sky130_fd_pr__nfet_01v8_lvt W=6.72 L=0.15 nf=8 ad=1.949 as=1.949 pd=18.08 ps=18.08 $ ota2 CMFB switches, 0.84 um each
XP1E sw p1 sw 0 sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=4 ad=0.487 as=0.487 pd=5.68 ps=5.68 $ sc_int1 resonator T resets, low threshold, 0.42 um each
XP1BA sw p1b sw vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ sc_int2 plate resets, 2 um each
XP1BB sw p1b sw vdd sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 nf=6 ad=1.462 as=1.462 pd=13.56 ps=13.56 $ ota1 boost and CMFB switches, 0.84 um each
XP1BC sw p1b sw vdd sky130_fd_pr__pfet_01v8_lvt W=6.72 L=0.35 nf=8 ad=1.949 as=1.949 pd=18.08 ps=18.08 $ ota2 CMFB switches, 0.84 um each

* Load P2 and P2B
XP2A sw p2 sw 0 sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ sc_int1 summing switches, 6 um each
XP2B sw p2 sw 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ sc_int2 summing switches, 1 um each
XP2C sw p2 sw 0 sky130_fd_pr__nfet_01v8 W=5.04 L=0.15 nf=12 ad=1.462 as=1.462 pd=17.04 ps=17.04 $ ota1 boost and CMFB switches, 0.42 um each
XP2D sw p2 sw 0 sky130_fd_pr__nfet_01v8_lvt W=6.72 L=0.15 nf=8 ad=1.949 as=1.949 pd=18.08 ps=18.08 $ ota2 CMFB switches, 0.84 um each
XP2E sw p2 sw 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=2 ad=0.244 as=0.244 pd=2.84 ps=2.84 $ sc_int1 resonator summing switches, low threshold, 0.42 um each
XP2BA sw p2b sw vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ sc_int2 summing switches, 2 um each
XP2BB sw p2b sw vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2 ad=0.487 as=0.487 pd=4.52 ps=4.52 $ ota1 CMFB switches, 0.84 um each
XP2BC sw p2b sw vdd sky130_fd_pr__pfet_01v8_lvt W=6.72 L=0.35 nf=8 ad=1.949 as=1.949 pd=18.08 ps=18.08 $ ota2 CMFB switches, 0.84 um each

* Load P1D and P1DB
XP1DA sw p1d sw 0 sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ sc_int1 input switches, 4 um each
XP1DB sw p1d sw 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ sc_int2 input and DAC resets, 1 um each
XP1DC sw p1d sw 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=2 ad=0.244 as=0.244 pd=2.84 ps=2.84 $ sc_int1 resonator sampling switches, 0.42 um each
XP1DBA sw p1db sw vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ sc_int1 input switches, 8 um each
XP1DBB sw p1db sw vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ sc_int2 input and DAC resets, 2 um each
XP1DBC sw p1db sw vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35 nf=2 ad=0.487 as=0.487 pd=4.52 ps=4.52 $ sc_int1 resonator sampling switches, 0.84 um each

* Load P2D and P2DB
* The DAC select gates of both integrators take P2D on a logic input, so their channels sit at the rails.
XP2DA 0 p2d 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ sc_int1 and sc_int2 DAC select, 1 um each
XP2DB vdd p2d vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ sc_int1 and sc_int2 DAC select, 1 um each
XP2DC sw p2d sw 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ sc_int2 input resets, 1 um each
XP2DD sw p2d sw 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=2 ad=0.244 as=0.244 pd=2.84 ps=2.84 $ sc_int1 resonator plate resets, 0.42 um each
XP2DBA sw p2db sw vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ sc_int2 input resets, 2 um each
XP2DBB sw p2db sw vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35 nf=2 ad=0.487 as=0.487 pd=4.52 ps=4.52 $ sc_int1 resonator plate resets, 0.84 um each

* Load CLKC with the comparator, 20 mV apart at its inputs so that it decides each clock
VCMPP cmpp 0 PWL(0 0 1u 0.91)
VCMPN cmpn 0 PWL(0 0 1u 0.89)
XCMP vdd 0 cmpp cmpn clkc bs bit bitb comparator

.save v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db)
* Let the truncation error set the step through the edges, rather than a fixed small maximum step.
* This reads within 0.003 ns of a 10 ps step in a fortieth of its time.
.option reltol=1e-4 trtol=1
.tran 1n {tstop} 0 2n

.control
set num_threads=1
run
echo "phase_gen: transient done over $&nclocks clocks"

* Switch thresholds
* A switch counts as off only once its gate is past 10 % of the supply (90 % on the inverse line),
* and as on or turning off as soon as its gate has moved 10 % of the supply.
let lo = 0.1 * vdd
let hi = 0.9 * vdd
let gap = 1
let delay = 1

* Measure both phase changes of every clock after the first two
let k = 2
while k < nclocks
  let trise = tstart + k * tclk - 5e-9
  let tfall = trise + tclk / 2

  * Read P1 to P2 at CLK falling
  let p1_low = -1
  let p1b_high = -1
  let p1d_moved = -1
  let p1db_moved = -1
  let p2_moved = -1
  let p2b_moved = -1
  meas tran p1_low when v(p1)=$&lo fall=1 td=$&tfall
  meas tran p1b_high when v(p1b)=$&hi rise=1 td=$&tfall
  meas tran p1d_moved when v(p1d)=$&hi fall=1 td=$&tfall
  meas tran p1db_moved when v(p1db)=$&lo rise=1 td=$&tfall
  meas tran p2_moved when v(p2)=$&lo rise=1 td=$&tfall
  meas tran p2b_moved when v(p2b)=$&hi fall=1 td=$&tfall
  if (p1_low lt 0) or (p1b_high lt 0) or (p1d_moved lt 0) or (p1db_moved lt 0) or (p2_moved lt 0) or (p2b_moved lt 0)
    echo "phase_gen: a measure failed at clock $&k, CLK falling"
    quit 1
  end
  let p1_off = max(p1_low, p1b_high)
  let gap_12 = (min(p2_moved, p2b_moved) - p1_off) * 1e9
  let delay_1 = (min(p1d_moved, p1db_moved) - p1_off) * 1e9

  * Read P2 to P1 at CLK rising
  let p2_low = -1
  let p2b_high = -1
  let p2d_moved = -1
  let p2db_moved = -1
  let p1_moved = -1
  let p1b_moved = -1
  meas tran p2_low when v(p2)=$&lo fall=1 td=$&trise
  meas tran p2b_high when v(p2b)=$&hi rise=1 td=$&trise
  meas tran p2d_moved when v(p2d)=$&hi fall=1 td=$&trise
  meas tran p2db_moved when v(p2db)=$&lo rise=1 td=$&trise
  meas tran p1_moved when v(p1)=$&lo rise=1 td=$&trise
  meas tran p1b_moved when v(p1b)=$&hi fall=1 td=$&trise
  if (p2_low lt 0) or (p2b_high lt 0) or (p2d_moved lt 0) or (p2db_moved lt 0) or (p1_moved lt 0) or (p1b_moved lt 0)
    echo "phase_gen: a measure failed at clock $&k, CLK rising"
    quit 1
  end
  let p2_off = max(p2_low, p2b_high)
  let gap_21 = (min(p1_moved, p1b_moved) - p2_off) * 1e9
  let delay_2 = (min(p2d_moved, p2db_moved) - p2_off) * 1e9

  echo "phase_gen: clock $&k gap P1 to P2 $&gap_12 ns, P2 to P1 $&gap_21 ns, delay P1D $&delay_1 ns, P2D $&delay_2 ns"
  if k eq 2
    let gap = min(gap_12, gap_21)
    let delay = min(delay_1, delay_2)
  else
    let gap = min(gap, min(gap_12, gap_21))
    let delay = min(delay, min(delay_1, delay_2))
  end
  let k = k + 1
end

let gap_ns = gap
let delay_ns = delay
echo "gap_ns = $&gap_ns"
echo "delay_ns = $&delay_ns"
quit
.endc
.end
