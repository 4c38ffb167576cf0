* Second OTA loop gain, differential and common mode

.param ph1 = {loadphase == 1 ? vdd : 0}
.param ph2 = {loadphase == 1 ? 0 : vdd}
.param vdm = 0 idm = 0 vcmi = 0 icmi = 0

* supplies, references and held phases
VDD vdd 0 {vdd}
VREFP refp 0 1.3
VREFN refn 0 0.5

* bias and VCM from bias_gen, the first OTA's bias line on its diode
XBIAS vdd 0 refp refn vcm vcmx ib1 ib itrim bias_gen
XIB1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first OTA's bias diode
XTRIM vdd 0 trim5 trim4 trim3 trim2 trim1 trim0 itrim dout dout trim_dac $ trim DAC at code 32 as the trim reference's load
RT5 vdd trim5 1k
RT4 trim4 0 1k
RT3 trim3 0 1k
RT2 trim2 0 1k
RT1 trim1 0 1k
RT0 trim0 0 1k
VDOUT dout 0 0.36 $ the first OTA's drain level

VP1 p1 0 {ph1}
VP1B p1b 0 {vdd-ph1}
VP2 p2 0 {ph2}
VP2B p2b 0 {vdd-ph2}

* amplifier and comparator load
XDUT vdd 0 xinp xinn outp outn vcm ib p1 p1b p2 p2b cmo cmc ota2
XCMP vdd 0 outp outn 0 bs bit bitb comparator

* integrating capacitors, 1 pF
XCIP sump outp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCIN sumn outn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

* sampling and DAC capacitors, on the summing nodes in phase 2 only
XCSP sump vcm2p sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCSN sumn vcm2n sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCDP sump ref2p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCDN sumn ref2n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
RSP vcm2p vcm {loadphase == 1 ? 1e12 : 1}
RSN vcm2n vcm {loadphase == 1 ? 1e12 : 1}
RDP ref2p refp {loadphase == 1 ? 1e12 : 1}
RDN ref2n refn {loadphase == 1 ? 1e12 : 1}

* DC paths for the floating summing nodes
* The hold node of the CMFB settles where the charge on its capacitors balances, which the operating point cannot find, so it is driven there through 1 GH.
LFP sump outp 1G
LFN sumn outn 1G
ECM cmodc 0 vol='v(xdut.vbcm)+(v(outp)+v(outn))/2-v(vcm)'
LCM cmodc cmo 1G

* injection points, differential at the inputs and common mode at CMO to CMC
VZP xinn sump dc 0 ac {vdm}
VZN xinp sumn dc 0 ac {vdm} 180
IZP 0 xinn dc 0 ac {idm}
IZN 0 xinp dc 0 ac {idm} 180
VZC cmc cmo dc 0 ac {vcmi}
IZC 0 cmc dc 0 ac {icmi}

.control
set num_threads=1
save sump sumn xinp xinn cmo cmc vzp#branch vzn#branch vzc#branch outp outn

* run the four injections
alterparam vdm=0.5
reset
ac dec 40 1k 10g
alterparam vdm=0
alterparam idm=0.5
reset
ac dec 40 1k 10g
alterparam idm=0
alterparam vcmi=1
reset
ac dec 40 1k 10g
alterparam vcmi=0
alterparam icmi=1
reset
ac dec 40 1k 10g

* combine voltage and current injections, low-frequency figures at 1 kHz
let tvd = -(ac1.sump-ac1.sumn)/(ac1.xinn-ac1.xinp)
let iyd = ac2.vzp#branch-ac2.vzn#branch
let tid = iyd/(1-iyd)
let tdm = (tvd*tid-1)/(tvd+tid+2)
let tvc = -ac3.cmo/ac3.cmc
let iyc = ac4.vzc#branch
let tic = iyc/(1-iyc)
let tcm = (tvc*tic-1)/(tvc+tic+2)
let tdm_db = db(tdm)
let tcm_db = db(tcm)
let tdm_ph = 180*cph(tdm)/pi
let tcm_ph = 180*cph(tcm)/pi
let gain = (ac1.outp-ac1.outn)/(ac1.xinp-ac1.xinn)
let gain_db = db(gain[0])
let dm_loop_db = tdm_db[0]
let cm_loop_db = tcm_db[0]
print gain_db dm_loop_db cm_loop_db

* unity-gain frequencies and margins
let ugf_dm_hz = 0
let ugf_cm_hz = 0
meas ac ugf_dm_hz when tdm_db=0 fall=1
meas ac ugf_cm_hz when tcm_db=0 fall=1
if ugf_dm_hz <= 0
  echo "error: no differential crossover"
  quit 1
end
if ugf_cm_hz <= 0
  echo "error: no common-mode crossover"
  quit 1
end
let ph_dm = 0
let ph_cm = 0
meas ac ph_dm find tdm_ph at=ugf_dm_hz
meas ac ph_cm find tcm_ph at=ugf_cm_hz
if ph_dm = 0
  echo "error: differential phase not found"
  quit 1
end
if ph_cm = 0
  echo "error: common-mode phase not found"
  quit 1
end
let pm_dm_deg = 180+ph_dm
let pm_cm_deg = 180+ph_cm
print ugf_dm_hz ugf_cm_hz pm_dm_deg pm_cm_deg
.endc
.end
