* Second integrator capacitor network
.subckt sc_int2 VDD VSS INP INN REFP REFN VCM BIT BITB P1 P1B P1D P1DB P2 P2B P2D P2DB SUMP SUMN OUTP OUTN

* DAC select, gated by the delayed integrate phase
XSELP VDD VSS BIT P2D SELP SELPB sc_int2_and2
XSELN VDD VSS BITB P2D SELN SELNB sc_int2_and2

* P side input branch
XINP INP LP P1D P1DB VDD VSS sc_int2_tg
XLCP LP VCM P2D P2DB VDD VSS sc_int2_tg
XCSP LP RP sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 $ Cs2 0.5 pF, a2 = 0.5
XRCP RP VCM P1 P1B VDD VSS sc_int2_tg
XRSP RP SUMP P2 P2B VDD VSS sc_int2_tg

* P side DAC branch
XDRP DLP VCM P1D P1DB VDD VSS sc_int2_tg
XDAP DLP REFP SELP SELPB VDD VSS sc_int2_tg
XDBP DLP REFN SELN SELNB VDD VSS sc_int2_tg
XCDP DLP DRP sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 $ Cd2 0.25 pF, c2 = 0.25
XDCP DRP VCM P1 P1B VDD VSS sc_int2_tg
XDSP DRP SUMP P2 P2B VDD VSS sc_int2_tg
XCIP OUTP SUMP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 $ Ci2 1 pF

* N side input branch
XINN INN LN P1D P1DB VDD VSS sc_int2_tg
XLCN LN VCM P2D P2DB VDD VSS sc_int2_tg
XCSN LN RN sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XRCN RN VCM P1 P1B VDD VSS sc_int2_tg
XRSN RN SUMN P2 P2B VDD VSS sc_int2_tg

* N side DAC branch, references crossed
XDRN DLN VCM P1D P1DB VDD VSS sc_int2_tg
XDAN DLN REFN SELP SELPB VDD VSS sc_int2_tg
XDBN DLN REFP SELN SELNB VDD VSS sc_int2_tg
XCDN DLN DRN sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XDCN DRN VCM P1 P1B VDD VSS sc_int2_tg
XDSN DRN SUMN P2 P2B VDD VSS sc_int2_tg
XCIN OUTN SUMN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* Wire estimates
CWLP LP VSS 8f $ wire estimate
CWLN LN VSS 8f $ wire estimate
CWRP RP VSS 5f $ wire estimate
CWRN RN VSS 5f $ wire estimate
CWDLP DLP VSS 8f $ wire estimate
CWDLN DLN VSS 8f $ wire estimate
CWDRP DRP VSS 5f $ wire estimate
CWDRN DRN VSS 5f $ wire estimate
CWSP SUMP VSS 10f $ wire estimate
CWSN SUMN VSS 10f $ wire estimate
CWOP OUTP VSS 15f $ wire estimate
CWON OUTN VSS 15f $ wire estimate
.ends sc_int2

* Transmission gate
.subckt sc_int2_tg A B EN ENB VDD VSS
* Low thresholds for the same reason as in sc_int1, since most of these switches sit near VCM.
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 11 kOhm at VCM slow and cold, 0.5 pF settles in 60 ns
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ upper references and outputs
.ends sc_int2_tg

* AND gate with both outputs
.subckt sc_int2_and2 VDD VSS A B Y YB
XMN1 YB A MID VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 MID B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 YB A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 YB B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 Y YB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 Y YB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sc_int2_and2
