# First integrator capacitor network layout

# Devices: kind, W, L, nf and nets
# A MOS lists its drain, gate and source, a MIM cap its top plate first. A dummy capacitor has both
# plates on one net.
set subckt(sc_int1) {
    XCSP  cap_mim_m3_1 31.47 31.47 1 {RP LP}
    XCIP1 cap_mim_m3_1 31.47 31.47 1 {SUMP OUTP}
    XCIP2 cap_mim_m3_1 31.47 31.47 1 {SUMP OUTP}
    XCIP3 cap_mim_m3_1 31.47 31.47 1 {SUMP OUTP}
    XCIP4 cap_mim_m3_1 31.47 31.47 1 {SUMP OUTP}
    XCSN  cap_mim_m3_1 31.47 31.47 1 {RN LN}
    XCIN1 cap_mim_m3_1 31.47 31.47 1 {SUMN OUTN}
    XCIN2 cap_mim_m3_1 31.47 31.47 1 {SUMN OUTN}
    XCIN3 cap_mim_m3_1 31.47 31.47 1 {SUMN OUTN}
    XCIN4 cap_mim_m3_1 31.47 31.47 1 {SUMN OUTN}
    XDC   cap_mim_m3_1 31.47 31.47 1 {VSS VSS}
    XDW   cap_mim_m3_1 5     31.47 1 {VSS VSS}
    XDE   cap_mim_m3_1 5     31.47 1 {VSS VSS}
    XSPN1 nfet_01v8    1     0.15  1 {SELPB BIT SELPM}
    XSPN2 nfet_01v8    1     0.15  1 {SELPM P2D VSS}
    XSPP1 pfet_01v8    1     0.15  1 {SELPB BIT VDD}
    XSPP2 pfet_01v8    1     0.15  1 {SELPB P2D VDD}
    XSPN3 nfet_01v8    2     0.15  1 {SELP SELPB VSS}
    XSPP3 pfet_01v8    4     0.15  1 {SELP SELPB VDD}
    XSNN1 nfet_01v8    1     0.15  1 {SELNB BITB SELNM}
    XSNN2 nfet_01v8    1     0.15  1 {SELNM P2D VSS}
    XSNP1 pfet_01v8    1     0.15  1 {SELNB BITB VDD}
    XSNP2 pfet_01v8    1     0.15  1 {SELNB P2D VDD}
    XSNN3 nfet_01v8    2     0.15  1 {SELN SELNB VSS}
    XSNP3 pfet_01v8    4     0.15  1 {SELN SELNB VDD}
}
# Input, reference and right-plate switches of the P side, drawn once and mirrored for the N side
set subckt(sc_int1_side) {
    XINN nfet_01v8_lvt 4    0.15 1 {INP P1D LP}
    XINP pfet_01v8_lvt 8    0.35 2 {INP P1DB LP}
    XDAN nfet_01v8_lvt 1.6  0.15 1 {LP SELP REFP}
    XDAP pfet_01v8_lvt 8    0.35 2 {LP SELPB REFP}
    XDBN nfet_01v8_lvt 1.6  0.15 1 {LP SELN REFN}
    XDBP pfet_01v8_lvt 8    0.35 2 {LP SELNB REFN}
    XMX  nfet_01v8     6    0.15 2 {RP P1 VCMX}
    XMS  nfet_01v8     6    0.15 2 {RP P2 SUMP}
}
# Resonator T of the P side and its switches, each drawn once and mirrored for the N side
set subckt(sc_int1_t) {
    XGDA cap_mim_m3_1 2    4.93 1 {GLP GLP}
    XGDC cap_mim_m3_1 2    4.93 1 {VSS VSS}
    XGA  cap_mim_m3_1 4.93 4.93 1 {GLP GXP}
    XGC  cap_mim_m3_1 4.93 4.93 1 {GRP GXP}
}
for {set i 1} {$i <= 14} {incr i} {
    append subckt(sc_int1_t) "XGB$i cap_mim_m3_1 4.93 4.93 1 {GXP VSS}\n"
}
set subckt(sc_int1_tsw) {
    XGLN nfet_01v8_lvt 0.42 0.15 1 {V2N P1D GLP}
    XGLP pfet_01v8_lvt 0.84 0.35 1 {V2N P1DB GLP}
    XGMN nfet_01v8_lvt 0.42 0.15 1 {GLP P2D VCM}
    XGMP pfet_01v8_lvt 0.84 0.35 1 {GLP P2DB VCM}
    XGX  nfet_01v8_lvt 0.42 0.15 1 {GXP P1 VCMX}
    XGR  nfet_01v8_lvt 0.42 0.15 1 {GRP P1 VCMX}
    XGS  nfet_01v8_lvt 0.42 0.15 1 {GRP P2 SUMP}
}

