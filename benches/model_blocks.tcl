# Block runs that set the model's parameters

namespace eval blocks {
    variable root [pwd]
    variable period 976.5625e-9
    variable start 4e-6
    variable resonator_first 8
    variable resonator_window 8

    # Set the transient block runs' tolerances
    # The gain and step runs read microvolts at the summing nodes, so they keep the Newton
    # tolerance of the int1_gain bench and loosen the truncation tolerances, which mostly set the
    # step at the clock edges. They run without device bypass, which raised the int1_gain bench's
    # clock-to-clock wander at tt from 0.0003 to 0.12 uV. The resonator run reads millivolts of drift at the default reltol,
    # within 1 % of reltol=1e-5 (runs/timestep_gain.csv).
    variable options "reltol=1e-5 chgtol=1e-13 trtol=30 abstol=1e-14 vntol=1e-9 method=trap xmu=0.4 klu"
    variable resonator_options "abstol=1e-14 vntol=1e-9 method=trap xmu=0.4 klu"

    # Gain runs' saved nodes and differences, and the tolerances that check their convergence
    # The differences are formed before any measure, which keeps seven digits, about 0.1 uV on a
    # summing node alone.
    variable gain_saved "v(sump_u) v(sumn_u) v(outp_u) v(outn_u) v(sump_d) v(sumn_d) v(outp_d) v(outn_d)"
    variable gain_differences "let dvg = ((v(sump_u) - v(sumn_u)) - (v(sump_d) - v(sumn_d))) * 1e6
let ou = v(outp_u) - v(outn_u)
let od = v(outp_d) - v(outn_d)"
    variable tight_options "reltol=1e-6 abstol=1e-14 vntol=1e-9 method=trap xmu=0.4 klu"
}

# Check the settings that signoff gives a command bench
proc blocks::environment {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    if {![string is double -strict $::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not a number: $::env(SIGNOFF_VDD)"
    }
}

# Deck head shared by every block run
proc blocks::head {title} {
    return "$title
.include \"$::env(SIGNOFF_HEADER)\"
.include \"$::env(SIGNOFF_NETLIST)\"
"
}

# Bias, trim DAC and second-OTA bias diode for one integrator, suffix names its nodes
proc blocks::bias {suffix} {
    return "
XB$suffix vdd 0 refp refn vcm$suffix vcmx$suffix ibias$suffix ib2$suffix itrim$suffix bias_gen
XT$suffix vdd 0 trim5 trim4 trim3 trim2 trim1 trim0 itrim$suffix dinp$suffix dinn$suffix trim_dac
XIB2$suffix ib2$suffix ib2$suffix 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second OTA's bias diode"
}

# First integrator with its second-integrator sampling load, suffix names its nodes
# The resonator branch samples the second integrator's outputs, which sit at VCM unless a deck
# names nodes that drive them.
proc blocks::integrator {suffix {second ""}} {
    if {$second eq ""} {
        set second "vcm$suffix vcm$suffix"
    }
    return "
XIN$suffix vdd 0 inp$suffix inn$suffix refp refn vcmx$suffix vcm$suffix bit$suffix bitb$suffix p1 p1b p1d p1db p2 p2b p2d p2db $second sump$suffix sumn$suffix outp$suffix outn$suffix sc_int1
XOT$suffix vdd 0 sumn$suffix sump$suffix outp$suffix outn$suffix vcm$suffix ibias$suffix dinp$suffix dinn$suffix p1 p1b p2 p2b cm$suffix cm$suffix ota1
XLP$suffix outp$suffix vcm$suffix sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XLN$suffix outn$suffix vcm$suffix sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66"
}

# Supply, references and the clock through the phase generator
proc blocks::supply {} {
    variable period
    variable start
    return "
VDD vdd 0 PWL(0 0 1u {vdd})
VRP refp 0 PWL(0 0 1u 1.3)
VRN refn 0 PWL(0 0 1u 0.5)
VCLK clks 0 PULSE(0 {vdd} $start 2n 2n [expr {$period / 2 - 2e-9}] $period)
RCLK clks clk 50
XPG vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db clkc phase_gen"
}

# Trim pins through 1 kOhm, each a PWL of (time, code) pairs
proc blocks::trim_pins {schedule} {
    set text ""
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set points "0 0"
        set level 0
        foreach {time code} $schedule {
            set next [expr {(($code >> $bit) & 1) ? "{vdd}" : 0}]
            if {$next ne $level} {
                append points " $time $level [expr {$time + 2e-9}] $next"
                set level $next
            }
        }
        append text "\nVT$bit ts$bit 0 PWL($points)\nRT$bit ts$bit trim$bit 1k"
    }
    return $text
}

