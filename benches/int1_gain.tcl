# First-integrator effective DC gain

set root [pwd]
source [file join $root benches model_blocks.tcl]

set level 0.32
set hold 64
set tail 3
set resolution 10.0

# Read the sensor's offset from VCM, zero when absent
set offset 0.0
if {[info exists ::env(SIGNOFF_SENSOR_OFFSET)]} {
    set offset $::env(SIGNOFF_SENSOR_OFFSET)
    if {![string is double -strict $offset]} {
        puts stderr "int1_gain: SIGNOFF_SENSOR_OFFSET is not a number: $offset"
        exit 1
    }
}

# Gain from the output swing and the virtual-ground difference in uV
proc gain_db {swing difference} {
    return [expr {20 * log10(abs($swing) / (abs($difference) * 1e-6))}]
}

# Control lines that read the virtual-ground difference and both levels at the end of a phase 2
proc readings {time suffix label} {
    return [join [list \
        [blocks::find vg_$suffix dvg $time vg_uv_$suffix $label] \
        [blocks::find vu_$suffix ou $time upper_v_$suffix $label] \
        [blocks::find vd_$suffix od $time lower_v_$suffix $label]] "\n"]
}

if {[catch {
    blocks::environment
    set directory $::env(SIGNOFF_DIR)
    set period $blocks::period
    set start $blocks::start

    # Hold at the level for the specification's 64 clocks, reading every clock's phase 2
    # The run pauses late in the phase 2 that comes tail - 1 clocks before the last, and writes
    # every node's voltage there for the convergence run.
    lassign [blocks::gain_circuit [list $level] $hold $offset] circuit ends
    set last [lindex $ends end]
    set first [expr {$last - $hold + 1}]
    set pause [expr {$start + ($last - $tail + 1) * $period - 100e-9}]
    set end [expr {$start + $last * $period + 20e-9}]
    set channel [open [file join $directory gain.sp] w]
    puts $channel [blocks::head "First-integrator gain at $level V per side, held $hold clocks"]
    puts $channel $circuit
    puts $channel "
.options $blocks::options
.save $blocks::gain_saved

.control
set num_threads=1
stop when time = $pause
tran 1n $end 0 50n
wrnodev [file join $directory state.ic]
resume
$blocks::gain_differences"
    for {set clock $first} {$clock <= $last} {incr clock} {
        puts $channel [readings [expr {$start + $clock * $period - 5e-9}] $clock int1_gain]
    }
    puts $channel "quit 0
.endc
.end"
    close $channel

    # Take the last clocks again from the paused state at the tight tolerances
    # The clock restarts 100 ns after the pause, and every source holds its value there.
    set channel [open [file join $directory tail.sp] w]
    puts $channel [blocks::head "First-integrator gain, last $tail clocks at reltol 1e-6"]
    puts $channel [blocks::gain_tail_circuit $offset 100e-9]
    puts $channel "
.include [file join $directory state.ic]
.options $blocks::tight_options
.save $blocks::gain_saved

.control
set num_threads=1
tran 1n [expr {100e-9 + $tail * $period + 20e-9}] 0 50n uic
$blocks::gain_differences"
    for {set clock 1} {$clock <= $tail} {incr clock} {
        puts $channel [readings [expr {100e-9 + $clock * $period - 5e-9}] tail_$clock int1_gain]
    }
    foreach node {sump_u sumn_u sump_d sumn_d} {
        puts $channel [blocks::find level_$node v($node) [expr {100e-9 + $tail * $period - 5e-9}] ${node}_v int1_gain]
    }
    puts $channel "quit 0
.endc
.end"
    close $channel

    puts "int1_gain: holding at $level V per side for $hold clocks, then the last $tail again at reltol 1e-6"
    flush stdout
    set results [blocks::run {gain tail}]

    # Print each clock, and take the floor as the largest clock-to-clock wander of the last four
    set differences {}
    for {set clock $first} {$clock <= $last} {incr clock} {
        set value [blocks::figure $results gain vg_uv_$clock]
        puts [format "int1_gain: clock %d virtual-ground difference %.6g uV" $clock $value]
        lappend differences $value
    }
    set floor 0.0
    foreach a [lrange $differences end-3 end-1] b [lrange $differences end-2 end] {
        set floor [expr {max($floor, abs($b - $a))}]
    }
    set difference [lindex $differences end]
    set upper [blocks::figure $results gain upper_v_$last]
    set lower [blocks::figure $results gain lower_v_$last]
    if {abs($upper / 2.0 - $level) > 0.03 || abs($lower / 2.0 + $level) > 0.03} {
        error [format "levels %.4f and %.4f V per side are not near +-%.2f V" [expr {$upper / 2.0}] [expr {$lower / 2.0}] $level]
    }
    if {abs($difference) <= $resolution * $floor} {
        error [format "virtual-ground difference %.4g uV under %g times the floor %.4g uV" $difference $resolution $floor]
    }

    # Compare the same clock at both tolerances
    set tight [blocks::figure $results tail vg_uv_tail_$tail]
    set tight_upper [blocks::figure $results tail upper_v_tail_$tail]
    set tight_lower [blocks::figure $results tail lower_v_tail_$tail]
    foreach {name value} [list upper $tight_upper lower $tight_lower] reference [list $upper $lower] {
        if {abs($value - $reference) > 1e-3} {
            error [format "the tight run's %s level %.5f V is not the held run's %.5f V" $name $value $reference]
        }
    }
    set error [expr {abs($difference - $tight)}]

    # Newton tolerance on the difference at reltol 1e-6, the sum of its four nodes' tolerances
    set tolerance 0.0
    foreach node {sump_u sumn_u sump_d sumn_d} {
        set tolerance [expr {$tolerance + 1e-6 * abs([blocks::figure $results tail ${node}_v]) * 1e6 + 1e-3}]
    }
    set swing [expr {$upper - $lower}]
    set loose_gain [gain_db $swing $difference]
    set tight_gain [gain_db [expr {$tight_upper - $tight_lower}] $tight]
    puts [format "int1_gain: clock %d reads %.6g uV at reltol 1e-5 and %.6g uV at reltol 1e-6, %.4g uV apart" \
        $last $difference $tight $error]
} message]} {
    puts stderr "int1_gain: $message"
    exit 1
}

puts "outp_minus_outn_upper_v = $upper"
puts "outp_minus_outn_lower_v = $lower"
puts "vg_difference_uv = $difference"
puts "vg_tight_uv = $tight"
puts "floor_uv = $floor"
puts "solver_error_uv = $error"
puts [format "newton_tolerance_uv = %.4f" $tolerance]
puts [format "gain_loose_db = %.4f" $loose_gain]

# Print the converged gain, or a lower bound where the difference is within the solver's tolerance
# A difference under the Newton tolerance of its nodes is not resolved, even where both runs agree.
if {abs($tight) > $tolerance && abs($tight) >= $resolution * $error} {
    puts [format "convergence_db = %.4f" [expr {abs($loose_gain - $tight_gain)}]]
    puts [format "gain_db = %.4f" $tight_gain]
} else {
    set bound [gain_db $swing [expr {abs($tight) + max($tolerance, $error)}]]
    puts [format "int1_gain: the difference %.4g uV is within the solver's tolerance %.4g uV, so %.1f dB is a lower bound" \
        $tight [expr {max($tolerance, $error)}] $bound]
    puts [format "gain_db = %.4f" $bound]
}
