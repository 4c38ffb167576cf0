* Offset trim DAC

* steering pair with its own bit inverters, minimum size since the bits are static
.subckt trim_dac_switch VDD VSS BIT SOURCE IP IN
XMPI BITB BIT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI BITB BIT VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPD BITD BITB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND BITD BITB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMIP IP BITB SOURCE VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold leaves the cascode headroom above IP
XMIN IN BITD SOURCE VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends trim_dac_switch

.subckt trim_dac VDD VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF IP IN

* reference diode, 1.9 uA from the bias generator
* Nine unit fingers make the ratio to a bit a count of equal devices. A W=2 L=4 diode against
* the L=20 units set it through the threshold difference, 16 % high at tt.
XMREF IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=20 nf=9 ad=1.45 as=1.45 pd=12.9 ps=12.9

* cascode bias, a unit-sized diode at four times the unit current
XMQ CB IREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 nf=4 ad=0.87 as=1.16 pd=7.74 ps=10.32 $ four unit fingers
XMNB CB CB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC CASCODE CB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD CASCODE CASCODE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode gate near 0.15 V, unit sources keep 0.3 V or more

* bit sources, 2^i unit fingers of 1/20 um each, about 0.21 uA a finger
* A finger carries its own share of the area in the kit's mismatch model, so a bit of 2^i fingers
* draws the spread of 2^i parallel units. L is long for matching.
XS0 M0 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 M1 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XS2 M2 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XS3 M3 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=20 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XS4 M4 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=20 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XS5 M5 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=20 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86

* bit cascodes, one unit finger for each source finger, over 1 GOhm a full scale
XC0 S0 CASCODE M0 VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 S1 CASCODE M1 VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XC2 S2 CASCODE M2 VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XC3 S3 CASCODE M3 VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XC4 S4 CASCODE M4 VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XC5 S5 CASCODE M5 VDD sky130_fd_pr__pfet_01v8 W=32 L=4 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86

* steering, a 1 sends the bit into IP
XW0 VDD VSS TRIM0 S0 IP IN trim_dac_switch
XW1 VDD VSS TRIM1 S1 IP IN trim_dac_switch
XW2 VDD VSS TRIM2 S2 IP IN trim_dac_switch
XW3 VDD VSS TRIM3 S3 IP IN trim_dac_switch
XW4 VDD VSS TRIM4 S4 IP IN trim_dac_switch
XW5 VDD VSS TRIM5 S5 IP IN trim_dac_switch

* wire estimates
CW1 IREF VSS 20f $ wire estimate
CW2 CASCODE VSS 20f $ wire estimate
CW3 IP VSS 30f $ wire estimate
CW4 IN VSS 30f $ wire estimate
CW5 S5 VSS 20f $ wire estimate
CW6 S4 VSS 10f $ wire estimate
.ends trim_dac
