* Bias generator
.subckt bias_gen VDD VSS REFP REFN VCM VCMX IB1 IB2 ITRIM

* constant-gm core, 2.5 uA a branch in moderate inversion
XMP1 VPB VPB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=8 nf=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ unit source, 128 um2 holds the bias spread between samples near 1.5 %
XMP2 VNB VPB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=8 nf=1 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMN1 VNB VNB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=8 nf=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ long L, its drain sits below that of XMN2
XMN2 VPB VNB NS VSS sky130_fd_pr__nfet_01v8 W=64 L=8 nf=4 ad=18.56 as=18.56 pd=132.64 ps=132.64 $ K = 4
XRS NS VSS VSS sky130_fd_pr__res_high_po w=1 l=71 $ unit resistor, about 23 kOhm, sets gm = ln(4)/R

* start-up, off once VNB rises
* The pull-up gate sits on VNB so that it draws under 0.1 uA after start (0.3 uA at ff_hot).
XMS1 VPB START VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls VPB low while START is high
XMS2 START VNB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up, nearly off once VNB rises
XMS3 START VNB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=8 nf=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ sinks 2.5 uA against the pull-up

* OTA bias outputs, four units each
XMPB1 IB1 VPB VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=8 nf=4 ad=18.56 as=18.56 pd=132.64 ps=132.64
XMPB2 IB2 VPB VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=8 nf=4 ad=18.56 as=18.56 pd=132.64 ps=132.64

* input common-mode replica, three units
XMPX VCMX VPB VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=8 nf=3 ad=13.92 as=13.92 pd=99.48 ps=99.48
XMNX VCMX VCMX TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=1 nf=2 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 1/8 of the input device
XMT TAIL VCMX VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ triode tail replica near 0.2 V, keeps VCMX near 1/gm
XCX1 VCMX VSS sky130_fd_pr__cap_mim_m3_1 W=36 L=36 $ decap, 10.4 pF in all
XCX2 VCMX VSS sky130_fd_pr__cap_mim_m3_1 W=36 L=36
XCX3 VCMX VSS sky130_fd_pr__cap_mim_m3_1 W=36 L=36
XCX4 VCMX VSS sky130_fd_pr__cap_mim_m3_1 W=36 L=36

* reference midpoint, four units a side
XRM1 REFP VM1 VSS sky130_fd_pr__res_high_po w=1 l=71
XRM2 VM1 VM2 VSS sky130_fd_pr__res_high_po w=1 l=71
XRM3 VM2 VM3 VSS sky130_fd_pr__res_high_po w=1 l=71
XRM4 VM3 VCM VSS sky130_fd_pr__res_high_po w=1 l=71
XRM5 VCM VM5 VSS sky130_fd_pr__res_high_po w=1 l=71
XRM6 VM5 VM6 VSS sky130_fd_pr__res_high_po w=1 l=71
XRM7 VM6 VM7 VSS sky130_fd_pr__res_high_po w=1 l=71
XRM8 VM7 REFN VSS sky130_fd_pr__res_high_po w=1 l=71
XCM1 VCM VSS sky130_fd_pr__cap_mim_m3_1 W=36 L=36 $ decap, 5.2 pF, 250 ns with the divider
XCM2 VCM VSS sky130_fd_pr__cap_mim_m3_1 W=36 L=36

* trim reference, REFP - REFN forced across 18 core units
* With the nine reference stacks of trim_dac this sets the span at the input to about 24 mV at tt,
* 4 % higher at ss_cold and 6 % lower at ff_hot.
XMPT TT VPB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half a unit for the tail
XMPT1 TA FORCE TT VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ low threshold for inputs at 0.5 V, 16 um2 for a force offset near 4 mV
XMPT2 TGATE REFN TT VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMNT1 TA TA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load near the gate level of XMNF
XMNT2 TGATE TA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNF FORCE TGATE VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ weak inversion, ITRIM sits near 0.3 V at ss_cold
XCT TGATE FORCE sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ Miller compensation, 1 pF
XMNO ITRIM TGATE VSS VSS sky130_fd_pr__nfet_01v8 W=7.74 L=4 nf=2 ad=2.24 as=2.24 pd=16.64 ps=16.64 $ 0.968 of XMNF, which centres the span at 24 mV with the resonator's plates switched at the summing nodes
XRF1 REFP RF1 VSS sky130_fd_pr__res_high_po w=1 l=71
XRF2 RF1 RF2 VSS sky130_fd_pr__res_high_po w=1 l=71
XRF3 RF2 RF3 VSS sky130_fd_pr__res_high_po w=1 l=71
XRF4 RF3 RF4 VSS sky130_fd_pr__res_high_po w=1 l=71
XRF5 RF4 RF5 VSS sky130_fd_pr__res_high_po w=1 l=71
XRF6 RF5 RF6 VSS sky130_fd_pr__res_high_po w=1 l=71
XRF7 RF6 RF7 VSS sky130_fd_pr__res_high_po w=1 l=71
XRF8 RF7 RF8 VSS sky130_fd_pr__res_high_po w=1 l=71
XRF9 RF8 RF9 VSS sky130_fd_pr__res_high_po w=1 l=71
XRF10 RF9 RF10 VSS sky130_fd_pr__res_high_po w=1 l=71
XRF11 RF10 RF11 VSS sky130_fd_pr__res_high_po w=1 l=71
XRF12 RF11 RF12 VSS sky130_fd_pr__res_high_po w=1 l=71
XRF13 RF12 RF13 VSS sky130_fd_pr__res_high_po w=1 l=71
XRF14 RF13 RF14 VSS sky130_fd_pr__res_high_po w=1 l=71
XRF15 RF14 RF15 VSS sky130_fd_pr__res_high_po w=1 l=71
XRF16 RF15 RF16 VSS sky130_fd_pr__res_high_po w=1 l=71
XRF17 RF16 RF17 VSS sky130_fd_pr__res_high_po w=1 l=71
XRF18 RF17 FORCE VSS sky130_fd_pr__res_high_po w=1 l=71

* wire estimates
CW1 VPB VSS 20f $ wire estimate
CW2 VNB VSS 10f $ wire estimate
CW3 IB1 VSS 30f $ wire estimate
CW4 IB2 VSS 30f $ wire estimate
CW5 ITRIM VSS 30f $ wire estimate
CW6 VCMX VSS 50f $ wire estimate
CW7 VCM VSS 50f $ wire estimate
.ends bias_gen
