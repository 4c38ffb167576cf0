# Bench run times and CPU from one signoff run's folder
#
# tclsh runs/bench_times.tcl FOLDER COMMIT CI_SECONDS CI_CPU_SECONDS CPU_RECORD CI_COMMAND CONDITIONS \
#     T_REF_SECONDS T_REF_CPU_SECONDS CORES > runs/bench_times.csv
# FOLDER is a signoff run's folder (build/signoff/dsm from .ci/run). A run starts when signoff
# writes its first command line (run.log.cmd for a deck, command.log.cmd for a command bench) and
# ends at the last file written in its folder, so a post script's time is counted and a run's wait
# for a free core is not. The times are file times, to the second. CPU_RECORD is what
# runs/cpu_sampler.tcl wrote during the same run: a bench's CPU is the user plus system time of the
# processes that ran in its run folders. The planted faults' runs follow the benches, and the last
# row is the whole .ci/run, whose time, CPU (user plus system of every process, from time) and
# command are given. Then come t_ref, the reference density run measured alone on the same machine,
# and the ratio of the whole run's CPU to it, the figure that the CPU budget bounds.

package require math::statistics

if {[llength $argv] != 10} {
    puts stderr "usage: tclsh runs/bench_times.tcl FOLDER COMMIT CI_SECONDS CI_CPU_SECONDS CPU_RECORD CI_COMMAND CONDITIONS T_REF_SECONDS T_REF_CPU_SECONDS CORES"
    exit 2
}
lassign $argv folder commit ci_seconds ci_cpu cpu_record ci_command conditions tref_seconds tref_cpu cores
foreach value [list $ci_seconds $ci_cpu $tref_seconds $tref_cpu $cores] {
    if {![string is double -strict $value] || $value <= 0} {
        puts stderr "bench_times: '$value' is not a positive number"
        exit 1
    }
}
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

# Read the sampled CPU, keeping each process's last sample, and add it up by run folder
if {[catch {open $cpu_record r} channel]} {
    puts stderr "bench_times: cannot read $cpu_record"
    exit 1
}
set number 0
foreach line [split [read $channel] "\n"] {
    incr number
    if {$line eq ""} continue
    if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]]} {
        puts stderr "bench_times: $cpu_record line $number is not 'process folder seconds'"
        exit 1
    }
    lassign $line process run seconds
    set last($process) [list [file normalize $run] $seconds]
}
close $channel
foreach {process entry} [array get last] {
    lassign $entry run seconds
    if {![info exists cpu($run)]} {
        set cpu($run) 0.0
    }
    set cpu($run) [expr {$cpu($run) + $seconds}]
}

# Write one row for the runs of each bench folder
proc bench_row {bench label} {
    global commit command conditions cpu
    set times {}
    set slowest ""
    set worst -1
    set used 0.0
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
        set key [file normalize $run]
        if {![info exists cpu($key)]} {
            puts stderr "bench_times: the CPU record holds no process of $run"
            exit 1
        }
        set used [expr {$used + $cpu($key)}]
    }
    if {$times eq ""} {
        puts stderr "bench_times: $bench has no run"
        exit 1
    }
    set median [math::statistics::median $times]
    puts [join [list $label [llength $times] [format %.0f $median] $worst $slowest [format %.0f $used] \
        $commit [field $command] [field $conditions]] ,]
}

# The configuration's name is the folder's, as signoff names it
set command "signoff run signoff/[file tail [file normalize $folder]].toml"

puts "bench,runs,median_run_s,slowest_run_s,slowest_run,cpu_s,commit,command,conditions"
set benches [lsort [glob -nocomplain -types d -directory $spec *]]
if {$benches eq ""} {
    puts stderr "bench_times: no bench folder in $spec"
    exit 1
}
foreach bench $benches {
    bench_row $bench [file tail $bench]
}
foreach fault [lsort [glob -nocomplain -types d -directory [file join $folder faults] *]] {
    foreach bench [lsort [glob -nocomplain -types d -directory [file join $fault run spec] *]] {
        bench_row $bench "fault [file tail $fault] ([file tail $bench])"
    }
}
puts [join [list ".ci/run whole" 1 $ci_seconds $ci_seconds "" $ci_cpu $commit \
    [field $ci_command] [field "$conditions; $cores cores"]] ,]

# Reference run and the ratio of the whole run's CPU to it
set reference "signoff sim signoff/dsm.toml density --corner tt --at xin=0.5"
puts [join [list "t_ref" 1 $tref_seconds $tref_seconds "" $tref_cpu 071e68a [field $reference] \
    [field "clean checkout of 071e68a, alone on the same machine, $cores cores"]] ,]
puts [join [list "CI CPU over t_ref" 1 "" "" "" [format %.1f [expr {$ci_cpu / double($tref_cpu)}]] $commit \
    [field "cpu_s holds the ratio of the .ci/run row's CPU to t_ref's"] [field "$cores cores; at most 30"]] ,]
