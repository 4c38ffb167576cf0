Supply current of the converting modulator

.include "circuits/dsm_core.spice"

.param tclk = 976.5625n
.param tstart = 1u
.param tfrom = {tstart + 32*tclk}
.param tto = {tstart + 96*tclk}
* The averaging window, handed to the control block
.csparam tfrom = {tfrom}
.csparam tto = {tto}

* Supply and reference, ramped together over 1 us
VDD vdd 0 PWL(0 0 1u {vdd})
VREFP refp 0 PWL(0 0 1u 1.3)
VREFN refn 0 PWL(0 0 1u 0.5)

* Clock through 50 ohm with 2 ns edges
VCLK clks 0 PULSE(0 {vdd} {tstart} 2n 2n {tclk/2-2n} {tclk})
RCLK clks clk 50

* Input at a quarter of full scale through 1 kohm per side
VINP inps 0 PWL(0 0 1u 1.0)
VINN inns 0 PWL(0 0 1u 0.8)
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

.save i(vdd) i(vrefp) i(vrefn)
* Damped trapezoidal steps, so that the latch nodes do not ring between time points, the KLU solver,
* and device bypass, which keeps a transistor's last evaluation while its terminals move less than
* the Newton tolerance; the trim DAC and the bias are static (runs/timestep_modulator.csv)
.option xmu=0.4 klu bypass=1
.tran 5n {tto + 10n} 0 50n

.control
set num_threads=1
run

* Average over 64 whole clocks after start-up
meas tran isupply avg i(vdd) from=$&tfrom to=$&tto
meas tran irefp avg i(vrefp) from=$&tfrom to=$&tto
if (isupply eq 0) or (irefp eq 0)
  echo "idd: a measure failed"
  quit 1
end
let idd = abs(isupply) * 1e6
let iref = abs(irefp) * 1e6
echo "idd_ua = $&idd"
echo "iref_ua = $&iref"
quit
.endc
.end
