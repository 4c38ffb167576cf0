# Start-up calibration on transistors

set root [pwd]
source [file join $root meas offset.tcl]
source [file join $root benches model_blocks.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        puts stderr "cal_transistor: $name is not set"
        exit 1
    }
}

# Take the logic from the argument, rtl/dsm_cal.sv by default
if {$argc > 1} {
    puts stderr "usage: tclsh benches/cal_transistor.tcl ?LOGIC?"
    exit 2
}
set logic [expr {$argc ? [lindex $argv 0] : "rtl/dsm_cal.sv"}]

set directory $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set period 976.5625e-9
set start 1e-6
set release [expr {$start + 0.25 * $period}]
set bits 6
set settle 16
set count 64
set analog_columns {v(clk) v(bs) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n)}
set logic_nodes {clk_d rst_n_d bs_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d cal_done_d cal_range_d}

# Read one integer localparam of the logic
proc localparam {text name} {
    if {![regexp "localparam\\s+int\\s+$name\\s*=\\s*(\\d+)\\s*;" $text -> value]} {
        error "the logic has no localparam $name"
    }
    return $value
}

# Take the search length from the logic
if {[catch {
    set channel [open [file join $root $logic] r]
    set text [read $channel]
    close $channel
    set wait [localparam $text START_CLOCKS]
    set trial [expr {[localparam $text SETTLE_CLOCKS] + [localparam $text WINDOW_CLOCKS]}]
} message]} {
    puts stderr "cal_transistor: $logic: $message"
    exit 1
}
set search_clocks [expr {$wait + $bits * $trial}]
set clocks [expr {$search_clocks + $settle + $count + 4}]
puts "cal_transistor: $logic waits $wait clocks and tries $bits codes of $trial clocks, so CAL_DONE is due at clock $search_clocks"
puts "cal_transistor: simulating $clocks clocks, the last $count at the chosen code read for the offset"
flush stdout

# Compile the logic for d_cosim
set image [file join $directory dsm_cal.vvp]
if {[catch {exec iverilog -g2012 -o $image [file join $root $logic] 2>@1} message]} {
    puts stderr "cal_transistor: iverilog failed on $logic: $message"
    exit 1
}

# Write the deck
set deck [file join $directory cal_transistor.sp]
set logic_record [file join $directory logic.txt]
set analog_record [file join $directory analog.txt]
set run_log [file join $directory cal_transistor.log]
file delete -force $logic_record $analog_record
set half [format %.6g [expr {$vdd / 2.0}]]
set channel [open $deck w]
puts $channel "Start-up calibration, logic in d_cosim beside the modulator on transistors
.include \"$::env(SIGNOFF_HEADER)\"
.include \"$::env(SIGNOFF_NETLIST)\"
.include \"[file join $root circuits dsm_core.spice]\"

* Supply and reference, ramped together over 1 us
VDD vdd 0 PWL(0 0 1u {vdd})
VREFP refp 0 PWL(0 0 1u 1.3)
VREFN refn 0 PWL(0 0 1u 0.5)

* Clock through 50 ohm with 2 ns edges
VCLK clks 0 PULSE(0 {vdd} $start 2n 2n [expr {$period / 2 - 2e-9}] $period)
RCLK clks clk 50

* Sensor at VCM on both inputs through 1 kohm
VIN ins 0 0.9
RINP ins inp 1k
RINN ins inn 1k

* Reset released a quarter clock after the first edge
VRST rst_n 0 PWL(0 0 $release 0 [expr {$release + 2e-9}] {vdd})

* Calibration logic and its bridges
* The bridges stand only in this bench, between the logic and the analog pins, because the IP's
* own logic is synthesised into standard cells. CLK, BS and RST_N reach the logic at half supply,
* and its outputs drive the trim and CAL pins with 2 ns edges through 1 kohm as in the other
* benches. The logic takes its reset state at the first clock edge, the first event that reaches
* it, so the pins stay low through the supply ramp; the wait before the first trial covers this.
ATOLOGIC \[clk bs rst_n\] \[clk_d bs_d rst_n_d\] half_supply
.model half_supply adc_bridge in_low=$half in_high=$half
ACAL \[clk_d rst_n_d bs_d\] \[trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d cal_done_d cal_range_d\] dsm_cal
.model dsm_cal d_cosim simulation=\"ivlng\" sim_args=\[\"$image\"\]
ATOPINS \[trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d\] \[ts5 ts4 ts3 ts2 ts1 ts0 cals\] pin_driver
.model pin_driver dac_bridge out_low=0 out_high=$vdd t_rise=2n t_fall=2n
RT5 ts5 trim5 1k
RT4 ts4 trim4 1k
RT3 ts3 trim3 1k
RT2 ts2 trim2 1k
RT1 ts1 trim1 1k
RT0 ts0 trim0 1k
RCAL cals cal 1k

