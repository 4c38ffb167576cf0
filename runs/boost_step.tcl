# Boost step waveform at tt
#
# tclsh runs/boost_step.tcl [-collect]
# The bench saves its waveforms but writes no data file, so its deck is run a second time from a
# copy of the run folder with a wrdata line added after the transient. With -collect, the record
# is written again from the last run's folders. The figures, commit and command are on the first
# row.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set collect [expr {$argv eq "-collect"}]
if {$argv ne "" && !$collect} {
    puts stderr "usage: tclsh runs/boost_step.tcl \[-collect\]"
    exit 2
}

set out [file join build signoff boost_step_wave]
set scratch [file join build sheet boost_step]
set log [file join build signoff boost_step_wave.log]
set record [file join runs boost_step_tt.csv]
set command [list signoff sim signoff/dsm.toml boost_step --corner tt --out $out]
set tclk 976.5625e-9
set vectors {v(outp_b) v(outn_b) i(VOPB) i(VONB) i(VOPH) i(VONH)
    v(xboost.gna) v(xboost.gnb) v(xboost.gpa) v(xboost.gpb)}

# Quote a field for the record
proc field {text} {
    if {[string match {*[,\"]*} $text]} {
        return "\"[string map {\" \"\"} $text]\""
    }
    return $text
}

# Read the figures that a run printed
proc figures {path names} {
    set found [dict create]
    set channel [open $path r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value]
            && $name in $names && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    close $channel
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path prints no $name"
        }
    }
    return $found
}

# Refuse changed circuits, layout or bench, and note any other change
# A collection takes the commit and the tree that its log names, because nothing runs again.
if {$collect} {
    if {[catch {open $log r} channel]} {
        puts stderr "boost_step: $log is missing, so there is nothing to collect"
        exit 1
    }
    set output [read $channel]
    close $channel
    if {![regexp -line {^boost_step: commit (\S+), tree (.*)$} $output -> commit tree]} {
        puts stderr "boost_step: $log names no commit"
        exit 1
    }
} else {
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain -- circuits layout benches/boost_step.sp] ne ""} {
        puts stderr "boost_step: the circuits, layout or boost_step bench differ from $commit"
        exit 1
    }
    set changed [lmap line [split [exec git status --porcelain --untracked-files=no] "\n"] {
        string range $line 3 end
    }]
    set untracked [exec git ls-files --others --exclude-standard]
    set tree "as committed"
    if {$changed ne ""} {
        set tree "as committed in circuits and layout, uncommitted changes to [join $changed { }]"
    }
    if {$untracked ne ""} {
        append tree ", [llength [split $untracked "\n"]] untracked files"
    }
}

# Run the bench through signoff
if {!$collect} {
    puts "boost_step: commit $commit, tree $tree"
    puts "boost_step: [join $command { }]"
    flush stdout
    set failed [catch {exec {*}$command 2>@1} output]
    puts $output
    file mkdir [file dirname $log]
    set channel [open $log w]
    puts $channel "boost_step: commit $commit, tree $tree\n$output"
    close $channel
    if {$failed} {
        puts stderr "boost_step: signoff sim failed"
        exit 1
    }
}

# Read the run's figures
set folder [file join $out spec boost_step tt]
set names {rout_ratio ring_pct plain_gain_db}
if {[catch {figures [file join $folder run.log] $names} measured]} {
    puts stderr "boost_step: $measured"
    exit 1
}

