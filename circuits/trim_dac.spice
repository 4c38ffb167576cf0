* Offset trim DAC

* steering pair and the bit's inverter, minimum size since the bits are static
* The pin drives the IN side's gate itself, the inverter the IP side's.
.subckt trim_dac_switch VDD VSS BIT SOURCE IP IN
XMPI BITB BIT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI BITB BIT VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMIP IP BITB SOURCE VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold leaves the cascode headroom above IP
XMIN IN BIT SOURCE VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends trim_dac_switch

.subckt trim_dac VDD VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF IP IN

* Every current is a count of unit stacks of two W = 2 um, L = 20 um fingers in series, each stack
* with its own MID node, about 0.21 uA a stack. A stack acts as one W = 2 um, L = 40 um device: at
* the W/L of a 1 um by 20 um unit it keeps that unit's gate voltage and headroom, and halves its
* current spread. The kit's models end at L = 20 um, hence two fingers. One instance a finger gives
* every stack its own mismatch, as the drawn array does.

* reference diode, nine stacks for 1.9 uA from the bias generator
XR0A IREF IREF MIDR0 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit stack, sigma(MSB-step DNL) near 0.03 LSB
XR0B MIDR0 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1A IREF IREF MIDR1 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1B MIDR1 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2A IREF IREF MIDR2 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2B MIDR2 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3A IREF IREF MIDR3 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3B MIDR3 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4A IREF IREF MIDR4 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4B MIDR4 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR5A IREF IREF MIDR5 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR5B MIDR5 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR6A IREF IREF MIDR6 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR6B MIDR6 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR7A IREF IREF MIDR7 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR7B MIDR7 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR8A IREF IREF MIDR8 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR8B MIDR8 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias, a unit stack as the diode at four times the unit current
XQ0A CB IREF MIDQ0 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four unit stacks
XQ0B MIDQ0 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ1A CB IREF MIDQ1 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ1B MIDQ1 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ2A CB IREF MIDQ2 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ2B MIDQ2 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ3A CB IREF MIDQ3 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ3B MIDQ3 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB CB CB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the four stacks' current
XMNC CASCODE CB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times XMNB, in triode with CASCODE at 13 to 38 mV
XD0A CASCODE CASCODE MIDD0 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sources keep 0.34 V or more
XD0B MIDD0 CASCODE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 0 source, 1 unit stack
XS0_0A M0 IREF MIDS0_0 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS0_0B MIDS0_0 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 1 source, 2 unit stacks
XS1_0A M1 IREF MIDS1_0 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_0B MIDS1_0 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_1A M1 IREF MIDS1_1 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_1B MIDS1_1 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2 source, 4 unit stacks
XS2_0A M2 IREF MIDS2_0 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_0B MIDS2_0 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_1A M2 IREF MIDS2_1 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_1B MIDS2_1 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_2A M2 IREF MIDS2_2 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_2B MIDS2_2 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_3A M2 IREF MIDS2_3 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_3B MIDS2_3 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3 source, 8 unit stacks
XS3_0A M3 IREF MIDS3_0 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_0B MIDS3_0 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_1A M3 IREF MIDS3_1 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_1B MIDS3_1 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_2A M3 IREF MIDS3_2 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_2B MIDS3_2 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_3A M3 IREF MIDS3_3 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_3B MIDS3_3 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_4A M3 IREF MIDS3_4 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_4B MIDS3_4 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_5A M3 IREF MIDS3_5 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_5B MIDS3_5 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_6A M3 IREF MIDS3_6 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_6B MIDS3_6 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_7A M3 IREF MIDS3_7 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_7B MIDS3_7 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 4 source, 16 unit stacks
XS4_0A M4 IREF MIDS4_0 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_0B MIDS4_0 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_1A M4 IREF MIDS4_1 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_1B MIDS4_1 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_2A M4 IREF MIDS4_2 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_2B MIDS4_2 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_3A M4 IREF MIDS4_3 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_3B MIDS4_3 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_4A M4 IREF MIDS4_4 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_4B MIDS4_4 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_5A M4 IREF MIDS4_5 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_5B MIDS4_5 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_6A M4 IREF MIDS4_6 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_6B MIDS4_6 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_7A M4 IREF MIDS4_7 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_7B MIDS4_7 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_8A M4 IREF MIDS4_8 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_8B MIDS4_8 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_9A M4 IREF MIDS4_9 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_9B MIDS4_9 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_10A M4 IREF MIDS4_10 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_10B MIDS4_10 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_11A M4 IREF MIDS4_11 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_11B MIDS4_11 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_12A M4 IREF MIDS4_12 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_12B MIDS4_12 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_13A M4 IREF MIDS4_13 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_13B MIDS4_13 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_14A M4 IREF MIDS4_14 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_14B MIDS4_14 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_15A M4 IREF MIDS4_15 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_15B MIDS4_15 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 5 source, 32 unit stacks
XS5_0A M5 IREF MIDS5_0 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_0B MIDS5_0 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_1A M5 IREF MIDS5_1 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_1B MIDS5_1 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_2A M5 IREF MIDS5_2 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_2B MIDS5_2 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_3A M5 IREF MIDS5_3 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_3B MIDS5_3 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_4A M5 IREF MIDS5_4 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_4B MIDS5_4 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_5A M5 IREF MIDS5_5 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_5B MIDS5_5 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_6A M5 IREF MIDS5_6 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_6B MIDS5_6 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_7A M5 IREF MIDS5_7 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_7B MIDS5_7 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_8A M5 IREF MIDS5_8 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_8B MIDS5_8 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_9A M5 IREF MIDS5_9 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_9B MIDS5_9 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_10A M5 IREF MIDS5_10 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_10B MIDS5_10 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_11A M5 IREF MIDS5_11 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_11B MIDS5_11 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_12A M5 IREF MIDS5_12 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_12B MIDS5_12 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_13A M5 IREF MIDS5_13 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_13B MIDS5_13 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_14A M5 IREF MIDS5_14 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_14B MIDS5_14 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_15A M5 IREF MIDS5_15 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_15B MIDS5_15 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_16A M5 IREF MIDS5_16 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_16B MIDS5_16 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_17A M5 IREF MIDS5_17 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_17B MIDS5_17 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_18A M5 IREF MIDS5_18 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_18B MIDS5_18 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_19A M5 IREF MIDS5_19 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_19B MIDS5_19 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_20A M5 IREF MIDS5_20 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_20B MIDS5_20 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_21A M5 IREF MIDS5_21 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_21B MIDS5_21 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_22A M5 IREF MIDS5_22 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_22B MIDS5_22 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_23A M5 IREF MIDS5_23 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_23B MIDS5_23 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_24A M5 IREF MIDS5_24 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_24B MIDS5_24 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_25A M5 IREF MIDS5_25 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_25B MIDS5_25 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_26A M5 IREF MIDS5_26 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_26B MIDS5_26 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_27A M5 IREF MIDS5_27 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_27B MIDS5_27 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_28A M5 IREF MIDS5_28 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_28B MIDS5_28 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_29A M5 IREF MIDS5_29 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_29B MIDS5_29 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_30A M5 IREF MIDS5_30 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_30B MIDS5_30 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_31A M5 IREF MIDS5_31 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_31B MIDS5_31 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit cascodes, one finger of 2^i unit widths a bit
* A wide finger's threshold is up to 70 mV above a 1 um one's, which lifts the drains of the wide
* bits' sources. The strong XMNC pulls the cascode gate near ground to give that headroom back, and
* the MSB step has 0.004 LSB of systematic DNL at tt and 0.015 LSB at ss_cold.
XC0 S0 CASCODE M0 VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit cascode, W = 1 um and L = 4 um
XC1 S1 CASCODE M1 VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2 S2 CASCODE M2 VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC3 S3 CASCODE M3 VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC4 S4 CASCODE M4 VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC5 S5 CASCODE M5 VDD sky130_fd_pr__pfet_01v8 W=32 L=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* steering, a 1 sends the bit into IP
XW0 VDD VSS TRIM0 S0 IP IN trim_dac_switch
XW1 VDD VSS TRIM1 S1 IP IN trim_dac_switch
XW2 VDD VSS TRIM2 S2 IP IN trim_dac_switch
XW3 VDD VSS TRIM3 S3 IP IN trim_dac_switch
XW4 VDD VSS TRIM4 S4 IP IN trim_dac_switch
XW5 VDD VSS TRIM5 S5 IP IN trim_dac_switch
.ends trim_dac
