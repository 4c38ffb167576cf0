# Datasheet plots
#
# tclsh doc/plots.tcl
# Draws doc/model_spectrum.png, doc/density_sweep.png and doc/boost_step.png from the records in
# runs/. The PNGs are generated files, committed beside this script.

package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# Read a record into its header and rows
proc read_record {path} {
    if {![file readable $path]} {
        error "plots: $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    set header [csv::split [lindex $lines 0]]
    set rows [lmap line [lrange $lines 1 end] {csv::split $line}]
    if {![llength $rows]} {
        error "plots: $path holds no row"
    }
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "plots: $path holds a row of [llength $row] fields under [llength $header] names"
        }
    }
    return [list $header $rows]
}

# Take one column by name
proc column {record name} {
    lassign $record header rows
    set index [lsearch -exact $header $name]
    if {$index < 0} {
        error "plots: no column $name"
    }
    return [lmap row $rows {lindex $row $index}]
}

# Take a column's value on the first row
proc first {record name} {
    set value [lindex [column $record $name] 0]
    if {$value eq ""} {
        error "plots: the first row has no $name"
    }
    return $value
}

# Write columns as a gnuplot data block
proc block {name args} {
    set text "\$$name << EOD\n"
    set count [llength [lindex $args 0]]
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        foreach column $args {
            set value [lindex $column $i]
            if {![string is double -strict $value]} {
                set value NaN
            }
            lappend line $value
        }
        append text [join $line " "] "\n"
    }
    return "${text}EOD\n"
}

# Run gnuplot on a script and check the picture
proc draw {png script} {
    set setup "set terminal pngcairo size 640,400 font 'DejaVu Sans,9'\nset output '$png'\n"
    if {[catch {exec gnuplot << "$setup$script" 2>@1} message]} {
        error "plots: gnuplot failed on $png: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "plots: gnuplot wrote no $png"
    }
    puts "plots: wrote $png ([file size $png] bytes)"
}

# Name the run by its command without its sweep values and folders, and its commit
proc run_label {record} {
    set words [first $record command]
    set kept {}
    for {set i 0} {$i < [llength $words]} {incr i} {
        if {[lindex $words $i] in {--at -j --out}} {
            incr i
            continue
        }
        lappend kept [lindex $words $i]
    }
    return "[join $kept { }], commit [first $record commit]"
}

# Escape text for a gnuplot string in double quotes, newlines included
proc quoted {text} {
    return [string map [list "\\" "\\\\" "\"" "\\\"" "\n" "\\n"] $text]
}

set failed 0

# Draw the model's spectrum
if {[catch {
    set record [read_record runs/model_spectrum_tt.csv]
    set title "Model spectrum at [first $record signal_dbfs] dBFS, tt, [first $record clocks] clocks,\
        noise estimated from .noise and kT/C"
    set source "[run_label $record]\n[first $record made]"
    draw doc/model_spectrum.png "[block spectrum [column $record frequency_hz] \
            [column $record level_dbfs]]
        set title \"[quoted $title]\\n[quoted $source]\" noenhanced
        set logscale x
        set xrange \[5:6e5\]
        set yrange \[-180:0\]
        set format x '10^{%L}'
        set xlabel 'Frequency (Hz)'
        set ylabel 'Level (dBFS)'
        set grid xtics ytics mxtics
        set object 1 rect from graph 0, graph 0 to first 4000, graph 1 behind fillcolor rgb '#e8eef8' fillstyle solid noborder
        set label 1 'signal band, 4 kHz' at first 60, graph 0.93
        set label 2 \"SNDR [first $record sndr_db] dB in band\" at first 60, graph 0.86
        set key off
        plot \$spectrum using 1:2 with lines linecolor rgb '#204a87' linewidth 1
    "
} message]} {
    puts stderr $message
    incr failed
}

