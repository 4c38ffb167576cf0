* Bias generator start-up from a supply ramp

.param tramp={ramp_us*1u}
.param tstop={ramp_us*1u+60u}

* supply ramp, references rising with it
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VREFP refp 0 PWL(0 0 {tramp} 1.30)
VREFN refn 0 PWL(0 0 {tramp} 0.50)

XBIAS vdd 0 refp refn vcm vcmx ib1 ib2 itrim bias_gen

* consumer diodes, sensed
VS1 ib1 d1 0
XD1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VS2 ib2 d2 0
XD2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim DAC at code 32 as the trim reference's load, sensed, its pins through 1 kOhm
VS3 iref itrim 0
XTRIM vdd 0 trim5 trim4 trim3 trim2 trim1 trim0 iref dout dout trim_dac
RT5 vdd trim5 1k
RT4 trim4 0 1k
RT3 trim3 0 1k
RT2 trim2 0 1k
RT1 trim1 0 1k
RT0 trim0 0 1k

* trim outputs into the first OTA's drain level, rising with the supply
VDOUT dout 0 PWL(0 0 {tramp} 0.36)

* sampling and CMFB capacitor loads
XCS1 vcmx 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XCS2 vcmx 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XCC vcm 0 sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* Integrate with Gear steps
* Trapezoidal steps of up to 3 ns left an error current in the sense sources that decayed over tens
* of microseconds and read as a late start.
.option method=gear
.tran 20n {tstop} 0 {tstop/20000}

.control
set num_threads=1
save v(vdd) v(vcmx) v(vcm) i(VS1) i(VS2) i(VS3)
run

* find the supply at 95%
let npts = length(time)
let vfinal = v(vdd)[npts-1]
let t95 = vecmin(time + (v(vdd) lt 0.95*vfinal))

* finals and last time outside 5%
let ib1f = i(VS1)[npts-1]
let ib2f = i(VS2)[npts-1]
let itf = i(VS3)[npts-1]
let vxf = v(vcmx)[npts-1]
let vmf = v(vcm)[npts-1]
let bad = (abs(i(VS1)/ib1f-1) gt 0.05) or (abs(i(VS2)/ib2f-1) gt 0.05) or (abs(i(VS3)/itf-1) gt 0.05) or (abs(v(vcmx)/vxf-1) gt 0.05) or (abs(v(vcm)/vmf-1) gt 0.05)
let tlast = vecmax(bad*time)
let start_us = (tlast-t95)*1e6
if start_us lt 0
  let start_us = 0
end

* report finals
print ib1f ib2f itf vxf vmf t95 tlast

* refuse a core that never started
if (ib1f lt 2.5u) or (ib2f lt 2.5u) or (itf lt 1u) or (vxf lt 0.4)
  echo "bias core did not start"
  let start_us = (time[npts-1]-t95)*1e6
end
print start_us
.endc
.end
