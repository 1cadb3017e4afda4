# Pregap pre-regulator layout

drc off
load pregap_prereg -silent
box 0 0 0 0

# Load the drawing primitives
source layout/draw.tcl

# Device offsets by kind
# A g5v0d10v5 device reaches further out, so that the HV n-wells of neighbours stay 2 um apart.
proc thick {model} { return [string match *g5v0d10v5 $model] }
proc ring_offset {model w} {
    set p [string match *pfet* $model]
    if {[thick $model]} {
        return [expr {$w / 2.0 + ($p ? 1.01 : 0.965)}]
    }
    return [expr {$w / 2.0 + ($p ? 0.83 : 0.785)}]
}
proc reach {model l} { return [expr {$l / 2.0 + ([thick $model] ? 1.85 : 1.4)}] }

# Place a MOSFET by its centre, any kind and finger count
proc device {name model w l x y {fingers 1}} {
    set span [expr {$fingers * $l + ($fingers - 1) * 0.29}]
    set left [expr {$x - $span / 2.0 - ([thick $model] ? 0.815 : 0.715)}]
    set bottom [expr {$y - [ring_offset $model $w]}]
    box [um $left] [um $bottom] [um $left] [um $bottom]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $fingers viagt 100 viagb 100
}

# Tie a dummy's gate, source and drain to its upper ring on metal1
proc tie_dummy {model w l x y} {
    set ring [expr {$y + [ring_offset $model $w]}]
    set gate [gate_y $model $w $y top]
    set pin [reach $model $l]
    rect m1 [expr {$x - 0.5}] [expr {$gate - 0.115}] [expr {$x + 0.5}] [expr {$ring + 0.115}]
    foreach side {-1 1} {
        set px [expr {$x + $side * $pin}]
        rect m1 [expr {$px - 0.15}] [expr {$y - 0.15}] [expr {$px + 0.15}] [expr {$ring + 0.115}]
        rect m1 $px [expr {$ring - 0.115}] [expr {$x + $side * ($l / 2.0 + 0.5)}] [expr {$ring + 0.115}]
    }
}

# Record a track or rail of a net in a channel
proc slot {channel net y {width 0.4}} {
    global slots
    dict set slots $channel,$net [list $channel $net $y $width]
}
proc slot_y {channel net} {
    global slots
    return [lindex [dict get $slots $channel,$net] 2]
}
proc pin {channel net x} {
    global pins
    lappend pins($channel,$net) $x
}

# Nets that swing with VDD, kept apart from the quiet high-impedance nets
# With G and DP beside FB and GT, a 1 us supply step coupled about 45 fF into the divider, and the clamp
# pulled VRR down to 0.88 V.
set swinging {VDD G PG DP LP VBH TAIL SB RQ}

# Put the swinging nets first, then the rest, in a channel or a row of trunks
proc split_nets {nets} {
    global swinging
    set loud {}
    set quiet {}
    foreach net $nets {
        if {[lsearch $swinging $net] >= 0} {
            lappend loud $net
        } else {
            lappend quiet $net
        }
    }
    return [list $loud $quiet]
}

# Stack tracks upwards from y and return the top one
# Leave 3 um between the swinging and the quiet tracks.
proc channel {name nets y {wide {}}} {
    lassign [split_nets $nets] loud quiet
    set top $y
    set previous 0.0
    foreach net [concat $loud $quiet] {
        set width [expr {[lsearch $wide $net] >= 0 ? 1.0 : 0.4}]
        set gap [expr {[llength $loud] > 0 && $net eq [lindex $quiet 0] ? 3.0 : 0.45}]
        set top [expr {$top + $previous / 2.0 + $gap + $width / 2.0}]
        slot $name $net $top $width
        set previous $width
    }
    return $top
}

# Nets of a device table that reach the channel, gates always
proc channel_nets {devices rail extra} {
    set nets $extra
    foreach device $devices {
        lassign $device name model w l source drain gate body
        foreach net [list $source $drain $gate $body] kind {side side gate side} {
            if {$net eq "-" || [lsearch $nets $net] >= 0} {
                continue
            }
            if {$net ne $rail || $kind eq "gate"} {
                lappend nets $net
            }
        }
    }
    return [lsort $nets]
}

