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
set startup 32
set settle 8
set count 24
set window [expr {$settle + $count}]
set columns {v(clk) v(bs) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n)}
set pins {v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)}
set resonator 0.0

# Read the crossing options, off when absent
# With sensor_offset set, the sensor sits off VCM throughout and the windows after the table
# convert. Without it, the whole run stays in calibration mode as in CI.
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

# Time at a fraction of a clock into a window
proc window_time {index fraction} {
    global start startup window period
    return [expr {$start + ($startup + $index * $window + $fraction) * $period}]
}

# PWL points of one trim bit over a schedule of codes, a step three quarters of a clock into each window
# The closing integrator state of a window is read at 0.4 of the next window's first clock, and a
# code step before it moves the held output and spoils that window.
proc trim_points {bit codes} {
    global vdd
    set level 0
    set index 0
    foreach code $codes {
        set next [expr {(($code >> $bit) & 1) ? $vdd : 0}]
        if {$index == 0} {
            set points "0 0 1e-6 $next"
        } elseif {$next != $level} {
            set time [window_time $index 0.75]
            append points " $time $level [expr {$time + 2e-9}] $next"
        }
        set level $next
        incr index
    }
    return $points
}

# Write a deck that holds each code of a schedule for settle + count clocks
# CAL falls at the window numbered converting, and stays high when that is empty. The deck has no
# control block: the run is driven through ngspice's standard input.
proc write_deck {path codes {converting ""}} {
    global root period start startup window sensor columns pins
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
        set time [window_time $converting 0.75]
        puts $channel "VCAL cals 0 PWL(0 0 1u {vdd} $time {vdd} [expr {$time + 2e-9}] 0)"
    }
    puts $channel "RCAL cals cal 1k"

    puts $channel "\n* Trim code schedule"
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        puts $channel "VT$bit ts$bit 0 PWL([trim_points $bit $codes])"
        puts $channel "RT$bit ts$bit trim$bit 1k"
    }

    puts $channel "
XDUT vdd 0 inp inn refp refn clk trim5 trim4 trim3 trim2 trim1 trim0 cal bs vcm dsm_core
CBS bs 0 0.5p
CVCM vcm 0 1p

.save [join [concat $columns $pins]]
* Damped trapezoidal steps, so that the latch nodes do not ring between time points, the KLU solver,
* and device bypass for the static trim DAC and bias (runs/timestep_modulator.csv)
.option xmu=0.4 klu bypass=1
.tran 5n [expr {$start + $clocks * $period}] 0 50n
.end"
    close $channel
}

# Send one command to the interactive ngspice and return what it printed
# A marker echoed after the command ends the reply. A line that makes the run's figures worthless
# ends the bench, even where ngspice carried on.
proc command {session text} {
    global log
    puts $session $text
    puts $session "echo @@trim@@"
    set reply ""
    while {1} {
        if {[gets $session line] < 0} {
            error "ngspice ended during '$text'; see table.log"
        }
        puts $log $line
        if {[string match *@@trim@@* $line] && ![string match *echo* $line]} {
            break
        }
        append reply $line\n
    }
    flush $log
    foreach line [split $reply "\n"] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|simulation\(s\) aborted|Timestep too small|no such command} $line]} {
            error "ngspice reported '[string trim $line]' during '$text'; see table.log"
        }
    }
    return $reply
}

# Read the offset of each window numbered in indices from a record
proc window_offsets {record indices} {
    global vdd startup window settle count columns resonator
    set table [density::read_table $record]
    set offsets {}
    foreach index $indices {
        lappend offsets [offset::window $table $vdd [expr {$startup + $index * $window + $settle}] $count $columns $resonator]
    }
    return $offsets
}

# Read the trim code that the pins held in the middle of each window numbered in indices
proc window_codes {record indices} {
    global vdd startup window settle count pins
    set table [density::read_table $record]
    set times [dict get $table time]
    set codes {}
    foreach index $indices {
        set time [window_time $index [expr {$settle + $count / 2.0}]]
        set code 0
        foreach pin $pins {
            if {![dict exists $table $pin]} {
                error "the record has no column $pin"
            }
            set level [density::value_at $times [dict get $table $pin] $time]
            if {$level > 0.9 * $vdd} {
                set code [expr {2 * $code + 1}]
            } elseif {$level < 0.1 * $vdd} {
                set code [expr {2 * $code}]
            } else {
                error [format "trim pin %s sits at %.3f V in window %d" $pin $level $index]
            }
        }
        lappend codes $code
    }
    return $codes
}

