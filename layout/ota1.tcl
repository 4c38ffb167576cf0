# First OTA layout

# Devices: kind, W, L, nf and nets
# A MOS lists its drain, gate and source, a MIM cap its top plate first, a resistor its two ends.
# The nf of a resistor is its number of series units, and its L is their total.
set subckt(ota1) {
    XDN0  nfet_01v8     4    4   4 {IBIAS IBIAS VSS}
    XMNB1 nfet_01v8     1    4   1 {VBPB IBIAS VSS}
    XMPB0 pfet_01v8     4    4   1 {VBPB VBPB VDD}
    XMPB1 pfet_01v8     8    4   2 {VBT VBPB VDD}
    XMNT0 nfet_01v8     4    1   1 {VBT VBT VSS}
    XMT   nfet_01v8     96   1   8 {TAIL VBT VSS}
    XM1   nfet_01v8_lvt 96   1   8 {DINP INP TAIL}
    XM2   nfet_01v8_lvt 96   1   8 {DINN INN TAIL}
    XMNC1 nfet_01v8     48   0.5 4 {OUTN GNA DINP}
    XMNC2 nfet_01v8     48   0.5 4 {OUTP GNB DINN}
    XMPC1 pfet_01v8_lvt 60   1   4 {OUTN GPA YA}
    XMPC2 pfet_01v8_lvt 60   1   4 {OUTP GPB YB}
    XMPL1 pfet_01v8     40   1   2 {YA VBP VDD}
    XMPL2 pfet_01v8     40   1   2 {YB VBP VDD}
    XMPM1 pfet_01v8     40   1   2 {YA CMC VDD}
    XMPM2 pfet_01v8     40   1   2 {YB CMC VDD}
    XMNB2 nfet_01v8     1    4   1 {VBP IBIAS VSS}
    XMPL0 pfet_01v8     2.8  1   1 {VBP VBP VDD}
    XMPB2 pfet_01v8     4    4   1 {VRA VBPB VDD}
    XMRA  nfet_01v8     8    2   2 {VRA VRA TAIL}
    XMRB  nfet_01v8_lvt 32   2   4 {VDD VRA VRN}
    XMNB3 nfet_01v8     1    4   1 {VRN IBIAS VSS}
    XMPB3 pfet_01v8     1    4   1 {VRP VBPB VDD}
    XMPF  pfet_01v8     24   1   4 {VSS VBP VRP}
    XMNB4 nfet_01v8     1    4   1 {VBPR IBIAS VSS}
    XMPR0 pfet_01v8     4    4   1 {VBPR VBPR VDD}
    XPRA  pfet_01v8     4    4   1 {VBA VBPR VDD}
    XNRA  nfet_01v8     4    4   1 {VBA VBA VSS}
    XPRB  pfet_01v8     4    4   1 {VBB VBPR VDD}
    XNRB  nfet_01v8     4    4   1 {VBB VBB VSS}
}
set subckt(ota1_boostn) {
    XS1 nfet_01v8    0.42 0.15 1 {X P1 A}
    XS2 nfet_01v8    0.42 0.15 1 {A P2 SUM}
    XS3 nfet_01v8    0.42 0.15 1 {B P1 VR}
    XS4 nfet_01v8    0.42 0.15 1 {B P2 VB}
    XCS cap_mim_m3_1 4.85 4.85 1 {A B}
    XCI cap_mim_m3_1 4.85 4.85 1 {SUM G}
    XNR nfet_01v8    4    4    1 {G SUM VSS}
    XPR pfet_01v8    4    4    1 {G VBPR VDD}
}
set subckt(ota1_boostp) {
    XS1 pfet_01v8    0.84 0.15 1 {X P1B A}
    XS2 nfet_01v8    0.42 0.15 1 {A P2 SUM}
    XS3 pfet_01v8    0.84 0.15 1 {B P1B VR}
    XS4 nfet_01v8    0.42 0.15 1 {B P2 VB}
    XCS cap_mim_m3_1 4.85 4.85 1 {A B}
    XCI cap_mim_m3_1 4.85 4.85 1 {SUM G}
    XNR nfet_01v8    4    4    1 {G SUM VSS}
    XPR pfet_01v8    4    4    1 {G VBPR VDD}
}
# Half of ota1_cmfb, drawn for OUTN and mirrored for OUTP
set subckt(ota1_cmfb_half) {
    XCC  cap_mim_m3_1 9.85 9.85 1 {OUT CMO}
    XCR  cap_mim_m3_1 6.92 6.92 1 {L R}
    XTN1 nfet_01v8    0.42 0.15 1 {L P1 VCM}
    XTP1 pfet_01v8    0.84 0.15 1 {L P1B VCM}
    XTN2 nfet_01v8    0.42 0.15 1 {L P2 OUT}
    XTP2 pfet_01v8    0.84 0.15 1 {L P2B OUT}
    XS1  nfet_01v8    0.42 0.15 1 {R P1 VREF}
    XS2  nfet_01v8    0.42 0.15 1 {R P2 CMO}
}

