# Trim DAC layout

# Devices: kind, W, L, nf and nets, a MOS with its drain, gate and source
# A source unit is a stack of two L = 20 um fingers in series, so W and nf count both fingers.
set subckt(trim_dac) {
    XR   pfet_01v8 36  20 18 {IREF IREF VDD}
    XQ   pfet_01v8 16  20 8  {CB IREF VDD}
    XD   pfet_01v8 4   20 2  {CASCODE CASCODE VDD}
    XS0  pfet_01v8 4   20 2  {M0 IREF VDD}
    XS1  pfet_01v8 8   20 4  {M1 IREF VDD}
    XS2  pfet_01v8 16  20 8  {M2 IREF VDD}
    XS3  pfet_01v8 32  20 16 {M3 IREF VDD}
    XS4  pfet_01v8 64  20 32 {M4 IREF VDD}
    XS5  pfet_01v8 128 20 64 {M5 IREF VDD}
    XC0  pfet_01v8 1   4  1  {S0 CASCODE M0}
    XC1  pfet_01v8 2   4  1  {S1 CASCODE M1}
    XC2  pfet_01v8 4   4  1  {S2 CASCODE M2}
    XC3  pfet_01v8 8   4  1  {S3 CASCODE M3}
    XC4  pfet_01v8 16  4  1  {S4 CASCODE M4}
    XC5  pfet_01v8 32  4  1  {S5 CASCODE M5}
    XMNB nfet_01v8 1   4  1  {CB CB VSS}
    XMNC nfet_01v8 4   4  1  {CASCODE CB VSS}
}
set subckt(trim_dac_switch) {
    XMPI pfet_01v8     1   0.15 1 {BITB BIT VDD}
    XMNI nfet_01v8     0.5 0.15 1 {BITB BIT VSS}
    XMIP pfet_01v8_lvt 2   0.5  1 {IP BITB SOURCE}
    XMIN pfet_01v8_lvt 2   0.5  1 {IN BIT SOURCE}
}

# Device groups with their rows from the top: ring, orientation and units
# The 77 stacks fill eleven rows of seven. Every bit's stacks, the reference's and the cascode
# bias's sit in pairs that are point-symmetric about the centre stack, which is bit 0, and each bit
# spreads over the rows and columns as the whole array does. In y the rows' uneven channels leave
# bit 5 within 0.2 um of bits 0 to 4 together.
# Each stack has a diffusion of its own, so an edge stack keeps an inner one's diffusion and lacks
# only its neighbour. A tilde names a stripe, the poly of one finger of that device over field,
# tied to the ring, which gives the edge stack its neighbour's poly and is no device. Stripes close
# each row, and a row of them gives the first row the back neighbour that every other row has.
# Each pair of rows back to back has a ring of its own, which keeps every p-diffusion within
# 15 um of an n-tap (LU.3).
# The cascodes, one finger a bit, and the cascode bias's nfets sit in a group of their own east of
# the array. The two tallest cascodes take the ends of their row, again for LU.3.
set edge [lrepeat 15 ~XS5]
set groups [list \
    trim_dac_array [dict create \
        subckt trim_dac \
        rows [list \
            a N $edge \
            a S {~XS5 XS5 XS2 XS5 XS3 XS4 XS5 XQ ~XS5} \
            b N {~XS5 XS5 XR XS4 XS5 XR XS4 XS5 ~XS5} \
            b S {~XS5 XS4 XR XS5 XS1 XS5 XS4 XS3 ~XS5} \
            a N {~XS5 XS5 XS3 XS5 XS4 XS5 XS3 XR ~XS5} \
            a S {~XS5 XS4 XS5 XS5 XR XS5 XS4 XS5 ~XS5} \
            b N {~XS5 XS2 XS5 XQ XS0 XQ XS5 XS2 ~XS5} \
            b S {~XS5 XS5 XS4 XS5 XD XS5 XS5 XS4 ~XS5} \
            a N {~XS5 XR XS3 XS5 XS4 XS5 XS3 XS5 ~XS5} \
            a S {~XS5 XS3 XS4 XS5 XS1 XS5 XR XS4 ~XS5} \
            b N {~XS5 XS5 XS4 XR XS5 XS4 XR XS5 ~XS5} \
            b S {~XS5 XQ XS5 XS4 XS3 XS5 XS2 XS5 ~XS5}] \
        front {XR XQ XD XS0 XS1 XS2 XS3 XS4 XS5} \
        series {XR XQ XD XS0 XS1 XS2 XS3 XS4 XS5} \
        ports {IREF w M5 e M4 e M3 e M2 e M1 e M0 e CASCODE e CB e}] \
    trim_dac_cascode [dict create \
        subckt trim_dac \
        rows {
            c N {XC5 XC4}
            d N {XC3 XC2 XC1 XC0}
            n N {XMNB XMNC}
        } \
        front {XC0 XC1 XC2 XC3 XC4 XC5} \
        ports {M5 w M4 w M3 w M2 w M1 w M0 w CASCODE w CB w S5 e S4 e S3 e S2 e S1 e S0 e}] \
    trim_dac_switch [dict create \
        subckt trim_dac_switch \
        rows {
            p S {XMPI XMIP XMIN}
            n N {XMNI}
        } \
        front {} \
        ports {SOURCE w BIT e IP e IN e}]]

