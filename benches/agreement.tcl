# Model against transistors on ones-density, same DC stimulus

set root [pwd]
source [file join $root benches model_blocks.tcl]
source [file join $root meas density.tcl]

set skip 64
set count 256
set seed 7

# Take one record a corner, +0.5 FS at the typical and fast corners and -0.5 FS at the slow ones
# The density bench already holds both signs at every corner on transistors, so one record of the
# same stimulus a corner compares the model with them, and both signs are compared over the corners.
proc record_input {} {
    if {![info exists ::env(SIGNOFF_PROCESS)]} {
        error "SIGNOFF_PROCESS is not set"
    }
    return [expr {$::env(SIGNOFF_PROCESS) eq "ss" ? -0.5 : 0.5}]
}
set columns {v(clk) v(bs) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n)}

# Write the density bench's deck at one input, keeping both integrators' states in the record
# The stimulus is the density bench's own, so that both benches see the same modulator run.
proc density_deck {path xin record} {
    global root columns
    set channel [open [file join $root benches density.sp] r]
    set lines [split [read $channel] "\n"]
    close $channel
    set body [join [lrange $lines 1 end] "\n"]
    set replaced [regsub {linearize v\(clk\) v\(bs\)\nwrdata density.txt v\(clk\) v\(bs\)} $body \
        "linearize $columns\nwrdata $record $columns" body]
    if {$replaced != 1} {
        error "the density deck's record lines were not found"
    }
    set channel [open $path w]
    puts $channel [blocks::head "Agreement: whole modulator at xin = $xin"]
    puts $channel ".param xin=$xin"
    puts $channel $body
    close $channel
}

# Integrator states late in phase 1 of one clock, when both integrators hold
proc states {table clock} {
    set times [dict get $table time]
    set edges [density::rising_edges $times [dict get $table v(clk)] [expr {$::env(SIGNOFF_VDD) / 2.0}]]
    set edge [lindex $edges $clock]
    set time [expr {$edge + 0.4 * ([lindex $edges [expr {$clock + 1}]] - $edge)}]
    set result {}
    foreach {positive negative} {v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n)} {
        lappend result [expr {[density::value_at $times [dict get $table $positive] $time]
                              - [density::value_at $times [dict get $table $negative] $time]}]
    }
    return $result
}

if {[catch {
    blocks::environment
    set directory $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    set inputs [record_input]

    # Block runs, then the transistor record
    lassign [blocks::decks 0] runs levels
    foreach xin $inputs {
        set name [expr {$xin > 0 ? "upper" : "lower"}]
        density_deck [file join $directory $name.sp] $xin [file join $directory $name.txt]
        lappend runs $name
    }
    set results [blocks::run $runs]
    set parameters [blocks::model_parameters $results $levels $seed]

    blocks::compile [file join $directory agreement.vvp] \
        [list [file join $root model dsm_model.sv] [file join $root benches agreement_tb.sv]]

    # Count both over the same clocks, the model started from the transistors' states
    # The model runs without noise, because ngspice's devices are silent in a transient.
    set differences {}
    foreach xin $inputs {
        set name [expr {$xin > 0 ? "upper" : "lower"}]
        set table [density::read_table [file join $directory $name.txt]]
        set ones [density::count_ones $table v(clk) v(bs) $vdd $skip $count]
        lassign [states $table $skip] v1 v2
        set text [blocks::simulate [file join $directory model_$name.log] \
            [list [file join $directory agreement.vvp] +model_params=[file join $directory model.par] \
            +noise_scale=0 +v1_start_v=$v1 +v2_start_v=$v2 +xin=$xin +clocks=$count]]
        if {![regexp {ones = (\d+)} $text -> model_ones]} {
            error "the model printed no count at xin = $xin"
        }
        set difference [expr {abs($model_ones - $ones) / double($count)}]
        lappend differences $difference
        puts [format "agreement: xin %+.1f, states %+.4f V and %+.4f V, transistors %d ones, model %d ones, difference %.4f" \
            $xin $v1 $v2 $ones $model_ones $difference]
    }
} message]} {
    puts stderr "agreement: $message"
    exit 1
}
puts "density_diff = [format %.6f [density::worst $differences]]"