# Transient to the end time, one thread, saving only the nodes named
proc blocks::transient {options saved end} {
    return "
.options $options
.save $saved
.tran 1n $end 0 50n

.control
set num_threads=1
run"
}

# Control lines that read one vector at one time and print it, ending the run when the measure fails
# A failed measure keeps the value of an earlier one, so each starts from a sentinel.
proc blocks::find {variable vector time printed label} {
    return "let $variable = -1e9
meas tran $variable find $vector at=$time
if $variable eq -1e9
  echo \"$label: $vector measure failed at [format %.4g $time] s\"
  quit 1
end
echo \"$printed = \$&$variable\""
}

# Two integrators held at +-level per side for hold clocks each, one level after another
#
# Inputs equal the references, so no charge moves except over the ramp clocks, each of which
# moves every output 40 mV. offset moves the input common mode off VCM, as a sensor away from VCM
# does. Returns the circuit's deck lines and the last clock of each hold.
proc blocks::gain_circuit {levels hold {offset 0.0}} {
    variable period
    variable start
    set clock 8
    set reached 0
    set high [expr {1.3 + $offset}]
    set low [expr {0.5 + $offset}]
    set upper "0 0 1u $high"
    set lower "0 0 1u $low"
    set ends {}
    foreach level $levels {
        set ramp [expr {round(($level - $reached) / 0.04)}]
        set ramp_time [expr {$start + ($clock + 0.5) * $period + 100e-9}]
        set hold_time [expr {$start + ($clock + $ramp + 0.5) * $period + 100e-9}]
        append upper " $ramp_time $high [expr {$ramp_time + 2e-9}] [expr {$high + 0.16}] $hold_time [expr {$high + 0.16}] [expr {$hold_time + 2e-9}] $high"
        append lower " $ramp_time $low [expr {$ramp_time + 2e-9}] [expr {$low - 0.16}] $hold_time [expr {$low - 0.16}] [expr {$hold_time + 2e-9}] $low"
        incr clock [expr {$ramp + $hold}]
        lappend ends $clock
        set reached [expr {$reached + $ramp * 0.04}]
    }
    set circuit [blocks::supply]
    append circuit [blocks::bias _u] [blocks::bias _d] [blocks::trim_pins {1e-6 32}]
    append circuit "

* Bit high for the upper level and low for the lower one, 30 ns after the first clock edge
VBU bit_u 0 PWL(0 0 [expr {$start + 30e-9}] 0 [expr {$start + 32e-9}] {vdd})
VBUB bitb_u 0 0
VBD bit_d 0 0
VBDB bitb_d 0 PWL(0 0 [expr {$start + 30e-9}] 0 [expr {$start + 32e-9}] {vdd})

* Inputs at the references, 0.16 V further out per side over the ramp clocks
VIUP viup 0 PWL($upper)
VIUN viun 0 PWL($lower)
VIDP vidp 0 PWL($lower)
VIDN vidn 0 PWL($upper)
RIUP viup inp_u 1k
RIUN viun inn_u 1k
RIDP vidp inp_d 1k
RIDN vidn inn_d 1k"
    append circuit [blocks::integrator _u] [blocks::integrator _d]
    return [list $circuit $ends]
}

# The same two integrators with every source held at its value during a hold
# The clock's next rising edge comes delay after the start, so a run from the node voltages
# written late in a phase 2 continues that run.
proc blocks::gain_tail_circuit {offset delay} {
    variable period
    set high [expr {1.3 + $offset}]
    set low [expr {0.5 + $offset}]
    set circuit "
VDD vdd 0 {vdd}
VRP refp 0 1.3
VRN refn 0 0.5
VCLK clks 0 PULSE(0 {vdd} $delay 2n 2n [expr {$period / 2 - 2e-9}] $period)
RCLK clks clk 50
XPG vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db clkc phase_gen"
    append circuit [blocks::bias _u] [blocks::bias _d] "
RT5 vdd trim5 1k
RT4 trim4 0 1k
RT3 trim3 0 1k
RT2 trim2 0 1k
RT1 trim1 0 1k
RT0 trim0 0 1k
VBU bit_u 0 {vdd}
VBUB bitb_u 0 0
VBD bit_d 0 0
VBDB bitb_d 0 {vdd}
VIUP viup 0 $high
VIUN viun 0 $low
VIDP vidp 0 $low
VIDN vidn 0 $high
RIUP viup inp_u 1k
RIUN viun inn_u 1k
RIDP vidp inp_d 1k
RIDN vidn inn_d 1k"
    append circuit [blocks::integrator _u] [blocks::integrator _d]
    return $circuit
}

