# Model spectrum at -6 dBFS, tt
#
# tclsh runs/model_spectrum.tcl [-run] [-command TEXT RECORD]
# Reads the model bench's record (by default that of signoff sim in its own folder), or with -run
# runs the model bench first. A record from another run is named with the command that made it. Every in-band bin is kept, and above the band the bins are averaged
# in power over groups spaced 100 a decade, so that the plot keeps the noise floor's level. The
# figures, commit and command are on the first row.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set run 0
if {[lindex $argv 0] eq "-run"} {
    set run 1
    set argv [lrange $argv 1 end]
}
set folder [file join build signoff dsm.sim.model]
set source [file join $folder spec model tt sndr.txt]
set command [list signoff sim signoff/dsm.toml model --corner tt]
if {[lindex $argv 0] eq "-command" && [llength $argv] == 3 && !$run} {
    lassign $argv -> command source
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh runs/model_spectrum.tcl \[-run\] \[-command TEXT RECORD\]"
    exit 2
}
set scratch [file join build sheet model_spectrum]
set record [file join runs model_spectrum_tt.csv]
set osr 128
set clock 1.024e6
set per_decade 100

# Quote a field for the record
proc field {text} {
    if {[string match {*[,\"]*} $text]} {
        return "\"[string map {\" \"\"} $text]\""
    }
    return $text
}

# Name the commit and any uncommitted change that the model reads
set commit [exec git rev-parse --short HEAD]
set changed [exec git status --porcelain -- circuits layout model rtl benches/model.tcl \
    benches/model_blocks.tcl benches/model_tb.sv meas/sndr.tcl signoff/dsm.toml]
if {$changed eq ""} {
    set tree "as committed"
} else {
    set names [lmap line [split $changed "\n"] {string range $line 3 end}]
    set tree "uncommitted or untracked: [join $names { }]"
}

# Run the model bench when asked
if {$run} {
    puts "model_spectrum: [join $command { }]"
    flush stdout
    if {[catch {exec {*}$command 2>@1} output]} {
        puts $output
        puts stderr "model_spectrum: signoff sim failed"
        exit 1
    }
    puts $output
    set made "run by runs/model_spectrum.tcl -run"
}
if {![file exists $source]} {
    puts stderr "model_spectrum: $source is missing, so run the model bench first ([join $command { }])"
    exit 1
}
if {!$run} {
    set made "record of an earlier run, written [clock format [file mtime $source] \
        -format {%Y-%m-%d %H:%M} -timezone :UTC] UTC"
}
puts "model_spectrum: measuring $source"
flush stdout

# Measure the record and write its whole spectrum
file mkdir $scratch
set spectrum [file join $scratch spectrum.txt]
file delete -force $spectrum
if {[catch {exec tclsh meas/sndr.tcl -osr $osr -clock $clock -spectrum $spectrum $source 2>@1} output]} {
    puts stderr "model_spectrum: meas/sndr.tcl failed: $output"
    exit 1
}
puts $output
set figures [dict create]
foreach line [split $output "\n"] {
    if {[regexp {^(\w+) = (\S+)} $line -> name value]} {
        dict set figures $name $value
    }
}
foreach name {sndr_db thd_db signal_dbfs fundamental_hz clocks} {
    if {![dict exists $figures $name]} {
        puts stderr "model_spectrum: meas/sndr.tcl printed no $name"
        exit 1
    }
}

# Read the spectrum, one bin a line
set frequencies {}
set levels {}
set channel [open $spectrum r]
while {[gets $channel line] >= 0} {
    if {[string index $line 0] eq "#"} {
        continue
    }
    lassign $line frequency level
    lappend frequencies $frequency
    lappend levels $level
}
close $channel
set bins [llength $levels]
set points [expr {2 * ($bins - 1)}]
if {$points != [dict get $figures clocks]} {
    puts stderr "model_spectrum: $spectrum holds $bins bins for [dict get $figures clocks] clocks"
    exit 1
}
set edge [expr {$points / (2 * $osr)}]

# Keep every in-band bin but DC
set rows {}
for {set bin 1} {$bin <= $edge} {incr bin} {
    lappend rows [list [lindex $frequencies $bin] [lindex $levels $bin] 1]
}

# Average the bins above the band in log-spaced groups
set first [expr {$edge + 1}]
set step [expr {pow(10.0, 1.0 / $per_decade)}]
while {$first < $bins} {
    set last [expr {max($first, int(floor($first * $step)) - 1)}]
    set last [expr {min($last, $bins - 1)}]
    set power 0.0
    set moment 0.0
    for {set bin $first} {$bin <= $last} {incr bin} {
        set share [expr {pow(10.0, [lindex $levels $bin] / 10.0)}]
        set power [expr {$power + $share}]
        set moment [expr {$moment + [lindex $frequencies $bin]}]
    }
    set count [expr {$last - $first + 1}]
    lappend rows [list [format %.3f [expr {$moment / $count}]] \
        [format %.3f [expr {10.0 * log10($power / $count)}]] $count]
    set first [expr {$last + 1}]
}

# Write the record
set channel [open $record w]
puts $channel "frequency_hz,level_dbfs,bins_averaged,sndr_db,thd_db,signal_dbfs,fundamental_hz,clocks,commit,command,made,record,tree"
set tail [list [dict get $figures sndr_db] [dict get $figures thd_db] [dict get $figures signal_dbfs] \
    [dict get $figures fundamental_hz] [dict get $figures clocks] $commit [field [join $command { }]] \
    [field $made] [field $source] [field $tree]]
foreach row $rows {
    puts $channel [join [concat $row $tail] ,]
    set tail [lrepeat [llength $tail] ""]
}
close $channel
puts "model_spectrum: [llength $rows] rows written to $record ($edge in band)"
