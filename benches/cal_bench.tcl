# Calibration logic against the model

if {![info exists ::env(SIGNOFF_DIR)]} {
    puts stderr "cal_bench: SIGNOFF_DIR is not set"
    exit 1
}
set directory $::env(SIGNOFF_DIR)
set root [pwd]
set sources [list rtl/dsm_cal.sv model/dsm_model.sv benches/cal_tb.sv]

# Take the specification's offset row and the nominal trim step
set offset_max 0.5e-3
set lsb 0.381e-3

# Allow for the error of one window's sinc2 estimate, up to about 0.2 mV in the model
# A trial code whose offset is within this of zero can be decided either way, so an offset
# counts as inside (CAL_RANGE low) or beyond (CAL_RANGE high at the right end code) only when
# it is further than this from the end of the search's reach.
set estimate_error 0.25e-3

# Offset in mV, trim step in mV, dead clocks, MSB-step DNL in LSB
set cases {
    zero                   0.0   0.381   0   0.0
    plus_0p1               0.1   0.381   0   0.0
    minus_0p1             -0.1   0.381   0   0.0
    plus_0p19              0.19  0.381   0   0.0
    minus_0p19            -0.19  0.381   0   0.0
    plus_0p38              0.38  0.381   0   0.0
    minus_0p38            -0.38  0.381   0   0.0
    plus_2                 2.0   0.381   0   0.0
    minus_2               -2.0   0.381   0   0.0
    plus_6                 6.0   0.381   0   0.0
    minus_6               -6.0   0.381   0   0.0
    plus_11p3             11.3   0.381   0   0.0
    minus_11p3           -11.3   0.381   0   0.0
    plus_11p8             11.8   0.381   0   0.0
    minus_11p8           -11.8   0.381   0   0.0
    minus_11p48          -11.48  0.381   0   0.0
    plus_13               13.0   0.381   0   0.0
    minus_13             -13.0   0.381   0   0.0
    lsb_low                4.1   0.343   0   0.0
    lsb_high              -9.05  0.419   0   0.0
    lsb_high_end         -12.7   0.419   0   0.0
    dead_60               -0.4   0.381  60   0.0
}

# Give the MSB step half an LSB of DNL either way, beyond the -0.43 to +0.46 LSB that the trim
# bench has read on transistors. Most cases sit within an LSB of the mid-code offset, where the step
# decides the code.
lappend cases {*}{
    dnl_up_zero            0.0   0.381   0   0.5
    dnl_up_plus_0p1        0.1   0.381   0   0.5
    dnl_up_minus_0p1      -0.1   0.381   0   0.5
    dnl_up_plus_0p29       0.29  0.381   0   0.5
    dnl_up_minus_0p29     -0.29  0.381   0   0.5
    dnl_up_plus_0p48       0.48  0.381   0   0.5
    dnl_up_minus_0p48     -0.48  0.381   0   0.5
    dnl_up_plus_6          6.0   0.381   0   0.5
    dnl_up_minus_11p3    -11.3   0.381   0   0.5
    dnl_up_minus_11p8    -11.8   0.381   0   0.5
    dnl_down_zero          0.0   0.381   0  -0.5
    dnl_down_plus_0p1      0.1   0.381   0  -0.5
    dnl_down_minus_0p1    -0.1   0.381   0  -0.5
    dnl_down_plus_0p29     0.29  0.381   0  -0.5
    dnl_down_minus_0p29   -0.29  0.381   0  -0.5
    dnl_down_plus_0p38     0.38  0.381   0  -0.5
    dnl_down_minus_0p38   -0.38  0.381   0  -0.5
    dnl_down_minus_6      -6.0   0.381   0  -0.5
    dnl_down_plus_11p3    11.3   0.381   0  -0.5
    dnl_down_minus_11p8  -11.8   0.381   0  -0.5
}

# Compile the logic, the model and the testbench
foreach source $sources {
    if {![file exists [file join $root $source]]} {
        puts stderr "cal_bench: $source is missing"
        exit 1
    }
}
set image [file join $directory cal_tb.vvp]
puts "cal_bench: compiling [join $sources {, }]"
flush stdout
if {[catch {exec iverilog -g2012 -o $image -s cal_tb {*}$sources 2>@1} message]} {
    puts stderr "cal_bench: iverilog failed: $message"
    exit 1
}

# Write the model's parameters shared by every case
# The white noise spreads the circuit-noise allocation of 13 uV in 4 kHz over the whole Nyquist
# band (13 uV times the square root of 128), and the flicker term carries 6 uV in band.
set parameters [file join $directory cal_model.params]
set channel [open $parameters w]
puts $channel "# Model parameters of the calibration cases, written by benches/cal_bench.tcl"
puts $channel "trim_lsb_v $lsb"
puts $channel "noise_white_v 147e-6"
puts $channel "flicker_k_v2 4.3e-12"
puts $channel "noise_scale 1"

