* First integrator capacitor network
.subckt sc_int1 VDD VSS INP INN REFP REFN VCMX BIT BITB P1 P1B P1D P1DB P2 P2B P2D P2DB SUMP SUMN OUTP OUTN

* DAC select, gated by the delayed integrate phase
XSELP VDD VSS BIT P2D SELP SELPB sc_int1_and2
XSELN VDD VSS BITB P2D SELN SELNB sc_int1_and2

* P side
XINP INP LP P1D P1DB VDD VSS sc_int1_tg
XDAP LP REFP SELP SELPB VDD VSS sc_int1_tg
XDBP LP REFN SELN SELNB VDD VSS sc_int1_tg
XCSP LP RP sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 $ Cs1 2 pF, kT/C budget of the specification
XMXP RP P1 VCMX VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ opens first, 180 ohm at 0.7 V
XMSP RP P2 SUMP VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ virtual ground near VCMX
XCIP1 OUTP SUMP sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 $ Ci1 four units, b1 = 0.25
XCIP2 OUTP SUMP sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCIP3 OUTP SUMP sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCIP4 OUTP SUMP sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

* N side, references crossed
XINN INN LN P1D P1DB VDD VSS sc_int1_tg
XDAN LN REFN SELP SELPB VDD VSS sc_int1_tg
XDBN LN REFP SELN SELNB VDD VSS sc_int1_tg
XCSN LN RN sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XMXN RN P1 VCMX VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSN RN P2 SUMN VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCIN1 OUTN SUMN sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCIN2 OUTN SUMN sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCIN3 OUTN SUMN sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCIN4 OUTN SUMN sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

* Wire estimates
CWLP LP VSS 15f $ wire estimate
CWLN LN VSS 15f $ wire estimate
CWRP RP VSS 10f $ wire estimate
CWRN RN VSS 10f $ wire estimate
CWSP SUMP VSS 15f $ wire estimate
CWSN SUMN VSS 15f $ wire estimate
CWOP OUTP VSS 20f $ wire estimate
CWON OUTN VSS 20f $ wire estimate
.ends sc_int1

* Transmission gate
.subckt sc_int1_tg A B EN ENB VDD VSS
* Low thresholds keep both halves on near 0.9 V at 1.71 V and -40 C, where standard devices leave
* about 50 kOhm and the 2 pF sampling capacitor does not settle.
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 kOhm at mid-supply slow and cold, 2 pF settles in 50 ns with the sensor's 1 kOhm
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the upper references
.ends sc_int1_tg

* AND gate with both outputs
.subckt sc_int1_and2 VDD VSS A B Y YB
XMN1 YB A MID VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 MID B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 YB A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 YB B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 Y YB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two switch gates
XMP3 Y YB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sc_int1_and2