# Place a row of devices below its channel, with its rail below the row
# Every device is aligned on its upper ring, so devices of any width share the channel.
proc row {name rail rail_width devices x0 base {extra {}} {wide {}}} {
    set height 0.0
    foreach device $devices {
        lassign $device device_name model w
        set height [expr {max($height, 2.0 * [ring_offset $model $w])}]
    }
    set rail_y [expr {$base + $rail_width / 2.0}]
    slot rail_$name $rail $rail_y $rail_width
    set edge [expr {$rail_y + $rail_width / 2.0 + 1.2 + $height}]
    set top [channel $name [channel_nets $devices $rail $extra] [expr {$edge + 0.6}] $wide]

    set x $x0
    foreach device $devices {
        lassign $device device_name model w l source drain gate body
        set pin [reach $model $l]
        set x [expr {$x + $pin}]
        set y [expr {$edge - [ring_offset $model $w]}]
        device $device_name $model $w $l $x $y
        jogs $l $x $y $pin
        if {$source eq "-"} {
            tie_dummy $model $w $l $x $y
        } else {
            foreach net [list $source $drain] px [list [expr {$x - $pin}] [expr {$x + $pin}]] {
                if {$net eq $rail} {
                    stub $px $y $rail_y
                    pin rail_$name $net $px
                } else {
                    stub $px $y [slot_y $name $net]
                    pin $name $net $px
                }
            }
            stub $x [gate_y $model $w $y top] [slot_y $name $gate]
            pin $name $gate $x
        }
        set ring_x [expr {$x + 0.6}]
        if {$body eq $rail} {
            stub $ring_x [expr {$y - [ring_offset $model $w]}] $rail_y
            pin rail_$name $body $ring_x
        } else {
            stub $ring_x $edge [slot_y $name $body]
            pin $name $body $ring_x
        }
        set x [expr {$x + $pin + 0.92}]
    }
    return [list $x $top $edge $rail_y]
}

# Pass device
# Twenty fingers of 2 um, sources down to the VDD rail and drains up to a wide VRRP track, which the top
# joins to VRR.
# XMLR, its replica, is one such finger at the head of the row beside it.
set pass_fingers 20
set pass_w 2.0
set pass_vias {-0.5 0.5}
set pass_span [expr {$pass_fingers * 1.0 + ($pass_fingers - 1) * 0.29}]
set pass_x [expr {$pass_span / 2.0 + 1.85}]

# High-voltage PMOS row on VDD
# XMA and XMB sit in their own n-wells on TAIL. The extra mirror feeds alternate A B B A beside them.
set hv_p {
    {XMLR pfet_g5v0d10v5 2 1 VDD LR PG VDD}
    {XMBD pfet_g5v0d10v5 4 4 VDD VBH VBH VDD}
    {XMT pfet_g5v0d10v5 4 4 VDD TAIL VBH VDD}
    {XMGA1 pfet_g5v0d10v5 3 1 VDD G VBH VDD}
    {XMGA2 pfet_g5v0d10v5 3 1 VDD G VBH VDD}
    {XMGA3 pfet_g5v0d10v5 3 1 VDD G VBH VDD}
    {XMGA4 pfet_g5v0d10v5 3 1 VDD G VBH VDD}
    {XMSW pfet_g5v0d10v5 1 1 VDD SB G VDD}
    {XMSW2 pfet_g5v0d10v5 2 1 VDD RQ G VDD}
    {XMPR pfet_g5v0d10v5 1 1 RQ PG PG VDD}
    {XMPD pfet_g5v0d10v5 8 4 VDD DP DP VDD}
    {XMPO pfet_g5v0d10v5 8 4 VDD PG DP VDD}
    {XMLP pfet_g5v0d10v5 1 1 VDD LP LP VDD}
    {XMLU pfet_g5v0d10v5 4 1 VDD PG LP VDD}
    {XMEA1 pfet_g5v0d10v5 4 4 VDD DA VBH VDD}
    {XMEB1 pfet_g5v0d10v5 4 4 VDD DB VBH VDD}
    {XMEB2 pfet_g5v0d10v5 4 4 VDD DB VBH VDD}
    {XMEA2 pfet_g5v0d10v5 4 4 VDD DA VBH VDD}
    {XMA pfet_g5v0d10v5 8 2 TAIL DA FB TAIL}
    {XMB pfet_g5v0d10v5 8 2 TAIL DB VREF TAIL}
}
set start [expr {2.0 * $pass_x + 0.92}]
lassign [row hv_p VDD 2.0 $hv_p $start 0.0 {VRRP} {VRRP}] right top edge rail_y
set width $right