set layoutname trim_dac
source layout/draw.tcl

# Draw the groups
foreach {name spec} $groups {group $name $spec}
foreach {name spec} $groups {
    lassign [dict get $groupinfo($name) bbox] x1 y1 x2 y2
    set width($name) [expr {$x2 - $x1}]
    set height($name) [expr {$y2 - $y1}]
}

# Find the first height, stepping down from top, where no west port of a cell placed there meets an
# east port of the instances west of it, since the stubs of two nets would cross between the lanes
# and two stubs of one net would leave a notch at their lane
proc clear {cell west top count step map} {
    global groupinfo placed
    set east {}
    foreach inst $west {
        foreach port [dict get $placed($inst) ports] {
            if {[lindex $port 1] eq "e"} {lappend east $port}
        }
    }
    set ytop [lindex [dict get $groupinfo($cell) bbox] 3]
    for {set y $top} {$y > $top - $step} {set y [expr {$y - 0.25}]} {
        set clash 0
        for {set k 0} {$k < $count} {incr k} {
            foreach other [dict get $groupinfo($cell) ports] {
                lassign $other onet oside ox oy
                if {$oside ne "w"} continue
                set onet [string map [lindex $map $k] $onet]
                set oy [expr {$y - $k * $step - $ytop + $oy}]
                foreach port $east {
                    lassign $port net side px py
                    if {abs($oy - $py) < 0.8 && ($onet ne $net || abs($oy - $py) > 0.001)} {set clash 1}
                }
            }
        }
        if {!$clash} {return $y}
    }
    error "trim_dac: no place for $cell"
}

# Place the array, the cascodes east of it and the switches in a column east of those, bit 5 at the
# top, with lanes between
cellname create trim_dac
load trim_dac
set shapes {}
set topwires {}
place xarray trim_dac_array 0 0 1 {}
set first {M5 M4 M3 M2 M1 M0 CASCODE CB VDD}
set xcascode [expr {$width(trim_dac_array) + 2.0 + [llength $first] * $pitch}]
set y [clear trim_dac_cascode xarray 0 1 $height(trim_dac_cascode) {{}}]
place xcascode trim_dac_cascode $xcascode $y 1 {}
set second {S5 S4 S3 S2 S1 S0 VDD VSS}
set xswitch [expr {$xcascode + $width(trim_dac_cascode) + 2.0 + [llength $second] * $pitch}]
set step [expr {$height(trim_dac_switch) + 2.0}]
set y [clear trim_dac_switch xcascode 0 6 $step [lmap bit {5 4 3 2 1 0} {list SOURCE S$bit}]]
foreach bit {5 4 3 2 1 0} k {0 1 2 3 4 5} {
    place xswitch$bit trim_dac_switch $xswitch [expr {$y - $k * $step}] 1 \
        [list SOURCE S$bit BIT TRIM$bit BITB BITB$bit]
}
set switches [lmap bit {5 4 3 2 1 0} {set inst xswitch$bit}]

# Run the lanes: sources and cascode bias between the array and the cascodes, steering sources and
# supplies between the cascodes and the switches, outputs and supplies east of the switches, and the
# rings' supply west of the array
# A supply lane between the outputs keeps their coupling, which loads the first OTA's drains
# differentially, near zero.
set i 0
foreach net $first {
    lane $net [expr {$width(trim_dac_array) + 1.0 + $i * $pitch}] {xarray xcascode}
    incr i
}
set i 0
foreach net $second {
    lane $net [expr {$xcascode + $width(trim_dac_cascode) + 1.0 + $i * $pitch}] [concat xcascode $switches]
    incr i
}
set east [expr {$xswitch + $width(trim_dac_switch)}]
set i 0
foreach net {IP VDD IN VSS} {
    lane $net [expr {$east + 1.0 + $i * $pitch}] $switches
    incr i
}
lane VDD -1.0 xarray
crossvias

# Label the ports of trim_dac in the order of its subcircuit
set order {VDD VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF IP IN}
foreach net $order {
    set wire [lsearch -inline -index 0 [lsearch -all -inline -index 1 $topwires m3] $net]
    if {$wire eq ""} {
        # Give a net without a lane a short stub off its port
        foreach inst [concat xarray $switches] {
            set port [lsearch -inline -index 0 [dict get $placed($inst) ports] $net]
            if {$port ne ""} break
        }
        lassign $port net side x y
        set wire [list $net m3 $x $y [expr {$side eq "w" ? $x - 1.0 : $x + 1.0}] $y]
        topwire {*}$wire
    }
    lassign $wire net layer x1 y1 x2 y2
    tag $net [expr {$x1 + ($x2 > $x1 ? 0.3 : -0.3)}] $y1 [expr {[lsearch $order $net] + 1}]
}

# Write the layout
gds write build/layout/trim_dac.gds
puts "trim_dac: wrote build/layout/trim_dac.gds"
quit -noprompt
