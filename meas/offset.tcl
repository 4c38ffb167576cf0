# Input-referred offset from a short window, and the trim search

source [file join [file dirname [info script]] density.tcl]

namespace eval offset {
    variable b1 0.25
    variable fullscale 0.8
}

# Differential input seen by the loop over a window of clocks
#
# Each clock moves the first integrator by b1 * (vin - fullscale * d) - g * V2, d = +-1, where
# the resonator branch subtracts g times the second integrator's output held in phase 1, so
# vin = fullscale * mean(d) + (V1 at the end - V1 at the start) / (b1 * count) + g / b1 * mean(V2).
# V1 and V2 are read late in phase 1, when both integrators hold; the bit of clock k is read half
# a clock after its rising edge and acts in the phase 2 that follows. With g at 0 the V2 columns
# are not read.
proc offset::window {table vdd first count {names {v(clk) v(bs) v(int1p) v(int1n)}} {g 0.0}} {
    variable b1
    variable fullscale
    lassign $names clock bit positive negative second_positive second_negative
    set columns [list time $clock $bit $positive $negative]
    if {$g != 0.0} {
        if {[llength $names] != 6} {
            error "offset: a resonator term needs the second integrator's two columns"
        }
        lappend columns $second_positive $second_negative
    }
    foreach name $columns {
        if {![dict exists $table $name]} {
            error "offset: the record has no column $name"
        }
    }
    set times [dict get $table time]
    set edges [density::rising_edges $times [dict get $table $clock] [expr {$vdd / 2.0}]]
    if {[llength $edges] < $first + $count + 1 || $first < 1} {
        error "offset: the record holds [llength $edges] clock edges, [expr {$first + $count + 1}] needed from edge 1 on"
    }

    # Count the bits and sum the held V2
    set sum 0
    set second 0.0
    set bits [dict get $table $bit]
    for {set index $first} {$index < $first + $count} {incr index} {
        set edge [lindex $edges $index]
        set period [expr {[lindex $edges [expr {$index + 1}]] - $edge}]
        set level [density::value_at $times $bits [expr {$edge + $period / 2.0}]]
        if {$level > 0.9 * $vdd} {
            incr sum
        } elseif {$level < 0.1 * $vdd} {
            incr sum -1
        } else {
            error "offset: bit level [format %.3f $level] V at clock $index is neither 0 nor 1"
        }
        if {$g != 0.0} {
            set held [expr {$edge + 0.4 * $period}]
            set second [expr {$second + [density::value_at $times [dict get $table $second_positive] $held]
                                      - [density::value_at $times [dict get $table $second_negative] $held]}]
        }
    }

    # Read the first integrator at both ends
    # A record that stops within the window's last clock has no edge after it, so the period is
    # then taken from the clock before.
    set states {}
    foreach index [list $first [expr {$first + $count}]] {
        set edge [lindex $edges $index]
        if {$index + 1 < [llength $edges]} {
            set period [expr {[lindex $edges [expr {$index + 1}]] - $edge}]
        } else {
            set period [expr {$edge - [lindex $edges [expr {$index - 1}]]}]
        }
        set time [expr {$edge + 0.4 * $period}]
        lappend states [expr {[density::value_at $times [dict get $table $positive] $time]
                              - [density::value_at $times [dict get $table $negative] $time]}]
    }
    lassign $states start end
    return [expr {$fullscale * double($sum) / $count + ($end - $start) / ($b1 * $count)
                  + $g / $b1 * $second / $count}]
}

# Offset at any code from the offsets at code 0 and at each single bit
proc offset::predict {measured code} {
    set result [dict get $measured 0]
    for {set bit 0} {$bit < 6} {incr bit} {
        if {$code & (1 << $bit)} {
            set weight [expr {1 << $bit}]
            set result [expr {$result + [dict get $measured $weight] - [dict get $measured 0]}]
        }
    }
    return $result
}

# Successive approximation of the calibration, MSB first
#
# Raising the code lowers the ones-density, so a trial bit is kept while the offset
# at the trial code is still positive. The final code and the next one up were both
# trial codes of the search; the one of smaller magnitude is chosen.
proc offset::search {measured} {
    set code 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[offset::predict $measured $trial] > 0} {
            set code $trial
        }
    }
    set next [expr {min($code + 1, 63)}]
    if {abs([offset::predict $measured $next]) < abs([offset::predict $measured $code])} {
        return $next
    }
    return $code
}