# Device groups, a cell each, with their rows from the top: ring, orientation and units
# The sampling and integrating capacitors form one row, with P units at places 0, 3, 4, 8 and 10
# of eleven and N units at the others about a dummy in the middle, so that each side's centroid is
# the row's centre. A dummy edge closes each end. The row's tracks put each summing node between
# its own output and the other summing node, and the plates' under a VSS track, so that the
# couplings between the sides match.
# The T's two rows face one channel, its input unit in the upper row and its output unit in the
# lower one, both near the ports so that their tracks stay short. The lower row is mirrored and its
# output unit a column over, so that no plate or riser of the output faces the input's. The upper
# row's dummy edge is tied to the input, which puts the middle node's and VSS's tracks between the
# input's and the output's. A switch's plates leave into one channel and its clock into the other.
set groups {
    sc_int1_array {
        subckt sc_int1
        rows {
            - N {XDW XCIP1 XCIN1 XCIN2 XCIP2 XCSP XDC XCSN XCIN3 XCIP3 XCIN4 XCIP4 XDE}
        }
        front {}
        order {OUTP SUMP SUMN OUTN VSS LP RP RN LN}
        ports {LP w RP w SUMP w OUTP w VSS w LN e RN e SUMN e OUTN e VSS e}
    }
    sc_int1_side {
        subckt sc_int1_side
        rows {
            p S {XINP XDAP XDBP}
            n N {XINN XDAN XDBN}
            m S {XMX XMX XMS XMS}
        }
        front {XINP XDAP XDBP XINN XDAN XDBN XMX XMS}
        back {XINP XDAP XDBP XINN XDAN XDBN XMX XMS}
        ports {LP w RP w SUMP w INP w REFP w REFN w VCMX w P1 w P2 w P1D w P1DB w
               SELP w SELPB w SELN w SELNB w}
    }
    sc_int1_t {
        subckt sc_int1_t
        rows {
            - S {XGDA XGA XGB1 XGB2 XGB3 XGB4 XGB5 XGB6 XGB7}
            - N {| XGDC XGB8 XGC XGB9 XGB10 XGB11 XGB12 XGB13 XGB14}
        }
        front {}
        ports {GLP w GXP w VSS w GRP w}
    }
    sc_int1_tsw {
        subckt sc_int1_tsw
        rows {
            p S {XGLP XGMP}
            n N {XGLN XGMN}
            m S {XGS XGR XGX}
        }
        front {XGLP XGMP XGLN XGMN XGS XGR XGX}
        back {XGLP XGMP XGLN XGMN XGS XGR XGX}
        ports {SUMP w VCMX w VCM w V2N w P1 w P2 w P1D w P1DB w P2D w P2DB w GLP e GXP e GRP e}
    }
    sc_int1_logic {
        subckt sc_int1
        rows {
            p S {XSPP1 XSPP2 XSPP3 | XSNP3 XSNP2 XSNP1}
            n N {XSPN1 XSPN2 XSPN3 | XSNN3 XSNN2 XSNN1}
        }
        front {}
        ports {BIT w P2D w SELP w SELPB w BITB e P2D e SELN e SELNB e}
    }
}

set layoutname sc_int1
source layout/draw.tcl

# Nets of the P side as the N side takes them, references and second-integrator outputs crossed
set mirror {INP INN LP LN RP RN SUMP SUMN OUTP OUTN GLP GLN GXP GXN GRP GRN
            REFP REFN REFN REFP V2N V2P V2P V2N}
proc mirrored {net} {
    global mirror
    expr {[dict exists $mirror $net] ? [dict get $mirror $net] : $net}
}

# Lanes of the P side from the inside out, each a net and the instances whose ports it joins
# The lanes run west of the switches, west of the T's switches and between those and the T, and
# the N side's mirror them. The T's input and output lanes span heights apart with a VSS lane
# between them, and its middle node's lane stays clear of its output's.
set lanes {
    outer {LP {xarray xsp} RP {xarray xsp} SUMP {xarray xsp} VCMX xsp REFP xsp REFN xsp P1 xsp
           P2 xsp P1D xsp P1DB xsp SELP xsp SELPB xsp SELN xsp SELNB xsp VSS {xarray xsp} VDD xsp}
    switches {SUMP xwp VCMX xwp VCM xwp V2N xwp P1 xwp P2 xwp P1D xwp P1DB xwp P2D xwp P2DB xwp
              VSS xwp VDD xwp}
    t {GRP {xtp xwp} VSS xtp GLP {xtp xwp} GXP {xtp xwp}}
}
set busnets {VSS VDD SUMP VCMX VCM REFP REFN P1 P2 P1D P1DB P2D P2DB SELP SELPB SELN SELNB V2N V2P BIT}

# Draw the groups
foreach {name spec} $groups {group $name $spec}
foreach {name spec} $groups {
    lassign [dict get $groupinfo($name) bbox] x1 y1 x2 y2
    set width($name) [expr {$x2 - $x1}]
    set height($name) [expr {$y2 - $y1}]
}

# Height of a group's port under the group's top
proc porty {name net} {
    global groupinfo
    lassign [dict get $groupinfo($name) bbox] x1 y1 x2 y2
    expr {[lindex [lsearch -inline -index 0 [dict get $groupinfo($name) ports] $net] 3] - $y2}
}

