# Resonator gain of the first integrator

set root [pwd]
source [file join $root benches model_blocks.tcl]

if {[catch {
    blocks::environment
    blocks::resonator_deck [file join $::env(SIGNOFF_DIR) resonator.sp]
    set results [blocks::run resonator]
    set g [blocks::resonator_gain $results]
} message]} {
    puts stderr "resonator: $message"
    exit 1
}
puts [format "resonator: V2 %+.4f V then %+.4f V differential" \
    [blocks::figure $results resonator resonator_v2_plus_v] [blocks::figure $results resonator resonator_v2_minus_v]]
puts [format "g = %.5e" $g]