# Effective gain at each level, from two integrators held 16 clocks at each
# Against 64 clocks for the int1_gain row, the first level reads up to 1.5 dB low. The second
# follows both holds and read within 0.05 dB of the int1_gain row at tt.
proc blocks::gain_deck {path levels} {
    variable period
    variable start
    variable options
    variable gain_saved
    variable gain_differences
    lassign [blocks::gain_circuit $levels 16] circuit ends
    set channel [open $path w]
    puts $channel [blocks::head "Model block run: first-integrator gain at [join $levels { and }] V per side"]
    puts $channel $circuit
    set end [expr {$start + [lindex $ends end] * $period + 20e-9}]
    puts $channel [blocks::transient $options $gain_saved $end]
    puts $channel $gain_differences
    set index 0
    foreach last $ends {
        set time [expr {$start + $last * $period - 5e-9}]
        puts $channel [blocks::find vg_$index dvg $time vg_uv_$index gain]
        puts $channel [blocks::find vu_$index ou $time upper_v_$index gain]
        puts $channel [blocks::find vd_$index od $time lower_v_$index gain]
        incr index
    }
    puts $channel "quit 0
.endc
.end"
    close $channel
}

# Trim slope, offset, charge ratio and settling: one integrator, bit held high
#
# With the input at the references, the only charge each clock is b1 times the offset, so the
# output drifts by b1 * offset per clock. Code 0 runs for 16 clocks, then code 63 for 16. At
# clock 33 the input steps 1.2 V differential for one clock, the largest that a -6 dBFS input
# meets, and the virtual-ground error at the end of that phase 2 gives the settling error.
proc blocks::step_deck {path} {
    variable period
    variable start
    variable options
    set swap [expr {$start + 16.75 * $period}]
    set step_on [expr {$start + 32.5 * $period + 100e-9}]
    set step_off [expr {$start + 33.5 * $period + 100e-9}]
    set channel [open $path w]
    puts $channel [blocks::head "Model block run: trim slope, charge ratio and settling"]
    puts $channel [blocks::supply]
    puts $channel [blocks::bias _s]
    puts $channel [blocks::trim_pins [list 1e-6 0 $swap 63]]
    puts $channel "
VBS bit_s 0 PWL(0 0 [expr {$start + 30e-9}] 0 [expr {$start + 32e-9}] {vdd})
VBSB bitb_s 0 0
VISP visp 0 PWL(0 0 1u 1.3 $step_on 1.3 [expr {$step_on + 2e-9}] 0.7 $step_off 0.7 [expr {$step_off + 2e-9}] 1.3)
VISN visn 0 PWL(0 0 1u 0.5 $step_on 0.5 [expr {$step_on + 2e-9}] 1.1 $step_off 1.1 [expr {$step_off + 2e-9}] 0.5)
RISP visp inp_s 1k
RISN visn inn_s 1k"
    puts $channel [blocks::integrator _s]
    set end [expr {$start + 36 * $period + 20e-9}]
    puts $channel [blocks::transient $options "v(sump_s) v(sumn_s) v(outp_s) v(outn_s)" $end]
    puts $channel "let vo = v(outp_s) - v(outn_s)
let vg = (v(sump_s) - v(sumn_s)) * 1e6"
    foreach clock {8 16 24 32 33 34 35} {
        set time [expr {$start + $clock * $period - 5e-9}]
        puts $channel [blocks::find out_$clock vo $time out_$clock step]
        puts $channel [blocks::find vg_$clock vg $time vg_uv_$clock step]
    }
    puts $channel "quit 0
.endc
.end"
    close $channel
}