# Draw the pass fingers, sources down and drains up
set y [expr {$edge - [ring_offset pfet_g5v0d10v5 $pass_w]}]
device XMPASS pfet_g5v0d10v5 $pass_w 1.0 $pass_x $y $pass_fingers
for {set k 0} {$k <= $pass_fingers} {incr k} {
    set x [expr {$pass_x + ($k - $pass_fingers / 2) * 1.29}]
    foreach offset $pass_vias {
        via via1 $x [expr {$y + $offset}]
    }
    if {$k % 2 == 0} {
        rect m2 [expr {$x - 0.15}] $rail_y [expr {$x + 0.15}] [expr {$y + [lindex $pass_vias end]}]
        via via2 $x $rail_y
        via via1 $x [expr {$y - [ring_offset pfet_g5v0d10v5 $pass_w]}]
        pin rail_hv_p VDD $x
    } else {
        set track [slot_y hv_p VRRP]
        rect m2 [expr {$x - 0.15}] [expr {$y + [lindex $pass_vias 0]}] [expr {$x + 0.15}] $track
        via via2 $x $track
        pin hv_p VRRP $x
    }
}

# Join the finger gates and take them up at three source positions
set gate [gate_y pfet $pass_w $y top]
rect m1 [expr {$pass_x - $pass_span / 2.0 + 0.02}] [expr {$gate - 0.115}] \
    [expr {$pass_x + $pass_span / 2.0 - 0.02}] [expr {$gate + 0.115}]
foreach k {4 10 16} {
    set x [expr {$pass_x + ($k - $pass_fingers / 2) * 1.29}]
    stub $x $gate [slot_y hv_p PG]
    pin hv_p PG $x
}

# High-voltage NMOS row
set hv_n {
    {XMBC nfet_g5v0d10v5 1 1 VBC VBH VRRS VSS}
    {XMNA nfet_g5v0d10v5 8 4 VSS DA DA VSS}
    {XMNB nfet_g5v0d10v5 8 4 VSS DB DB VSS}
    {XMNO nfet_g5v0d10v5 8 4 VSS PG DA VSS}
    {XMNF nfet_g5v0d10v5 8 4 VSS DP DB VSS}
    {XMLC nfet_g5v0d10v5 1 1 LX LR VRRS VSS}
    {XMLD nfet_g5v0d10v5 1 1 VSS LR LR VSS}
    {XMLM nfet_g5v0d10v5 1 1 VSS LP LR VSS}
    {XJSB nfet_g5v0d10v5 0.42 0.5 SB SB SB VSS}
    {XMSD nfet_g5v0d10v5 1 4 VSS S S VSS}
    {XMS1 nfet_g5v0d10v5 1 4 VSS PG S VSS}
    {XMS2 nfet_g5v0d10v5 1 4 VSS PG S VSS}
    {XMK nfet_g5v0d10v5 0.42 16 VSS VBP S VSS}
    {XMGD nfet_g5v0d10v5 0.42 8 VSS G S VSS}
    {XMSC nfet_g5v0d10v5 1 1 SX S VRRS VSS}
    {XMF nfet_g5v0d10v5 2 1 VSS Z2 S VSS}
}
lassign [row hv_n VSS 1.0 $hv_n 0.0 [expr {$top + 2.5}]] right top
set width [expr {max($width, $right)}]

