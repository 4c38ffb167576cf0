# Resonator gain of the first integrator

set root [pwd]
source [file join $root benches model_blocks.tcl]

if {[catch {
    blocks::environment
    blocks::resonator_deck [file join $::env(SIGNOFF_DIR) resonator.sp]
    set results [blocks::run resonator]
    set g [blocks::resonator_gain $results]
    set b1 [blocks::resonator_b1 $results]
    set reset [blocks::resonator_plates $results reset]
    set transfer [blocks::resonator_plates $results transfer]
} message]} {
    puts stderr "resonator: $message"
    exit 1
}
puts [format "resonator: V2 %+.4f V then %+.4f V differential" \
    [blocks::figure $results resonator resonator_v2_plus_v] [blocks::figure $results resonator resonator_v2_minus_v]]

# Report each right plate's worst distance in each window, and the largest of all
set plates [dict create reset $reset transfer $transfer]
foreach phase {reset transfer} against {VCMX "its summing node"} end {1 2} {
    set largest 0.0
    foreach plate {grp grn} {
        foreach name {plus minus} sign {+ -} {
            set value [dict get $plates $phase $plate $name]
            puts [format "resonator: %s worst %+.2f uV from %s at the end of phase %d, %sV2 window" \
                [string toupper $plate] $value $against $end $sign]
            set largest [expr {max($largest, abs($value))}]
        }
    }
    set figure($phase) $largest
}
puts [format "g = %.5e" $g]
puts [format "b1 = %.5f" $b1]
puts [format "reset_uv = %.3f" $figure(reset)]
puts [format "transfer_uv = %.3f" $figure(transfer)]