# Resonator gain g with its sign: one integrator, bit held high, inputs at the references
#
# The second integrator's outputs step from VCM to +0.4 V differential for one window of clocks,
# then to -0.4 V for the next, through 5 kOhm and 0.3 pF, its held output as the comparator bench
# drives it. The branch subtracts g * V2 each clock, so the drift per clock moves by
# -g * 0.8 V between the windows while the offset's drift cancels. Each step falls a quarter
# clock before a window, in the phase 2 in which the branch's left plates sit at VCM.
#
# Each right plate of the T is read against VCMX at the end of every phase 1 and against its
# summing node at the end of every phase 2, 2 ns before the clock edge, in both windows. A switch
# that does not settle leaves a distance that follows V2 from clock to clock, which the drifts
# count in g.
#
# After the windows the input steps 1.2 V differential for one clock, and the output's move
# against the last window's drift gives the charge ratio b1 of the drawn capacitors.
proc blocks::resonator_deck {path} {
    variable period
    variable start
    variable resonator_first
    variable resonator_window
    variable resonator_options
    set first $resonator_first
    set window $resonator_window
    set plus [expr {$start + ($first - 0.25) * $period}]
    set minus [expr {$start + ($first + $window - 0.25) * $period}]
    set last [expr {$first + 2 * $window}]
    set step_on [expr {$start + ($last + 0.5) * $period + 100e-9}]
    set step_off [expr {$start + ($last + 1.5) * $period + 100e-9}]
    set channel [open $path w]
    puts $channel [blocks::head "Model block run: resonator gain"]
    puts $channel [blocks::supply]
    puts $channel [blocks::bias _g]
    puts $channel [blocks::trim_pins {1e-6 32}]
    puts $channel "
VBG bit_g 0 PWL(0 0 [expr {$start + 30e-9}] 0 [expr {$start + 32e-9}] {vdd})
VBGB bitb_g 0 0
VIGP vigp 0 PWL(0 0 1u 1.3 $step_on 1.3 [expr {$step_on + 2e-9}] 0.7 $step_off 0.7 [expr {$step_off + 2e-9}] 1.3)
VIGN vign 0 PWL(0 0 1u 0.5 $step_on 0.5 [expr {$step_on + 2e-9}] 1.1 $step_off 1.1 [expr {$step_off + 2e-9}] 0.5)
RIGP vigp inp_g 1k
RIGN vign inn_g 1k

* Held second-integrator outputs
VV2P v2ps 0 PWL(0 0 1u 0.9 $plus 0.9 [expr {$plus + 2e-9}] 1.1 $minus 1.1 [expr {$minus + 2e-9}] 0.7)
VV2N v2ns 0 PWL(0 0 1u 0.9 $plus 0.9 [expr {$plus + 2e-9}] 0.7 $minus 0.7 [expr {$minus + 2e-9}] 1.1)
RV2P v2ps v2p_g 5k
RV2N v2ns v2n_g 5k
XCV2P v2p_g 0 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 $ 0.3 pF
XCV2N v2n_g 0 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2"
    puts $channel [blocks::integrator _g "v2p_g v2n_g"]
    set end [expr {$start + ($last + 2) * $period + 20e-9}]
    puts $channel [blocks::transient $resonator_options \
        "v(outp_g) v(outn_g) v(v2p_g) v(v2n_g) v(vcmx_g) v(sump_g) v(sumn_g) v(xin_g.grp) v(xin_g.grn)" $end]
    puts $channel "let vo = v(outp_g) - v(outn_g)
let v2 = v(v2p_g) - v(v2n_g)
let reset_grp = (v(xin_g.grp) - v(vcmx_g)) * 1e6
let reset_grn = (v(xin_g.grn) - v(vcmx_g)) * 1e6
let transfer_grp = (v(xin_g.grp) - v(sump_g)) * 1e6
let transfer_grn = (v(xin_g.grn) - v(sumn_g)) * 1e6"
    foreach clock [list $first [expr {$first + $window}] $last [expr {$last + 1}] [expr {$last + 2}]] \
        name {begin middle end before after} {
        set time [expr {$start + $clock * $period - 5e-9}]
        puts $channel [blocks::find out_$name vo $time resonator_out_${name}_v resonator]
    }
    foreach name {plus minus} clock [list [expr {$first + $window / 2}] [expr {$first + $window + $window / 2}]] {
        set time [expr {$start + ($clock + 0.25) * $period}]
        puts $channel [blocks::find v2_$name v2 $time resonator_v2_${name}_v resonator]
    }

    # Read the right plates at the end of every phase of both windows
    for {set clock $first} {$clock < $last} {incr clock} {
        foreach phase {reset transfer} offset {0.5 1.0} {
            set time [expr {$start + ($clock + $offset) * $period - 2e-9}]
            foreach plate {grp grn} {
                puts $channel [blocks::find ${phase}_${plate}_$clock ${phase}_$plate $time \
                    resonator_${phase}_${plate}_${clock}_uv resonator]
            }
        }
    }
    puts $channel "quit 0
.endc
.end"
    close $channel
}

