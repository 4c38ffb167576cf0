# CPU of each signoff run, sampled from /proc
#
# tclsh runs/cpu_sampler.tcl RECORD STOPFILE
# Once a second, until STOPFILE exists, reads every process and writes to RECORD one line a process
# that has used CPU: its pid and start time, its signoff run folder and its user plus system time in
# seconds. A process belongs to the run whose SIGNOFF_DIR it inherited, or, for a deck that signoff
# starts itself, to the folder of the deck on its command line. Later lines of a process replace
# earlier ones, so it is counted up to its last sample, and one that lived under a second may be
# missed.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh runs/cpu_sampler.tcl RECORD STOPFILE"
    exit 2
}
lassign $argv record stopfile
set ticks [exec getconf CLK_TCK]

proc read_file {path} {
    if {[catch {open $path r} channel]} {
        return ""
    }
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

# Find the signoff run folder of a process
proc run_folder {pid} {
    foreach entry [split [read_file /proc/$pid/environ] "\0"] {
        if {[string match SIGNOFF_DIR=* $entry]} {
            return [string range $entry 12 end]
        }
    }
    foreach word [split [read_file /proc/$pid/cmdline] "\0"] {
        if {[regexp {^(/.*/spec/[^/]+/[^/]+)/[^/]+\.sp$} $word -> folder]} {
            return $folder
        }
    }
    return ""
}

set channel [open $record w]
while {![file exists $stopfile]} {
    foreach path [glob -nocomplain -directory /proc {[0-9]*}] {
        set pid [file tail $path]
        set stat [read_file $path/stat]
        if {$stat eq ""} continue
        # Skip the command name, which may hold spaces, then take utime and stime
        set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
        set cpu [expr {([lindex $fields 11] + [lindex $fields 12]) / double($ticks)}]
        if {$cpu <= 0} continue

        # Key a process by its pid and start time, since pids are reused
        set key $pid:[lindex $fields 19]
        if {![info exists folder($key)]} {
            set folder($key) [run_folder $pid]
        }
        if {$folder($key) ne ""} {
            puts $channel "$key $folder($key) $cpu"
        }
    }
    flush $channel
    after 1000
}
close $channel
