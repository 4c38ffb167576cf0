# Crossing runs and their record
#
# tclsh crossings/run.tcl GROUP SIGNOFF-SIM-ARGUMENTS...
# Runs one signoff sim command on the crossing configuration, then appends every figure that its
# runs printed, and signoff's line for each row, to runs/crossings.csv with the commit and command.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh crossings/run.tcl GROUP BENCH ... \[signoff sim options\]"
    exit 2
}
set group [lindex $argv 0]
set arguments [lrange $argv 1 end]
set out [file join build crossings $group]
set record [file join runs crossings.csv]

# Name the commit, and refuse a tree that differs from it
set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain --untracked-files=no -- circuits benches meas crossings layout signoff] ne ""} {
    puts stderr "crossings: the tree differs from $commit, so its figures would name the wrong commit"
    exit 1
}

# Quote a field for the record
proc field {text} {
    return "\"[string map {\" \"\"} $text]\""
}

# Run the command
set command [concat signoff sim crossings/dsm_crossings.toml $arguments --out $out]
puts "crossings: $group: $command"
flush stdout
set status [catch {exec {*}$command 2>@1} output]
set log [file join build crossings $group.log]
file mkdir [file dirname $log]
set channel [open $log w]
puts $channel $output
close $channel
puts $output

# Collect the figures of every run folder
set rows {}
foreach runlog [lsort [glob -nocomplain -directory [file join $out spec] */*/run.log]] {
    set bench [file tail [file dirname [file dirname $runlog]]]
    set where [file tail [file dirname $runlog]]
    set channel [open $runlog r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    if {![dict size $figures]} {
        lappend rows [list $bench $where "" "" "no figure in $runlog"]
    }

    # Keep the last value of a name that a run prints more than once
    dict for {name value} $figures {
        lappend rows [list $bench $where $name $value ""]
    }
}

# Keep signoff's line for each row, misses and failures too
foreach line [split $output "\n"] {
    if {[regexp {^row (\S+), (.*)$} $line -> row verdict]} {
        lappend rows [list "" "" $row "" $verdict]
    }
}
if {$status && ![llength $rows]} {
    lappend rows [list "" "" "" "" "signoff sim failed: [lindex [split $output "\n"] end]"]
}

# Append to the record
set new [expr {![file exists $record]}]
set channel [open $record a]
if {$new} {
    puts $channel "commit,group,bench,run,figure,value,signoff,command"
}
foreach row $rows {
    lassign $row bench where name value verdict
    puts $channel [join [list $commit $group $bench $where $name $value [field $verdict] [field $command]] ,]
}
close $channel
puts "crossings: $group: [llength $rows] lines added to $record"
exit [expr {$status ? 1 : 0}]