# Place the groups
# The switches go under the capacitor row's ends. The T's halves meet at the axis a unit gap
# apart, with their output track halfway between the heights of their switches' input and output
# ports. The select gates go under the T.
cellname create sc_int1
load sc_int1
set shapes {}
set topwires {}
set half [expr {$width(sc_int1_array) / 2.0}]
place xarray sc_int1_array -$half 0 1 {}
set top [expr {-$height(sc_int1_array) - 3.0}]
place xsp sc_int1_side -$half $top 1 {}
place xsn sc_int1_side [expr {$half - $width(sc_int1_side)}] $top -1 $mirror
set ttop [expr {$top + ([porty sc_int1_tsw GLP] + [porty sc_int1_tsw GRP]) / 2.0 -
                 [porty sc_int1_t GRP]}]
set tedge [expr {$width(sc_int1_t) + 0.4}]
place xtp sc_int1_t -$tedge $ttop 1 {}
place xtn sc_int1_t 0.4 $ttop -1 $mirror
set count [expr {[llength [dict get $lanes t]] / 2}]
set sedge [expr {$tedge + 2.0 + $count * $pitch + $width(sc_int1_tsw)}]
place xwp sc_int1_tsw -$sedge $top 1 {}
place xwn sc_int1_tsw [expr {$sedge - $width(sc_int1_tsw)}] $top -1 $mirror
set lower [expr {min($ttop - $height(sc_int1_t), $top - $height(sc_int1_tsw))}]
place xlogic sc_int1_logic [expr {-$width(sc_int1_logic) / 2.0}] [expr {$lower - 3.0}] 1 {}

# Set the buses under the groups
# The summing nodes' buses share a height, each on its own side, so that both see the same
# neighbours. So do the select gates' inputs.
set boxes [lmap inst [array names placed] {dict get $placed($inst) bbox}]
set bottom [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]]
set k 0
foreach net $busnets {set busy($net) [expr {$bottom - 1.5 - [incr k] * $pitch}]}
foreach {west east} {SUMP SUMN BIT BITB} {
    set busy($east) $busy($west)
    lappend busnets $east
}

# Run the lanes of both sides and of the select gates
set busx {}
set edges [dict create outer $half switches $sedge t $tedge]
foreach {edge nets} $lanes {
    set i 0
    foreach {net insts} $nets {
        set x [expr {[dict get $edges $edge] + 1.0 + $i * $pitch}]
        set tobus [expr {$net in $busnets}]
        lane $net -$x $insts $tobus
        lane [mirrored $net] $x [string map {xsp xsn xwp xwn xtp xtn} $insts] $tobus
        incr i
    }
}
set edge [expr {$half + 1.0 + [llength [dict get $lanes outer]] / 2 * $pitch}]
set i 0
foreach net {P2D SELP SELPB BIT VSS VDD} {
    set x [expr {$width(sc_int1_logic) / 2.0 + 1.0 + $i * $pitch}]
    lane [string map {SELP SELN BIT BITB} $net] $x xlogic 1
    lane $net -$x xlogic 1
    incr i
}

# Run the buses, those of single ports out to the edges
foreach {west east} {V2N V2P BIT BITB} {
    dict lappend busx $west -$edge
    dict lappend busx $east $edge
}
dict for {net xs} $busx {
    topwire $net m3 [tcl::mathfunc::min {*}$xs] $busy($net) [tcl::mathfunc::max {*}$xs] $busy($net)
}

# Drop vias where a net's metal3 meets its metal4
crossvias

# Run the other nets of one port out to the edges, and the unused clock inverses at the bottom
foreach {net inst} {OUTP xarray INP xsp} {
    foreach net [list $net [mirrored $net]] inst [list $inst [string map {xsp xsn} $inst]] {
        lassign [lsearch -inline -index 0 [dict get $placed($inst) ports] $net] net side x y
        topwire $net m3 $x $y [expr {$side eq "w" ? -$edge : $edge}] $y
    }
}
set y [expr {$busy([lindex $busnets end]) - 1.5}]
foreach net {P1B P2B} sign {-1 1} {
    topwire $net m3 [expr {$sign * $edge}] $y [expr {$sign * ($edge - 2.0)}] $y
}

# Label the ports of sc_int1 in the order of its subcircuit, then the inner nets that benches probe
set order {VDD VSS INP INN REFP REFN VCMX VCM BIT BITB P1 P1B P1D P1DB P2 P2B P2D P2DB V2P V2N
           SUMP SUMN OUTP OUTN}
set probed {LP LN RP RN GLP GLN GXP GXN GRP GRN}
foreach net [concat $order $probed] {
    set wire [lsearch -inline -index 0 [lsearch -all -inline -index 1 $topwires m3] $net]
    if {$wire eq ""} {error "sc_int1: $net has no wire of the top cell to label"}
    lassign $wire net layer x1 y1 x2 y2
    tag $net [expr {$x1 + ($x2 > $x1 ? 0.3 : -0.3)}] $y1 [expr {[lsearch $order $net] + 1}]
}

# Write the layout
lassign [layerbox] x1 y1 x2 y2
puts [format "sc_int1: %.1f x %.1f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
gds write build/layout/sc_int1.gds
puts "sc_int1: wrote build/layout/sc_int1.gds"
quit -noprompt
