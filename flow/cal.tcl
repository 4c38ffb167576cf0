# Calibration logic through the stock OpenROAD flow

set root [file normalize [file join [file dirname [info script]] ..]]
set started [clock seconds]

proc progress {message} {
    global started
    puts "cal_flow: [format %4d [expr {[clock seconds] - $started}]] s  $message"
    flush stdout
}

proc fail {message} {
    puts stderr "cal_flow: FAIL: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc show_tail {path lines} {
    if {[file exists $path]} {
        foreach line [lrange [split [string trimright [read_text $path] \n] \n] end-[expr {$lines - 1}] end] {
            puts stderr "  $line"
        }
    }
}

# Find the flow, the kit and the RTL
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set flow_home [file normalize $env(FLOW_HOME)]
if {![file exists $flow_home/Makefile]} {
    fail "no flow at $flow_home"
}
set rtl $root/rtl/dsm_cal.sv
set sdc $root/flow/cal.sdc
foreach path [list $rtl $sdc] {
    if {![file exists $path]} {
        fail "missing $path"
    }
}
# Take the kit's slow view below the lowest supply and its fast view above the highest
# The kit has no view at 125 C, so the slow corner is the one at 100 C.
set liberty_dir $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corner_libs [dict create \
    slow $liberty_dir/sky130_fd_sc_hd__ss_100C_1v60.lib \
    fast $liberty_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib]
dict for {corner lib} $corner_libs {
    if {![file exists $lib]} {
        fail "missing $corner Liberty $lib"
    }
}

# Start an empty work folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)/cal_flow]
} else {
    set work $root/build/flow/run
}
file delete -force $work
file mkdir $work
set log $work/flow.log
progress "work folder $work"

# Write the design's configuration
# Both corners are repaired in the flow, not only the platform's typical one.
write_text $work/config.mk [string map [list \
    @RTL@ $rtl \
    @SDC@ $sdc \
    @SLOW@ [dict get $corner_libs slow] \
    @FAST@ [dict get $corner_libs fast]] {export DESIGN_NAME = dsm_cal
export PLATFORM = sky130hd

export VERILOG_FILES = @RTL@
export SDC_FILE = @SDC@
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export SLOW_LIB_FILES = @SLOW@
export FAST_LIB_FILES = @FAST@
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export TNS_END_PERCENT = 100
}]

# Copy the platform's DRC deck to run on one thread
set deck_text [read_text $flow_home/platforms/sky130hd/drc/sky130hd.lydrc]
if {[regsub -all {threads\(\d+\)} $deck_text {threads(1)} deck_text] == 0} {
    fail "no thread count in the platform's DRC deck"
}
write_text $work/sky130hd.lydrc $deck_text

# Run the flow stage by stage
# Make runs in the work folder rather than in FLOW_HOME, so that files which the tools write in
# their current folder stay out of the installed flow.
set make [list make -C $work -f $flow_home/Makefile \
    DESIGN_CONFIG=$work/config.mk \
    FLOW_HOME=$flow_home \
    WORK_HOME=$work \
    NUM_CORES=2 \
    KLAYOUT_DRC_FILE=$work/sky130hd.lydrc]
foreach stage {synth floorplan place cts route finish drc} {
    set stage_start [clock seconds]
    if {[catch {exec {*}$make $stage >>& $log} message]} {
        puts stderr "cal_flow: $stage failed, last lines of $log:"
        show_tail $log 30
        fail "flow stage $stage"
    }
    progress "$stage done ([expr {[clock seconds] - $stage_start}] s)"
}

set results $work/results/sky130hd/dsm_cal/base
set reports $work/reports/sky130hd/dsm_cal/base
set logs $work/logs/sky130hd/dsm_cal/base

# Read the detailed router's violations after its last pass
set route_log [read_text $logs/5_2_route.log]
set route_counts [regexp -all -inline {Number of violations = (\d+)} $route_log]
if {[llength $route_counts] == 0} {
    fail "no violation count in $logs/5_2_route.log"
}
set route_violations [lindex $route_counts end]

# Read the KLayout DRC markers
set drc_text [string trim [read_text $reports/6_drc_count.rpt]]
if {![string is integer -strict $drc_text]} {
    fail "unreadable DRC count in $reports/6_drc_count.rpt"
}
set drc_violations $drc_text

# Read the antenna check after the router's last repair
set antenna_counts [regexp -all -inline {Found (\d+) net violations} $route_log]
if {[llength $antenna_counts] == 0} {
    fail "no antenna check in $logs/5_2_route.log"
}
set antenna_violations [lindex $antenna_counts end]
progress "router $route_violations, DRC $drc_violations, antenna $antenna_violations violations"

# Read the cell count and area from the final report
set final_log [read_text $logs/6_report.log]
if {![regexp {Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization} $final_log -> area utilization]} {
    fail "no design area in $logs/6_report.log"
}
foreach {label pattern} {total {^\s*Total\s+(\d+)} fill {^\s*Fill cell\s+(\d+)} tap {^\s*Tap cell\s+(\d+)}} {
    if {![regexp -line $pattern $final_log -> count]} {
        fail "no $label cell count in $logs/6_report.log"
    }
    dict set usage $label $count
}
set cells [expr {[dict get $usage total] - [dict get $usage fill] - [dict get $usage tap]}]
progress "$cells cells besides fill and taps, $area um2 at $utilization % utilization"

# Time the routed design at each corner with its Liberty alone
# Setup slack here includes the reset's recovery checks and hold slack its removal checks. Both
# corners read the one parasitic extraction that the flow makes.
foreach corner {slow fast} {
    set script $work/sta_$corner.tcl
    write_text $script [string map [list \
        @ODB@ $results/6_final.odb \
        @LIB@ [dict get $corner_libs $corner] \
        @SDC@ $sdc \
        @SPEF@ $results/6_final.spef] {
read_db @ODB@
read_liberty @LIB@
read_sdc @SDC@
read_spef @SPEF@
set_propagated_clock [all_clocks]
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"
}]
    set sta_log $work/sta_$corner.log
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script >& $sta_log} message]} {
        puts stderr "cal_flow: timing at $corner failed, last lines of $sta_log:"
        show_tail $sta_log 30
        fail "timing at $corner"
    }
    set sta_text [read_text $sta_log]
    foreach check {setup hold} {
        if {![regexp -line "^${check}_slack (\\S+)\$" $sta_text -> slack]
                || ![string is double -strict $slack] || abs($slack) > 1e6} {
            fail "no $check slack at $corner in $sta_log"
        }
        dict set slacks $check $corner $slack
    }
    progress "$corner: setup [dict get $slacks setup $corner] ns, hold [dict get $slacks hold $corner] ns"
}

# Print the figures
# violations counts the detailed router's violations after its last pass, the markers of the flow's
# KLayout DRC deck (metal, via and grid rules) on the final GDS, and the nets that break the antenna
# rule after routing.
puts "route_violations = $route_violations"
puts "drc_violations = $drc_violations"
puts "antenna_violations = $antenna_violations"
puts "violations = [expr {$route_violations + $drc_violations + $antenna_violations}]"
foreach check {setup hold} {
    foreach corner {slow fast} {
        puts [format "%s_%s_ns = %.4f" $check $corner [dict get $slacks $check $corner]]
    }
    puts [format "%s_ns = %.4f" $check [tcl::mathfunc::min {*}[dict values [dict get $slacks $check]]]]
}
puts "cells = $cells"
puts "area_um2 = $area"
progress "done"
