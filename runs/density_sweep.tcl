# Ones-density sweep at tt
#
# tclsh runs/density_sweep.tcl [-collect]
# With -collect, the record is written again from the sweep's last run folder.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set collect [expr {$argv eq "-collect"}]
if {$argv ne "" && !$collect} {
    puts stderr "usage: tclsh runs/density_sweep.tcl \[-collect\]"
    exit 2
}

set points {-0.9 -0.7 -0.5 -0.3 -0.1 0.1 0.3 0.5 0.7 0.9}
set out [file join build signoff density_sweep]
set log [file join build signoff density_sweep.log]
set record [file join runs density_sweep.csv]
set command [list signoff sim signoff/dsm.toml density --corner tt --at xin=[join $points ,] \
    -j 2 --out $out]

# Quote a field for the record
proc field {text} {
    if {[string match {*[,\"]*} $text]} {
        return "\"[string map {\" \"\"} $text]\""
    }
    return $text
}

# Refuse changed circuits, layout or density bench, and note any other change
# A collection takes the commit and the tree that its log names, because nothing runs again.
set watched {circuits layout benches/density.sp meas/density.tcl meas/density_post.tcl}
if {$collect} {
    if {[catch {open $log r} channel]} {
        puts stderr "density_sweep: $log is missing, so there is nothing to collect"
        exit 1
    }
    set output [read $channel]
    close $channel
    if {![regexp -line {^density_sweep: commit (\S+), tree (.*)$} $output -> commit tree]} {
        puts stderr "density_sweep: $log names no commit"
        exit 1
    }
} else {
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain -- {*}$watched] ne ""} {
        puts stderr "density_sweep: the circuits, layout or density bench differ from $commit"
        exit 1
    }
    set changed [lmap line [split [exec git status --porcelain --untracked-files=no] "\n"] {
        string range $line 3 end
    }]
    set untracked [exec git ls-files --others --exclude-standard]
    if {$changed eq ""} {
        set tree "as committed"
    } else {
        set tree "as committed in circuits and layout, uncommitted changes to [join $changed { }]"
    }
    if {$untracked ne ""} {
        append tree ", [llength [split $untracked "\n"]] untracked files"
    }
}

# Run the sweep, two runs at a time
if {!$collect} {
    puts "density_sweep: commit $commit, tree $tree"
    puts "density_sweep: [join $command { }]"
    flush stdout
    set output "density_sweep: commit $commit, tree $tree\n"
    set pipe [open "|[join $command { }] 2>@1" r]
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        append output $line "\n"
    }
    if {[catch {close $pipe}]} {
        append output "density_sweep: signoff sim exited with an error\n"
        puts "density_sweep: signoff sim exited with an error"
    }
    file mkdir [file dirname $log]
    set channel [open $log w]
    puts -nonewline $channel $output
    close $channel
}

# Read each point's figures from its run folder
set rows {}
set missing 0
foreach xin $points {
    set folder [file join $out spec density tt_xin_$xin]
    set figures [dict create]
    foreach name {run.log post.log} {
        set path [file join $folder $name]
        if {![file exists $path]} {
            continue
        }
        set channel [open $path r]
        foreach line [split [read $channel] "\n"] {
            if {[regexp {^\s*(ones|density|err)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
                dict set figures $name $value
            }
        }
        close $channel
    }
    set ideal [format %.6f [expr {(1 + $xin) / 2}]]
    set vin [format %.0f [expr {800 * $xin}]]
    if {[dict size $figures] == 3} {
        lappend rows [list $xin $vin [dict get $figures ones] 256 [dict get $figures density] \
            $ideal [dict get $figures err] ""]
    } else {
        incr missing
        lappend rows [list $xin $vin "" 256 "" $ideal "" "no ones, density and err in $folder"]
    }
}

# Write the record, failed points too
set channel [open $record w]
puts $channel "xin,vin_mv,ones,counted,density,ideal,err,note,commit,command,tree"
foreach row $rows {
    puts $channel [join [concat [lmap value $row {field $value}] \
        [list $commit [field [join $command { }]] [field $tree]]] ,]
}
close $channel
puts "density_sweep: [llength $rows] points written to $record, $missing without a figure"
exit [expr {$missing ? 1 : 0}]