XDUT vdd 0 inp inn refp refn clk trim5 trim4 trim3 trim2 trim1 trim0 cal bs vcm dsm_core
CBS bs 0 0.5p
CVCM vcm 0 1p

.save [join $analog_columns { }]
* Damped trapezoidal steps, so that the latch nodes do not ring between time points, and the KLU solver
.option xmu=0.4 klu
.tran 5n [expr {$start + $clocks * $period}] 0 50n

.control
set num_threads=1
* Keep trtol at its default of 7, as in the other benches
* ngspice lowers it to 1 for the whole circuit when it holds A devices, which gave 3.4 times the
* time points of the modulator here. The clock's edges are breakpoints of its source and BS is read
* half a clock after it settles, so the logic needs no finer steps.
set xtrtol=7
run
eprint [join $logic_nodes { }] > $logic_record
set wr_singlescale
set wr_vecnames
linearize [join $analog_columns { }]
wrdata $analog_record [join $analog_columns { }]
quit
.endc
.end"
close $channel

# Resonator gain and charge ratio at this corner from their own block run, for the offset estimate
if {[catch {
    blocks::resonator_deck [file join $directory resonator.sp]
    set results [blocks::run resonator]
    set resonator [blocks::resonator_gain $results]
    set offset::b1 [blocks::resonator_b1 $results]
} message]} {
    puts stderr "cal_transistor: resonator block run: $message"
    exit 1
}
puts [format "cal_transistor: resonator gain g %.4e" $resonator]

# Run the deck
puts "cal_transistor: running $deck"
flush stdout
set began [clock seconds]
if {[catch {exec ngspice -b $deck > $run_log 2>@1} message]} {
    puts stderr "cal_transistor: ngspice failed: $message"
    exit 1
}
puts "cal_transistor: ngspice took [expr {[clock seconds] - $began}] s"
flush stdout

# Refuse a run in which the Icarus shim complained
set channel [open $run_log r]
set text [read $channel]
close $channel
foreach pattern {{Icarus shim failed} {time reversal}} {
    if {[string first $pattern $text] >= 0} {
        puts stderr "cal_transistor: $run_log reports '$pattern'"
        exit 1
    }
}

# Read the logic's events
# eprint gives a header of node names, then a line a time point with the time and each node's
# state and strength (0s, 1s, Us, ...), a blank line, and the event simulator's messages.
proc read_events {path nodes} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set events {}
    set names {}
    set section header
    set messages {}
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        switch $section {
            header {
                if {[llength $fields] == 1 && [lindex $fields 0] in $nodes} {
                    lappend names [lindex $fields 0]
                    continue
                }
                if {[llength $fields] > 1 && [string is double -strict [lindex $fields 0]]} {
                    set section data
                } else {
                    continue
                }
            }
            data {
                if {[llength $fields] == 0} {
                    set section end
                    continue
                }
            }
            end {
                if {[regexp {^\*+ Messages} $line]} {
                    set section messages
                }
                continue
            }
            messages {
                if {[regexp {^\*+ Statistics} $line]} {
                    break
                }
                if {[llength $fields]} {
                    lappend messages [string trim $line]
                }
                continue
            }
        }
        if {[llength $fields] != [llength $nodes] + 1 || ![string is double -strict [lindex $fields 0]]} {
            close $channel
            error "$path holds an unreadable line: $line"
        }
        set states {}
        foreach field [lrange $fields 1 end] {
            set state [string index $field 0]
            if {$state ni {0 1}} {
                set state x
            }
            lappend states $state
        }
        lappend events [list [lindex $fields 0] $states]
    }
    close $channel
    if {$names ne $nodes} {
        error "$path names the nodes '$names', not '$nodes'"
    }
    if {[llength $events] == 0} {
        error "$path holds no events"
    }
    if {[llength $messages]} {
        error "the event simulator reports: [join $messages {; }]"
    }
    return $events
}

