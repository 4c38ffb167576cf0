# Measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas density.tcl]
source [file join $root meas offset.tcl]
source [file join $root meas sndr.tcl]
set cases [file join $root tests cases]
set passed 0
set failed 0

# Run one case and report it
proc check {name script expected} {
    global passed failed
    if {[catch {uplevel #0 $script} result]} {
        set result "error: $result"
    }
    if {[string match $expected $result]} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: got '$result', expected '$expected'"
    }
    flush stdout
}

# Known bitstreams
check "high record counts 192 ones" {
    density::count_ones [density::read_table $cases/density_high.txt] v(clk) v(bs) 1.8 64 256
} 192
check "low record counts 64 ones" {
    density::count_ones [density::read_table $cases/density_low.txt] v(clk) v(bs) 1.8 64 256
} 64
check "high record meets +0.5 FS" {
    format %.9f [density::density_error 192 256 0.5]
} 0.000000000
check "high record misses -0.5 FS by 0.5" {
    format %.6f [density::density_error 192 256 -0.5]
} 0.500000
check "low record meets -0.5 FS" {
    format %.9f [density::density_error 64 256 -0.5]
} 0.000000000
check "half the ones misses +0.5 FS by 0.375" {
    format %.6f [density::density_error 96 256 0.5]
} 0.375000

# Worst of unequal figures, both orders
check "worst, smaller first" {density::worst {0.002 0.008}} 0.008
check "worst, larger first" {density::worst {0.008 0.002}} 0.008
check "worst takes magnitudes" {density::worst {0.001 -0.009}} 0.009
check "worst of nothing fails" {density::worst {}} "error: *"

# Bad records
check "truncated record fails" {
    density::count_ones [density::read_table $cases/density_truncated.txt] v(clk) v(bs) 1.8 64 256
} "error: *"
check "garbled record fails" {
    density::read_table $cases/density_garbled.txt
} "error: *not a number*"
check "missing record fails" {
    density::read_table $cases/no_such_record.txt
} "error: *cannot read*"
check "half-level bit fails" {
    density::count_ones [density::read_table $cases/density_midlevel.txt] v(clk) v(bs) 1.8 64 256
} "error: *neither 0 nor 1*"
check "missing column fails" {
    density::count_ones [density::read_table $cases/density_high.txt] v(clk) v(bit) 1.8 64 256
} "error: *no column*"

# Offset windows on an ideal loop of known input
check "window reads +1.23 mV" {
    format %.4f [expr {1e3 * [offset::window [density::read_table $cases/offset_plus.txt] 1.8 20 64]}]
} 1.2300
check "window reads -4.56 mV" {
    format %.4f [expr {1e3 * [offset::window [density::read_table $cases/offset_minus.txt] 1.8 20 64]}]
} -4.5600
check "a later, shorter window agrees" {
    format %.4f [expr {1e3 * [offset::window [density::read_table $cases/offset_plus.txt] 1.8 60 32]}]
} 1.2300
# Keep the rows of a table up to a time
proc table_until {table limit} {
    set last [lsearch -real -sorted -increasing -bisect [dict get $table time] $limit]
    set kept [dict create]
    dict for {name values} $table {
        dict set kept $name [lrange $values 0 $last]
    }
    return $kept
}
check "a record that stops within the window's last clock reads the same" {
    set table [density::read_table $cases/offset_plus.txt]
    set edge [lindex [density::rising_edges [dict get $table time] [dict get $table v(clk)] 0.9] 84]
    format %.4f [expr {1e3 * [offset::window [table_until $table [expr {$edge + 0.6 * 976.5625e-9}]] 1.8 20 64]}]
} 1.2300
check "a record that stops before the window's last clock fails" {
    set table [density::read_table $cases/offset_plus.txt]
    set edge [lindex [density::rising_edges [dict get $table time] [dict get $table v(clk)] 0.9] 84]
    offset::window [table_until $table [expr {$edge - 0.4 * 976.5625e-9}]] 1.8 20 64
} "error: *clock edges*"
check "window past the record fails" {
    offset::window [density::read_table $cases/offset_plus.txt] 1.8 100 64
} "error: *clock edges*"
check "window without the integrator fails" {
    offset::window [density::read_table $cases/density_high.txt] 1.8 20 64
} "error: *no column*"

# Offset window on an ideal loop with the resonator branch, g = 4.0e-4
set columns {v(clk) v(bs) v(int1p) v(int1n) v(int2p) v(int2n)}
check "window with the resonator term reads +2.34 mV" {
    format %.4f [expr {1e3 * [offset::window [density::read_table $cases/offset_resonator.txt] 1.8 20 24 $columns 4.0e-4]}]
} 2.3400
check "a later window with the resonator term agrees" {
    format %.4f [expr {1e3 * [offset::window [density::read_table $cases/offset_resonator.txt] 1.8 70 32 $columns 4.0e-4]}]
} 2.3400
check "window without the resonator term misses by over 10 uV" {
    expr {abs([offset::window [density::read_table $cases/offset_resonator.txt] 1.8 20 24 $columns] - 2.34e-3) > 10e-6}
} 1
check "resonator term of the wrong sign misses" {
    expr {abs([offset::window [density::read_table $cases/offset_resonator.txt] 1.8 20 24 $columns -4.0e-4] - 2.34e-3) > 10e-6}
} 1
check "resonator term without the second integrator fails" {
    offset::window [density::read_table $cases/offset_plus.txt] 1.8 20 24 {v(clk) v(bs) v(int1p) v(int1n)} 4.0e-4
} "error: *second integrator*"
check "resonator term on a record without V2 fails" {
    offset::window [density::read_table $cases/offset_plus.txt] 1.8 20 24 $columns 4.0e-4
} "error: *no column v(int2p)*"

# Trim search on linear tables, code step -0.381 mV
proc linear_table {zero} {
    set table [dict create 0 $zero]
    foreach weight {1 2 4 8 16 32} {
        dict set table $weight [expr {$zero - 0.381e-3 * $weight}]
    }
    return $table
}
check "search stops below the zero crossing" {offset::search [linear_table 5.0e-3]} 13
check "search takes the next code when it is nearer" {offset::search [linear_table 5.2e-3]} 14
check "search ends at 0 for a negative offset" {offset::search [linear_table -1.0e-3]} 0
check "search ends at 63 beyond the span" {offset::search [linear_table 30e-3]} 63
check "prediction adds the bit steps" {
    format %.4f [expr {1e3 * [offset::predict [linear_table 5.0e-3] 37]}]
} -9.0970

# Figure script on a known record
proc run_post {directory xin} {
    global root
    set ::env(SIGNOFF_DIR) $directory
    set ::env(SIGNOFF_VDD) 1.8
    set ::env(SIGNOFF_XIN) $xin
    set status [catch {exec tclsh [file join $root meas density_post.tcl] 2>@1} output]
    return [list $status [lindex [regexp -inline {err = \S+} $output] 0]]
}
set scratch [file join $root build tests density_post]
file delete -force $scratch
file mkdir $scratch
file copy $cases/density_high.txt $scratch/density.txt
check "figure script, +0.5 FS" {run_post $scratch 0.5} {0 {err = 0.000000}}
check "figure script, -0.5 FS" {run_post $scratch -0.5} {0 {err = 0.500000}}
file delete $scratch/density.txt
check "figure script without a record fails" {lindex [run_post $scratch 0.5] 0} 1

# SNDR checks with a tolerance
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "[format %.3f $value], expected [format %.3f $expected] +- $tolerance"
}
proc measured {name record args} {
    global cases
    return [dict get [sndr::measure [file join $cases $record] {*}$args] $name]
}

