# Crossing runs and their record
#
# tclsh crossings/run.tcl [-collect] GROUP SIGNOFF-SIM-ARGUMENTS...
# Runs one signoff sim command on the crossing configuration, then appends every figure that its
# runs, command benches and post scripts printed, and signoff's line for each row, to runs/crossings.csv with
# the commit and command. With -collect, the record is made again from the group's last run.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh crossings/run.tcl \[-collect\] GROUP BENCH ... \[signoff sim options\]"
    exit 2
}
set collect [expr {[lindex $argv 0] eq "-collect"}]
if {$collect} {
    set argv [lrange $argv 1 end]
}
set group [lindex $argv 0]
set arguments [lrange $argv 1 end]
set out [file join build crossings $group]
set record [file join runs crossings.csv]

# Name the commit, and refuse a tree that differs from it
# A collection takes the commit that its log names, because nothing is simulated again.
set log [file join build crossings $group.log]
if {$collect} {
    set channel [open $log r]
    set output [string trimright [read $channel] "\n"]
    close $channel
    if {![regexp {^crossings: commit (\S+)} $output -> commit]} {
        puts stderr "crossings: $log names no commit"
        exit 1
    }
} else {
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no -- circuits benches meas crossings layout signoff] ne ""} {
        puts stderr "crossings: the tree differs from $commit, so its figures would name the wrong commit"
        exit 1
    }
}

# Quote a field for the record
proc field {text} {
    return "\"[string map {\" \"\"} $text]\""
}

# Run the command, or take what its last run printed
set command [concat signoff sim crossings/dsm_crossings.toml $arguments --out $out]
if {$collect} {
    puts "crossings: $group: collecting $log"
    set status [regexp -line {^crossings: signoff sim exited with an error} $output]
} else {
    puts "crossings: $group: $command"
    flush stdout
    set status [catch {exec {*}$command 2>@1} output]
    set output "crossings: commit $commit\n$output"
    if {$status} {
        append output "\ncrossings: signoff sim exited with an error"
    }
    file mkdir [file dirname $log]
    set channel [open $log w]
    puts $channel $output
    close $channel
    puts $output
}

# Collect the figures of every run folder
set rows {}
foreach folder [lsort [glob -nocomplain -type d -directory [file join $out spec] */*]] {
    set bench [file tail [file dirname $folder]]
    set where [file tail $folder]
    set text ""
    foreach path [lmap name {run.log command.log post.log} {file join $folder $name}] {
        if {[file exists $path]} {
            set channel [open $path r]
            append text [read $channel] "\n"
            close $channel
        }
    }
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    if {![dict size $figures]} {
        lappend rows [list $bench $where "" "" "no figure in $folder"]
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
