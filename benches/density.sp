Ones-density at a DC input, whole modulator from power-up

.include "circuits/dsm_core.spice"

.param tclk = 976.5625n
.param tstart = 1u
.param tstep = {tstart + 32*tclk - 100n}
.param tstop = {tstart + 320*tclk + 20n}
.param vdiff = {0.8*xin}
.param sensor_offset = 0
.param ref_cm = 0.9
.param cal_clocks = 0

* Supply and reference, ramped together over 1 us
VDD vdd 0 PWL(0 0 1u {vdd})
VREFP refp 0 PWL(0 0 1u {ref_cm+0.4})
VREFN refn 0 PWL(0 0 1u {ref_cm-0.4})

* Clock through 50 ohm with 2 ns edges
VCLK clks 0 PULSE(0 {vdd} {tstart} 2n 2n {tclk/2-2n} {tclk})
RCLK clks clk 50

* Input through 1 kohm per side at VCM + sensor_offset, zero for 32 clocks, then the step
* Write the parameters into each source rather than into a .param of their own, because ngspice
* fixes a .param when it reads it, before the values that signoff adds after the deck.
VINP inps 0 PWL(0 {ref_cm+sensor_offset} {tstep} {ref_cm+sensor_offset} {tstep+2n} {ref_cm+sensor_offset+vdiff/2})
VINN inns 0 PWL(0 {ref_cm+sensor_offset} {tstep} {ref_cm+sensor_offset} {tstep+2n} {ref_cm+sensor_offset-vdiff/2})
RINP inps inp 1k
RINN inns inn 1k

* Trim code 32
VTRIMH trimh 0 PWL(0 0 1u {vdd})
RT5 trimh trim5 1k
RT4 trim4 0 1k
RT3 trim3 0 1k
RT2 trim2 0 1k
RT1 trim1 0 1k
RT0 trim0 0 1k

* Calibration mode for cal_clocks clocks, then conversion
* Drive CAL with the Norton form of a supply-high source behind 1 kohm, and with cal_clocks at 0
* put its edge points on those of the input step. The source then adds no node and no time point,
* so the plain conversion run is unchanged to the bit.
ICAL 0 cal PWL(0 0 1u {vdd*(cal_clocks>0)/1e3} {tstart+(cal_clocks>0 ? cal_clocks : 32)*tclk-100n} {vdd*(cal_clocks>0)/1e3} {tstart+(cal_clocks>0 ? cal_clocks : 32)*tclk-98n} 0)
RCAL cal 0 1k

XDUT vdd 0 inp inn refp refn clk trim5 trim4 trim3 trim2 trim1 trim0 cal bs vcm dsm_core
CBS bs 0 0.5p
CVCM vcm 0 1p

.save v(bs) v(clk) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n)
* Damped trapezoidal steps, so that the latch nodes do not ring between time points, the KLU solver,
* and device bypass, which keeps a transistor's last evaluation while its terminals move less than
* the Newton tolerance; the trim DAC and the bias are static (runs/timestep_modulator.csv)
.option xmu=0.4 klu bypass=1
.tran 5n {tstop} 0 50n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
linearize v(clk) v(bs)
wrdata density.txt v(clk) v(bs)
quit
.endc
.end