# Sine of known SNDR: 0.5 FS at bin 101 of 4096 with noise of rms 2.25e-4, OSR 4
# The band's bins 3 to 512, less the tone's five, hold 505 noise bins of 2 * rms^2 / N each.
# One seed scatters their sum by about 0.3 dB, so the limit is 1 dB.
set expected [expr {10 * log10((0.5 ** 2 / 2) / (505 * 2 * 2.25e-4 ** 2 / 4096))}]
check "noisy sine gives its SNDR" {
    near [measured sndr_db sndr_noise.txt -sampled 1 -osr 4] $expected 1.0
} ok
check "noisy sine reads -6.02 dBFS" {
    near [measured signal_dbfs sndr_noise.txt -sampled 1 -osr 4] [expr {20 * log10(0.5)}] 0.05
} ok
check "noisy sine lies at bin 101" {
    format %.2f [measured fundamental_hz sndr_noise.txt -sampled 1 -osr 4]
} 25250.00
check "full scale divides the samples" {
    near [measured signal_dbfs sndr_noise.txt -sampled 0.5 -osr 4] 0.0 0.05
} ok

# Third harmonic at -60 dBc, bin 111 of 2048, between spurs at -50 dBc on bins 107 and 115
set expected [expr {-10 * log10(1e-6 + 2 * 1e-5)}]
check "THD takes the third harmonic" {
    near [measured thd_db sndr_thd.txt -sampled 1 -osr 4] -60.0 0.05
} ok
check "SNDR takes the harmonic and both spurs" {
    near [measured sndr_db sndr_thd.txt -sampled 1 -osr 4] $expected 0.05
} ok
check "harmonics 2 to 5 lie inside the band" {
    measured harmonics sndr_thd.txt -sampled 1 -osr 4
} {2 3 4 5}
check "THD up to the second harmonic misses the third" {
    expr {[measured thd_db sndr_thd.txt -sampled 1 -osr 4 -harmonics 2] < -100}
} 1
check "third harmonic on the edge bin counts its bins inside" {
    set result [sndr::measure $cases/sndr_thd.txt -sampled 1 -osr [expr {2048 / 222.0}]]
    list [dict get $result harmonics] [near [dict get $result thd_db] [expr {10 * log10(5 / 6.0) - 60}] 0.05]
} {{2 3} ok}
check "third harmonic a bin past the edge is left out" {
    measured harmonics sndr_thd.txt -sampled 1 -osr [expr {2048 / 220.0}]
} 2
check "no harmonic inside the band gives no THD" {
    measured thd_db sndr_larger_last.txt -sampled 1 -osr 8
} none

