* First OTA loop stability in the first integrator
.param p1lev={(loadphase == 1) ? vdd : 0}
.param p2lev={(loadphase == 1) ? 0 : vdd}

* Supply and references
VDD vdd 0 {vdd}
VRP refp 0 1.3
VRN refn 0 0.5

* Bias, VCM and VCMX from bias_gen, trim currents from trim_dac at code 32
XBIAS vdd 0 refp refn vcm vcmx ibias ib2 itrim bias_gen
XTRIM vdd 0 trim5 trim4 trim3 trim2 trim1 trim0 itrim dinp dinn trim_dac
RT5 vdd trim5 1k
RT4 trim4 0 1k
RT3 trim3 0 1k
RT2 trim2 0 1k
RT1 trim1 0 1k
RT0 trim0 0 1k
XIB2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second OTA's bias diode

* Phases held at the levels of the chosen phase
VP1 p1s 0 {p1lev}
VP1B p1bs 0 {vdd-p1lev}
VP2 p2s 0 {p2lev}
VP2B p2bs 0 {vdd-p2lev}
RP1 p1s p1 50
RP1B p1bs p1b 50
RP2 p2s p2 50
RP2B p2bs p2b 50
VBIT bit 0 {vdd}
VBITB bitb 0 0

* Inputs shorted to VCM through 1 kOhm
RIP vcm inp 1k
RIN vcm inn 1k

* Integrator network, loop broken at both OTA inputs
XINT vdd 0 inp inn refp refn vcmx vcm bit bitb p1 p1b p1 p1b p2 p2b p2 p2b vcm vcm sump sumn outp outn sc_int1
XOTA vdd 0 gatep gaten outp outn vcm ibias dinp dinn p1 p1b p2 p2b cmo cmc ota1

* Second-integrator sampling capacitor on p1 only
XCLP outp cslp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCLN outn csln sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
RCLP cslp vcm {(loadphase == 1) ? 1 : 1e12}
RCLN csln vcm {(loadphase == 1) ? 1 : 1e12}

* Differential break at the OTA inputs, voltage and current injection
VXP gaten sump DC 0 AC {0.5*dmv}
VXN gatep sumn DC 0 AC {0.5*dmv} 180
IXP 0 gaten AC {0.5*dmi}
IXN 0 gatep AC {0.5*dmi} 180

* Common-mode break at CMO to CMC, voltage and current injection
VCI cmc cmo DC 0 AC {cmv}
ICI 0 cmc AC {cmi}

* Operating point through 1 GH paths: summing nodes, CMO, boost summing nodes
BDP sdp 0 V={v(vcmx) + (v(outp) - v(outn))}
BDN sdn 0 V={v(vcmx) - (v(outp) - v(outn))}
LDP sdp sump 1g
LDN sdn sumn 1g
BCM scm 0 V={v(xota.vbp) + (v(outp) + v(outn))/2 - v(vcm)}
LCM scm cmc 1g
BBNA sna 0 V={v(xota.vba) + v(dinp) - v(xota.vrn)}
BBNB snb 0 V={v(xota.vba) + v(dinn) - v(xota.vrn)}
BBPA spa 0 V={v(xota.vbb) + v(xota.ya) - v(xota.vrp)}
BBPB spb 0 V={v(xota.vbb) + v(xota.yb) - v(xota.vrp)}
LBNA sna xota.xbna.sum 1g
LBNB snb xota.xbnb.sum 1g
LBPA spa xota.xbpa.sum 1g
LBPB spb xota.xbpb.sum 1g

.param dmv=1 dmi=0 cmv=0 cmi=0

.control
set num_threads=1
op
echo "ota1_stb: loadphase operating point"
print v(outp) v(outn) v(cmc) v(sump) v(dinp) v(xota.ya) v(xota.gna) v(xota.gpa) v(xota.tail)
print v(vcm) v(vcmx) v(xota.vrn) v(xota.vrp) v(vdd)-v(xota.ya)

* Differential loop gain, voltage then current injection
ac dec 40 10k 10g
let br = v(sump) - v(sumn)
let ia = (i(vxn) - i(vxp)) / 2
alter @vxp[acmag] = 0
alter @vxn[acmag] = 0
alter @ixp[acmag] = 0.5
alter @ixn[acmag] = 0.5
ac dec 40 10k 10g
let v2 = v(sump) - v(sumn)
let i2 = (i(vxn) - i(vxp)) / 2
let sf = (0.5 + i2) / v2
let sr = -i2 / v2
let yff = ac1.ia - sf * ac1.br
let yrf = -ac1.ia - sr * ac1.br
let yrr = sr - yrf
let tdm = yrf / (yrr + yff)
let tdmdb = db(tdm)
let tdmph = cph(tdm) * 180 / pi
meas ac ugf_dm when tdmdb=0
meas ac ph_dm find tdmph when tdmdb=0
meas ac a0_dm_db find tdmdb at=10k
if (ugf_dm eq 0) or (ph_dm eq 0)
  echo "ota1_stb: differential measure failed"
  quit 1
end
let pm_dm_deg = 180 + ph_dm
echo "pm_dm_deg = $&pm_dm_deg"
echo "ugf_dm_hz = $&ugf_dm"
echo "a0_dm_db = $&a0_dm_db"

* Common-mode loop gain, voltage then current injection
alter @ixp[acmag] = 0
alter @ixn[acmag] = 0
alter @vci[acmag] = 1
ac dec 40 10k 10g
let br = v(cmo)
let ia = -i(vci)
alter @vci[acmag] = 0
alter @ici[acmag] = 1
ac dec 40 10k 10g
let v2 = v(cmo)
let i2 = -i(vci)
let sf = (1 + i2) / v2
let sr = -i2 / v2
let yff = ac3.ia - sf * ac3.br
let yrf = -ac3.ia - sr * ac3.br
let yrr = sr - yrf
let tcm = yrf / (yrr + yff)
let tcmdb = db(tcm)
let tcmph = cph(tcm) * 180 / pi
meas ac ugf_cm when tcmdb=0
meas ac ph_cm find tcmph when tcmdb=0
meas ac a0_cm_db find tcmdb at=10k
if (ugf_cm eq 0) or (ph_cm eq 0)
  echo "ota1_stb: common-mode measure failed"
  quit 1
end
let pm_cm_deg = 180 + ph_cm
echo "pm_cm_deg = $&pm_cm_deg"
echo "ugf_cm_hz = $&ugf_cm"
echo "a0_cm_db = $&a0_cm_db"
.endc
.end
