* First integrator effective DC gain
.param tclk=976.5625n tstart=4u nstart=8 nramp=8
.param sensor_offset=0
.param tramp={tstart+nstart*tclk+tclk/2+100n}
.param thold={tstart+(nstart+nramp)*tclk+tclk/2+100n}
* The clock and the clocks before the hold, handed to the control block
.csparam tclk = {tclk}
.csparam tstart = {tstart}
.csparam nfirst = {nstart+nramp}

* Supply and references, ramped together over 1 us
VDD vdd 0 PWL(0 0 1u {vdd})
VRP refp 0 PWL(0 0 1u 1.3)
VRN refn 0 PWL(0 0 1u 0.5)

* Bias, VCM and VCMX from a bias_gen for each level, trim currents from trim_dac at code 32
XBU vdd 0 refp refn vcm_u vcmx_u ibias_u ib2_u itrim_u bias_gen
XBD vdd 0 refp refn vcm_d vcmx_d ibias_d ib2_d itrim_d bias_gen
XTU vdd 0 trim5 trim4 trim3 trim2 trim1 trim0 itrim_u dinp_u dinn_u trim_dac
XTD vdd 0 trim5 trim4 trim3 trim2 trim1 trim0 itrim_d dinp_d dinn_d trim_dac
VTRIMH trimh 0 PWL(0 0 1u {vdd})
RT5 trimh trim5 1k
RT4 trim4 0 1k
RT3 trim3 0 1k
RT2 trim2 0 1k
RT1 trim1 0 1k
RT0 trim0 0 1k
XIB2U ib2_u ib2_u 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second OTA's bias diode
XIB2D ib2_d ib2_d 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Clock through 50 Ohm to one phase generator for both levels
* Sharing the generator doubles its switch load, which moves the figure by about 0.4 dB
* and saves a third of the run.
VCLK clks 0 PULSE(0 {vdd} {tstart} 2n 2n {tclk/2-2n} {tclk})
RCLK clks clk 50
XPG vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db clkc phase_gen

* Bit held high for the upper level and low for the lower one, from the first clock
* Both DAC selects stay open while bias_gen starts, and the bit rises 30 ns after the first clock
* edge, as the comparator's does. Raised during the static phase 2 of start-up, it would move a
* floating capacitor plate onto a reference and put 0.2 V into the integrator.
VBU bit_u 0 PWL(0 0 {tstart+30n} 0 {tstart+32n} {vdd})
VBUB bitb_u 0 0
VBD bit_d 0 0
VBDB bitb_d 0 PWL(0 0 {tstart+30n} 0 {tstart+32n} {vdd})

* Inputs equal the references, so no charge moves, except over nramp clocks
* Each ramp clock moves every output 40 mV, so the levels end near 0.32 V per side.
* sensor_offset moves the input common mode off VCM, as a sensor away from VCM does.
VIUP viup 0 PWL(0 0 1u {1.3+sensor_offset} {tramp} {1.3+sensor_offset} {tramp+2n} {1.46+sensor_offset} {thold} {1.46+sensor_offset} {thold+2n} {1.3+sensor_offset})
VIUN viun 0 PWL(0 0 1u {0.5+sensor_offset} {tramp} {0.5+sensor_offset} {tramp+2n} {0.34+sensor_offset} {thold} {0.34+sensor_offset} {thold+2n} {0.5+sensor_offset})
VIDP vidp 0 PWL(0 0 1u {0.5+sensor_offset} {tramp} {0.5+sensor_offset} {tramp+2n} {0.34+sensor_offset} {thold} {0.34+sensor_offset} {thold+2n} {0.5+sensor_offset})
VIDN vidn 0 PWL(0 0 1u {1.3+sensor_offset} {tramp} {1.3+sensor_offset} {tramp+2n} {1.46+sensor_offset} {thold} {1.46+sensor_offset} {thold+2n} {1.3+sensor_offset})
RIUP viup inp_u 1k
RIUN viun inn_u 1k
RIDP vidp inp_d 1k
RIDN vidn inn_d 1k

