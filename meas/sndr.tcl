# SNDR and THD of a bitstream record

package require math::fourier

namespace eval sndr {
    namespace export read_record mean power_spectrum analyse write_spectrum measure

    # Hann's main lobe reaches two bins either side of a tone
    variable lobe 2
    variable noise_bandwidth 1.5
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Read a record of a header 'clocks N' and N bits, or N samples over a full scale
proc sndr::read_record {path {fullscale {}}} {
    variable decimal
    if {![file readable $path]} {
        error "sndr: cannot read $path"
    }
    if {$fullscale ne {} && (![regexp $decimal $fullscale] || [scan $fullscale %g] <= 0)} {
        error "sndr: full scale '$fullscale' is not a positive number"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Reject a last line without its newline, as a record cut short ends that way
    if {$text eq {}} {
        error "sndr: $path is empty"
    }
    if {[string index $text end] ne "\n"} {
        error "sndr: $path ends mid-line, so the record is cut short"
    }
    set lines [split [string range $text 0 end-1] "\n"]
    if {![regexp {^clocks\s+([0-9]+)$} [string trim [lindex $lines 0]] -> clocks]} {
        error "sndr: $path has no header line 'clocks N'"
    }
    set clocks [scan $clocks %d]
    if {$clocks < 16 || ($clocks & ($clocks - 1)) != 0} {
        error "sndr: $path has $clocks clocks, not a power of two of at least 16"
    }

    # Map bits to -1 and +1, or scale samples
    set samples {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set value [string trim $line]
        if {[string index $value 0] eq "#"} {
            continue
        }
        if {$value eq {}} {
            error "sndr: $path line $number is blank"
        }
        if {[llength $samples] == $clocks} {
            error "sndr: $path holds more than the $clocks samples of its header"
        }
        if {$fullscale eq {}} {
            switch -exact -- $value {
                0 {lappend samples -1.0}
                1 {lappend samples 1.0}
                default {error "sndr: $path line $number holds '$value', not a bit"}
            }
        } elseif {[regexp $decimal $value]} {
            lappend samples [expr {[scan $value %g] / [scan $fullscale %g]}]
        } else {
            error "sndr: $path line $number holds '$value', not a number"
        }
    }
    if {[llength $samples] < $clocks} {
        error "sndr: $path holds [llength $samples] of the $clocks samples of its header"
    }
    return $samples
}

# Mean of a record, in full-scale units
proc sndr::mean {samples} {
    if {[llength $samples] == 0} {
        error "sndr: the record is empty"
    }
    set sum 0.0
    foreach value $samples {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $samples]}]
}

# One-sided power a bin, from DC to half the clock
#
# A Hann window suffices for this loop: its sidelobes fall by 18 dB an octave, faster than the
# second-order noise shaping rises (12 dB an octave), so the shaped noise does not leak into the
# band. It does leak a tone that is not coherent past its main lobe, so give the record a whole
# number of the tone's periods.
proc sndr::power_spectrum {samples} {
    set count [llength $samples]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "sndr: $count samples, not a power of two of at least 16"
    }

    # Apply the periodic Hann window
    set step [expr {2.0 * acos(-1.0) / $count}]
    set weighted {}
    set squares 0.0
    set index 0
    foreach value $samples {
        set weight [expr {0.5 - 0.5 * cos($step * $index)}]
        lappend weighted [expr {$value * $weight}]
        set squares [expr {$squares + $weight * $weight}]
        incr index
    }

    # Scale so that a tone's bins add up to its mean square
    set scale [expr {2.0 / ($count * $squares)}]
    set half [expr {$count / 2}]
    set powers {}
    set bin 0
    foreach term [lrange [math::fourier::dft $weighted] 0 $half] {
        lassign $term real imaginary
        set power [expr {$scale * ($real * $real + $imaginary * $imaginary)}]
        if {$bin == 0 || $bin == $half} {
            set power [expr {$power / 2.0}]
        }
        lappend powers $power
        incr bin
    }
    return $powers
}

