# Drawing procedures of the layout scripts

# Spacings, in um
set pitch 0.8          ;# track pitch
set track 0.4          ;# width of tracks, trunks and stubs
set riser 0.2          ;# width of metal2 risers
set ringin 0.6         ;# device edge to ring centre
set ringout 0.85       ;# ring centre to the next channel
set gaps {mos 0.7 cap 1.6 res 1.0}          ;# between units of a row
set space {m1 0.14 m2 0.14 m3 0.3 m4 0.3}   ;# least spacing of each metal

# Paint on the 5 nm grid
proc um {v} {return [format %.3fum [expr {round($v * 200) / 200.0}]]}

proc paintbox {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Claim a rectangle for a net, and stop where it comes too close to another net
proc claim {layer net x1 y1 x2 y2} {
    global shapes space
    set s [dict get $space $layer]
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] x1 y1 x2 y2
    foreach shape [lsearch -all -inline -index 0 $shapes $layer] {
        lassign $shape layer other a1 b1 a2 b2
        if {$other ne $net && $x1 < $a2 + $s && $a1 < $x2 + $s && $y1 < $b2 + $s && $b1 < $y2 + $s} {
            error "$net too close to $other on $layer near [format {%.2f %.2f} $x1 $y1] ([format {%.2f %.2f %.2f %.2f} $a1 $b1 $a2 $b2])"
        }
    }
    lappend shapes [list $layer $net $x1 $y1 $x2 $y2]
}

# Find whether a rectangle would leave a gap under the least spacing to the same net's metal
proc notch {layer net x1 y1 x2 y2} {
    global shapes space
    set s [dict get $space $layer]
    foreach shape [lsearch -all -inline -index 0 $shapes $layer] {
        lassign $shape layer other a1 b1 a2 b2
        if {$other ne $net} continue
        set dx [expr {max($a1 - $x2, $x1 - $a2)}]
        set dy [expr {max($b1 - $y2, $y1 - $b2)}]
        if {$dx > 0 && $dy > 0 ? hypot($dx, $dy) < $s : max($dx, $dy) > 0 && max($dx, $dy) < $s} {return 1}
    }
    return 0
}

proc fits {layer net x1 y1 x2 y2} {
    global shapes
    set saved $shapes
    set ok [expr {![catch {claim $layer $net $x1 $y1 $x2 $y2}]}]
    set shapes $saved
    return $ok
}

# Draw a straight wire along a centre line
proc wire {net layer x1 y1 x2 y2 width} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        set r [list [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]]
    } else {
        set r [list [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]]
    }
    claim $layer $net {*}$r
    paintbox $layer {*}$r
}

# Drop a via of the kit on a metal, claiming the pads that it paints
proc via {net lower x y} {
    lassign [dict get {m1 {1 0.26 m2 0.26 0.36 0.36 0.26} m2 {2 0.28 m3 0.38 0.33 0.28 0.38}
                       m3 {3 0.32 m4 0.33 0.33 0.42 0.32}} $lower] n size upper uw uh lw lh
    claim $lower $net [expr {$x - $lw / 2}] [expr {$y - $lh / 2}] [expr {$x + $lw / 2}] [expr {$y + $lh / 2}]
    claim $upper $net [expr {$x - $uw / 2}] [expr {$y - $uh / 2}] [expr {$x + $uw / 2}] [expr {$y + $uh / 2}]
    set h [expr {$size / 2.0}]
    box values [um [expr {$x - $h}]] [um [expr {$y - $h}]] [um [expr {$x + $h}]] [um [expr {$y + $h}]]
    sky130::via${n}_draw
}

# Measure a layer of the cell being edited, or all of it
proc layerbox {{layer ""}} {
    box values -1000um -1000um 1000um 1000um
    select area {*}$layer
    set b [lmap v [select bbox] {expr {$v * 0.005}}]
    select clear
    return $b
}