# Reference pair in one row, XMR1 between four XMR2 units on each side, dummies at the ends
# The reference copies follow on the same pitch.
set lv_n1 {{XMRD1 nfet_01v8_lvt 4 2 - - - VSS}}
foreach unit {A B C D} {
    lappend lv_n1 [list XMR2$unit nfet_01v8_lvt 4 2 RS VBP VBN VSS]
}
lappend lv_n1 {XMR1 nfet_01v8_lvt 4 2 VSS VBN VBN VSS}
foreach unit {E F G H} {
    lappend lv_n1 [list XMR2$unit nfet_01v8_lvt 4 2 RS VBP VBN VSS]
}
lappend lv_n1 {XMRD2 nfet_01v8_lvt 4 2 - - - VSS}
lappend lv_n1 {XMBN nfet_01v8_lvt 4 2 VSS VBC VBN VSS} {XMSI nfet_01v8_lvt 4 2 VSS SX VBN VSS}
foreach unit {A B} {
    lappend lv_n1 [list XMLI$unit nfet_01v8_lvt 4 2 VSS LX VBN VSS]
}
lappend lv_n1 {XMOT nfet_01v8_lvt 0.8 2 VSS OT VBN VSS} {XMOS nfet_01v8_lvt 0.8 2 VSS Z2 VBN VSS} \
    {XMI1S nfet_01v8_lvt 0.8 2 VSS OKS VBN VSS}
lassign [row lv_n1 VSS 1.0 $lv_n1 0.0 [expr {$top + 1.5}]] right top
set width [expr {max($width, $right)}]

# Low-voltage NMOS row: guard, junctions, clamp and power-good
set lv_n2 {
    {XMOV nfet_01v8 0.42 2 VSS VREF GT VSS}
    {XJEQ nfet_01v8 0.42 0.5 EQ EQ EQ VSS}
    {XCREF nfet_01v8 11 11 VSS VSS VREF VSS}
    {XJFB nfet_01v8 0.42 0.5 FB FB FB VSS}
    {XJTCL nfet_01v8 0.42 0.5 TCL TCL TCL VSS}
    {XJGT nfet_01v8 0.42 0.5 GT GT GT VSS}
    {XMCN1 nfet_01v8_lvt 0.5 4 VSS CA CA VSS}
    {XMCN2 nfet_01v8_lvt 0.5 4 VSS YC CA VSS}
    {XMSH nfet_01v8 10 0.5 SH VRR YC VSS}
    {XMSE nfet_01v8 10 0.5 VSS SH TCL VSS}
    {XJTAP nfet_01v8 0.42 0.5 TAP TAP TAP VSS}
    {XMH nfet_01v8 1 0.5 VSS NH OKB VSS}
    {XMOA nfet_01v8_lvt 2 1 OT YA TAP VSS}
    {XMOB nfet_01v8_lvt 2 1 OT YB VREF VSS}
    {XMI1N nfet_01v8_lvt 0.42 4 OKS OKB Z2 VSS}
    {XCO nfet_01v8 6 6 VSS VSS OKB VSS}
    {XMI2N nfet_01v8 0.5 0.5 VSS VRR_OK OKB VSS}
}
lassign [row lv_n2 VSS 1.0 $lv_n2 0.0 [expr {$top + 1.5}] {EQ}] right top edge

# Output pnp after the row, base tied to the collector ring
set x [expr {$right + 1.0}]
set y [expr {$edge - 6.57}]
box [um $x] [um $y] [um $x] [um $y]
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 XQR
rect li [expr {$x + 0.13}] [expr {$y + 3.2}] [expr {$x + 1.305}] [expr {$y + 3.5}]
stub [expr {$x + 3.35}] [expr {$y + 3.35}] [slot_y lv_n2 EQ]
pin lv_n2 EQ [expr {$x + 3.35}]
set width [expr {max($width, $x + 7.0)}]

# Low-voltage PMOS row on VRRS: reference mirrors between dummies, clamp pair, junctions, comparator loads
set lv_p {
    {XMRPD1 pfet_01v8_lvt 2 8 - - - VRRS}
    {XMR3 pfet_01v8_lvt 2 8 VRRS VBN VBP VRRS}
    {XMR4 pfet_01v8_lvt 2 8 VRRS VBP VBP VRRS}
    {XMR5 pfet_01v8_lvt 2 8 VRRS VREF VBP VRRS}
    {XMRPD2 pfet_01v8_lvt 2 8 - - - VRRS}
    {XMCT pfet_01v8_lvt 2 8 VRR CT VBP VRR}
    {XMCA pfet_01v8_lvt 2 1 CT CA TCL CT}
    {XMCB pfet_01v8_lvt 2 1 CT YC VREF CT}
    {XKRS pfet_01v8 0.42 0.5 RS RS RS VRRS}
    {XKFB pfet_01v8 0.42 0.5 FB FB FB VRRS}
    {XKTCL pfet_01v8 0.42 0.5 TCL TCL TCL VRRS}
    {XKGT pfet_01v8 0.42 0.5 GT GT GT VRRS}
    {XKTAP pfet_01v8 0.42 0.5 TAP TAP TAP VRRD}
    {XKNH pfet_01v8 0.42 0.5 NH NH NH VRRD}
    {XMOPB pfet_01v8_lvt 1 4 VRRD YB YB VRRD}
    {XMOPA pfet_01v8_lvt 1 4 VRRD YA YB VRRD}
    {XMOC pfet_01v8_lvt 0.5 4 VRRD Z2 YA VRRD}
    {XMI1P pfet_01v8_lvt 0.42 4 VRRD OKB Z2 VRRD}
    {XMI2P pfet_01v8 1 0.5 VRRD VRR_OK OKB VRRD}
}
lassign [row lv_p VRRS 1.0 $lv_p 0.0 [expr {$top + 2.5}]] right top
set width [expr {max($width, $right)}]

