# Offset trim of one mismatch sample

set root [pwd]
source [file join $root meas offset.tcl]
source [file join $root benches model_blocks.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        puts stderr "trim: $name is not set"
        exit 1
    }
}
set directory $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set period 976.5625e-9
set start 1e-6
set startup 64
set settle 8
set count 24
set columns {v(clk) v(bs) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n)}
set resonator 0.0

# Read the crossing options, off when absent
# With sensor_offset set, the sensor sits off VCM in both runs and the residual run converts.
# Without it, both runs stay in calibration mode as in CI.
foreach name {SIGNOFF_END_CODES SIGNOFF_SENSOR_OFFSET} {
    if {[info exists ::env($name)] && ![string is double -strict $::env($name)]} {
        puts stderr "trim: $name is not a number: $::env($name)"
        exit 1
    }
}
set end_codes [expr {[info exists ::env(SIGNOFF_END_CODES)] && $::env(SIGNOFF_END_CODES) != 0}]
set conversion [info exists ::env(SIGNOFF_SENSOR_OFFSET)]
set sensor 0.9
if {$conversion} {
    set sensor [format %.6g [expr {0.9 + $::env(SIGNOFF_SENSOR_OFFSET)}]]
}

# Write a deck that holds each code of a schedule for settle + count clocks
# CAL falls at the window numbered converting, and stays high when that is empty.
proc write_deck {path record codes window {converting ""}} {
    global root period start startup settle vdd sensor columns
    set clocks [expr {$startup + [llength $codes] * $window + 2}]
    set channel [open $path w]
    puts $channel "Offset windows at pinned trim codes"
    puts $channel ".include \"$::env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$::env(SIGNOFF_NETLIST)\""
    puts $channel ".include \"[file join $root circuits dsm_core.spice]\""
    puts $channel "
* Supply, reference and clock
VDD vdd 0 PWL(0 0 1u {vdd})
VREFP refp 0 PWL(0 0 1u 1.3)
VREFN refn 0 PWL(0 0 1u 0.5)
VCLK clks 0 PULSE(0 {vdd} $start 2n 2n [expr {$period / 2 - 2e-9}] $period)
RCLK clks clk 50

* Sensor at its common mode, both inputs alike
VIN ins 0 PWL(0 0 1u $sensor)
RINP ins inp 1k
RINN ins inn 1k"

    # Hold the input shorted by the multiplexer, or convert from one window on
    if {$converting eq ""} {
        puts $channel "VCAL cals 0 PWL(0 0 1u {vdd})"
    } else {
        set time [expr {$start + ($startup + $converting * $window + 0.75) * $period}]
        puts $channel "VCAL cals 0 PWL(0 0 1u {vdd} $time {vdd} [expr {$time + 2e-9}] 0)"
    }
    puts $channel "RCAL cals cal 1k"

    # Step each trim bit three quarters of a clock into its window
    # The last window's closing integrator state is read at 0.4 of that clock, and a code
    # step before it moves the held output and spoils that window.
    puts $channel "\n* Trim code schedule"
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set points "0 0"
        set level 0
        set index 0
        foreach code $codes {
            set next [expr {(($code >> $bit) & 1) ? $vdd : 0}]
            if {$index == 0} {
                set points "0 0 1e-6 $next"
            } elseif {$next != $level} {
                set time [expr {$start + ($startup + $index * $window + 0.75) * $period}]
                append points " $time $level [expr {$time + 2e-9}] $next"
            }
            set level $next
            incr index
        }
        puts $channel "VT$bit ts$bit 0 PWL($points)"
        puts $channel "RT$bit ts$bit trim$bit 1k"
    }

    puts $channel "
XDUT vdd 0 inp inn refp refn clk trim5 trim4 trim3 trim2 trim1 trim0 cal bs vcm dsm_core
CBS bs 0 0.5p
CVCM vcm 0 1p

.save [join $columns]
* Damped trapezoidal steps, so that the latch nodes do not ring between time points, and the KLU solver
.option xmu=0.4 klu
.tran 5n [expr {$start + $clocks * $period}] 0 50n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
linearize [join $columns]
wrdata $record [join $columns]
quit
.endc
.end"
    close $channel
}