proc movebox {b ux uy fx fy} {
    lassign $b x1 y1 x2 y2
    lassign [list [expr {$ux + $fx * $x1}] [expr {$ux + $fx * $x2}] [expr {$uy + $fy * $y1}] [expr {$uy + $fy * $y2}]] xa xb ya yb
    list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

proc unionbox {a b} {
    list [expr {min([lindex $a 0], [lindex $b 0])}] [expr {min([lindex $a 1], [lindex $b 1])}] \
         [expr {max([lindex $a 2], [lindex $b 2])}] [expr {max([lindex $a 3], [lindex $b 3])}]
}

# Place a device: one unit from the kit's generator in a cell of its own, drawn once for each
# size. A pin is a net's index, x, y, side (f at the drains' edge, b at the other) and layer. The
# gate contact sits at the drains' edge, or at the other for a back unit. The fingers of a series
# unit form one stack, with the drain at its first diffusion and the source at its last. A stripe
# unit keeps only the poly and the gate contact, which is no device.
proc unit {kind w l nf front {back 0} {series 0} {stripe 0}} {
    global units layoutname
    set cell [string map {. p} "${layoutname}_${kind}_${w}_${l}_${nf}_$front[expr {$back ? "_back" : ""}][expr {$series ? "_series" : ""}][expr {$stripe ? "_stripe" : ""}]"]
    if {[info exists units($cell)]} {return $units($cell)}
    cellname create $cell
    load $cell
    box values 0 0 0 0
    set pins {}
    switch -glob $kind {
        ?fet* {
            # Spread the contacts of short gates so that three risers fit over one unit
            set gtdc [expr {max(0.145, (0.95 - $l) / 2.0)}]
            sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
                [list w $w l $l nf $nf guard 0 topc [expr {!$back}] botc $back gate_to_diffcont $gtdc]]
            # Measure the unit, which the generator centres with its gate contact
            set p [expr {$l + 2 * $gtdc}]
            lassign [layerbox [string index $kind 0]diff] dx1 dy1 dx2 dy2
            lassign [layerbox polycont] gx1 gy1 gx2 gy2
            set xc [expr {($dx1 + $dx2) / 2.0}]
            set yg [expr {($gy1 + $gy2) / 2.0}]
            for {set k 0} {$k <= $nf} {incr k} {
                set x [expr {$xc + ($k - $nf / 2.0) * $p}]
                # Leave the inner diffusions of a stack without pins
                if {$series && $k > 0 && $k < $nf} continue
                if {$k % 2 == 0 && !($series && $k == $nf)} {
                    lappend pins [list 0 $x [expr {$dy2 - 0.16}] f m1]
                } elseif {$front} {
                    lappend pins [list 2 $x [expr {$dy2 - 0.16}] f m1]
                } else {
                    lappend pins [list 2 $x [expr {$dy1 + 0.16}] b m1]
                }
            }
            lappend pins [list 1 [expr {$xc + ($nf == 1 ? 0.0 : -($nf / 2.0 - 1) * $p)}] $yg \
                [expr {$back ? "b" : "f"}] m1]
            # Join the gate contacts of the fingers
            if {$nf > 1} {
                set xe [expr {($nf - 1) / 2.0 * $p + max($l / 2.0 - 0.08, 0.165)}]
                paintbox m1 [expr {$xc - $xe}] [expr {$yg - 0.115}] [expr {$xc + $xe}] [expr {$yg + 0.115}]
            }
            # Take away the diffusion and its contacts short of the gate contact, and fill the gate with poly
            if {$stripe} {
                set gate [string map {_01v8 "" _ ""} $kind]
                lassign [layerbox $gate] gx1 gy1 gx2 gy2
                set ya [expr {$yg > ($dy1 + $dy2) / 2.0 ? $dy1 - 0.5 : $yg + 0.2}]
                set yb [expr {$yg > ($dy1 + $dy2) / 2.0 ? $yg - 0.2 : $dy2 + 0.5}]
                box values [um [expr {$dx1 - 0.5}]] [um $ya] [um [expr {$dx2 + 0.5}]] [um $yb]
                erase [string index $kind 0]diff,[string index $kind 0]diffc,$gate,locali,viali,metal1
                paintbox poly $gx1 $gy1 $gx2 $gy2
            }
            set extent [layerbox]
            # Keep the free slots between the drains of a front unit whose gate is at the back
            set slots {}
            if {$front && $back} {
                for {set k 0} {$k < $nf} {incr k} {lappend slots [expr {$xc + ($k + 0.5 - $nf / 2.0) * $p}]}
            }
            set info [list mos $p $dy2 $yg $slots]
        }
        cap* {
            sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] [list w $w l $l]]
            set plate [layerbox mimcapcontact]
            lassign [layerbox via3] x1 y1 x2 y2
            set strip [list [expr {$x1 - 0.08}] [expr {$y1 - 0.016}] [expr {$x2 + 0.08}] [expr {$y2 + 0.016}]]
            lappend pins [list 0 [expr {([lindex $plate 0] + [lindex $plate 2]) / 2.0}] [expr {[lindex $plate 3] - 0.2}] f m4]
            lappend pins [list 1 [expr {($x1 + $x2) / 2.0}] $y2 f m4]
            # Keep unrelated metal3 clear of the plates (capm.11)
            set bottom [layerbox metal3]
            set extent [unionbox $bottom $strip]
            lset extent 1 [expr {[lindex $extent 1] - 0.6}]
            lset extent 3 [expr {[lindex $extent 3] + 0.6}]
            set info [list cap $bottom $plate $strip]
        }
        res* {
            set res sky130::sky130_fd_pr__${kind}_[string map {. p} [format %.2f $w]]
            ${res}_draw [dict merge [${res}_defaults] [list w $w l $l nx $nf guard 0]]
            lassign [layerbox xpolycontact] x1 y1 x2 y2
            set dx [expr {$nf > 1 ? ($x2 - $x1 - $w) / ($nf - 1) : 0}]
            set top [expr {$y2 - 0.3}]
            set bot [expr {$y1 + 0.3}]
            # Chain the units in series, joining ends at the bottom and the top in turn
            for {set k 0} {$k < $nf - 1} {incr k} {
                set y [expr {$k % 2 ? $top : $bot}]
                set xa [expr {$x1 + $w / 2.0 + $k * $dx}]
                paintbox m1 [expr {$xa - 0.13}] [expr {$y - 0.13}] [expr {$xa + $dx + 0.13}] [expr {$y + 0.13}]
            }
            lappend pins [list 0 [expr {$x1 + $w / 2.0}] $top f m1]
            lappend pins [list 1 [expr {$x1 + $w / 2.0 + ($nf - 1) * $dx}] [expr {$nf % 2 ? $bot : $top}] \
                [expr {$nf % 2 ? "b" : "f"}] m1]
            set extent [layerbox]
            set info [list res]
        }
    }
    set units($cell) [list $cell $extent $pins $info]
}