# Resistor snakes, left head below and right head below or above
# The divider and its clamp tap form one group between dummies. Snakes of about 30 um segments.
set resistors {
    {XRDA 0.35 60 2 VSS VSS}
    {XRFA 0.35 491 16 VRRS FB}
    {XRFB 0.35 60 2 FB TCL}
    {XRFC 0.35 328 11 TCL GT}
    {XRFD 0.35 155 5 GT VSS}
    {XRDB 0.35 60 2 VSS VSS}
    {XRBM 0.35 36 2 RS VSS}
    {XRY 0.35 585 19 VREF VSS}
    {XRX 0.35 405 13 VREF EQ}
    {XRLF 0.35 66 2 LR VSS}
    {XRS 0.35 130 4 SB S}
    {XRG 0.35 680 22 G VRRS}
    {XRO1 0.35 466 15 VRRD TAP}
    {XRO2 0.35 800 26 TAP NH}
    {XRO3 0.35 390 13 NH VSS}
    {XRD 1.41 135 4 VRR VRRD}
}
set below {}
set above {}
foreach resistor $resistors {
    lassign $resistor name width l nx first last
    if {[lsearch $below $first] < 0} {
        lappend below $first
    }
    if {$nx % 2 == 0} {
        if {[lsearch $below $last] < 0} {
            lappend below $last
        }
    } elseif {[lsearch $above $last] < 0} {
        lappend above $last
    }
}
set top [channel res_below [lsort $below] [expr {$top + 1.0}]]
set head_y [expr {$top + 2.0}]
set tallest 0.0
set x 0.0
foreach resistor $resistors {
    lassign $resistor name width l nx first last
    set length [segment $width $l $nx]
    set pitch [snake $name $width $length $nx $x $head_y]
    set left [expr {$x + $width / 2.0}]
    set right [expr {$left + ($nx - 1) * $pitch}]
    set bottom [expr {$head_y + 1.08}]
    head $left $bottom
    stub $left $bottom [slot_y res_below $first]
    pin res_below $first $left
    if {$nx % 2 == 0} {
        head $right $bottom
        stub $right $bottom [slot_y res_below $last]
        pin res_below $last $right
    } else {
        set upper [expr {$head_y + $length + 4.28}]
        head $right $upper
        lappend tops [list $right $upper $last]
    }
    set tallest [expr {max($tallest, $head_y + $length + 5.36)}]
    set x [expr {$right + $width / 2.0 + 1.65}]
}
set width [expr {max($width, $x)}]
set top [channel res_above [lsort $above] [expr {$tallest + 0.6}]]
foreach end $tops {
    lassign $end x y net
    stub $x $y [slot_y res_above $net]
    pin res_above $net $x
}

# VRR and VRRD decoupling, NMOS halves on VSS and PMOS halves on VRR
set caps {
    {XCR1 nfet_01v8 100 20 VSS VSS VRR VSS}
    {XCR2 nfet_01v8 100 20 VSS VSS VRR VSS}
    {XCR3 pfet_01v8 100 20 VRR VRR VSS VRR}
    {XCR4 pfet_01v8 100 20 VRR VRR VSS VRR}
    {XCD1 nfet_01v8 100 20 VSS VSS VRRD VSS}
    {XCD2 nfet_01v8 100 20 VSS VSS VRRD VSS}
    {XCD3 nfet_01v8 100 20 VSS VSS VRRD VSS}
}
lassign [row caps VSS 1.0 $caps 0.0 [expr {$top + 1.5}]] right top
set width [expr {max($width, $right)}]

