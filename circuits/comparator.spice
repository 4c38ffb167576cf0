* Clocked comparator with SR latch

.subckt comparator VDD VSS INP INN CLKC BS BIT BITB

* StrongARM stage, precharged while CLKC is low
XM0 tail CLKC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak tail, decision in about 2 ns at tt
XM1 dp INP tail VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold for 0.5 V inputs at ss_cold
XM2 dn INN tail VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 op on dp VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 on op dn VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 op on VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 on op VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* regeneration load
* These slow the regeneration to a few hundred picoseconds. A faster latch gave wrong decisions at 0.1 V input in whole-modulator transients, because the time step spanned the whole decision.
XCOP op VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ 18 fF
XCON on VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3

* precharge
XM7 op CLKC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 on CLKC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 dp CLKC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 dn CLKC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* isolate the StrongARM outputs
* Two equal inverters sit between each StrongARM output and the latch, so the latch state never loads op and on unequally and adds no hysteresis.
Xi1 VDD VSS op opb comparator_inv
Xi2 VDD VSS on onb comparator_inv
Xi3 VDD VSS opb set comparator_inv
Xi4 VDD VSS onb reset comparator_inv

* SR latch, holds while both inputs are precharged high
Xset VDD VSS set qb q comparator_nand
Xreset VDD VSS reset q qb comparator_nand

* output buffers
Xb1 VDD VSS q bitn comparator_inv
Xb2 VDD VSS bitn BIT comparator_inv
Xb3 VDD VSS qb bitbn comparator_inv
Xb4 VDD VSS bitbn BITB comparator_inv
Xb5 VDD VSS q bsn comparator_inv
XMN6 BS bsn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 pF pin load
XMP6 BS bsn VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends comparator

* minimum inverter
.subckt comparator_inv VDD VSS A Y
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends comparator_inv

* two-input NAND
.subckt comparator_nand VDD VSS A B Y
XMNA Y A mid VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the inverter
XMNB mid B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends comparator_nand