proc orientation {fx fy} {dict get {1,1 0 -1,1 h 1,-1 v -1,-1 180} $fx,$fy}

# Size a row's units and set them side by side, mirrored east of the axis at x = 0
proc row {devname countname front back list {series {}}} {
    upvar 1 $devname dev $countname count
    global gaps
    set sizes {}
    foreach u $list {
        if {$u in {| -}} {lappend sizes $u; continue}
        # Size a named dummy as one finger of that device, and a stripe as that finger's poly
        if {[string match -?* $u]} {
            lassign $dev([string range $u 1 end]) kind W L nf
            lappend sizes [list $kind [expr {double($W) / $nf}] $L 1 0 0 0]
            continue
        }
        if {[string match ~?* $u]} {
            lassign $dev([string range $u 1 end]) kind W L nf
            lappend sizes [list $kind [expr {double($W) / $nf}] $L 1 0 0 0 1]
            continue
        }
        lassign $dev($u) kind W L nf
        if {[string match res* $kind]} {
            lappend sizes [list $kind $W [expr {double($L) / $nf}] $nf [expr {$u in $front}] 0 0]
        } else {
            if {$nf % $count($u)} {error "$u: $nf fingers do not split into $count($u) units"}
            lappend sizes [list $kind [expr {double($W) / $nf}] $L [expr {$nf / $count($u)}] [expr {$u in $front}] \
                [expr {$u in $back}] [expr {$u in $series}]]
        }
    }
    # Give a dummy one finger of its nearest device
    for {set i 0} {$i < [llength $sizes]} {incr i} {
        for {set d 1} {[lindex $sizes $i] eq "-"} {incr d} {
            foreach j [list [expr {$i - $d}] [expr {$i + $d}]] {
                set s [lindex $sizes $j]
                if {[llength $s] == 7} {lset sizes $i [lreplace $s 3 6 1 0 0 0]; break}
            }
        }
    }
    set x 0.0
    set fx 1
    set axis ""
    set placed {}
    foreach u $list s $sizes {
        if {$u eq "|"} {
            # Centre a row that is mirrored whole
            if {[llength $placed]} {set axis [expr {$x - [dict get $gaps mos] / 2.0}]}
            set fx -1
            continue
        }
        set info [unit {*}$s]
        lassign [lindex $info 1] x1 y1 x2 y2
        if {$fx < 0} {lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2}
        lappend placed [list $u $info [expr {$x - $x1}] $fx]
        set x [expr {$x - $x1 + $x2 + [dict get $gaps [lindex $info 3 0]]}]
    }
    if {$axis eq ""} {set axis [expr {($x - [dict get $gaps [lindex $info 3 0]]) / 2.0}]}
    set axis [expr {round($axis * 200) / 200.0}]
    lmap e $placed {lset e 2 [expr {[lindex $e 2] - $axis}]}
}