# Device groups, a cell each, with their rows from the top: ring, orientation and units
# A device is split into as many parallel units as it has entries. A dash is a dummy and a bar
# the axis of a mirrored row, which a leading bar mirrors whole. A ring ties to VDD around PMOS and
# to VSS otherwise, unless its name gives a net after a colon. Rows of orientation S are upside
# down. Pins face the gate side and sources the other, but every pin of a front device faces the
# gate side. A back device has its gate contact on the far side, so that a switch's clock leaves
# into the other channel than its plates. Ports leave at the west or east edge.
set groups {
    ota1_core {
        subckt ota1
        rows {
            p S {- XMPL1 XMPM1 XMPL2 XMPM2 | XMPM2 XMPL2 XMPM1 XMPL1 -}
            p S {- XMPC1 XMPC2 XMPC1 XMPC2 | XMPC2 XMPC1 XMPC2 XMPC1 -}
            c N {- XMNC1 XMNC2 | XMNC2 XMNC1 -}
            i N {- XM1 XM2 | XM2 XM1 -}
            i N {- XM2 XM1 | XM1 XM2 -}
            t N {- XMT XMT | XMT XMT -}
        }
        front {}
        ports {YA w VBP w CMC w OUTN w GPA w GNA w DINP w INP w TAIL w VBT w
               YB e VBP e OUTP e GPB e GNB e DINN e INN e VBT e}
    }
    ota1_boostn {
        subckt ota1_boostn
        rows {
            p N {XPR}
            n S {XS1 XS3 XS4 XS2 XNR}
            - N {| XCS XCI}
        }
        front {XS1 XS2 XS3 XS4}
        back {XS1 XS2 XS3 XS4}
        ports {X e G e VR w VB w VBPR w P1 w P2 w}
    }
    ota1_boostp {
        subckt ota1_boostp
        rows {
            p N {XS1 XS3 XPR}
            n S {XS4 XS2 XNR}
            - N {| XCS XCI}
        }
        front {XS1 XS2 XS3 XS4}
        back {XS1 XS2 XS3 XS4}
        ports {X e G e VR w VB w VBPR w P1B w P2 w}
    }
    ota1_cmfb_half {
        subckt ota1_cmfb_half
        rows {
            p N {XTP1 XTP2}
            n S {XTN1 XTN2 XS1 XS2}
            - N {XCR XCC}
        }
        front {XTP1 XTP2 XTN1 XTN2 XS1 XS2}
        back {XTP1 XTP2 XTN1 XTN2 XS1 XS2}
        ports {OUT e CMO e VCM w VREF w P1 w P1B w P2 w P2B w}
    }
    ota1_bias {
        subckt ota1
        rows {
            p S {XPRA XMPR0 XPRB XMPL0 XMPB1 XMPB0}
            n N {XNRA XNRB XMNB4 XMNB2 XDN0 XMNB1 XMNT0}
        }
        front {}
        ports {VBA w VBB w VBPR w VBP e VBT e VBPB e IBIAS e}
    }
    ota1_dref {
        subckt ota1
        rows {
            p S {XMPB2 XMPB3}
            f:VRP S {XMPF}
            n N {XMRA XMRB XMNB3}
        }
        front {}
        ports {VRN e VRP e VBPB e IBIAS e VBP e TAIL e VDD e VSS e}
    }
}

set layoutname ota1
source layout/draw.tcl

# Lanes of trunks outward from the core, the columns, the drain references and, under the band,
# the columns' inner edge: each a net and the instances whose ports it joins
# The clock lanes of a column run between a VSS lane and a VDD lane, which screen them from the
# bias lanes and from the drain references.
set lanes {
    core w {VDD xcore VSS xcore VBP xcore VBT xcore TAIL xcore YA {xcore xbpa} GPA {xcore xbpa}
            OUTN {xcore xcmn} GNA {xcore xbna} DINP {xcore xbna} CMO xcmn}
    core e {VDD xcore VSS xcore VBP xcore VBT xcore YB {xcore xbpb} GPB {xcore xbpb}
            OUTP {xcore xcmp} GNB {xcore xbnb} DINN {xcore xbnb} CMO xcmp}
    column w {VBB xbpa VBPR {xbpa xbna} VRP xbpa VBA xbna VRN xbna VBP xcmn VCM xcmn
              VSS {xbpa xcmn xbna} P1 {xcmn xbna} P2 {xbpa xcmn xbna} P1B {xbpa xcmn} P2B xcmn
              VDD {xbpa xcmn xbna}}
    column e {VBB xbpb VBPR {xbpb xbnb} VRP xbpb VBA xbnb VRN xbnb VBP xcmp VCM xcmp
              VSS {xbpb xcmp xbnb} P1 {xcmp xbnb} P2 {xbpb xcmp xbnb} P1B {xbpb xcmp} P2B xcmp
              VDD {xbpb xcmp xbnb}}
    dref e {VRN xdref VRP xdref VBPB xdref IBIAS xdref VBP xdref TAIL xdref VDD xdref VSS xdref}
    under w {VBA xbias VBB xbias VBPR xbias VDD xbias VSS xbias}
    under e {VBP xbias VBT xbias VBPB xbias IBIAS xbias VDD xbias VSS xbias}
}
set busnets {VDD VSS VCM CMO VBP VBT VBPR VBA VBB VRN VRP VBPB IBIAS TAIL}
set clocks {P1 P1B P2 P2B}

