# Synthetic records for the measurement tests
#
# Generated files: density_high.txt, density_low.txt, density_truncated.txt,
# density_garbled.txt, density_midlevel.txt, offset_plus.txt, offset_minus.txt,
# offset_resonator.txt and every sndr_*.txt record are written by this script.

set period 976.5625e-9
set vdd 1.8
set clocks 321

# Write a record in ngspice's wrdata layout, one bit a clock
proc write_record {path bits {bit_level {}}} {
    global period vdd
    set channel [open $path w]
    puts $channel " time            v(clk)          v(bs)"
    set previous 0.0
    set clock 0
    foreach bit $bits {
        set start [expr {1e-6 + $clock * $period}]
        set level [expr {$bit ? $vdd : 0.0}]
        if {$bit_level ne {} && $clock == [lindex $bit_level 0]} {
            set level [lindex $bit_level 1]
        }
        foreach {offset clk value} [list 0 0 $previous 2e-9 $vdd $previous 20e-9 $vdd $previous \
                22e-9 $vdd $level [expr {$period / 2}] $vdd $level [expr {$period / 2 + 2e-9}] 0 $level] {
            puts $channel [format " %.9e %.4e %.4e" [expr {$start + $offset}] $clk $value]
        }
        set previous $level
        incr clock
    }
    close $channel
}

# Ones from clock 128 to the end: 192 of the 256 counted after 64
set high {}
for {set clock 0} {$clock < $clocks} {incr clock} {
    lappend high [expr {$clock >= 128}]
}
write_record density_high.txt $high

# Ones only from clock 64 to 127: 64 of the 256 counted, odd clocks only before them
set low {}
for {set clock 0} {$clock < $clocks} {incr clock} {
    lappend low [expr {($clock >= 64 && $clock < 128) ? 1 : ($clock < 64 ? $clock % 2 : 0)}]
}
write_record density_low.txt $low

# Record cut short, mid-line
set channel [open density_high.txt r]
set text [read $channel]
close $channel
set channel [open density_truncated.txt w]
puts -nonewline $channel [string range $text 0 [expr {[string length $text] * 6 / 10}]]
close $channel

# Record with a garbled line
set lines [split $text "\n"]
lset lines 700 " 4.1e-04 1.8000e+00 1,8000e+00"
set channel [open density_garbled.txt w]
puts -nonewline $channel [join $lines "\n"]
close $channel

# Bit stuck half way at one counted clock
write_record density_midlevel.txt $high {200 0.9}

# Ideal second-order loop at a small DC input, with the first integrator's state
# With g the resonator branch subtracts g times the V2 held in phase 1, and the record also keeps
# the second integrator's state.
proc write_loop {path vin clocks {g 0.0}} {
    global period vdd
    set channel [open $path w]
    if {$g == 0.0} {
        puts $channel " time            v(clk)          v(bs)           v(int1p)        v(int1n)"
    } else {
        puts $channel " time            v(clk)          v(bs)           v(int1p)        v(int1n)        v(int2p)        v(int2n)"
    }
    set v1 0.0
    set v2 0.0
    set bit 0
    for {set clock 0} {$clock < $clocks} {incr clock} {
        set start [expr {1e-6 + $clock * $period}]
        set previous $bit
        set bit [expr {$v2 > 0}]
        set feedback [expr {$bit ? 0.8 : -0.8}]
        set next1 [expr {$v1 + 0.25 * ($vin - $feedback) - $g * $v2}]
        set next2 [expr {$v2 + 0.5 * $v1 - 0.25 * $feedback}]
        set half [expr {$period / 2}]
        foreach {offset clk level state second} [list 0 0 $previous $v1 $v2 2e-9 $vdd $previous $v1 $v2 \
                20e-9 $vdd $previous $v1 $v2 22e-9 $vdd $bit $v1 $v2 $half $vdd $bit $v1 $v2 \
                [expr {$half + 2e-9}] 0 $bit $v1 $v2 [expr {$half + 50e-9}] 0 $bit $next1 $next2] {
            set line [format " %.9e %.4e %.4e %.9e %.9e" [expr {$start + $offset}] $clk \
                [expr {$level ? $vdd : 0.0}] [expr {0.9 + $state / 2}] [expr {0.9 - $state / 2}]]
            if {$g != 0.0} {
                append line [format " %.9e %.9e" [expr {0.9 + $second / 2}] [expr {0.9 - $second / 2}]]
            }
            puts $channel $line
        }
        set v1 $next1
        set v2 $next2
    }
    close $channel
}
write_loop offset_plus.txt 1.23e-3 120
write_loop offset_minus.txt -4.56e-3 120
write_loop offset_resonator.txt 2.34e-3 120 4.0e-4