# Build a group's cell. Between rows runs a channel of metal3 tracks, one a net for each row.
# Metal2 risers go from pins to tracks or to the ring, and metal4 trunks join a net's tracks. A
# channel's tracks follow the order of their pins, unless the group orders its nets.
proc group {name spec} {
    global subckt shapes pitch track riser ringin ringout groupinfo
    set shapes {}
    foreach {u kind W L nf nets} $subckt([dict get $spec subckt]) {set dev($u) [list $kind $W $L $nf $nets]}
    set rows [dict get $spec rows]
    set back [expr {[dict exists $spec back] ? [dict get $spec back] : {}}]
    set series [expr {[dict exists $spec series] ? [dict get $spec series] : {}}]
    set order [expr {[dict exists $spec order] ? [dict get $spec order] : {}}]
    foreach {ring orient list} $rows {foreach u $list {if {[info exists dev($u)]} {incr count($u)}}}
    set n [expr {[llength $rows] / 3}]

    # Collect units, extents and pins of each row
    set r 0
    foreach {ring orient list} $rows {
        set ringname($r) $ring
        set fy($r) [expr {$orient eq "S" ? -1 : 1}]
        set units($r) [row dev count [dict get $spec front] $back $list $series]
        set box($r) {1e9 1e9 -1e9 -1e9}
        set pins($r) {}
        set shields($r) {}
        foreach e $units($r) {
            lassign $e u info ux fx
            lassign $info cell extent upins uinfo
            set box($r) [unionbox $box($r) [movebox $extent $ux 0 $fx $fy($r)]]
            if {[string index $u 0] in {- ~}} continue
            if {[lindex $uinfo 0] eq "mos"} {
                lassign $uinfo kind p dy2 yg slots
                foreach x $slots {
                    lappend shields($r) [list [expr {$ux + $fx * $x}] [expr {$fy($r) * ($dy2 - 0.16)}] [expr {$fy($r) > 0}] $p]
                }
            }
            foreach pin $upins {
                lassign $pin i x y dir layer
                lappend pins($r) [list [lindex $dev($u) 4 $i] [expr {$ux + $fx * $x}] [expr {$fy($r) * $y}] \
                    [expr {($dir eq "f") == ($fy($r) > 0)}] $layer]
            }
        }
        incr r
    }

    # Find the rings, their supply and sides
    set rings {}
    for {set r 0} {$r < $n} {incr r} {
        set inring($r) -1
        if {$ringname($r) eq "-"} continue
        set pmos [llength [lsearch -all [lmap e $units($r) {lindex $e 1 0}] *_pfet_*]]
        lassign [split $ringname($r) :] ring supply
        if {$supply eq ""} {set supply [expr {$pmos ? "VDD" : "VSS"}]}
        if {$r > 0 && $ringname([expr {$r - 1}]) eq $ringname($r)} {
            lset rings end 1 $r
            lset rings end 3 [unionbox [lindex $rings end 3] $box($r)]
        } else {
            lappend rings [list $r $r $supply $box($r) $pmos]
        }
        set inring($r) [expr {[llength $rings] - 1}]
    }
    set rings [lmap g $rings {
        lassign [lindex $g 3] x1 y1 x2 y2
        lset g 3 [list [expr {floor(($x1 - $ringin) * 100) / 100.0}] [expr {ceil(($x2 + $ringin) * 100) / 100.0}]]
    }]

    # Send each pin to its ring when it is the supply there, else to the channel that it faces.
    # A capacitor's metal4 pin crosses the channel to the track of the row opposite when its net
    # has one there, which saves the net a trunk.
    for {set c 0} {$c <= $n} {incr c} {set tracks($c) {}}
    foreach layer {m1 m4} {
        for {set r 0} {$r < $n} {incr r} {
            set i $inring($r)
            lassign [lindex $rings $i] first last supply
            foreach pin $pins($r) k [lsearch -all $pins($r) *] {
                lassign $pin net x y up on
                if {$on ne $layer} continue
                if {$i >= 0 && $net eq $supply && (($up && $first == $r) || (!$up && $last == $r))} {
                    set sent($r,$k) [list ring $i [expr {$up ? "top" : "bottom"}]]
                    continue
                }
                set c [expr {$up ? $r : $r + 1}]
                set t [list [expr {$up ? "lower" : "upper"}] $net]
                set across [list [expr {$up ? "upper" : "lower"}] $net]
                if {$layer eq "m4" && $across in $tracks($c)} {set t $across}
                if {$t ni $tracks($c)} {lappend tracks($c) $t}
                set sent($r,$k) [list track $c $t]
            }
        }
    }
    for {set r 0} {$r < $n} {incr r} {
        set to($r) [lmap k [lsearch -all $pins($r) *] {set sent($r,$k)}]
    }

    # Stack channels, rings and rows from the top, the upper row's tracks first
    set y 0.0
    for {set r 0} {$r <= $n} {incr r} {
        set k 0
        foreach t [lsort -index 0 -decreasing [lsort -command [list byorder $order] $tracks($r)]] {
            set ty($r,$t) [expr {$y - [incr k] * $pitch}]
        }
        if {$k || ($r > 0 && $r < $n)} {set y [expr {$y - ($k + 1) * $pitch}]}
        if {$r == $n} break
        set i $inring($r)
        if {$i >= 0 && [lindex $rings $i 0] == $r} {
            set y [expr {$y - $ringout}]
            set ringy($i,top) $y
            set y [expr {$y - $ringin}]
        }
        set rowy($r) [expr {floor(($y - [lindex $box($r) 3]) * 100) / 100.0}]
        set y [expr {$rowy($r) + [lindex $box($r) 1]}]
        if {$i >= 0 && [lindex $rings $i 1] == $r} {
            set y [expr {$y - $ringin}]
            set ringy($i,bottom) $y
            set y [expr {$y - $ringout}]
        }
    }

    # Place the units, claiming the plates of capacitors, in a box that holds the outer channels too
    cellname create $name
    load $name
    set bbox [list 1e9 [expr {[llength $tracks($n)] ? $y : 1e9}] -1e9 [expr {[llength $tracks(0)] ? 0.0 : -1e9}]]
    for {set r 0} {$r < $n} {incr r} {
        set uy $rowy($r)
        foreach e $units($r) {
            lassign $e u info ux fx
            lassign $info cell extent upins uinfo
            box values 0 0 0 0
            getcell $cell [orientation $fx $fy($r)] child 0 0 parent [um $ux] [um $uy]
            set bbox [unionbox $bbox [movebox $extent $ux $uy $fx $fy($r)]]
            if {[lindex $uinfo 0] eq "cap"} {
                lassign [lindex $dev($u) 4] top bottom
                claim m3 $bottom {*}[movebox [lindex $uinfo 1] $ux $uy $fx $fy($r)]
                claim m4 $top {*}[movebox [lindex $uinfo 2] $ux $uy $fx $fy($r)]
                claim m4 $bottom {*}[movebox [lindex $uinfo 3] $ux $uy $fx $fy($r)]
            }
            # Short a dummy or a stripe to the ring on its side
            if {[string index $u 0] in {- ~}} {
                lassign $uinfo kind p dy2 yg
                set xs [expr {$p / 2.0 + 0.115}]
                paintbox m1 {*}[movebox [list -$xs [expr {$dy2 - 0.29}] $xs [expr {$yg + 0.115}]] $ux $uy $fx $fy($r)]
                set side [lindex $rings $inring($r) 3 [expr {$ux > 0}]]
                set yb [expr {$uy + $fy($r) * $yg}]
                paintbox m1 $ux [expr {$yb - 0.115}] $side [expr {$yb + 0.115}]
                # Fill the notch that a narrow unit's strap leaves under the ring's port via, which
                # sits at the height of the ring's first row
                set notch [expr {abs($yb - $uy) - 0.245}]
                if {[lindex $rings $inring($r) 0] == $r && $notch > 0 && $notch < 0.14} {
                    paintbox m1 [expr {$side - 0.18}] $uy [expr {$side + 0.18}] $yb
                }
            }
        }
    }

    # Draw the rings with the kit's generator
    foreach g $rings i [lsearch -all $rings *] {
        lassign $g first last supply sides pmos
        lassign $sides x1 x2
        set params [expr {$pmos ? {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
                                : {plus_diff_type psd plus_contact_type psc sub_type pwell}}]
        # Stop the vias of the top and bottom short of the corners, where they would meet the sides
        set cover [expr {int(100 * ($x2 - $x1 - 1.2) / ($x2 - $x1 - 0.17))}]
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($ringy($i,top) + $ringy($i,bottom)) / 2.0}]
        box values [um $cx] [um $cy] [um $cx] [um $cy]
        sky130::guard_ring [expr {$x2 - $x1}] [expr {$ringy($i,top) - $ringy($i,bottom)}] [dict merge \
            $sky130::ruleset $params [list viagl 100 viagr 100 viagt $cover viagb $cover full_metal 1]]
        set bbox [unionbox $bbox [list [expr {$x1 - 0.5}] [expr {$ringy($i,bottom) - 0.5}] \
                                       [expr {$x2 + 0.5}] [expr {$ringy($i,top) + 0.5}]]]
    }
    # Clear the box that the ring generator fixes on the cell
    property FIXED_BBOX ""

    # Draw the risers
    for {set r 0} {$r < $n} {incr r} {
        foreach pin $pins($r) dest $to($r) {
            lassign $pin net x y up layer
            set y [expr {$rowy($r) + $y}]
            if {[lindex $dest 0] eq "ring"} {
                set yt $ringy([lindex $dest 1],[lindex $dest 2])
                set end m1
            } else {
                set key [join [lrange $dest 1 2] ,]
                set yt $ty($key)
                lappend tx($key) $x
                set end m2
            }
            if {$layer eq "m1"} {
                via $net m1 $x $y
                wire $net m2 $x $y $x $yt $riser
                via $net $end $x $yt
                lappend ends($r) [list $x $yt]
            } else {
                wire $net m4 $x $y $x $yt $track
                via $net m3 $x $yt
            }
        }
    }

    # Run a riser of the ring's supply between the two risers of each free slot, as far as the
    # nearer of their tracks, so that the drain and the source of a switch do not face each other
    for {set r 0} {$r < $n} {incr r} {
        foreach shield $shields($r) {
            lassign $shield x y up p
            set i $inring($r)
            set side [expr {$up ? "top" : "bottom"}]
            if {$i < 0 || [lindex $rings $i [expr {$up ? 0 : 1}]] != $r} continue
            set y [expr {$rowy($r) + $y}]
            set near ""
            foreach end $ends($r) {
                lassign $end xe ye
                if {abs(abs($xe - $x) - $p / 2.0) > 0.01} continue
                if {$near eq "" || abs($ye - $y) < abs($near - $y)} {set near $ye}
            }
            if {$near eq ""} continue
            set supply [lindex $rings $i 2]
            wire $supply m2 $x $y $x $near $riser
            via $supply m1 $x $ringy($i,$side)
        }
    }

    # Join a net's tracks by trunks, each over the one of their risers where it fits and crosses the
    # fewest tracks of other nets
    set bynet {}
    foreach key [lsort -command [list bytrack ty] [array names ty]] {dict lappend bynet [lindex $key end] $key}
    dict for {net keys} $bynet {
        foreach a [lrange $keys 0 end-1] b [lrange $keys 1 end] {
            set ya $ty($a)
            set yb $ty($b)
            set x ""
            set fewest ""
            foreach xt [lsort -real -unique [concat $tx($a) $tx($b)]] {
                if {![fits m4 $net [expr {$xt - 0.21}] [expr {$yb - 0.21}] [expr {$xt + 0.21}] [expr {$ya + 0.21}]] ||
                    [notch m4 $net [expr {$xt - 0.2}] [expr {$yb - 0.2}] [expr {$xt + 0.2}] [expr {$ya + 0.2}]] ||
                    ![fits m3 $net [expr {$xt - 0.21}] [expr {$ya - 0.21}] [expr {$xt + 0.21}] [expr {$ya + 0.21}]] ||
                    ![fits m3 $net [expr {$xt - 0.21}] [expr {$yb - 0.21}] [expr {$xt + 0.21}] [expr {$yb + 0.21}]]} continue
                set crossed 0
                foreach key [array names ty] {
                    if {[lindex $key end] eq $net || $ty($key) >= $ya || $ty($key) <= $yb} continue
                    set xs $tx($key)
                    if {$xt > [tcl::mathfunc::min {*}$xs] - 0.5 && $xt < [tcl::mathfunc::max {*}$xs] + 0.5} {incr crossed}
                }
                if {$fewest eq "" || $crossed < $fewest} {lassign [list $xt $crossed] x fewest}
            }
            # Failing that, take the free place nearest the middle of the risers, on the track pitch
            if {$x eq ""} {
                set xs [concat $tx($a) $tx($b)]
                set x1 [tcl::mathfunc::min {*}$xs]
                set x2 [tcl::mathfunc::max {*}$xs]
                set xm [expr {round(($x1 + $x2) / 2.0 / $pitch) * $pitch}]
                for {set k 0} {$xm - $k * $pitch >= $x1 - $pitch || $xm + $k * $pitch <= $x2 + $pitch} {incr k} {
                    foreach xt [list [expr {$xm - $k * $pitch}] [expr {$xm + $k * $pitch}]] {
                        if {[fits m4 $net [expr {$xt - 0.21}] [expr {$yb - 0.21}] [expr {$xt + 0.21}] [expr {$ya + 0.21}]] &&
                            ![notch m4 $net [expr {$xt - 0.2}] [expr {$yb - 0.2}] [expr {$xt + 0.2}] [expr {$ya + 0.2}]] &&
                            [fits m3 $net [expr {$xt - 0.21}] [expr {$ya - 0.21}] [expr {$xt + 0.21}] [expr {$ya + 0.21}]] &&
                            [fits m3 $net [expr {$xt - 0.21}] [expr {$yb - 0.21}] [expr {$xt + 0.21}] [expr {$yb + 0.21}]]} {
                            set x $xt
                            break
                        }
                    }
                    if {$x ne ""} break
                }
            }
            if {$x eq ""} {error "$name: no room for a trunk of $net"}
            via $net m3 $x $ya
            wire $net m4 $x $ya $x $yb $track
            via $net m3 $x $yb
            lappend tx($a) $x
            lappend tx($b) $x
        }
    }

    # Bring out ports at the edges, a net's first track and each ring's supply
    set bbox [list [expr {[lindex $bbox 0] - 0.4}] [lindex $bbox 1] [expr {[lindex $bbox 2] + 0.4}] [lindex $bbox 3]]
    set ports {}
    foreach {net side} [dict get $spec ports] {
        set key [lindex [dict get $bynet $net] 0]
        set x [lindex $bbox [expr {$side eq "w" ? 0 : 2}]]
        lappend tx($key) $x
        lappend ports [list $net $side $x $ty($key)]
    }
    foreach g $rings {
        lassign $g first last supply sides
        set y $rowy($first)
        foreach xr $sides side {w e} {
            set x [lindex $bbox [expr {$side eq "w" ? 0 : 2}]]
            via $supply m1 $xr $y
            via $supply m2 $xr $y
            wire $supply m3 $xr $y $x $y $track
            lappend ports [list $supply $side $x $y]
        }
    }

    # Draw the tracks over all that they join
    set labels {}
    foreach key [array names ty] {
        set net [lindex $key end]
        set xs [lsort -real $tx($key)]
        wire $net m3 [expr {[lindex $xs 0] - 0.3}] $ty($key) [expr {[lindex $xs end] + 0.3}] $ty($key) $track
        if {![dict exists $labels $net]} {dict set labels $net [list [lindex $xs 0] $ty($key)]}
    }
    set groupinfo($name) [dict create bbox $bbox ports $ports labels $labels shapes $shapes \
        subckt [dict get $spec subckt]]
    puts "$name: [format {%.1f x %.1f um} [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
        [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]"
}

