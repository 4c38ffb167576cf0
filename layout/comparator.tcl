# Comparator layout

# Devices: kind, W, L, nf and nets
# A MOS lists its drain, gate and source, a MIM cap its top plate first. The inverters and NANDs
# of the schematic are written out device by device.
set subckt(comparator) {
    XM0   nfet_01v8     0.42 1    1 {tail CLKC VSS}
    XI3N  nfet_01v8     0.42 0.15 1 {set opb VSS}
    XI3P  pfet_01v8     0.84 0.18 1 {set opb VDD}
    XI4N  nfet_01v8     0.42 0.15 1 {reset onb VSS}
    XI4P  pfet_01v8     0.84 0.18 1 {reset onb VDD}
    XSNA  nfet_01v8     0.84 0.15 1 {q set setmid}
    XSNB  nfet_01v8     0.84 0.15 1 {setmid qb VSS}
    XSPA  pfet_01v8     0.84 0.18 1 {q set VDD}
    XSPB  pfet_01v8     0.84 0.18 1 {q qb VDD}
    XRNA  nfet_01v8     0.84 0.15 1 {qb reset resetmid}
    XRNB  nfet_01v8     0.84 0.15 1 {resetmid q VSS}
    XRPA  pfet_01v8     0.84 0.18 1 {qb reset VDD}
    XRPB  pfet_01v8     0.84 0.18 1 {qb q VDD}
    XB1N  nfet_01v8     0.42 0.15 1 {bitn q VSS}
    XB1P  pfet_01v8     0.84 0.18 1 {bitn q VDD}
    XB2N  nfet_01v8     0.42 0.15 1 {BIT bitn VSS}
    XB2P  pfet_01v8     0.84 0.18 1 {BIT bitn VDD}
    XB3N  nfet_01v8     0.42 0.15 1 {bitbn qb VSS}
    XB3P  pfet_01v8     0.84 0.18 1 {bitbn qb VDD}
    XB4N  nfet_01v8     0.42 0.15 1 {BITB bitbn VSS}
    XB4P  pfet_01v8     0.84 0.18 1 {BITB bitbn VDD}
    XB5N  nfet_01v8     0.42 0.15 1 {bsn q VSS}
    XB5P  pfet_01v8     0.84 0.18 1 {bsn q VDD}
    XMN6  nfet_01v8     1    0.15 1 {BS bsn VSS}
    XMP6  pfet_01v8     2    0.18 1 {BS bsn VDD}
}
# Half of the StrongARM with its isolating inverter, drawn for OP and mirrored for ON
# X is the half's own output, Y the other half's, D the input device's drain.
set subckt(comparator_half) {
    XM1   nfet_01v8_lvt 2    0.3  2 {D IN tail}
    XM3   nfet_01v8     1    0.15 1 {X Y D}
    XM5   pfet_01v8     1    0.18 1 {X Y VDD}
    XM7   pfet_01v8     0.42 0.18 1 {X CLKC VDD}
    XM9   pfet_01v8     0.42 0.18 1 {D CLKC VDD}
    XC    cap_mim_m3_1  3    3    1 {X VSS}
    XIN   nfet_01v8     0.42 0.15 1 {XB X VSS}
    XIP   pfet_01v8     0.84 0.18 1 {XB X VDD}
}

# Device groups, a cell each, with their rows from the top: ring, orientation and units
# The input device has two fingers about a shared source, so that it looks the same mirrored,
# and the two halves set the input pair side by side about the axis.
set groups {
    comparator_half {
        subckt comparator_half
        rows {
            - S {XC}
            p S {- XIP XM9 XM7 XM5 -}
            n N {- XIN XM3 -}
            n N {- - - XM1 -}
        }
        front {}
        ports {IN w XB w CLKC w VSS w X e Y e tail e}
    }
    comparator_tail {
        subckt comparator
        rows {
            n N {- XM0 -}
        }
        front {}
        ports {CLKC w tail w CLKC e tail e}
    }
    comparator_latch {
        subckt comparator
        rows {
            p S {- XI3P XSPA XSPB XRPB XRPA XI4P -}
            n N {- XI3N XSNA XSNB XRNB XRNA XI4N -}
        }
        front {XSNA XRNA}
        ports {opb w q w onb e qb e}
    }
    comparator_buffers {
        subckt comparator
        rows {
            p S {- XB5P XMP6 XB1P XB2P XB4P XB3P -}
            n N {- XB5N XMN6 XB1N XB2N XB4N XB3N -}
        }
        front {}
        ports {q w BS w BIT w qb e BITB e}
    }
}

set layoutname comparator
source layout/draw.tcl