# MIM capacitors above their own channel, top plates first
# Each plate leaves on a metal4 strip down to its track: the top plate from its left side, the bottom plate
# from the generator's strip on the right.
set mims {
    {XCPG 50 PG VDD}
    {XCC 38 VRR DB}
    {XCG 10 G VDD}
    {XCK 5 PG G}
}
set top [channel mim {DB G PG VDD VRR} [expr {$top + 1.0}]]
set bottom [expr {$top + 2.0}]
set x 0.0
foreach mim $mims {
    lassign $mim name size upper lower
    box [um $x] [um $bottom] [um $x] [um $bottom]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size wmax 50 lmax 50
    set strip [expr {$x + 1.5}]
    rect m4 [expr {$strip - 0.5}] [slot_y mim $upper] [expr {$strip + 0.5}] [expr {$bottom + 1.0}]
    via via3 $strip [slot_y mim $upper]
    pin mim $upper $strip
    set strip [expr {$x + $size + 1.6}]
    rect m4 [expr {$strip - 0.24}] [slot_y mim $lower] [expr {$strip + 0.24}] [expr {$bottom + 0.5}]
    via via3 $strip [slot_y mim $lower]
    pin mim $lower $strip
    set x [expr {$x + $size + 5.0}]
}
set top [expr {$bottom + 50.4}]

# Count the tracks of each net
dict for {key entry} $slots {
    lassign $entry channel net y track_width
    set trunked($net) [expr {[info exists trunked($net)] ? $trunked($net) + 1 : 1}]
}

# Place a metal4 trunk left of the rows for each net on more than one track
# Order them swinging nets, then VSS as a shield, then the quiet nets, 3 um on from the shield.
lassign [split_nets [lsort [array names trunked]]] loud quiet
set quiet [concat VSS [lsearch -all -inline -not -exact $quiet VSS]]
set x -1.0
foreach net [concat $loud $quiet] {
    if {$trunked($net) < 2} {
        continue
    }
    set half [expr {[lsearch {VDD VSS VRR} $net] >= 0 ? 0.5 : 0.2}]
    if {$net eq [lindex $quiet 1]} {
        set x [expr {$x - 2.6}]
    }
    set x [expr {$x - $half}]
    set trunk_x($net) $x
    set x [expr {$x - $half - 0.4}]
}
set left [expr {$x - 0.5}]

# Draw tracks and rails between their outer pins and the trunk
dict for {key entry} $slots {
    lassign $entry channel net y track_width
    set xs $pins($channel,$net)
    if {[info exists trunk_x($net)]} {
        lappend xs $trunk_x($net)
        via via3 $trunk_x($net) $y
        lappend trunk_y($net) $y
    }
    track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track_width
}

# Draw the trunks
foreach net [array names trunk_x] {
    set half [expr {[lsearch {VDD VSS VRR} $net] >= 0 ? 0.5 : 0.2}]
    set x $trunk_x($net)
    rect m4 [expr {$x - $half}] [tcl::mathfunc::min {*}$trunk_y($net)] \
        [expr {$x + $half}] [tcl::mathfunc::max {*}$trunk_y($net)]
}

# Name the inner nets on their first track
set ports {VDD VSS VRR VRRP VRRS VRRD VRR_OK}
set port_slot {VDD rail_hv_p VSS rail_hv_n VRR caps VRRP hv_p VRRS rail_lv_p VRRD lv_p VRR_OK lv_p}
dict for {key entry} $slots {
    lassign $entry channel net y
    if {[lsearch $ports $net] < 0 && ![info exists named($net)]} {
        name_net $net m3 [lindex $pins($channel,$net) 0] $y
        set named($net) 1
    }
}

# Label the ports
foreach net $ports {
    set channel [dict get $port_slot $net]
    label_on $net m3 [lindex $pins($channel,$net) 0] [slot_y $channel $net]
}
puts "pregap_prereg: [format %.1f [expr {$width - $left}]] x [format %.1f $top] um"

# Write the GDS
write_gds pregap_prereg
quit -noprompt