# Band edge: 1024 points, an offset of 0.05, a -60 dBc spur at bin 128 and a -40 dBc spur at bin 131
# A Hann window puts 2/3 of a bin-centred tone's power in its bin and 1/6 in each neighbour.
proc edge_sndr {edge} {
    return [measured sndr_db sndr_edge.txt -sampled 1 -osr [expr {1024 / (2.0 * $edge)}]]
}
check "OSR 4 ends the band at bin 128" {
    measured edge_bin sndr_edge.txt -sampled 1 -osr 4
} 128
check "band to bin 127 takes 1/6 of the spur just outside" {
    near [edge_sndr 127] [expr {60 - 10 * log10(1 / 6.0)}] 0.05
} ok
check "band to bin 128 takes 5/6 of the spur on its edge" {
    near [edge_sndr 128] [expr {60 - 10 * log10(5 / 6.0)}] 0.05
} ok
check "band to bin 129 takes all of the spur just inside" {
    near [edge_sndr 129] 60.0 0.05
} ok
check "band to bin 130 takes 1/6 of the outer spur too" {
    near [edge_sndr 130] [expr {60 - 10 * log10(1 + 100 / 6.0)}] 0.05
} ok

# Largest tone, both orders
check "larger tone first is the fundamental" {
    format %.2f [measured fundamental_hz sndr_larger_first.txt -sampled 1 -osr 4]
} 23000.00
check "larger tone last is the fundamental" {
    format %.2f [measured fundamental_hz sndr_larger_last.txt -sampled 1 -osr 4]
} 41000.00
check "smaller tone counts as distortion, larger first" {
    near [measured sndr_db sndr_larger_first.txt -sampled 1 -osr 4] [expr {20 * log10(2)}] 0.05
} ok
check "smaller tone counts as distortion, larger last" {
    near [measured sndr_db sndr_larger_last.txt -sampled 1 -osr 4] [expr {20 * log10(2)}] 0.05
} ok

# Bitstreams
check "ideal loop reads its input at -6.02 dBFS" {
    near [measured signal_dbfs sndr_loop.txt] [expr {20 * log10(0.5)}] 0.1
} ok
check "ideal loop's input lies at 875 Hz" {
    format %.2f [measured fundamental_hz sndr_loop.txt]
} 875.00
check "3072 ones in 4096 give density 0.75" {
    format %.6f [expr {(1 + [sndr::mean [sndr::read_record $cases/sndr_density.txt]]) / 2}]
} 0.750000

# Bad SNDR records
check "record cut mid-line fails" {sndr::read_record $cases/sndr_truncated.txt 1} "error: *mid-line*"
check "record a line short fails" {sndr::read_record $cases/sndr_short.txt} "error: *63 of the 64*"
check "record a line long fails" {sndr::read_record $cases/sndr_long.txt} "error: *more than the 64*"
check "garbled record fails" {sndr::read_record $cases/sndr_garbled.txt 1} "error: *'0,4812', not a number*"
check "record without a header fails" {sndr::read_record $cases/sndr_no_header.txt} "error: *no header*"
check "record of 48 clocks fails" {sndr::read_record $cases/sndr_odd_length.txt} "error: *not a power of two*"
check "unknown bit fails" {sndr::read_record $cases/sndr_unknown_bit.txt} "error: *'x', not a bit*"
check "sampled record read as bits fails" {sndr::read_record $cases/sndr_edge.txt} "error: *not a bit*"
check "missing SNDR record fails" {sndr::read_record $cases/no_such_record.txt} "error: *cannot read*"

# Command line
proc run_sndr {args} {
    global root
    set status 0
    if {[catch {exec tclsh [file join $root meas sndr.tcl] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set figures [dict create status $status]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
set figures [run_sndr -osr 4 -sampled 1 $cases/sndr_thd.txt]
check "command line prints the figures" {
    dict with figures {list $status $sndr_db $thd_db $signal_dbfs $fundamental_hz $clocks}
} [list 0 [format %.2f $expected] -60.00 -6.02 18500.00 2048]
check "command line fails on a cut record" {dict get [run_sndr $cases/sndr_truncated.txt] status} 1
check "command line fails on a missing record" {dict get [run_sndr $cases/no_such_record.txt] status} 1
check "command line fails on an unknown option" {dict get [run_sndr -band 4000 $cases/sndr_loop.txt] status} 2
check "command line fails without a record" {dict get [run_sndr] status} 2

# Spectrum file
set scratch [file join $root build tests sndr]
file delete -force $scratch
file mkdir $scratch
run_sndr -osr 4 -sampled 1 -spectrum $scratch/spectrum.txt $cases/sndr_thd.txt
proc spectrum_line {path frequency} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set data [lsearch -all -inline -not $lines #*]
    return [list [llength $data] [lsearch -inline $data "$frequency *"]]
}
check "spectrum holds bins 0 to 1024, the tone's bin at -6.02 dBFS" {
    spectrum_line $scratch/spectrum.txt 18500.000000
} {1025 {18500.000000 -6.021}}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
