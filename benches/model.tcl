# Model of the modulator at one corner: block runs, then SNDR and THD records

set root [pwd]
source [file join $root benches model_blocks.tcl]

set clocks 131072
set tone_bin 131
set seed 7

# Run the model in Icarus for one record
proc run_model {name level_dbfs extra} {
    global root clocks tone_bin directory
    set record [file join $directory $name.txt]
    file delete -force $record
    set command [list vvp -n [file join $directory model.vvp] +model_params=[file join $directory model.par] \
        +record=$record +clocks=$clocks +tone_bin=$tone_bin +level_dbfs=$level_dbfs {*}$extra]
    puts "model: $name at $level_dbfs dBFS"
    flush stdout
    set log [file join $directory $name.log]
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        error "vvp failed on $name: $message"
    }

    # Fail on a run-time error, which vvp prints without a failing exit
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*ERROR.*$} $text line]} {
        error "vvp reported an error on $name: $line"
    }
    return $record
}

# Measure one record with the SNDR script
proc measure {record options} {
    global root
    if {[catch {exec tclsh [file join $root meas sndr.tcl] {*}$options $record 2>@1} output]} {
        error "sndr.tcl failed on [file tail $record]: $output"
    }
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

if {[catch {
    blocks::environment model
    set directory $::env(SIGNOFF_DIR)

    # Block runs at this corner, in parallel
    lassign [blocks::decks] runs levels
    set parameters [blocks::model_parameters [blocks::run $runs] $levels $seed]

    # Compile the model with the calibration logic around it
    if {[catch {exec iverilog -g2012 -o [file join $directory model.vvp] \
            [file join $root model dsm_model.sv] [file join $root rtl dsm_cal.sv] \
            [file join $root benches model_tb.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }

    # Records: -6 dBFS with noise, -6 dBFS without, and -3 dBFS for THD
    set sndr [measure [run_model sndr -6 {}] [list -spectrum [file join $directory sndr_spectrum.txt]]]
    set quiet [measure [run_model quantization -6 {+noise_scale=0}] {}]
    set thd [measure [run_model thd -3 {}] {}]
    foreach {figures key} [list $sndr sndr_db $quiet sndr_db $thd thd_db $sndr signal_dbfs] {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            error "the SNDR script gave no number for $key"
        }
    }
} message]} {
    puts stderr "model: $message"
    exit 1
}

puts "model: SNDR and THD from the model, noise estimated from .noise with flicker plus kT/C"
puts "sndr_db = [dict get $sndr sndr_db]"
puts "sqnr_db = [dict get $quiet sndr_db]"
puts "thd_db = [dict get $thd thd_db]"
puts "signal_dbfs = [dict get $sndr signal_dbfs]"
puts "clocks = $clocks"
foreach name {int1_gain_low_db int1_gain_high_db int2_gain_db b1 trim_lsb_v offset_v noise_white_v flicker_k_v2 int1_settle_error} {
    puts "$name = [dict get $parameters $name]"
}