# Draw the groups
foreach {name spec} $groups {group $name $spec}

# Measure the groups and count the lanes
foreach {name spec} $groups {
    lassign [dict get $groupinfo($name) bbox] x1 y1 x2 y2
    set width($name) [expr {$x2 - $x1}]
    set height($name) [expr {$y2 - $y1}]
}
foreach {edge side nets} $lanes {
    set count($edge) [expr {max([info exists count($edge)] ? $count($edge) : 0, [llength $nets] / 2)}]
}

# Place the core in the middle with a column of boost integrators and common-mode feedback on
# each side, lanes between them and the drain references at the east edge. A band of buses runs
# below them, and the bias sits under it. The clocks cross in a band of their own above.
cellname create ota1
load ota1
set shapes {}
set topwires {}
set edges(core) [expr {$width(ota1_core) / 2.0}]
set edges(under) [expr {$edges(core) + 2.0 + $count(core) * $pitch}]
set edges(column) [expr {$edges(under) + max($width(ota1_boostp), $width(ota1_cmfb_half), $width(ota1_boostn))}]
place xcore ota1_core -$edges(core) 0 1 {}
set y 0
foreach {g a b amap bmap} {
    ota1_boostp xbpa xbpb {X YA G GPA VR VRP VB VBB} {X YB G GPB VR VRP VB VBB}
    ota1_cmfb_half xcmn xcmp {OUT OUTN L LN R RN VREF VBP} {OUT OUTP L LP R RP VREF VBP}
    ota1_boostn xbna xbnb {X DINP G GNA VR VRN VB VBA} {X DINN G GNB VR VRN VB VBA}
} {
    place $a $g [expr {-$edges(under) - $width($g)}] $y 1 $amap
    place $b $g $edges(under) $y -1 $bmap
    set y [expr {$y - $height($g) - 2.0}]
}
set west [expr {$edges(column) + 2.0 + $count(column) * $pitch}]
place xdref ota1_dref $west 0 1 {}
set edges(dref) [expr {$west + $width(ota1_dref)}]
set bottom [tcl::mathfunc::min {*}[lmap i [array names placed] {lindex [dict get $placed($i) bbox] 1}]]
set k 0
foreach net $busnets {set busy($net) [expr {$bottom - 1.5 - [incr k] * $pitch}]}
place xbias ota1_bias [expr {-$width(ota1_bias) / 2.0}] [expr {$bottom - 2.5 - $k * $pitch}] 1 {}

# Run the clocks across above the blocks, away from the bias buses
set top [tcl::mathfunc::max {*}[lmap i [array names placed] {lindex [dict get $placed($i) bbox] 3}]]
set k 0
foreach net $clocks {set busy($net) [expr {$top + 1.5 + [incr k] * $pitch}]}

# Run the lanes, and buses across the band for the nets that reach it
set busx {}
foreach {edge side nets} $lanes {
    set i 0
    foreach {net insts} $nets {
        set x [expr {($side eq "w" ? -1 : 1) * ($edges($edge) + 1.0 + $i * $pitch)}]
        lane $net $x $insts [expr {$net in [concat $busnets $clocks]}]
        incr i
    }
}
dict for {net xs} $busx {
    topwire $net m3 [tcl::mathfunc::min {*}$xs] $busy($net) [tcl::mathfunc::max {*}$xs] $busy($net)
}

# Drop vias where a net's metal3 crosses its metal4, one where two stubs merge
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

# Label the ports of ota1 in the order of its subcircuit, then the inner nets that benches probe
set order {VDD VSS INP INN OUTP OUTN VCM IBIAS DINP DINN P1 P1B P2 P2B CMO CMC}
set probed {TAIL YA YB GNA GNB GPA GPB VBP VBA VBB VRN VRP VBPR VBPB VBT}
foreach net [concat $order $probed] {
    set wire [lsearch -inline -index 0 [lsearch -all -inline -index 1 $topwires m3] $net]
    if {$wire eq ""} {
        # Give a net of the core alone a short stub off its port
        lassign [lsearch -inline -index 0 [dict get $placed(xcore) ports] $net] net side x y
        set wire [list $net m3 $x $y [expr {$side eq "w" ? $x - 1.0 : $x + 1.0}] $y]
        topwire {*}$wire
    }
    lassign $wire net layer x1 y1 x2 y2
    tag $net [expr {$x1 + ($x2 > $x1 ? 0.3 : -0.3)}] $y1 [expr {[lsearch $order $net] + 1}]
}
# Name the summing nodes as the extracted netlist does, x1/n as x1_n
foreach inst {xbna xbnb xbpa xbpb} {
    tag ${inst}_sum {*}[dict get $placed($inst) labels $inst/SUM]
}

# Write the layout
gds write build/layout/ota1.gds
puts "ota1: wrote build/layout/ota1.gds"
quit -noprompt