# Put the tracks of the nets that a group orders first, in that order, and the others after them
proc byorder {order a b} {
    set i [lsearch -exact $order [lindex $a 1]]
    set j [lsearch -exact $order [lindex $b 1]]
    if {$i < 0} {set i [llength $order]}
    if {$j < 0} {set j [llength $order]}
    expr {$i - $j}
}

proc bytrack {tyname a b} {
    upvar 1 $tyname ty
    expr {$ty($a) > $ty($b) ? -1 : $ty($a) < $ty($b)}
}

# Place a group with the west edge of its box at x and its top at y, mirrored when fx is -1.
# Nets of the group's ports are renamed by map, its inner nets get the instance's prefix.
proc place {inst cell x y fx map} {
    global groupinfo shapes placed layoutname
    lassign [dict get $groupinfo($cell) bbox] bx1 by1 bx2 by2
    set ux [expr {$fx > 0 ? $x - $bx1 : $x + $bx2}]
    set uy [expr {$y - $by2}]
    box values 0 0 0 0
    getcell $cell [orientation $fx 1] child 0 0 parent [um $ux] [um $uy]
    identify $inst
    set rename $map
    foreach {net xy} [dict get $groupinfo($cell) labels] {
        if {[dict exists $rename $net]} continue
        set own [expr {[dict get $groupinfo($cell) subckt] eq $layoutname ||
                       $net in [lmap port [dict get $groupinfo($cell) ports] {lindex $port 0}]}]
        dict set rename $net [expr {$own ? $net : "$inst/$net"}]
    }
    foreach net {VDD VSS} {dict set rename $net $net}
    foreach shape [dict get $groupinfo($cell) shapes] {
        lassign $shape layer net x1 y1 x2 y2
        set net [expr {[dict exists $rename $net] ? [dict get $rename $net] : $net}]
        lappend shapes [list $layer $net {*}[movebox [list $x1 $y1 $x2 $y2] $ux $uy $fx 1]]
    }
    set ports {}
    foreach port [dict get $groupinfo($cell) ports] {
        lassign $port net side px py
        if {$fx < 0} {set side [dict get {w e e w} $side]}
        lappend ports [list [dict get $rename $net] $side [expr {$ux + $fx * $px}] [expr {$uy + $py}]]
    }
    set labels {}
    foreach {net xy} [dict get $groupinfo($cell) labels] {
        lassign $xy lx ly
        dict set labels [dict get $rename $net] [list [expr {$ux + $fx * $lx}] [expr {$uy + $ly}]]
    }
    set placed($inst) [dict create ports $ports labels $labels \
        bbox [movebox [list $bx1 $by1 $bx2 $by2] $ux $uy $fx 1]]
}