# Resonator gain from its block run, with its sign
proc blocks::resonator_gain {results {run resonator}} {
    variable resonator_window
    set begin [blocks::figure $results $run resonator_out_begin_v]
    set middle [blocks::figure $results $run resonator_out_middle_v]
    set end [blocks::figure $results $run resonator_out_end_v]
    set plus [blocks::figure $results $run resonator_v2_plus_v]
    set minus [blocks::figure $results $run resonator_v2_minus_v]
    if {abs($plus - $minus) < 0.1} {
        error [format "the resonator run's V2 moved %.4f V, not 0.8 V" [expr {$plus - $minus}]]
    }
    set drift_plus [expr {($middle - $begin) / double($resonator_window)}]
    set drift_minus [expr {($end - $middle) / double($resonator_window)}]
    return [expr {-($drift_plus - $drift_minus) / ($plus - $minus)}]
}

# Charge ratio b1 from the resonator run's input step, against the last window's drift
proc blocks::resonator_b1 {results {run resonator}} {
    variable resonator_window
    set middle [blocks::figure $results $run resonator_out_middle_v]
    set end [blocks::figure $results $run resonator_out_end_v]
    set before [blocks::figure $results $run resonator_out_before_v]
    set after [blocks::figure $results $run resonator_out_after_v]
    set drift [expr {($end - $middle) / double($resonator_window)}]
    return [expr {($after - $before - $drift) / -1.2}]
}

# Right plates' largest distance in each window, with its sign, from VCMX at the end of phase 1
# (reset) or from the summing node at the end of phase 2 (transfer)
proc blocks::resonator_plates {results phase {run resonator}} {
    variable resonator_first
    variable resonator_window
    set worst [dict create]
    set windows [list plus $resonator_first minus [expr {$resonator_first + $resonator_window}]]
    foreach plate {grp grn} {
        foreach {name begin} $windows {
            set largest 0.0
            for {set clock $begin} {$clock < $begin + $resonator_window} {incr clock} {
                set value [blocks::figure $results $run resonator_${phase}_${plate}_${clock}_uv]
                if {abs($value) > abs($largest)} {
                    set largest $value
                }
            }
            dict set worst $plate $name $largest
        }
    }
    return $worst
}

