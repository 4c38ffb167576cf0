* Boost step response of the first OTA
.param tclk=976.5625n tgap=6n tedge=2n
.param thigh={tclk/2-tgap-tedge}
.param nsettle=30 nafter=20
.param tstep={(nsettle+1)*tclk+200n}
.param tgm={(nsettle+nafter+1)*tclk}

* Supply and references
VDD vdd 0 {vdd}
VRP refp 0 1.3
VRN refn 0 0.5

* Bias, VCM and VCMX from a bias_gen for each amplifier, trim currents from trim_dac at code 32
XBB vdd 0 refp refn vcm_b vcmx_b ibias_b ib2_b itrim_b bias_gen
XBH vdd 0 refp refn vcm_h vcmx_h ibias_h ib2_h itrim_h bias_gen
XTB vdd 0 trim5 trim4 trim3 trim2 trim1 trim0 itrim_b dinp_b dinn_b trim_dac
XTH vdd 0 trim5 trim4 trim3 trim2 trim1 trim0 itrim_h dinp_h dinn_h trim_dac
RT5 vdd trim5 1k
RT4 trim4 0 1k
RT3 trim3 0 1k
RT2 trim2 0 1k
RT1 trim1 0 1k
RT0 trim0 0 1k
XIB2B ib2_b ib2_b 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second OTA's bias diode
XIB2H ib2_h ib2_h 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Inputs at VCMX through 1 kOhm, the held amplifier's stepped 1 mV apart for its transconductance
RIPB vcmx_b inp_b 1k
RINB vcmx_b inn_b 1k
VGP inp_hs vcmx_h PWL(0 0 {tgm} 0 {tgm+tedge} 0.5m)
VGN inn_hs vcmx_h PWL(0 0 {tgm} 0 {tgm+tedge} -0.5m)
RIPH inp_hs inp_h 1k
RINH inn_hs inn_h 1k

* Clocked phases
VP1 p1s 0 PULSE(0 {vdd} {tgap} {tedge} {tedge} {thigh} {tclk})
VP1B p1bs 0 PULSE({vdd} 0 {tgap} {tedge} {tedge} {thigh} {tclk})
VP2 p2s 0 PULSE(0 {vdd} {tclk/2+tgap} {tedge} {tedge} {thigh} {tclk})
VP2B p2bs 0 PULSE({vdd} 0 {tclk/2+tgap} {tedge} {tedge} {thigh} {tclk})
RP1 p1s p1 50
RP1B p1bs p1b 50
RP2 p2s p2 50
RP2B p2bs p2b 50

* Held phases stop after nsettle clocks, so the cascode gates keep their operating values
VH1 h1s 0 PULSE(0 {vdd} {tgap} {tedge} {tedge} {thigh} {tclk} {nsettle})
VH1B h1bs 0 PULSE({vdd} 0 {tgap} {tedge} {tedge} {thigh} {tclk} {nsettle})
VH2 h2s 0 PULSE(0 {vdd} {tclk/2+tgap} {tedge} {tedge} {thigh} {tclk} {nsettle})
VH2B h2bs 0 PULSE({vdd} 0 {tclk/2+tgap} {tedge} {tedge} {thigh} {tclk} {nsettle})
RH1 h1s h1 50
RH1B h1bs h1b 50
RH2 h2s h2 50
RH2B h2bs h2b 50

* Outputs forced at 0.9 V, then stepped 100 mV apart on each side
* The forcing sources break the output loop to read its current.
VOPB outp_b 0 PWL(0 0.9 {tstep} 0.9 {tstep+tedge} 1.0)
VONB outn_b 0 PWL(0 0.9 {tstep} 0.9 {tstep+tedge} 0.8)
VOPH outp_h 0 PWL(0 0.9 {tstep} 0.9 {tstep+tedge} 1.0)
VONH outn_h 0 PWL(0 0.9 {tstep} 0.9 {tstep+tedge} 0.8)

* Servo the common-mode current to zero through CMC, slow against the clock
* Start it after 2 us, because the boost loops are not closed at the operating point.
BSB 0 cmc_b I={time > 2u ? 2*(i(VOPB)+i(VONB)) : 0}
CSB cmc_b 0 1n
RSB cmc_b cmr 1g
BSH 0 cmc_h I={time > 2u ? 2*(i(VOPH)+i(VONH)) : 0}
CSH cmc_h 0 1n
RSH cmc_h cmr 1g
VCMC cmr 0 0.65

* Boosted and held amplifiers with the p1 output load
XBOOST vdd 0 inp_b inn_b outp_b outn_b vcm_b ibias_b dinp_b dinn_b p1 p1b p2 p2b cmo_b cmc_b ota1
XHELD vdd 0 inp_h inn_h outp_h outn_h vcm_h ibias_h dinp_h dinn_h h1 h1b h2 h2b cmo_h cmc_h ota1
XCLPB outp_b 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCLNB outn_b 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCLPH outp_h 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCLNH outn_h 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66