# Copy the deck, add the data file and run the copy on one thread
if {!$collect} {
    file delete -force $scratch
    file mkdir $scratch
    foreach path [glob -types f -directory $folder *.sp *.spice] {
        file copy $path $scratch
    }
    file copy [file join $out spice .spiceinit] $scratch
    set channel [open [file join $scratch run.sp] r]
    set deck [split [read $channel] "\n"]
    close $channel
    set saves [lsearch -all -regexp $deck {^\.save }]
    set transients [lsearch -all -regexp $deck {^tran }]
    if {[llength $saves] != 1 || [llength $transients] != 1} {
        puts stderr "boost_step: the deck has [llength $saves] .save and [llength $transients] tran lines, not one of each"
        exit 1
    }
    lset deck $saves ".save [join $vectors { }]"
    set deck [linsert $deck [expr {$transients + 1}] "set wr_singlescale" "set wr_vecnames" \
        "wrdata boost_wave.txt [join $vectors { }]"]
    set channel [open [file join $scratch run.sp] w]
    puts -nonewline $channel [join $deck "\n"]
    close $channel

    puts "boost_step: running the copy in $scratch"
    flush stdout
    if {[catch {exec sh -c "cd $scratch && ngspice -b run.sp > run.log 2>&1"} message]} {
        puts stderr "boost_step: ngspice failed on the copy: $message"
        exit 1
    }
    if {[catch {figures [file join $scratch run.log] $names} copied]} {
        puts stderr "boost_step: $copied"
        exit 1
    }
    foreach name $names {
        puts "boost_step: $name = [dict get $measured $name] (signoff run), [dict get $copied $name] (copy)"
        if {[dict get $measured $name] != [dict get $copied $name]} {
            puts stderr "boost_step: the copy differs from the signoff run on $name"
            exit 1
        }
    }
}

# Read the waveforms
set channel [open [file join $scratch boost_wave.txt] r]
gets $channel header
set columns [regexp -all -inline {\S+} $header]
if {[lrange $columns 1 end] ne [lrange $vectors 0 end]} {
    puts stderr "boost_step: boost_wave.txt holds '$header'"
    exit 1
}
set times {}
set rows {}
while {[gets $channel line] >= 0} {
    set values [regexp -all -inline {\S+} $line]
    if {[llength $values] != [llength $columns]} {
        puts stderr "boost_step: boost_wave.txt holds a short line '$line'"
        exit 1
    }
    lappend times [lindex $values 0]
    lappend rows [lrange $values 1 end]
}
close $channel

# Interpolate linearly at one time
proc sample {time} {
    global times rows
    set high [lsearch -sorted -real -bisect $times $time]
    if {$high < 0} {
        set high 0
    }
    set low $high
    if {$high < [llength $times] - 1} {
        incr high
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set share [expr {$t1 > $t0 ? ($time - $t0) / ($t1 - $t0) : 0.0}]
    return [lmap a [lindex $rows $low] b [lindex $rows $high] {expr {$a + $share * ($b - $a)}}]
}

# Take the boost gates' moves from the end of phase 2 before the step
# The bench steps the outputs 31 clocks and 200 ns in, reads the gates 3 ns before each clock
# edge, and steps the held amplifier's input at clock 51, which ends the window.
set before [sample [expr {31 * $tclk - 3e-9}]]
set origin [lrange $before 6 9]

# Sample ten points a clock from clock 29 to clock 51, the first at the end of phase 2
set channel [open $record w]
puts $channel [join {time_us p2_end vout_step_mv iout_boost_na iout_plain_na gna_move_mv gnb_move_mv
    gpa_move_mv gpb_move_mv rout_ratio ring_pct plain_gain_db commit command tree} ,]
set count 0
for {set k 290} {$k <= 510} {incr k} {
    set time [expr {$k * $tclk / 10 - 3e-9}]
    lassign [sample $time] outp outn ipb inb iph inh gna gnb gpa gpb
    set moves [lmap value [list $gna $gnb $gpa $gpb] start $origin {
        format %.3f [expr {1e3 * ($value - $start)}]
    }]
    set line [list [format %.4f [expr {1e6 * $time}]] [expr {$k % 10 == 0}] \
        [format %.2f [expr {1e3 * (($outp - $outn) / 2)}]] \
        [format %.3f [expr {1e9 * ($ipb - $inb) / 2}]] \
        [format %.3f [expr {1e9 * ($iph - $inh) / 2}]] {*}$moves]
    if {$count == 0} {
        lappend line [dict get $measured rout_ratio] [dict get $measured ring_pct] \
            [dict get $measured plain_gain_db] $commit [field [join $command { }]] [field $tree]
    } else {
        lappend line "" "" "" "" "" ""
    }
    puts $channel [join $line ,]
    incr count
}
close $channel
puts "boost_step: $count rows written to $record"