# Draw a wire of the top cell, kept to find where a net's metal3 crosses its metal4
proc topwire {net layer x1 y1 x2 y2} {
    global track topwires
    wire $net $layer $x1 $y1 $x2 $y2 $track
    lappend topwires [list $net $layer $x1 $y1 $x2 $y2]
}

# Run a lane: a metal4 trunk at x, with metal3 stubs to the ports of a net on the given
# instances, down to the net's bus when asked
proc lane {net x insts {tobus 0}} {
    global placed busy busx
    set ys {}
    foreach inst $insts {
        foreach port [dict get $placed($inst) ports] {
            lassign $port pnet side px py
            if {$pnet ne $net || ($side eq "w") != ($x < $px)} continue
            topwire $net m3 $px $py $x $py
            lappend ys $py
        }
    }
    if {![llength $ys]} {error "lane $net at $x meets no port"}
    if {$tobus} {
        lappend ys $busy($net)
        dict lappend busx $net $x
    }
    topwire $net m4 $x [tcl::mathfunc::max {*}$ys] $x [tcl::mathfunc::min {*}$ys]
}

# Drop vias where a net's top-cell metal3 crosses its metal4, one where two stubs merge
proc crossvias {} {
    global topwires
    set vias {}
    foreach a [lsearch -all -inline -index 1 $topwires m3] {
        lassign $a net layer x1 y x2
        foreach b [lsearch -all -inline -index 1 $topwires m4] {
            lassign $b other layer x y1 x y2
            if {$other ne $net || $x < min($x1, $x2) || $x > max($x1, $x2) || $y < min($y1, $y2) || $y > max($y1, $y2)} {
                continue
            }
            set near 0
            foreach v $vias {if {abs([lindex $v 0] - $x) < 0.01 && abs([lindex $v 1] - $y) < 0.5} {set near 1}}
            if {$near} continue
            via $net m3 $x $y
            lappend vias [list $x $y]
        }
    }
}

# Label a net on top-cell metal3, as a port when it has an index
proc tag {net x y {index 0}} {
    global track
    paintbox m3 [expr {$x - $track / 2}] [expr {$y - $track / 2}] [expr {$x + $track / 2}] [expr {$y + $track / 2}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c m3
    if {$index} {port make $index}
}
