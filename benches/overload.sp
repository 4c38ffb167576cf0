Overload recovery, whole modulator from power-up

.include "circuits/dsm_core.spice"

.param tclk = 976.5625n
.param tstart = 1u
.param toverload = {tstart + 32*tclk - 100n}
.param tstep = {tstart + 96*tclk - 100n}
.param tstop = {tstart + 384*tclk + 20n}
.param vcmin = 0.9
.param vover = {0.8*(-1.2)}
.param vdiff = {0.8*0.5}

* Supply and reference, ramped together over 1 us
VDD vdd 0 PWL(0 0 1u {vdd})
VREFP refp 0 PWL(0 0 1u 1.3)
VREFN refn 0 PWL(0 0 1u 0.5)

* Clock through 50 ohm with 2 ns edges
VCLK clks 0 PULSE(0 {vdd} {tstart} 2n 2n {tclk/2-2n} {tclk})
RCLK clks clk 50

* Input through 1 kohm per side, zero for 32 clocks, -1.2 of full scale for 64, then +0.5
VINP inps 0 PWL(0 {vcmin} {toverload} {vcmin} {toverload+2n} {vcmin+vover/2} {tstep} {vcmin+vover/2} {tstep+2n} {vcmin+vdiff/2})
VINN inns 0 PWL(0 {vcmin} {toverload} {vcmin} {toverload+2n} {vcmin-vover/2} {tstep} {vcmin-vover/2} {tstep+2n} {vcmin-vdiff/2})
RINP inps inp 1k
RINN inns inn 1k

* Trim code 32 and conversion mode
VTRIMH trimh 0 PWL(0 0 1u {vdd})
RT5 trimh trim5 1k
RT4 trim4 0 1k
RT3 trim3 0 1k
RT2 trim2 0 1k
RT1 trim1 0 1k
RT0 trim0 0 1k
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
linearize v(clk) v(bs) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n)
wrdata overload.txt v(clk) v(bs) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n)
quit
.endc
.end