# Lanes outward from the widest group: each a net and the instances whose ports it joins
# The lanes mirror each other from the inside out, so that both halves see the same wiring.
set lanes {
    w {opb {xlatch xop} CLKC {xop xtail} q {xbuffers xlatch} VSS {xbuffers xlatch xop xtail}
       VDD {xbuffers xlatch xop}}
    e {onb {xlatch xon} CLKC {xon xtail} qb {xbuffers xlatch} VSS {xbuffers xlatch xon xtail}
       VDD {xbuffers xlatch xon}}
}

# Draw the groups
foreach {name spec} $groups {group $name $spec}
foreach {name spec} $groups {
    lassign [dict get $groupinfo($name) bbox] x1 y1 x2 y2
    set width($name) [expr {$x2 - $x1}]
    set height($name) [expr {$y2 - $y1}]
}

# Stack the buffers, the latch, the StrongARM halves and the tail from the top
# The halves sit a gap apart, mirrored about x = 0, and the tail under the axis.
cellname create comparator
load comparator
set shapes {}
set topwires {}
set gap 1.3
set half [expr {max($width(comparator_buffers) / 2.0, $width(comparator_latch) / 2.0,
                    $gap + $width(comparator_half), $width(comparator_tail) / 2.0)}]
set y 0.0
foreach name {comparator_buffers comparator_latch} inst {xbuffers xlatch} {
    place $inst $name [expr {-$width($name) / 2.0}] $y 1 {}
    set y [expr {$y - $height($name) - 2.0}]
}
place xop comparator_half [expr {-$gap - $width(comparator_half)}] $y 1 {X op Y on D dp IN INP XB opb}
place xon comparator_half $gap $y -1 {X on Y op D dn IN INN XB onb}
set y [expr {$y - $height(comparator_half) - 2.0}]
place xtail comparator_tail [expr {-$width(comparator_tail) / 2.0}] $y 1 {}

# Run the lanes
set count 0
foreach {side nets} $lanes {
    set i 0
    foreach {net insts} $nets {
        lane $net [expr {($side eq "w" ? -1 : 1) * ($half + 1.0 + $i * $pitch)}] $insts
        incr i
    }
    set count [expr {max($count, $i)}]
}
set outer [expr {$half + 1.0 + $count * $pitch}]

# Cross the outputs between the halves in the gap
# OP runs on metal3 and crosses on metal4 at the axis, ON passes under it on metal2. The
# halves' ports face each other at the same heights, X above Y.
proc portheight {inst net} {
    global placed
    lindex [lsearch -inline -index 0 [dict get $placed($inst) ports] $net] 3
}
set upper [portheight xop op]
set lower [portheight xop on]
set jog 0.75
topwire op m3 -$gap $upper 0 $upper
topwire op m4 0 $upper 0 $lower
topwire op m3 0 $lower $gap $lower
topwire on m3 $gap $upper $jog $upper
via on m2 $jog $upper
wire on m2 $jog $upper -$jog $upper $riser
wire on m2 -$jog $upper -$jog $lower $riser
via on m2 -$jog $lower
topwire on m3 -$jog $lower -$gap $lower

# Join the tails across the gap and down the axis to the tail device
set halves [portheight xop tail]
set device [portheight xtail tail]
topwire tail m3 -$gap $halves $gap $halves
topwire tail m4 0 $halves 0 $device
via tail m3 0 $device

# Drop vias where a net's metal3 meets its metal4
foreach a [lsearch -all -inline -index 1 $topwires m3] {
    lassign $a net layer x1 y x2
    foreach b [lsearch -all -inline -index 1 $topwires m4] {
        lassign $b other layer x y1 x y2
        if {$other eq $net && $x >= min($x1, $x2) && $x <= max($x1, $x2) &&
            $y >= min($y1, $y2) && $y <= max($y1, $y2)} {
            via $net m3 $x $y
        }
    }
}

# Label the ports of comparator in the order of its subcircuit
# The supplies are labelled on their outer lanes' stubs. Signal ports run out past the lanes, so
# that the level above reaches them at the cell's edge.
set order {VDD VSS INP INN CLKC BS BIT BITB}
foreach net {VDD VSS} {
    lassign [lsearch -inline -index 0 [lsearch -all -inline -index 1 $topwires m3] $net] net layer x1 y1 x2 y2
    tag $net [expr {$x2 + ($x2 > $x1 ? -0.3 : 0.3)}] $y2 [expr {[lsearch $order $net] + 1}]
}
foreach net [lrange $order 2 end] {
    foreach inst {xop xon xtail xbuffers} {
        set port [lsearch -inline -index 0 [dict get $placed($inst) ports] $net]
        if {$port ne ""} break
    }
    lassign $port net side x y
    set edge [expr {$side eq "w" ? -$outer : $outer}]
    topwire $net m3 $x $y $edge $y
    tag $net [expr {$edge + ($side eq "w" ? 0.3 : -0.3)}] $y [expr {[lsearch $order $net] + 1}]
}

# Write the layout
gds write build/layout/comparator.gds
puts "comparator: wrote build/layout/comparator.gds"
quit -noprompt
