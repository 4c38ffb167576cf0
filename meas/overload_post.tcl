# Ones-density figure of an overload run

source [file join [file dirname [info script]] density.tcl]

# Read the run's settings
foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        puts stderr "overload_post: $name is not set"
        exit 1
    }
}

# Skip 32 clocks at zero, 64 in overload and 32 settling at +0.5 of full scale
set skip 128
set count 256
set xin 0.5

# Count the ones after the settling clocks
if {[catch {
    set table [density::read_table [file join $::env(SIGNOFF_DIR) overload.txt]]
    set ones [density::count_ones $table v(clk) v(bs) $::env(SIGNOFF_VDD) $skip $count]
    set err [density::density_error $ones $count $xin]
} message]} {
    puts stderr "overload_post: $message"
    exit 1
}
puts "ones = $ones"
puts "density = [format %.6f [expr {double($ones) / $count}]]"
puts "err = [format %.6f $err]"
