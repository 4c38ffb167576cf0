* First OTA, gain-boosted telescopic cascode
.subckt ota1 VDD VSS INP INN OUTP OUTN VCM IBIAS DINP DINN P1 P1B P2 P2B CMO CMC

* Bias reference, 2.5 uA legs
XDN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ 10 uA from bias_gen, four units of the mirrors below, 16 um2 so that the tail mirrors hold the trim span
XMNB1 VBPB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the reference, 1 um wide against the narrow-device spread
XMPB0 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L for mirror matching

* Tail, gm/ID about 12 so that it stays saturated 0.18 V above VSS
XMPB1 VBT VBPB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two units, 5 uA into the tail diode
XMNT0 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/24 of the tail, the largest share of the trim span spread
XMT TAIL VBT VSS VSS sky130_fd_pr__nfet_01v8 W=96 L=1 nf=8 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 120 uA, Vdsat 0.11 V

* Input pair, size fixed by the VCMX replica in bias_gen
XM1 DINP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=96 L=1 nf=8 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 60 uA, gm 1.1 mS, gm/ID 19
XM2 DINN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=96 L=1 nf=8 ad=27.84 as=27.84 pd=192.58 ps=192.58

* NMOS cascodes, gates from the boost integrators
XMNC1 OUTN GNA DINP VSS sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=4 ad=13.92 as=13.92 pd=97.16 ps=97.16 $ W/L 96 keeps Vdsat near 0.1 V at ff_hot
XMNC2 OUTP GNB DINN VSS sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=4 ad=13.92 as=13.92 pd=97.16 ps=97.16

* PMOS cascodes, low threshold for headroom under the boost amplifier
XMPC1 OUTN GPA YA VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=1 nf=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ Vdsat 0.13 V, intrinsic gain about 40
XMPC2 OUTP GPB YB VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=1 nf=4 ad=17.4 as=17.4 pd=120.58 ps=120.58

* PMOS loads, fixed part and common-mode part
XMPL1 YA VBP VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ half the load, Vdsat 0.14 V
XMPL2 YB VBP VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* The fixed half alone must stay below the branch current at every corner, or the output CM has a second, stuck state.
XMPM1 YA CMC VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ half the load under CMFB control
XMPM2 YB CMC VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Load bias, also the common-mode reference of CMC
XMNB2 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPL0 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2.8 L=1 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 1/29 of one load, whose 0.25 V drain-source costs it half its saturated current

* Drain reference of the NMOS boost loops, a Vgs difference above the input pair's source
* VRN sits 0.15 to 0.19 V above TAIL at every corner, whatever the input common mode does.
XMPB2 VRA VBPB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA, returns through TAIL
XMRA VRA VRA TAIL VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ standard threshold at four times the follower's density
XMRB VDD VRA VRN VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ low-threshold follower, weak inversion keeps the difference flat
XMNB3 VRN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower sink, 2.5 uA

* Drain reference of the PMOS boost loops, a follower on the load's gate
* VRP sits below VDD by the load's overdrive plus the follower's subthreshold swing.
XMPB3 VRP VBPB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter unit, 0.6 uA
XMPF VSS VBP VRP VRP sky130_fd_pr__pfet_01v8 W=24 L=1 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ own well at its source, deep weak inversion

* Boost amplifier bias
XMNB4 VBPR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR0 VBPR VBPR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as Pr

* Vb replicas of Nr and Pr
XPRA VBA VBPR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRA VBA VBA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRB VBB VBPR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRB VBB VBB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Boost integrators
XBNA VDD VSS DINP GNA VRN VBA VBPR P1 P1B P2 P2B ota1_boostn
XBNB VDD VSS DINN GNB VRN VBA VBPR P1 P1B P2 P2B ota1_boostn
XBPA VDD VSS YA GPA VRP VBB VBPR P1 P1B P2 P2B ota1_boostp
XBPB VDD VSS YB GPB VRP VBB VBPR P1 P1B P2 P2B ota1_boostp

* Common-mode feedback
XCM VDD VSS OUTP OUTN VCM VBP CMO P1 P1B P2 P2B ota1_cmfb

.ends ota1

* Boost integrator of an NMOS cascode
.subckt ota1_boostn VDD VSS X G VR VB VBPR P1 P1B P2 P2B
XS1 X P1 A VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size for low charge injection
XS2 A P2 SUM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3 B P1 VR VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4 B P2 VB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCS A B sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 $ 50 fF sampling
XCI SUM G sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 $ 50 fF integrating, unity gain each clock
XNR G SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA, gm/ID 14, gain about 250 with Pr
XPR G VBPR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ota1_boostn

* Boost integrator of a PMOS cascode
.subckt ota1_boostp VDD VSS X G VR VB VBPR P1 P1B P2 P2B
XS1 X P1B A VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ samples 0.2 V below VDD
XS2 A P2 SUM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3 B P1B VR VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS4 B P2 VB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCS A B sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 $ 50 fF sampling
XCI SUM G sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 $ 50 fF integrating
XNR G SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same amplifier as the NMOS side
XPR G VBPR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ota1_boostp

* Switched-capacitor common-mode feedback
.subckt ota1_cmfb VDD VSS OUTP OUTN VCM VREF CMO P1 P1B P2 P2B
XCCP OUTP CMO sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 $ 200 fF, twice the CMC gate load
XCCN OUTN CMO sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XCRP LP RP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ 100 fF refresh
XCRN LN RN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* Refresh on P1
XTP1 LP VCM P1 P1B VDD VSS ota1_cmfb_tg
XTN1 LN VCM P1 P1B VDD VSS ota1_cmfb_tg
XSP1 RP P1 VREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSN1 RN P1 VREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Share on P2
XTP2 LP OUTP P2 P2B VDD VSS ota1_cmfb_tg
XTN2 LN OUTN P2 P2B VDD VSS ota1_cmfb_tg
XSP2 RP P2 CMO VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSN2 RN P2 CMO VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends ota1_cmfb

* Transmission gate for the output swing
.subckt ota1_cmfb_tg A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends ota1_cmfb_tg
