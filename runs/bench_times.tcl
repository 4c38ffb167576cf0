# Bench run times from one signoff run's folder
#
# tclsh runs/bench_times.tcl FOLDER COMMIT CI_SECONDS CI_COMMAND CONDITIONS > runs/bench_times.csv
# FOLDER is a signoff run's folder (build/signoff/dsm from .ci/run). A run starts when signoff
# writes its first command line (run.log.cmd for a deck, command.log.cmd for a command bench) and
# ends at the last file written in its folder, so a post script's time is counted and a run's wait
# for a free core is not. The times are file times, to the second. The last row is the whole
# .ci/run, whose time and command are given.

package require math::statistics

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh runs/bench_times.tcl FOLDER COMMIT CI_SECONDS CI_COMMAND CONDITIONS"
    exit 2
}
lassign $argv folder commit ci_seconds ci_command conditions
set spec [file join $folder spec]
if {![file isdirectory $spec]} {
    puts stderr "bench_times: $spec is not a folder"
    exit 1
}

proc field {text} {
    if {[string match {*[,\"]*} $text]} {
        return "\"[string map {\" \"\"} $text]\""
    }
    return $text
}

# The configuration's name is the folder's, as signoff names it
set command "signoff run signoff/[file tail [file normalize $folder]].toml"

puts "bench,runs,median_run_s,slowest_run_s,slowest_run,commit,command,conditions"
set benches [lsort [glob -nocomplain -types d -directory $spec *]]
if {$benches eq ""} {
    puts stderr "bench_times: no bench folder in $spec"
    exit 1
}
foreach bench $benches {
    set times {}
    set slowest ""
    set worst -1
    foreach run [lsort [glob -nocomplain -types d -directory $bench *]] {
        set commands [glob -nocomplain -types f -directory $run *.log.cmd]
        if {$commands eq ""} {
            puts stderr "bench_times: $run has no command line (*.log.cmd)"
            exit 1
        }
        set begin [lindex [lsort -integer [lmap line $commands {file mtime $line}]] 0]
        set end 0
        foreach written [glob -nocomplain -types f -directory $run *] {
            set end [expr {max($end, [file mtime $written])}]
        }
        set seconds [expr {$end - $begin}]
        lappend times $seconds
        if {$seconds > $worst} {
            set worst $seconds
            set slowest [file tail $run]
        }
    }
    if {$times eq ""} {
        puts stderr "bench_times: $bench has no run"
        exit 1
    }
    set median [math::statistics::median $times]
    puts [join [list [file tail $bench] [llength $times] [format %.0f $median] $worst $slowest \
        $commit [field $command] [field $conditions]] ,]
}
puts [join [list ".ci/run whole" 1 $ci_seconds $ci_seconds "" $commit \
    [field $ci_command] [field $conditions]] ,]