# SNDR, THD, level and frequency of the largest in-band tone
#
# The band runs from DC to clock / (2 * osr), its edge bin included. Bins 0 to lobe are DC and
# count nowhere. The tone's bins are its largest in-band bin and lobe bins either side. Harmonics
# 2 to the given order (5 by default) whose centre bin lies inside the band count for THD, each
# with its lobe bins inside the band.
proc sndr::analyse {powers osr clock {harmonics 5}} {
    variable lobe
    set count [expr {2 * ([llength $powers] - 1)}]
    if {![string is double -strict $osr] || $osr < 1} {
        error "sndr: oversampling ratio '$osr' is not a number of at least 1"
    }
    if {![string is double -strict $clock] || $clock <= 0} {
        error "sndr: clock '$clock' is not a positive frequency"
    }
    if {![string is integer -strict $harmonics] || $harmonics < 2} {
        error "sndr: highest harmonic '$harmonics' is not a whole number of at least 2"
    }
    set edge [expr {int(floor($count / (2.0 * $osr) + 1e-9))}]
    if {$edge <= $lobe} {
        error "sndr: the band of $count / (2 * $osr) bins holds nothing beyond DC"
    }

    # Find the largest in-band bin clear of DC
    set peak [expr {$lobe + 1}]
    for {set bin $peak} {$bin <= $edge} {incr bin} {
        if {[lindex $powers $bin] > [lindex $powers $peak]} {
            set peak $bin
        }
    }
    if {$peak <= 2 * $lobe} {
        error "sndr: the largest tone, at bin $peak, overlaps the DC bins"
    }

    # Sum the tone and place it by its centroid
    set signal 0.0
    set moment 0.0
    for {set bin [expr {$peak - $lobe}]} {$bin <= $peak + $lobe} {incr bin} {
        set power [lindex $powers $bin]
        set signal [expr {$signal + $power}]
        set moment [expr {$moment + $power * $bin}]
    }
    if {$signal <= 0.0} {
        error "sndr: the band holds no tone"
    }
    set centre [expr {$moment / $signal}]

    # Sum noise and distortion in band, outside DC and the tone
    set noise 0.0
    for {set bin [expr {$lobe + 1}]} {$bin <= $edge} {incr bin} {
        if {abs($bin - $peak) > $lobe} {
            set noise [expr {$noise + [lindex $powers $bin]}]
        }
    }
    if {$noise <= 0.0} {
        error "sndr: the band holds no noise or distortion"
    }

    # Sum the harmonics inside the band, each bin once
    set distortion 0.0
    set orders {}
    set taken [dict create]
    for {set order 2} {$order <= $harmonics} {incr order} {
        set middle [expr {round($order * $centre)}]
        if {$middle > $edge} {
            break
        }
        lappend orders $order
        for {set bin [expr {$middle - $lobe}]} {$bin <= $middle + $lobe} {incr bin} {
            if {$bin > $lobe && $bin <= $edge && abs($bin - $peak) > $lobe && ![dict exists $taken $bin]} {
                dict set taken $bin 1
                set distortion [expr {$distortion + [lindex $powers $bin]}]
            }
        }
    }
    if {[llength $orders] == 0} {
        set thd none
    } elseif {$distortion <= 0.0} {
        error "sndr: the harmonics inside the band hold no power"
    } else {
        set thd [expr {10.0 * log10($distortion / $signal)}]
    }

    return [dict create \
        sndr_db [expr {10.0 * log10($signal / $noise)}] \
        thd_db $thd \
        harmonics $orders \
        signal_dbfs [expr {10.0 * log10($signal / 0.5)}] \
        fundamental_hz [expr {$centre * $clock / $count}] \
        band_hz [expr {$clock / (2.0 * $osr)}] \
        signal_bin $peak \
        edge_bin $edge]
}

# Write the spectrum for a plot, frequency in Hz and level in dBFS a line
proc sndr::write_spectrum {path powers clock} {
    variable noise_bandwidth
    set count [expr {2 * ([llength $powers] - 1)}]
    set channel [open $path w]
    puts $channel "# Spectrum written by meas/sndr.tcl, Hann window, $count points at $clock Hz"
    puts $channel "# A bin-centred full-scale sine reads 0 dBFS in its bin; noise bandwidth $noise_bandwidth bins"
    puts $channel "# frequency_hz level_dbfs"
    set bin 0
    foreach power $powers {
        # Floor empty bins at -300 dBFS, as the log of zero fails
        set level [expr {10.0 * log10(max($power * $noise_bandwidth / 0.5, 1e-30))}]
        puts $channel [format "%.6f %.3f" [expr {double($bin) * $clock / $count}] $level]
        incr bin
    }
    close $channel
}

# Measure one record file
proc sndr::measure {path args} {
    set options [dict create -osr 128 -clock 1.024e6 -harmonics 5 -sampled {} -spectrum {}]
    if {[llength $args] % 2 != 0} {
        error "sndr: option '[lindex $args end]' has no value"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "sndr: unknown option '$name'"
        }
        dict set options $name $value
    }

    set samples [sndr::read_record $path [dict get $options -sampled]]
    set powers [sndr::power_spectrum $samples]
    set result [sndr::analyse $powers [dict get $options -osr] [dict get $options -clock] \
        [dict get $options -harmonics]]
    if {[dict get $options -spectrum] ne {}} {
        sndr::write_spectrum [dict get $options -spectrum] $powers [dict get $options -clock]
    }
    dict set result clocks [llength $samples]
    dict set result mean [sndr::mean $samples]
    return $result
}

# Print the figures, exiting with 2 on bad usage and 1 on a failed measurement
proc sndr::main {arguments} {
    set usage "usage: tclsh meas/sndr.tcl ?-osr 128? ?-clock 1.024e6? ?-harmonics 5?\
        ?-sampled FULLSCALE? ?-spectrum FILE? RECORD"
    if {[llength $arguments] % 2 != 1} {
        puts stderr $usage
        exit 2
    }
    set path [lindex $arguments end]
    if {[catch {sndr::measure $path {*}[lrange $arguments 0 end-1]} result]} {
        puts stderr $result
        if {[string match "sndr: unknown option*" $result]} {
            puts stderr $usage
            exit 2
        }
        exit 1
    }

    puts "sndr_db = [format %.2f [dict get $result sndr_db]]"
    set thd [dict get $result thd_db]
    if {$thd eq "none"} {
        puts "thd_db = none (no harmonic of [format %.2f [dict get $result fundamental_hz]] Hz\
            lies inside the [format %g [dict get $result band_hz]] Hz band)"
    } else {
        puts "thd_db = [format %.2f $thd]"
    }
    puts "signal_dbfs = [format %.2f [dict get $result signal_dbfs]]"
    puts "fundamental_hz = [format %.2f [dict get $result fundamental_hz]]"
    puts "clocks = [dict get $result clocks]"
    puts "mean = [format %.6f [dict get $result mean]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sndr::main $argv
}
