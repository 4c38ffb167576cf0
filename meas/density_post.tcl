# Ones-density figure of a density run

source [file join [file dirname [info script]] density.tcl]

# Read the run's record and its settings
foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_XIN} {
    if {![info exists ::env($name)]} {
        puts stderr "density_post: $name is not set"
        exit 1
    }
}
set skip 64
set count 256

# Count the ones after the settling clocks
if {[catch {
    set table [density::read_table [file join $::env(SIGNOFF_DIR) density.txt]]
    set ones [density::count_ones $table v(clk) v(bs) $::env(SIGNOFF_VDD) $skip $count]
    set err [density::density_error $ones $count $::env(SIGNOFF_XIN)]
} message]} {
    puts stderr "density_post: $message"
    exit 1
}
puts "ones = $ones"
puts "density = [format %.6f [expr {double($ones) / $count}]]"
puts "err = [format %.6f $err]"