# Noise across both sampling capacitors, phase 1 and phase 2 held
#
# ngspice has no periodic noise analysis, so the sampled noise is estimated from .noise of each
# phase's network held static: the integrated noise across the capacitors is what each phase
# leaves on them when it opens. Phase 1 gives the switches' and source's kT/C. Phase 2 gives the
# first OTA's noise with the reference switches', and its low-frequency spectrum the flicker.
proc blocks::noise_deck {path} {
    # Name the boost integrators' summing nodes as the netlist does
    # Magic's extraction flattens the OTA, so a node xbna.sum of the schematic is xbna_sum there.
    set channel [open $::env(SIGNOFF_NETLIST) r]
    set netlist [read $channel]
    close $channel
    set join [expr {[regexp -nocase {xbna_sum} $netlist] ? "_" : "."}]

    set channel [open $path w]
    puts $channel [blocks::head "Model block run: noise of the first integrator in each phase"]
    puts $channel "
.param phase=1
VDD vdd 0 {vdd}
VRP refp 0 1.3
VRN refn 0 0.5"
    puts $channel [blocks::bias ""]
    puts $channel "
* Trim code 32
RT5 vdd trim5 1k
RT4 trim4 0 1k
RT3 trim3 0 1k
RT2 trim2 0 1k
RT1 trim1 0 1k
RT0 trim0 0 1k"
    puts $channel "
* Phases held through 50 Ohm at the chosen phase's levels
VP1 p1s 0 {(phase == 1) ? vdd : 0}
VP1B p1bs 0 {(phase == 1) ? 0 : vdd}
VP2 p2s 0 {(phase == 1) ? 0 : vdd}
VP2B p2bs 0 {(phase == 1) ? vdd : 0}
RP1 p1s p1 50
RP1B p1bs p1b 50
RP2 p2s p2 50
RP2B p2bs p2b 50
VBIT bit 0 {vdd}
VBITB bitb 0 0

* Sensor at VCM through 1 kOhm per side, the noise analysis's input
VIN vins 0 DC 0 AC 1
EIP vinp vcm vins 0 0.5
EIN vinn vcm vins 0 -0.5
RIP vinp inp 1k
RIN vinn inn 1k
XINT vdd 0 inp inn refp refn vcmx vcm bit bitb p1 p1b p1 p1b p2 p2b p2 p2b vcm vcm sump sumn outp outn sc_int1
XOTA vdd 0 sumn sump outp outn vcm ibias dinp dinn p1 p1b p2 p2b cmo cmc ota1
VCI cmc cmo 0
XLP outp vcm sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XLN outn vcm sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66

* Operating point through 1 GH paths, which set the floating nodes and carry no signal above 1 Hz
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
LBNA sna xota.xbna${join}sum 1g
LBNB snb xota.xbnb${join}sum 1g
LBPA spa xota.xbpa${join}sum 1g
LBPB spb xota.xbpb${join}sum 1g

* Voltage across both sampling capacitors, differential; a behavioural sum that loads no node
BCS across 0 V={v(xint.lp) - v(xint.rp) - v(xint.ln) + v(xint.rn)}

.control
set num_threads=1
op
print v(outp) v(outn) v(xota.gna) v(xota.gnb) v(xota.gpa) v(xota.gpb)
if (v(xota.gna) > vdd - 0.1) or (v(xota.gnb) > vdd - 0.1) or (v(xota.gpa) < 0.1) or (v(xota.gpb) < 0.1)
  echo \"noise: a boost gate sits at a rail in phase 1\"
  quit 1
end
noise v(across) vin dec 10 1 10g
setplot noise2
* ngspice gives the integrated noise as an rms voltage
let total_p1 = onoise_total * onoise_total
echo \"noise_p1_v2 = \$&total_p1\"
alterparam phase=2
reset
op
print v(outp) v(outn) v(xota.gna) v(xota.gnb) v(xota.gpa) v(xota.gpb)
if (v(xota.gna) > vdd - 0.1) or (v(xota.gnb) > vdd - 0.1) or (v(xota.gpa) < 0.1) or (v(xota.gpb) < 0.1)
  echo \"noise: a boost gate sits at a rail in phase 2\"
  quit 1
end
noise v(across) vin dec 10 1e5 10g
setplot noise4
let total_p2 = onoise_total * onoise_total
echo \"noise_p2_v2 = \$&total_p2\"
noise v(across) vin dec 10 1 1e5
setplot noise5
let density = onoise_spectrum * onoise_spectrum
* Read 10 Hz, 100 Hz, 1 kHz and 100 kHz by index, since measure does not take a noise analysis
let s10 = density\[10\]
let s100 = density\[20\]
let s1k = density\[30\]
let s100k = density\[50\]
let f10 = frequency\[10\]
let f100k = frequency\[50\]
if (abs(f10 - 10) > 1e-6) or (abs(f100k - 1e5) > 1e-2)
  echo \"noise: the spectrum's points are not where they were expected\"
  quit 1
end
echo \"density_10_v2hz = \$&s10\"
echo \"density_100_v2hz = \$&s100\"
echo \"density_1k_v2hz = \$&s1k\"
echo \"density_100k_v2hz = \$&s100k\"
quit 0
.endc
.end"
    close $channel
}

# Second OTA's gain in its integrator on phase 2's load, at 1 kHz
proc blocks::int2_deck {path} {
    set channel [open $path w]
    puts $channel [blocks::head "Model block run: second-OTA gain"]
    puts $channel "
VDD vdd 0 {vdd}
VREFP refp 0 1.3
VREFN refn 0 0.5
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
VP1 p1 0 0
VP1B p1b 0 {vdd}
VP2 p2 0 {vdd}
VP2B p2b 0 0
XDUT vdd 0 xinp xinn outp outn vcm ib p1 p1b p2 p2b cmo cmc ota2
XCMP vdd 0 outp outn 0 bs bit bitb comparator
XCIP sump outp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCIN sumn outn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCSP sump vcm sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCSN sumn vcm sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCDP sump refp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCDN sumn refn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* Operating point through 1 GH paths, as in the stability bench
LFP sump outp 1G
LFN sumn outn 1G
ECM cmodc 0 vol='v(xdut.vbcm)+(v(outp)+v(outn))/2-v(vcm)'
LCM cmodc cmo 1G
VZC cmc cmo 0

* Differential drive at the OTA inputs
VZP xinn sump dc 0 ac 0.5
VZN xinp sumn dc 0 ac 0.5 180

.control
set num_threads=1
ac lin 1 1k 1k
let gain = (outp - outn) / (xinp - xinn)
let gain_db = db(gain)
echo \"int2_gain_db = \$&gain_db\"
quit 0
.endc
.end"
    close $channel
}

