* First integrator capacitor network
.subckt sc_int1 VDD VSS INP INN REFP REFN VCMX VCM BIT BITB P1 P1B P1D P1DB P2 P2B P2D P2DB V2P V2N SUMP SUMN OUTP OUTN

* DAC select, gated by the delayed integrate phase
XSELP VDD VSS BIT P2D SELP SELPB sc_int1_and2
XSELN VDD VSS BITB P2D SELN SELNB sc_int1_and2

* P side
* The top plates of Cs1, Ci1 and the T's output unit, the kit's first terminal, sit on the
* summing-node side, so that the bottom plates' parasitic hangs on driven nodes.
XINP INP LP P1D P1DB VDD VSS sc_int1_tg
XDAP LP REFP SELP SELPB VDD VSS sc_int1_tgr
XDBP LP REFN SELN SELNB VDD VSS sc_int1_tgr
XCSP RP LP sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 $ Cs1 2 pF, kT/C budget of the specification
XMXP RP P1 VCMX VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ opens first, 180 ohm at 0.7 V
XMSP RP P2 SUMP VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ virtual ground near VCMX
XCIP1 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 $ Ci1 four units, b1 = 0.25
XCIP2 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCIP3 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCIP4 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

* N side, references crossed
XINN INN LN P1D P1DB VDD VSS sc_int1_tg
XDAN LN REFN SELP SELPB VDD VSS sc_int1_tgr
XDBN LN REFP SELN SELNB VDD VSS sc_int1_tgr
XCSN RN LN sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XMXN RN P1 VCMX VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSN RN P2 SUMN VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCIN1 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCIN2 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCIN3 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCIN4 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

* Resonator branch, second integrator's outputs crossed into the summing nodes
* Built like the input branch, a branch from V2P into SUMP would add g*V2. Crossed, it subtracts it.
* Each side samples in phase 1 and delivers in phase 2 through a T of equal units, two in series and
* fourteen to VSS, so g = Cu/(16 Ci1) = 4.0e-4 and follows Ci1 over the capacitor corners. The
* middle node floats in phase 2, so its reset level cancels from the charge delivered. The right
* plate's reset level does not. A right plate left e from VCMX at the end of phase 1 adds 15/16 Cu e,
* which moves that side's g by the fraction 15 e/V2 when e follows V2, so its switches are
* low-threshold.
XGLP V2N GLP P1D P1DB VDD VSS sc_int1_tgs
XGMP GLP VCM P2D P2DB VDD VSS sc_int1_tgs
XGAP GLP GXP sky130_fd_pr__cap_mim_m3_1 W=4.93 L=4.93 $ unit 51.6 fF, smallest whose edge keeps g within 3.5 % over the corners
XGXP GXP P1 VCMX VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ opens with P1, sized as XGRP
XGCP GRP GXP sky130_fd_pr__cap_mim_m3_1 W=4.93 L=4.93
XGRP GRP P1 VCMX VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low threshold to settle at 1.71 V and -40 C, least width for the least charge
XGSP GRP P2 SUMP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sized as XGRP, at the virtual ground
XGBP GXP VSS sc_int1_divider

XGLN V2P GLN P1D P1DB VDD VSS sc_int1_tgs
XGMN GLN VCM P2D P2DB VDD VSS sc_int1_tgs
XGAN GLN GXN sky130_fd_pr__cap_mim_m3_1 W=4.93 L=4.93
XGXN GXN P1 VCMX VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGCN GRN GXN sky130_fd_pr__cap_mim_m3_1 W=4.93 L=4.93
XGRN GRN P1 VCMX VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGSN GRN P2 SUMN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGBN GXN VSS sc_int1_divider
.ends sc_int1

* Transmission gate
.subckt sc_int1_tg A B EN ENB VDD VSS
* Low thresholds keep both halves on near 0.9 V at 1.71 V and -40 C, where standard devices leave
* about 50 kOhm and the 2 pF sampling capacitor does not settle.
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 kOhm at mid-supply slow and cold, 2 pF settles in 50 ns with the sensor's 1 kOhm
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the upper references
.ends sc_int1_tg

* Reference transmission gate
* The NMOS half is narrowed until the REFN path has about the REFP path's resistance, so the first
* OTA's common-mode noise does not turn differential and the REFN path does not widen the noise band.
.subckt sc_int1_tgr A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt W=1.6 L=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ carries REFN, 570 to 1110 Ohm over the corners, near the REFP path
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries REFP, 700 to 920 Ohm
.ends sc_int1_tgr

* AND gate with both outputs
.subckt sc_int1_and2 VDD VSS A B Y YB
XMN1 YB A MID VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 MID B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 YB A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 YB B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 Y YB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two switch gates
XMP3 Y YB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sc_int1_and2

* Small transmission gate for the resonator branch
.subckt sc_int1_tgs A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 52 fF settles in a few ns
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ carries V2 above mid-supply
.ends sc_int1_tgs

* Divider leg of the resonator T, fourteen units
* The leg is drawn from the same unit as the series capacitors, so their ratio is a count.
.subckt sc_int1_divider X B
XC1 X B sky130_fd_pr__cap_mim_m3_1 W=4.93 L=4.93
XC2 X B sky130_fd_pr__cap_mim_m3_1 W=4.93 L=4.93
XC3 X B sky130_fd_pr__cap_mim_m3_1 W=4.93 L=4.93
XC4 X B sky130_fd_pr__cap_mim_m3_1 W=4.93 L=4.93
XC5 X B sky130_fd_pr__cap_mim_m3_1 W=4.93 L=4.93
XC6 X B sky130_fd_pr__cap_mim_m3_1 W=4.93 L=4.93
XC7 X B sky130_fd_pr__cap_mim_m3_1 W=4.93 L=4.93
XC8 X B sky130_fd_pr__cap_mim_m3_1 W=4.93 L=4.93
XC9 X B sky130_fd_pr__cap_mim_m3_1 W=4.93 L=4.93
XC10 X B sky130_fd_pr__cap_mim_m3_1 W=4.93 L=4.93
XC11 X B sky130_fd_pr__cap_mim_m3_1 W=4.93 L=4.93
XC12 X B sky130_fd_pr__cap_mim_m3_1 W=4.93 L=4.93
XC13 X B sky130_fd_pr__cap_mim_m3_1 W=4.93 L=4.93
XC14 X B sky130_fd_pr__cap_mim_m3_1 W=4.93 L=4.93
.ends sc_int1_divider