* Upper level integrator
XINU vdd 0 inp_u inn_u refp refn vcmx_u vcm_u bit_u bitb_u p1 p1b p1d p1db p2 p2b p2d p2db vcm_u vcm_u sump_u sumn_u outp_u outn_u sc_int1
XOTU vdd 0 sumn_u sump_u outp_u outn_u vcm_u ibias_u dinp_u dinn_u p1 p1b p2 p2b cm_u cm_u ota1
XLPU outp_u vcm_u sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XLNU outn_u vcm_u sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66

* Lower level integrator
XIND vdd 0 inp_d inn_d refp refn vcmx_d vcm_d bit_d bitb_d p1 p1b p1d p1db p2 p2b p2d p2db vcm_d vcm_d sump_d sumn_d outp_d outn_d sc_int1
XOTD vdd 0 sumn_d sump_d outp_d outn_d vcm_d ibias_d dinp_d dinn_d p1 p1b p2 p2b cm_d cm_d ota1
XLPD outp_d vcm_d sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XLND outn_d vcm_d sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66

* Damped trapezoidal steps at reltol=1e-5. The settled error depends on the Newton tolerance, while
* the truncation tolerance mostly sets the step at the clock edges, so chgtol and trtol are loosened:
* at tt and ff_hot the figure moves by under 0.1 dB in under half the time (runs/timestep_gain.csv).
.options reltol=1e-5 chgtol=1e-13 trtol=30 abstol=1e-14 vntol=1e-9 method=trap xmu=0.4 klu
.save v(sump_u) v(sumn_u) v(outp_u) v(outn_u) v(sump_d) v(sumn_d) v(outp_d) v(outn_d)

.control
set num_threads=1

* Hold 64 clocks after the ramp, as the specification defines the figure
let nlast = nfirst + 64
let tend = tstart + nlast * tclk + 20e-9
tran 1n $&tend 0 50n
echo "int1_gain: transient done over $&nlast clocks"

* Form the differences before measuring
* A measure keeps seven digits, about 0.1 uV on a summing node, so it never sees a node alone.
let dvg = ((v(sump_u) - v(sumn_u)) - (v(sump_d) - v(sumn_d))) * 1e6
let ou = v(outp_u) - v(outn_u)
let od = v(outp_d) - v(outn_d)

* Sample the difference at the end of every p2 after the ramp
let last = vector(4)
let k = nfirst + 1
while k <= nlast
  let tk = tstart + k * tclk - 5e-9
  let vg_clock_uv = -1e9
  meas tran vg_clock_uv find dvg at=$&tk
  if vg_clock_uv eq -1e9
    echo "int1_gain: virtual-ground measure failed at clock $&k"
    quit 1
  end
  echo "int1_gain: clock $&k virtual-ground difference $&vg_clock_uv uV"
  let j = k - nlast + 3
  if j >= 0
    let last[j] = vg_clock_uv
  end
  let k = k + 1
end

* Sample both levels at the last clock
let tl = tstart + nlast * tclk - 5e-9
let vu = -1e9
let vd = -1e9
meas tran vu find ou at=$&tl
meas tran vd find od at=$&tl
if (vu eq -1e9) or (vd eq -1e9)
  echo "int1_gain: output measure failed"
  quit 1
end
let side_u = vu / 2
let side_d = vd / 2
echo "outp_minus_outn_upper_v = $&vu"
echo "outp_minus_outn_lower_v = $&vd"
if (abs(side_u - 0.32) > 0.03) or (abs(side_d + 0.32) > 0.03)
  echo "int1_gain: levels are not near +-0.32 V per side"
  quit 1
end

* Take the floor as the largest clock-to-clock wander over the last four clocks
let floor_uv = 0
let j = 1
while j < 4
  let wander = abs(last[j] - last[j-1])
  if wander > floor_uv
    let floor_uv = wander
  end
  let j = j + 1
end
let vg_difference_uv = abs(last[3])
echo "vg_difference_uv = $&vg_difference_uv"
echo "floor_uv = $&floor_uv"
if vg_difference_uv <= 10 * floor_uv
  echo "int1_gain: virtual-ground difference under ten times the floor"
  quit 1
end

let gain_db = 20 * log10(abs(vu - vd) / (vg_difference_uv * 1e-6))
echo "gain_db = $&gain_db"
.endc
.end