# Write a record in the model's layout, a header 'clocks N' and one bit or sample a line
proc write_samples {path values {format %d} {comments {}}} {
    set channel [open $path w]
    puts $channel "clocks [llength $values]"
    puts $channel "# written by tests/cases/make_cases.tcl"
    foreach comment $comments {
        puts $channel "# $comment"
    }
    foreach value $values {
        puts $channel [format $format $value]
    }
    close $channel
}

# Sum bin-centred tones, each a list of bin, amplitude and phase
proc tones {count list} {
    set step [expr {2.0 * acos(-1.0) / $count}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set value 0.0
        foreach tone $list {
            lassign $tone bin amplitude phase
            set value [expr {$value + $amplitude * sin($step * $bin * $index + $phase)}]
        }
        lappend values $value
    }
    return $values
}

# Sine at bin 101 of 4096, amplitude 0.5, with Gaussian noise of rms 2.25e-4, seed 20240
expr {srand(20240)}
set values {}
foreach value [tones 4096 {{101 0.5 0.0}}] {
    set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
    lappend values [expr {$value + 2.25e-4 * $radius * cos(2.0 * acos(-1.0) * rand())}]
}
write_samples sndr_noise.txt $values %.7f

# Sine at bin 37 of 2048, amplitude 0.5, third harmonic at -60 dBc and spurs at -50 dBc four bins either side
write_samples sndr_thd.txt [tones 2048 {{37 0.5 0.0} {111 0.5e-3 0.7} {107 1.5811388e-3 1.9} {115 1.5811388e-3 -0.4}}] %.7f

# Sine at bin 23 of 1024 on an offset of 0.05, a -60 dBc spur at bin 128 and a -40 dBc spur at bin 131
write_samples sndr_edge.txt [tones 1024 {{0 0.05 1.5707963267948966} {23 0.5 0.0} {128 0.5e-3 0.3} {131 5e-3 1.1}}] %.7f

# Two unequal tones, the larger at the lower bin and then at the higher
write_samples sndr_larger_first.txt [tones 1024 {{23 0.5 0.0} {41 0.25 0.5}}] %.7f
write_samples sndr_larger_last.txt [tones 1024 {{23 0.25 0.0} {41 0.5 0.5}}] %.7f

# Ideal second-order loop over 8192 clocks, sine at bin 7 (875 Hz), half of full scale
set step [expr {2.0 * acos(-1.0) * 7 / 8192}]
set v1 0.0
set v2 0.0
set bits {}
for {set clock 0} {$clock < 8192} {incr clock} {
    set bit [expr {$v2 > 0}]
    set feedback [expr {$bit ? 0.8 : -0.8}]
    set next1 [expr {$v1 + 0.25 * (0.4 * sin($step * $clock) - $feedback)}]
    set v2 [expr {$v2 + 0.5 * $v1 - 0.25 * $feedback}]
    set v1 $next1
    lappend bits $bit
}
write_samples sndr_loop.txt $bits %d {{input 0.5 of full scale at 875 Hz} {clock 1.024e6 Hz}}

# Three ones in every four clocks, 3072 of 4096
set bits {}
for {set clock 0} {$clock < 4096} {incr clock} {
    lappend bits [expr {$clock % 4 != 3}]
}
write_samples sndr_density.txt $bits

# Bad records: cut mid-line, a line short, a line long, garbled, no header, 48 clocks, an unknown bit
set channel [open sndr_edge.txt r]
set text [read $channel]
close $channel
set end [expr {[string length $text] * 6 / 10}]
while {![string is digit [string index $text $end]] || ![string is digit [string index $text $end+1]]} {
    incr end
}
set channel [open sndr_truncated.txt w]
puts -nonewline $channel [string range $text 0 $end]
close $channel

set bits [lrange $bits 0 63]
set channel [open sndr_short.txt w]
puts $channel "clocks 64"
puts $channel [join [lrange $bits 0 62] "\n"]
close $channel
set channel [open sndr_long.txt w]
puts $channel "clocks 64"
puts $channel [join [concat $bits 1] "\n"]
close $channel

set values {}
foreach value [tones 64 {{5 0.5 0.0}}] {
    lappend values [format %.7f $value]
}
lset values 40 0,4812
write_samples sndr_garbled.txt $values %s

set channel [open sndr_no_header.txt w]
puts $channel [join $bits "\n"]
close $channel

write_samples sndr_odd_length.txt [lrange $bits 0 47]

lset bits 20 x
write_samples sndr_unknown_bit.txt $bits %s