# Drop the rows of a record after a time
# linearize fills a stopped run's vectors up to the transient's end, past the data.
proc cut_record {path last} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set kept [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        if {[lindex $line 0] > $last} {
            break
        }
        lappend kept $line
    }
    set channel [open $path w]
    puts $channel [join $kept "\n"]
    close $channel
}

# Read the time that the run has reached
proc reached {session} {
    set reply [command $session "let reached = time\[length(time) - 1\]\necho reached = \$&reached"]
    if {![regexp -line {^reached = (\S+)$} $reply -> time] || ![string is double -strict $time]} {
        error "ngspice gave no time reached"
    }
    return $time
}

if {[catch {
    # Resonator gain and charge ratio of this sample, for the offset estimate
    # The drawn b1 sits about 0.6 % above 0.25, which would scale the integrator term of every
    # window's estimate and move it by up to 0.4 mV.
    blocks::resonator_deck [file join $directory resonator.sp]
    set results [blocks::run resonator]
    set resonator [blocks::resonator_gain $results]
    set offset::b1 [blocks::resonator_b1 $results]
    puts [format "trim: resonator gain g %.4e, charge ratio b1 %.5f" $resonator $offset::b1]

    # Offset against code, one window per bit, and code 63 when the span's ends are asked for
    set codes {0 1 2 4 8 16 32}
    if {$end_codes} {
        lappend codes 63
    }
    set table_windows [llength $codes]

    # Follow the table with the windows at the chosen code, in the same run
    # The windows after the table first hold the table's last code, until the search has chosen.
    # With the sensor off VCM, code 0 converts for one window first.
    set after [expr {$conversion ? [list 0 [lindex $codes end]] : [list [lindex $codes end]]}]
    set converting [expr {$conversion ? $table_windows : ""}]
    set deck [file join $directory table.sp]
    write_deck $deck [concat $codes $after] $converting

    set log [open [file join $directory table.log] w]
    set session [open "|ngspice -i $deck 2>@1" r+]
    fconfigure $session -buffering line
    command $session "set noaskquit"
    command $session "set num_threads=1"

    # Run to just after the table's last closing state, before the next code step
    set pause [window_time $table_windows 0.6]
    puts "trim: running the table, codes $codes, then the chosen code in the same run"
    flush stdout
    command $session "stop when time = $pause"
    command $session "run"
    set paused [reached $session]
    if {$paused < $pause - 60e-9 || $paused > $pause + 100e-9} {
        error [format "the run stopped at %.4g s, not at the end of the table (%.4g s)" $paused $pause]
    }
    set record [file join $directory table.txt]
    command $session "set wr_singlescale\nset wr_vecnames\nlinearize [join $columns]\nwrdata $record [join $columns]\nsetplot tran1"
    cut_record $record $paused

    set measured [dict create]
    set indices {}
    for {set index 0} {$index < $table_windows} {incr index} {
        lappend indices $index
    }
    foreach code $codes value [window_offsets $record $indices] {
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

    # Search, then continue the run at the chosen code
    set chosen [offset::search $measured]
    puts [format "trim: search chose code %d, predicted %+.4f mV" $chosen [expr {1e3 * [offset::predict $measured $chosen]}]]
    set schedule [concat $codes [lreplace $after end end $chosen]]
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        command $session "alter @vt$bit\[pwl\] = \[ [trim_points $bit $schedule] \]"
    }
    command $session "resume"
    set record [file join $directory residual.txt]
    command $session "linearize [join [concat $columns $pins]]\nwrdata $record [join [concat $columns $pins]]"
    puts $session "quit"
    while {[gets $session line] >= 0} {
        puts $log $line
    }
    close $log
    if {[catch {close $session} message]} {
        error "ngspice failed: [string range $message 0 200]"
    }

    set indices {}
    for {set index 0} {$index < [llength $after]} {incr index} {
        lappend indices [expr {$table_windows + $index}]
    }
    set results [window_offsets $record $indices]

    # Check that the last window ran at the chosen code
    set held [lindex [window_codes $record $indices] end]
    if {$held != $chosen} {
        error "the residual window ran at code $held, not at the chosen code $chosen"
    }
    puts "trim: residual window held code $held on the trim pins"
    set residual [lindex $results end]
    if {$conversion} {
        set converted [lindex $results 0]
        puts [format "trim: code 0 converting with the sensor at %s V reads %+.4f mV" \
            $sensor [expr {1e3 * $converted}]]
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
    puts [format "conversion_shift_mv = %.4f" [expr {1e3 * ($converted - [dict get $measured 0])}]]
}