# Run one deck and read the offset of each window
proc run_windows {name codes {converting ""}} {
    global directory vdd startup settle count columns resonator
    set window [expr {$settle + $count}]
    set record [file join $directory $name.txt]
    file delete -force $record
    write_deck [file join $directory $name.sp] $record $codes $window $converting
    if {$converting eq ""} {
        puts "trim: running $name, codes $codes"
    } else {
        puts "trim: running $name, codes $codes, converting from window $converting"
    }
    flush stdout
    if {[catch {exec ngspice -b [file join $directory $name.sp] > [file join $directory $name.log] 2>@1} message]} {
        puts stderr "trim: ngspice failed on $name: $message"
        exit 1
    }
    set table [density::read_table $record]
    set offsets {}
    set index 0
    foreach code $codes {
        set first [expr {$startup + $index * $window + $settle}]
        lappend offsets [offset::window $table $vdd $first $count $columns $resonator]
        incr index
    }
    return $offsets
}

if {[catch {
    # Resonator gain of this sample, for the offset estimate
    blocks::resonator_deck [file join $directory resonator.sp]
    set resonator [blocks::resonator_gain [blocks::run resonator]]
    puts [format "trim: resonator gain g %.4e" $resonator]

    # Offset against code, one window per bit, and code 63 when the span's ends are asked for
    set codes {0 1 2 4 8 16 32}
    if {$end_codes} {
        lappend codes 63
    }
    set measured [dict create]
    foreach code $codes value [run_windows table $codes] {
        dict set measured $code $value
        puts [format "trim: code %2d offset %+8.4f mV" $code [expr {1e3 * $value}]]
    }

    # Span, midpoint and MSB step
    set span [expr {[offset::predict $measured 0] - [offset::predict $measured 63]}]
    set lsb [expr {$span / 63.0}]
    set pretrim [expr {([offset::predict $measured 31] + [offset::predict $measured 32]) / 2.0}]
    set msb_step [expr {[offset::predict $measured 31] - [offset::predict $measured 32]}]
    set msb_dnl [expr {$msb_step / $lsb - 1.0}]
    puts [format "trim: span %.3f mV, LSB %.4f mV, MSB-step DNL %+.3f LSB" \
        [expr {1e3 * $span}] [expr {1e3 * $lsb}] $msb_dnl]
    if {$end_codes} {
        set span_measured [expr {[dict get $measured 0] - [dict get $measured 63]}]
        puts [format "trim: measured span %.3f mV from codes 0 and 63" [expr {1e3 * $span_measured}]]
    }

    # Search, then the residual at the chosen code in a fresh run of the same sample
    set chosen [offset::search $measured]
    puts [format "trim: search chose code %d, predicted %+.4f mV" $chosen [expr {1e3 * [offset::predict $measured $chosen]}]]
    # Convert in the windows after the first when the sensor is off VCM
    # The first window stays in calibration mode at code 0, so that the check below compares
    # like with like, and the second reads code 0 converting.
    if {$conversion} {
        lassign [run_windows residual [list 0 0 $chosen] 1] repeat converted residual
        puts [format "trim: code 0 converting with the sensor at %s V reads %+.4f mV" \
            $sensor [expr {1e3 * $converted}]]
    } else {
        lassign [run_windows residual [list 0 $chosen]] repeat residual
    }
    set drift [expr {abs($repeat - [dict get $measured 0])}]
    if {$drift > 50e-6} {
        error [format "code 0 reads %.4f mV in the second run against %.4f mV, so the sample was not reproduced" \
            [expr {1e3 * $repeat}] [expr {1e3 * [dict get $measured 0]}]]
    }
} message]} {
    puts stderr "trim: $message"
    exit 1
}
puts [format "trim: residual %+.4f mV at code %d" [expr {1e3 * $residual}] $chosen]
puts [format "offset_mv = %.4f" [expr {1e3 * abs($residual)}]]
puts [format "offset_pre_mv = %.4f" [expr {1e3 * abs($pretrim)}]]
puts [format "span_mv = %.4f" [expr {1e3 * $span}]]
puts [format "lsb_mv = %.4f" [expr {1e3 * $lsb}]]
puts [format "msb_dnl_lsb = %.4f" $msb_dnl]
puts [format "resonator_g = %.5e" $resonator]
if {$end_codes} {
    puts [format "offset_code0_mv = %.4f" [expr {1e3 * [dict get $measured 0]}]]
    puts [format "offset_code63_mv = %.4f" [expr {1e3 * [dict get $measured 63]}]]
    puts [format "span_measured_mv = %.4f" [expr {1e3 * $span_measured}]]
}
if {$conversion} {
    puts [format "conversion_shift_mv = %.4f" [expr {1e3 * ($converted - $repeat)}]]
}