# State of one node in an event
proc state {states node} {
    global logic_nodes
    return [lindex $states [lsearch -exact $logic_nodes $node]]
}

# Code on the trim outputs of one event
proc code_of {states} {
    set code 0
    foreach node {trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d} {
        set state [state $states $node]
        if {$state eq "x"} {
            return x
        }
        set code [expr {2 * $code + $state}]
    }
    return $code
}

# Read the analog record from one time on
# The record holds the whole run, so only the rows after the start of the offset reading are kept.
proc read_analog_from {path columns from} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set names [regexp -all -inline {\S+} [gets $channel]]
    if {$names ne [linsert $columns 0 time]} {
        close $channel
        error "$path has the columns '$names', not time and '$columns'"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set width [llength $names]
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            close $channel
            error "$path holds a line of [llength $fields] fields: $line"
        }
        if {[lindex $fields 0] < $from} {
            continue
        }
        foreach name $names field $fields {
            dict lappend table $name $field
        }
    }
    close $channel
    return $table
}

if {[catch {
    set events [read_events $logic_record $logic_nodes]

    # Find the release of reset, each clock edge after it, and CAL_DONE rising
    set previous [lindex $events 0 1]
    set released ""
    set done ""
    set edges 0
    set trials {}
    set code [code_of $previous]
    foreach event [lrange $events 1 end] {
        lassign $event time states
        if {$released eq "" && [state $previous rst_n_d] ne "1" && [state $states rst_n_d] eq "1"} {
            set released $time
            if {[state $states cal_d] ne "1" || $code != 32} {
                error "at the release of reset CAL is [state $states cal_d] and TRIM $code, not 1 and 32"
            }
            lappend trials [list 0 $code]
        }
        if {$released ne "" && $done eq ""} {
            if {[state $previous clk_d] ne "1" && [state $states clk_d] eq "1"} {
                incr edges
            }
            if {[state $states cal_done_d] eq "1"} {
                set done $time
                set done_clock $edges
            }
        }
        set next [code_of $states]
        if {$released ne "" && $next ne $code} {
            lappend trials [list $edges $next]
        }
        set code $next
        set previous $states
    }
    if {$released eq ""} {
        error "RST_N never rose at the logic"
    }
    if {$done eq ""} {
        error "CAL_DONE never rose in $edges clocks after the release of reset"
    }

    # Take the result from the last event
    set final [lindex $events end 1]
    set chosen [code_of $final]
    set range [state $final cal_range_d]
    if {$chosen eq "x" || $range ni {0 1} || [state $final cal_d] ne "0" || [state $final cal_done_d] ne "1"} {
        error "the logic ends with TRIM $chosen, CAL [state $final cal_d], CAL_DONE [state $final cal_done_d] and CAL_RANGE $range"
    }
    foreach trial $trials {
        puts [format "cal_transistor: clock %4d TRIM %2d" {*}$trial]
    }
    puts [format "cal_transistor: CAL_DONE rose at clock %d after the release of reset (%.3f us)" \
        $done_clock [expr {1e6 * $done}]]

    # Read the offset at the chosen code with both inputs at VCM
    # Clock 0 of the table is the first edge after CAL_DONE, and the first clocks are left for
    # the input multiplexer and trim currents to settle after CAL falls.
    set table [read_analog_from $analog_record $analog_columns $done]
    set offset [offset::window $table $vdd $settle $count $analog_columns $resonator]
} message]} {
    puts stderr "cal_transistor: $message"
    exit 1
}
puts [format "cal_transistor: code %d, offset %+.4f mV over the %d clocks from clock %d" \
    $chosen [expr {1e3 * $offset}] $count [expr {$done_clock + 1 + $settle}]]
puts "cal_code = $chosen"
puts "cal_range = $range"
puts "cal_done_clock = $done_clock"
puts "cal_due_clock = $search_clocks"
puts [format "cal_offset_mv = %.4f" [expr {1e3 * $offset}]]