* The forcing sources carry about 0.1 uA, so an absolute tolerance of 1e-14 A is still a
* ten-millionth of it. At 1e-15 A the hot corners stopped with a time step too small once the
* first OTA's bias mirrors were enlarged.
.options reltol=1e-6 abstol=1e-14 vntol=1e-9 method=gear
.save i(VOPB) i(VONB) i(VOPH) i(VONH) v(xboost.gna) v(xboost.gnb) v(xboost.gpa) v(xboost.gpb)

.control
set num_threads=1
let tclk = 976.5625e-9
let nsettle = 30
let nafter = 20
let tend = (nsettle + nafter + 3) * tclk
tran 1n $&tend 0 10n

* Sample at the end of p2, one clock before the step and at the last clock
let tb = (nsettle + 1) * tclk - 3e-9
let ta = (nsettle + nafter + 1) * tclk - 3e-9
echo "boost_step: sampling at $&tb and $&ta"
let ipb0 = -1e9
let inb0 = -1e9
let ipb1 = -1e9
let inb1 = -1e9
let iph0 = -1e9
let inh0 = -1e9
let iph1 = -1e9
let inh1 = -1e9
meas tran ipb0 find i(VOPB) at=$&tb
meas tran inb0 find i(VONB) at=$&tb
meas tran ipb1 find i(VOPB) at=$&ta
meas tran inb1 find i(VONB) at=$&ta
meas tran iph0 find i(VOPH) at=$&tb
meas tran inh0 find i(VONH) at=$&tb
meas tran iph1 find i(VOPH) at=$&ta
meas tran inh1 find i(VONH) at=$&ta
if (ipb0 eq -1e9) or (inb0 eq -1e9) or (ipb1 eq -1e9) or (inb1 eq -1e9) or (iph0 eq -1e9) or (inh0 eq -1e9) or (iph1 eq -1e9) or (inh1 eq -1e9)
  echo "boost_step: a current measure failed"
  quit 1
end

* Output resistance per side, boosted and plain
let dib = abs(((ipb1 - inb1) - (ipb0 - inb0)) / 2)
let dih = abs(((iph1 - inh1) - (iph0 - inh0)) / 2)
let rout_boost = 0.1 / dib
let rout_plain = 0.1 / dih
let rout_ratio = rout_boost / rout_plain

* Transconductance of the held amplifier from its 1 mV input step
let tg = (nsettle + nafter + 3) * tclk - 3e-9
let iph2 = -1e9
let inh2 = -1e9
meas tran iph2 find i(VOPH) at=$&tg
meas tran inh2 find i(VONH) at=$&tg
if (iph2 eq -1e9) or (inh2 eq -1e9)
  echo "boost_step: a current measure failed"
  quit 1
end
let gm1 = abs((iph2 - inh2) - (iph1 - inh1)) / 1e-3
let plain_gain_db = 20 * log10(gm1 * rout_plain)
let boost_ratio = rout_ratio
echo "rout_plain_ohm = $&rout_plain"
echo "rout_boost_ohm = $&rout_boost"
echo "gm1_s = $&gm1"

* Ring of each boost gate, sampled at the end of every p2 after the step
let ring = 0
foreach gate xboost.gna xboost.gnb xboost.gpa xboost.gpb
  let g0 = -1e9
  let gf = -1e9
  meas tran g0 find v($gate) at=$&tb
  meas tran gf find v($gate) at=$&ta
  if (g0 eq -1e9) or (gf eq -1e9)
    echo "boost_step: a $gate measure failed"
    quit 1
  end
  let move = gf - g0
  let worst = 0
  let pct = 0

  * Skip a gate that did not move, which a stuck loop leaves at a rail
  if abs(move) < 1e-6
    echo "boost_step: $gate did not move, no ring to read"
  else
    let direction = move / abs(move)
    let k = nsettle + 2
    while k < (nsettle + nafter + 1)
      let tk = k * tclk - 3e-9
      let gk = -1e9
      meas tran gk find v($gate) at=$&tk
      if gk eq -1e9
        echo "boost_step: a $gate measure failed at clock $&k"
        quit 1
      end
      let past = (gk - gf) * direction
      if past > worst
        let worst = past
      end
      let k = k + 1
    end
    let pct = 100 * worst / abs(move)
    echo "boost_step: $gate moved $&move V, ring $&pct %"
  end
  if pct > ring
    let ring = pct
  end
end
let ring_pct = ring

echo "rout_ratio = $&rout_ratio"
echo "ring_pct = $&ring_pct"
echo "plain_gain_db = $&plain_gain_db"
echo "boost_ratio = $&boost_ratio"
.endc
.end
