# Model of the modulator at one corner: block runs, then SNDR and THD records

set root [pwd]
source [file join $root benches model_blocks.tcl]
source [file join $root meas sndr.tcl]

set clocks 131072
set tone_bin 131
set seed 7

# Run the model in Icarus for one record
proc run_model {name level_dbfs extra} {
    global clocks tone_bin directory
    set record [file join $directory $name.txt]
    file delete -force $record
    puts "model: $name at $level_dbfs dBFS"
    flush stdout
    blocks::simulate [file join $directory $name.log] [list [file join $directory model.vvp] \
        +model_params=[file join $directory model.par] +record=$record +clocks=$clocks \
        +tone_bin=$tone_bin +level_dbfs=$level_dbfs {*}$extra]
    return $record
}

if {[catch {
    blocks::environment
    set directory $::env(SIGNOFF_DIR)

    # Block runs at this corner, in parallel
    lassign [blocks::decks] runs levels
    set parameters [blocks::model_parameters [blocks::run $runs] $levels $seed]

    # Compile the model with the calibration logic around it
    blocks::compile [file join $directory model.vvp] [list [file join $root model dsm_model.sv] \
        [file join $root rtl dsm_cal.sv] [file join $root benches model_tb.sv]]

    # Records: -6 dBFS with noise, -6 dBFS without, and -3 dBFS for THD
    set sndr [sndr::measure [run_model sndr -6 {}] -spectrum [file join $directory sndr_spectrum.txt]]
    set quiet [sndr::measure [run_model quantization -6 {+noise_scale=0}]]
    set thd [sndr::measure [run_model thd -3 {}]]
    foreach {figures key} [list $sndr sndr_db $quiet sndr_db $thd thd_db $sndr signal_dbfs] {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            error "the SNDR measurement gave no number for $key"
        }
    }
} message]} {
    puts stderr "model: $message"
    exit 1
}

puts "model: SNDR and THD from the model, noise estimated from .noise with flicker plus kT/C"
puts "sndr_db = [format %.2f [dict get $sndr sndr_db]]"
puts "sqnr_db = [format %.2f [dict get $quiet sndr_db]]"
puts "thd_db = [format %.2f [dict get $thd thd_db]]"
puts "signal_dbfs = [format %.2f [dict get $sndr signal_dbfs]]"
puts "clocks = $clocks"
foreach name {int1_gain_low_db int1_gain_high_db int2_gain_db b1 trim_lsb_v offset_v noise_white_v flicker_k_v2 int1_settle_error} {
    puts "$name = [dict get $parameters $name]"
}
