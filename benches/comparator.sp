Comparator decision with 1 mV at the input, both signs

.include "circuits/sc_int1.spice"
.include "circuits/sc_int2.spice"

.param tclk = 976.5625n
.param tstart = 1u
.param nclocks = 6
.param tstop = {tstart + nclocks*tclk + 20n}
.param vcmin = 0.9
.param vhalf = 0.5m
.param tswap = {tstart + tclk/2 + 100n}
.csparam tclk = {tclk}
.csparam tstart = {tstart}
.csparam nclocks = {nclocks}
.csparam vdd = {vdd}

* Supply ramp
VDD vdd 0 PWL(0 0 1u {vdd})

* Clock through 50 ohm with 2 ns edges, comparator clock from the phase generator
VCLK clks 0 PULSE(0 {vdd} {tstart} 2n 2n {tclk/2-2n} {tclk})
RCLK clks clk 50
XPG vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db clkc phase_gen

* Held second-integrator outputs, 1 mV apart, sign swapped every clock
* The sources stand for the held second integrator's outputs at VCM. 5 kOhm lies above its
* closed-loop output resistance, estimated as 1/gm of its input pair in weak inversion at 10 uA a
* side (2.6 to 4.4 kOhm from -40 to 125 C). 0.3 pF is its output load and CMFB capacitors.
* The sign changes 100 ns after CLK falls, while the comparator is precharged: positive on even clocks.
VINP inps 0 PULSE({vcmin+vhalf} {vcmin-vhalf} {tswap} 1n 1n {tclk-2n} {2*tclk})
VINN inns 0 PULSE({vcmin-vhalf} {vcmin+vhalf} {tswap} 1n 1n {tclk-2n} {2*tclk})
RINP inps inp 5k
RINN inns inn 5k
XCIP inp 0 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 $ 0.3 pF
XCIN inn 0 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2

XCMP vdd 0 inp inn clkc bs bit bitb comparator

* Output loads
* BIT and BITB drive the DAC select gates of both integrators, gated by P2D as in dsm_core.
CBS bs 0 0.5p
XSEL1P vdd 0 bit p2d sel1p sel1pb sc_int1_and2
XSEL1N vdd 0 bitb p2d sel1n sel1nb sc_int1_and2
XSEL2P vdd 0 bit p2d sel2p sel2pb sc_int2_and2
XSEL2N vdd 0 bitb p2d sel2n sel2nb sc_int2_and2

.save v(clk) v(clkc) v(bit) v(bs)
* Let the truncation error set the step through the edges and the latch, rather than a fixed
* small maximum step. This reads within 0.005 ns of a 20 ps step in a seventh of its time.
.option reltol=1e-6 trtol=1
.tran 1n {tstop} 0 2n

.control
set num_threads=1
run
echo "comparator: transient done over $&nclocks clocks"
let vh = vdd / 2
let worst_bit = 0
let worst_bs = 0
let worst_clk = 0

* Time every decision after the first two, each against the one before it
let k = 2
while k < nclocks
  let tk = tstart + k * tclk - 5e-9
  let t_clk = -1
  let t_clkc = -1
  meas tran t_clk when v(clk)=$&vh rise=1 td=$&tk
  meas tran t_clkc when v(clkc)=$&vh rise=1 td=$&tk
  if (t_clk lt 0) or (t_clkc lt 0)
    echo "comparator: CLK or CLKC did not rise at clock $&k"
    quit 1
  end

  * Even clocks hold a positive input, so BIT and BS rise
  let t_bit = -1
  let t_bs = -1
  let positive = (k % 2) eq 0
  if positive
    meas tran t_bit when v(bit)=$&vh rise=1 td=$&t_clkc
    meas tran t_bs when v(bs)=$&vh rise=1 td=$&t_clkc
  else
    meas tran t_bit when v(bit)=$&vh fall=1 td=$&t_clkc
    meas tran t_bs when v(bs)=$&vh fall=1 td=$&t_clkc
  end
  if (t_bit lt 0) or (t_bs lt 0)
    echo "comparator: no decision at clock $&k"
    quit 1
  end

  * Check the levels 200 ns after CLKC rises
  let tcheck = t_clkc + 200e-9
  let bit_level = -1e9
  let bs_level = -1e9
  meas tran bit_level find v(bit) at=$&tcheck
  meas tran bs_level find v(bs) at=$&tcheck
  if (bit_level eq -1e9) or (bs_level eq -1e9)
    echo "comparator: level measure failed at clock $&k"
    quit 1
  end
  if positive
    let right = (bit_level gt 0.9 * vdd) and (bs_level gt 0.9 * vdd)
  else
    let right = (bit_level lt 0.1 * vdd) and (bs_level lt 0.1 * vdd)
  end
  if not right
    echo "comparator: wrong decision at clock $&k, BIT $&bit_level V, BS $&bs_level V"
    quit 1
  end

  let bit_ns = (t_bit - t_clkc) * 1e9
  let bs_ns = (t_bs - t_clkc) * 1e9
  let clk_ns = (t_bs - t_clk) * 1e9
  echo "comparator: clock $&k positive $&positive, BIT after $&bit_ns ns, BS after $&bs_ns ns, BS after CLK $&clk_ns ns"
  let worst_bit = max(worst_bit, bit_ns)
  let worst_bs = max(worst_bs, bs_ns)
  let worst_clk = max(worst_clk, clk_ns)
  let k = k + 1
end

* The decision is BIT, the DAC select; BS follows through the pin buffer
let decision_ns = worst_bit
let bs_decision_ns = worst_bs
let bs_after_clk_ns = worst_clk
echo "decision_ns = $&decision_ns"
echo "bs_decision_ns = $&bs_decision_ns"
echo "bs_after_clk_ns = $&bs_after_clk_ns"
quit
.endc
.end
