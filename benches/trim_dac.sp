* Trim DAC output currents at DC, every code

* Supply and references
VDD vdd 0 {vdd}
VRP refp 0 1.3
VRN refn 0 0.5
.csparam vdd = {vdd}

* Bias, VCM and VCMX from bias_gen, reference current into trim_dac as in dsm_core
XBIAS vdd 0 refp refn vcm vcmx ibias ib2 itrim bias_gen
XIB2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second OTA's bias diode

* Trim DAC, its pins through 1 kOhm from sources that the control block sets
XTRIM vdd 0 trim5 trim4 trim3 trim2 trim1 trim0 itrim tp tn trim_dac
VT5 st5 0 0
VT4 st4 0 0
VT3 st3 0 0
VT2 st2 0 0
VT1 st1 0 0
VT0 st0 0 0
RT5 st5 trim5 1k
RT4 st4 trim4 1k
RT3 st3 trim3 1k
RT2 st2 trim2 1k
RT1 st1 trim1 1k
RT0 st0 trim0 1k

* Outputs into the first OTA's drain nodes, read by 0 V sources
VMP tp dinp 0
VMN tn dinn 0

* Phases held at phase 1, bit high
VP1 p1 0 {vdd}
VP1B p1b 0 0
VP2 p2 0 0
VP2B p2b 0 {vdd}
VBIT bit 0 {vdd}
VBITB bitb 0 0

* Inputs shorted to VCM through 1 kOhm
RIP vcm inp 1k
RIN vcm inn 1k

* First integrator, the OTA's inputs on the summing nodes
XINT vdd 0 inp inn refp refn vcmx vcm bit bitb p1 p1b p1 p1b p2 p2b p2 p2b vcm vcm sump sumn outp outn sc_int1
XOTA vdd 0 sumn sump outp outn vcm ibias dinp dinn p1 p1b p2 p2b cmc cmc ota1

* Operating point through 1 GH paths: summing nodes, CMC, boost summing nodes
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

* Start every operating point near the OTA's own
* At some codes the solver otherwise lands in a second state with the drains near 0.6 V.
.nodeset v(dinp)=0.37 v(dinn)=0.37 v(xota.tail)=0.2 v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1

* Keep the results in the constant plot, across the operating points
setplot const
let ncodes = 64
let diff = vector(ncodes)
let total = vector(ncodes)
let vdinp = vector(ncodes)
let vdinn = vector(ncodes)

* Step the code, an operating point at each
* Each operating point replaces the last, so a failed one leaves no vector to read and
* stops the run with an error instead of repeating the code before it.
let code = 0
while code < ncodes
  let bit = 0
  while bit < 6
    let level = vdd * (floor(code / 2^bit) % 2)
    alter vt$&bit dc = $&level
    let bit = bit + 1
  end
  destroy all
  op
  let diff[code] = i(vmp) - i(vmn)
  let total[code] = i(vmp) + i(vmn)
  let vdinp[code] = v(dinp)
  let vdinn[code] = v(dinn)
  let now_diff = diff[code]
  let now_total = total[code]
  let now_dinp = vdinp[code]
  let now_dinn = vdinn[code]
  echo "trim_dac: code $&code difference $&now_diff A, total $&now_total A, DINP $&now_dinp V, DINN $&now_dinn V"
  let code = code + 1
end
setplot const

* Refuse a total current that moves with the code, which a lost source or a false operating point gives
let spread = (vecmax(total) - vecmin(total)) / mean(total)
let first_total = total[0]
echo "trim_dac: total current $&first_total A, spread over the codes $&spread"
if (mean(total) le 0) or (spread gt 0.01)
  echo "trim_dac: total output current is wrong"
  quit 1
end

* Refuse an operating point that moved the first OTA's drains
let drift_p = vecmax(abs(vdinp - vdinp[0]))
let drift_n = vecmax(abs(vdinn - vdinn[0]))
echo "trim_dac: DINP moves by $&drift_p V and DINN by $&drift_n V over the codes"
if (drift_p gt 0.01) or (drift_n gt 0.01)
  echo "trim_dac: the first OTA left its operating point"
  quit 1
end

* Span, LSB, DNL and INL against the end-point line
let span = diff[63] - diff[0]
let lsb = span / 63
if lsb le 0
  echo "trim_dac: span is not positive, the code does not steer into DINP"
  quit 1
end
let steps = vector(63)
let inl = vector(64)
let k = 1
while k < 64
  let steps[k - 1] = (diff[k] - diff[k - 1]) / lsb - 1
  let inl[k] = (diff[k] - diff[0]) / lsb - k
  let k = k + 1
end
let msb_step = steps[31]
echo "trim_dac: MSB step DNL $&msb_step LSB"

* Print the figures
let span_ua = span * 1e6
let lsb_na = lsb * 1e9
let msb_dnl_lsb = abs(msb_step)
let dnl_max_lsb = vecmax(abs(steps))
let inl_max_lsb = vecmax(abs(inl))
echo "span_ua = $&span_ua"
echo "lsb_na = $&lsb_na"
echo "msb_dnl_lsb = $&msb_dnl_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
quit
.endc
.end