# Run decks one after another, one ngspice thread each, and collect their 'name = value' lines
# Runs in sequence keep the bench to one core, so that signoff's job count bounds the machine's load.
proc blocks::run {decks} {
    set directory $::env(SIGNOFF_DIR)
    set results [dict create]
    foreach name $decks {
        puts "blocks: running $name"
        flush stdout
        set failed [catch {exec ngspice -b [file join $directory $name.sp] 2>@1} output]
        set log [open [file join $directory $name.log] w]
        puts $log $output
        close $log
        if {$failed} {
            error "ngspice failed on $name ($::errorCode); see $name.log"
        }

        # Fail on a line that makes the run's figures worthless, even where ngspice carried on
        foreach line [split $output "\n"] {
            if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|simulation\(s\) aborted|Timestep too small|no such command} $line]} {
                error "ngspice reported '[string trim $line]' on $name; see $name.log"
            }
        }
        set values [dict create]
        foreach line [split $output "\n"] {
            if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} {
                if {![string is double -strict $value]} {
                    error "$name printed $key = $value, not a number"
                }
                dict set values $key $value
            }
        }
        dict set results $name $values
        puts "blocks: $name done"
        flush stdout
    }
    return $results
}

# Take one figure of a run, failing when it is missing
proc blocks::figure {results name key} {
    if {![dict exists $results $name $key]} {
        error "$name printed no $key"
    }
    return [dict get $results $name $key]
}

# Model parameters from the block runs
proc blocks::parameters {results levels} {
    set parameters [dict create]

    # Gain at each level, from the virtual-ground difference against the output difference
    set index 0
    foreach level $levels {
        set name [lindex {low high} $index]
        set vg [expr {abs([blocks::figure $results gain vg_uv_$index]) * 1e-6}]
        set swing [expr {[blocks::figure $results gain upper_v_$index] - [blocks::figure $results gain lower_v_$index]}]
        if {$vg <= 0} {
            error "the gain run reads no virtual-ground difference at $level V per side"
        }
        set gain_db [expr {20 * log10($swing / $vg)}]
        dict set parameters int1_gain_${name}_db [format %.2f $gain_db]
        dict set parameters int1_level_${name}_v [format %.4f [expr {$swing / 2.0}]]
        incr index
    }

    # Without the gain runs, take one gain from the step's output and virtual-ground moves
    # The boost has had one clock to follow the step, so this reads low.
    if {[llength $levels] == 0} {
        set swing [expr {abs([blocks::figure $results step out_35] - [blocks::figure $results step out_33])}]
        set vg [expr {abs([blocks::figure $results step vg_uv_35] - [blocks::figure $results step vg_uv_33]) * 1e-6}]
        if {$vg <= 0} {
            error "the step reads no virtual-ground move"
        }
        foreach name {low high} level {0.3 0.6} {
            dict set parameters int1_gain_${name}_db [format %.2f [expr {20 * log10($swing / $vg)}]]
            dict set parameters int1_level_${name}_v $level
        }
    }

    # Charge ratio from the step, corrected by the drift at code 63
    set drift0 [expr {([blocks::figure $results step out_16] - [blocks::figure $results step out_8]) / 8.0}]
    set drift63 [expr {([blocks::figure $results step out_32] - [blocks::figure $results step out_24]) / 8.0}]
    set moved [expr {[blocks::figure $results step out_34] - [blocks::figure $results step out_33]}]
    set b1 [expr {($moved - $drift63) / -1.2}]
    if {$b1 <= 0.0 || $b1 >= 1.0} {
        error [format "the step gives a charge ratio of %.4f, outside any working loop" $b1]
    }
    dict set parameters b1 [format %.5f $b1]

    # Offset at codes 0 and 63, then the mid-code offset and the LSB
    set offset0 [expr {$drift0 / $b1}]
    set offset63 [expr {$drift63 / $b1}]
    dict set parameters offset_v [format %.4e [expr {($offset0 + $offset63) / 2.0}]]
    dict set parameters trim_lsb_v [format %.4e [expr {($offset0 - $offset63) / 63.0}]]

    # Settling error: the step's virtual-ground error against the clocks on either side
    set settled [expr {([blocks::figure $results step vg_uv_33] + [blocks::figure $results step vg_uv_35]) / 2.0}]
    set residue [expr {abs([blocks::figure $results step vg_uv_34] - $settled) * 1e-6}]
    dict set parameters int1_settle_error [format %.3e [expr {$residue / 1.2}]]

    # Second integrator and the resonator branch
    dict set parameters int2_gain_db [format %.2f [blocks::figure $results int2 int2_gain_db]]
    dict set parameters resonator_g [format %.5e [blocks::resonator_gain $results]]

    if {![dict exists $results noise]} {
        return $parameters
    }

    # Noise: what each phase leaves on the capacitors, phase 2 above 100 kHz with the white floor
    # below it, so that the flicker is not counted twice
    set phase1 [blocks::figure $results noise noise_p1_v2]
    set phase2 [blocks::figure $results noise noise_p2_v2]
    set floor [blocks::figure $results noise density_100k_v2hz]
    set white [expr {sqrt($phase1 + $phase2 + $floor * 1e5)}]
    dict set parameters noise_white_v [format %.4e $white]

    # Flicker coefficient, the largest of K = (S(f) - floor) f at 10 Hz, 100 Hz and 1 kHz
    set flicker 0.0
    foreach frequency {10 100 1k} hertz {10 100 1000} {
        set density [blocks::figure $results noise density_${frequency}_v2hz]
        set flicker [expr {max($flicker, ($density - $floor) * $hertz)}]
    }
    dict set parameters flicker_k_v2 [format %.4e $flicker]
    return $parameters
}