# Run with the resonator branch at its nominal gain, as the loop is built
puts $channel "resonator_g 4.0e-4"
close $channel

# Run one simulation and return its result line as a dictionary
proc simulate {name arguments} {
    global directory image
    set log [file join $directory $name.log]
    set failed [catch {exec vvp -n $image {*}$arguments > $log 2>@1} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$failed} {
        error "vvp failed on $name: $message"
    }
    if {[regexp -line {^(VVP ERROR|ERROR|FATAL).*$} $text line]} {
        error "vvp reported an error on $name: $line"
    }
    if {![regexp -line {^cal_tb: result (.*)$} $text -> fields]} {
        error "$name printed no result line (see $log)"
    }
    set result [dict create]
    foreach field $fields {
        if {![regexp {^(\w+)=(\S+)$} $field -> key value]} {
            error "$name printed an unreadable field: $field"
        }
        dict set result $key $value
    }
    foreach key {failures clocks reset_x} {
        if {[dict exists $result $key] && ![string is integer -strict [dict get $result $key]]} {
            error "$name printed $key=[dict get $result $key], not a count"
        }
    }

    # Echo the first failed checks
    set shown 0
    foreach line [split $text \n] {
        if {[string match "cal_tb: FAIL*" $line] && [incr shown] <= 10} {
            puts "cal_bench:   [string range $line 8 end]"
        }
    }
    if {$shown > 10} {
        puts "cal_bench:   and [expr {$shown - 10}] more in $log"
    }
    return $result
}

# Sort an offset by where the search can end
proc region {offset step dnl} {
    global estimate_error
    set at0 [expr {$offset + (31.5 + $dnl / 2.0) * $step}]
    set at1 [expr {$offset + (30.5 + $dnl / 2.0) * $step}]
    set at63 [expr {$offset - (31.5 + $dnl / 2.0) * $step}]
    if {$at0 < -$estimate_error || $at63 > $estimate_error} {
        return beyond
    }
    if {$at1 < $estimate_error || $at63 > -$estimate_error} {
        return end
    }
    return inside
}

set failures 0
set worst_clocks 0
set seed 100

if {[catch {
    # Calibrate each case with the model's noise at its own fixed seed
    puts "cal_bench: [expr {[llength $cases] / 5}] calibration cases, then the reset test"
    foreach {name offset_mv step_mv dead dnl} $cases {
        incr seed
        set offset [expr {$offset_mv * 1e-3}]
        set step [expr {$step_mv * 1e-3}]
        set where [region $offset $step $dnl]
        set result [simulate $name [list +model_params=$parameters +offset_v=$offset \
            +trim_lsb_v=$step +trim_msb_dnl_lsb=$dnl +seed=$seed +dead_clocks=$dead \
            +offset_max_v=$offset_max +region=$where]]
        foreach key {code residual_mv range clocks failures} {
            if {![dict exists $result $key]} {
                error "$name printed no $key"
            }
        }
        set count [dict get $result failures]
        incr failures $count
        set worst_clocks [expr {max($worst_clocks, [dict get $result clocks])}]
        set verdict [expr {$count == 0 ? "pass" : "FAIL ($count)"}]
        set head [format "cal_bench: %-19s offset %+7.3f mV  LSB %.3f mV  DNL %+.2f  dead %2d  %-6s" \
            $name $offset_mv $step_mv $dnl $dead $where]
        if {[dict get $result code] eq "none"} {
            puts "$head  not done within [dict get $result clocks] clocks  $verdict"
        } else {
            puts [format "%s  code %2d  residual %+.4f mV  range %d  done %4d  %s" $head \
                [dict get $result code] [dict get $result residual_mv] [dict get $result range] \
                [dict get $result clocks] $verdict]
        }
        flush stdout
    }

    # Reset with every input driven, BS unknown and toggling
    set result [simulate reset [list +reset_test]]
    foreach key {reset_x clocks failures} {
        if {![dict exists $result $key]} {
            error "the reset test printed no $key"
        }
    }
    set reset_x [dict get $result reset_x]
    set count [dict get $result failures]
    incr failures $count
    set worst_clocks [expr {max($worst_clocks, [dict get $result clocks])}]
    puts [format "cal_bench: reset test  unknown output bits %d  done %4d  %s" \
        $reset_x [dict get $result clocks] [expr {$count == 0 ? "pass" : "FAIL ($count)"}]]
} message]} {
    puts stderr "cal_bench: $message"
    exit 1
}

puts "failures = $failures"
puts "reset_x = $reset_x"
puts "cal_clocks = $worst_clocks"