# Draw ones-density against DC input, and its error
if {[catch {
    set record [read_record runs/density_sweep.csv]
    set title "Ones-density at DC inputs, whole modulator on transistors, tt, 256 clocks after 32"
    set source [run_label $record]
    set xin [column $record xin]
    set density [column $record density]
    set error [lmap x $xin d $density {
        expr {[string is double -strict $d] ? $d - (1.0 + $x) / 2.0 : "NaN"}
    }]
    draw doc/density_sweep.png "[block sweep $xin $density $error]
        set multiplot title \"[quoted $title]\\n[quoted $source]\" noenhanced
        set lmargin 10
        set rmargin 3
        set key top left
        set grid
        set xrange \[-1:1\]
        set origin 0, 0.38
        set size 1, 0.54
        set yrange \[0:1\]
        set ylabel 'Ones-density'
        set format x ''
        plot (1 + x) / 2 title 'ideal, (1 + vin / 0.8 V) / 2' linecolor rgb '#888888', \
            \$sweep using 1:2 title 'transistors' with points pointtype 7 pointsize 0.8 linecolor rgb '#204a87'
        set origin 0, 0
        set size 1, 0.40
        set yrange \[-0.012:0.012\]
        set ytics 0.005
        set format x '%g'
        set xlabel 'DC input (share of full scale, 0.8 V differential)'
        set ylabel 'Density - ideal'
        set key bottom left
        plot 0.01 title 'limit +-0.01' linecolor rgb '#cc0000' dashtype 2, -0.01 notitle linecolor rgb '#cc0000' dashtype 2, \
            \$sweep using 1:3 title 'error' with linespoints pointtype 7 pointsize 0.8 linecolor rgb '#204a87'
        unset multiplot
    "
} message]} {
    puts stderr $message
    incr failed
}

# Draw the boost step
if {[catch {
    set record [read_record runs/boost_step_tt.csv]
    set title "Boost step, extracted first OTA, tt: rout ratio [format %.0f [first $record rout_ratio]],\
        ring [format %.2f [first $record ring_pct]] %"
    set source [run_label $record]
    set ends [lmap flag [column $record p2_end] {expr {$flag == 1}}]
    set gates {}
    foreach name {time_us gna_move_mv gnb_move_mv gpa_move_mv gpb_move_mv} {
        lappend gates [lmap value [column $record $name] keep $ends {
            if {!$keep} continue
            set value
        }]
    }
    draw doc/boost_step.png "[block wave [column $record time_us] [column $record vout_step_mv] \
            [column $record iout_boost_na] [column $record iout_plain_na]][block gates {*}$gates]
        set multiplot title \"[quoted $title]\\n[quoted $source]\" noenhanced
        set lmargin 10
        set rmargin 10
        set grid
        set xrange \[28:50\]
        set origin 0, 0.45
        set size 1, 0.47
        set format x ''
        set key at graph 0.98, graph 0.58 right top
        set ylabel 'Output current (nA)'
        set y2label 'Output step (mV)'
        set y2range \[-20:160\]
        set y2tics 50
        set ytics nomirror
        plot \$wave using 1:3 title 'boosted' with lines linecolor rgb '#204a87', \
            \$wave using 1:4 title 'plain (boost held)' with lines linecolor rgb '#888888', \
            \$wave using 1:2 axes x1y2 title 'output step, each side' with lines linecolor rgb '#cc0000' dashtype 2
        set origin 0, 0
        set size 1, 0.47
        unset y2label
        unset y2tics
        set ytics mirror
        set format x '%g'
        set xlabel 'Time (us)'
        set ylabel 'Gate move (mV)'
        set key right center horizontal maxcols 2
        plot \$gates using 1:2 title 'gna' with linespoints pointtype 7 pointsize 0.5, \
            \$gates using 1:3 title 'gnb' with linespoints pointtype 7 pointsize 0.5, \
            \$gates using 1:4 title 'gpa' with linespoints pointtype 7 pointsize 0.5, \
            \$gates using 1:5 title 'gpb' with linespoints pointtype 7 pointsize 0.5
        unset multiplot
    "
} message]} {
    puts stderr $message
    incr failed
}

if {$failed} {
    puts stderr "plots: $failed plots failed"
    exit 1
}
puts "plots: every plot drawn"