# Compile the model with its testbench
proc blocks::compile {image sources} {
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
}

# Run a compiled model into a log, and return the log's text
# vvp prints a run-time error and carries on to a zero exit, so the log is searched for one.
proc blocks::simulate {log arguments} {
    if {[catch {exec vvp -n {*}$arguments > $log 2>@1} message]} {
        error "vvp failed on [file tail $log]: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*ERROR.*$} $text line]} {
        error "vvp reported an error in [file tail $log]: $line"
    }
    return $text
}

# Write a parameter file for the model
proc blocks::write_parameters {path parameters comment} {
    set channel [open $path w]
    puts $channel "# $comment"
    dict for {name value} $parameters {
        puts $channel "$name $value"
    }
    close $channel
}

# Write the block runs' decks, returning the runs' names and the gain levels
# A run without noise needs neither the noise run nor the gain runs, whose gains above 100 dB do
# not move a count of 256 clocks, so it takes the step's gain.
proc blocks::decks {{noise 1}} {
    set directory $::env(SIGNOFF_DIR)
    set runs {step int2 resonator}
    set levels {}
    blocks::step_deck [file join $directory step.sp]
    blocks::int2_deck [file join $directory int2.sp]
    blocks::resonator_deck [file join $directory resonator.sp]
    if {$noise} {
        set levels {0.16 0.32}
        blocks::gain_deck [file join $directory gain.sp] $levels
        lappend runs gain
        blocks::noise_deck [file join $directory noise.sp]
        lappend runs noise
    }
    return [list $runs $levels]
}

# Model parameters of this corner, with the swing limits of the architecture's budget
proc blocks::model_parameters {results levels seed} {
    set parameters [blocks::parameters $results $levels]
    dict set parameters int1_swing_v 0.7
    dict set parameters int2_swing_v 0.8
    dict set parameters seed $seed
    if {[dict exists $parameters noise_white_v]} {
        set comment "noise estimated from .noise with flicker plus kT/C"
    } else {
        set comment "no noise, and the first integrator's gain from the step alone"
    }
    blocks::write_parameters [file join $::env(SIGNOFF_DIR) model.par] $parameters \
        "model parameters from the block runs in this folder; $comment; swing limits from the architecture's budget"
    dict for {name value} $parameters {
        puts "blocks: $name $value"
    }
    return $parameters
}
