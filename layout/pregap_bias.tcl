# Pregap bias layout

drc off
load pregap_bias -silent
box 0 0 0 0

# Load the drawing primitives
source layout/draw.tcl

# Place a res_xhigh_po bar by its column, body bottom at y = 4
set bar_bottom 4.0
proc bar_x {column} { return [expr {46.0 + 2.0 * $column}] }
proc bar {name l column} {
    global bar_bottom
    set left [expr {[bar_x $column] - 0.175}]
    box [um $left] [um [expr {$bar_bottom - 2.08}]] [um $left] [um [expr {$bar_bottom - 2.08}]]
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 $name w 0.35 l $l nx 1 guard 0
}
proc head_top {l} { global bar_bottom; return [expr {$bar_bottom + $l + 1.0}] }
set head_bottom [expr {$bar_bottom - 1.0}]

# Join two bar heads on metal1
proc strap {column_a column_b y} {
    rect m1 [expr {[bar_x $column_a] - 0.125}] [expr {$y - 0.15}] [expr {[bar_x $column_b] + 0.125}] [expr {$y + 0.15}]
}

# Tie a dummy's gate, source and drain to its own ring on metal1
proc tie_dummy {model w l x y reach} {
    set ring [ring_y $model $w $y top]
    set gate [gate_y $model $w $y top]
    rect m1 [expr {$x - 0.5}] [expr {$gate - 0.115}] [expr {$x + 0.5}] [expr {$ring + 0.115}]
    foreach side {-1 1} {
        set pin [expr {$x + $side * $reach}]
        rect m1 [expr {$pin - 0.15}] [expr {$y - 0.15}] [expr {$pin + 0.15}] [expr {$ring + 0.115}]
        rect m1 $pin [expr {$ring - 0.115}] [expr {$x + $side * ($l / 2.0 + 0.5)}] [expr {$ring + 0.115}]
    }
}

# Rails and channel tracks
set rail_vss 0.5
set rail_vss_row 37.0
set rail_vrr 61.0
set n_edge 46.0
set p_edge 56.0
foreach {net y} {VBN 47.4 VBP 48.2 VBNC 49.0 VCP 49.8 NX 50.6 NQ 51.4 NP 52.2 NX9 53.0 NX12 53.8} {
    set channel($net) $y
}

# Beta-multiplier pair, XM1 in the centre of the eight XM2 units, ringed by dummies
# The ring tops of each row are joined into one VSS strip, which the dummies and XM1's source share.
set array {
    D D D D D
    D B B B D
    D B A B D
    D B B B D
    D D D D D
}
set reach 3.4
set spine -0.35
set unit 0
for {set j 0} {$j < 5} {incr j} {
    set y [expr {4.0 + 7.0 * $j}]
    set ring [ring_y nfet 1 $y top]
    rect m1 [expr {$spine - 0.15}] [expr {$ring - 0.115}] [expr {4.0 + 8.0 * 4 + 2.8}] [expr {$ring + 0.115}]
    for {set i 0} {$i < 5} {incr i} {
        set x [expr {4.0 + 8.0 * $i}]
        set kind [lindex $array [expr {5 * (4 - $j) + $i}]]
        switch $kind {
            D {
                mos XMD${i}${j} nfet_01v8 1 4 $x $y
                jogs 4 $x $y $reach
                tie_dummy nfet 1 4 $x $y $reach
            }
            A {
                mos XM1 nfet_01v8 1 4 $x $y
                jogs 4 $x $y $reach
                set pin [expr {$x - $reach}]
                rect m1 [expr {$pin - 0.15}] [expr {$y - 0.15}] [expr {$pin + 0.15}] [expr {$ring + 0.115}]
                stub [expr {$x + $reach}] $y [expr {$y + 2.2}]
                stub $x [gate_y nfet 1 $y top] [expr {$y + 2.2}]
                lappend pins(VBN,$j) [expr {$x + $reach}]
            }
            B {
                mos XM2[format %c [expr {65 + $unit}]] nfet_01v8 1 4 $x $y
                incr unit
                jogs 4 $x $y $reach
                stub [expr {$x - $reach}] $y [expr {$y - 2.2}]
                stub [expr {$x + $reach}] $y [expr {$y - 3.2}]
                stub $x [gate_y nfet 1 $y top] [expr {$y + 2.2}]
                lappend pins(NS,$j) [expr {$x - $reach}]
                lappend pins(VBP,$j) [expr {$x + $reach}]
                lappend pins(VBN,$j) $x
            }
        }
    }
}

# Array tracks, VBN and VBP trunks on the left and NS on the right
set trunk_vbn -1.5
set trunk_vbp -2.5
set trunk_ns 41.0
for {set j 1} {$j < 4} {incr j} {
    set y [expr {4.0 + 7.0 * $j}]
    track [expr {$y + 2.2}] $trunk_vbn [tcl::mathfunc::max {*}$pins(VBN,$j)]
    track [expr {$y - 2.2}] [tcl::mathfunc::min {*}$pins(NS,$j)] $trunk_ns
    track [expr {$y - 3.2}] $trunk_vbp [tcl::mathfunc::max {*}$pins(VBP,$j)]
    via via3 $trunk_vbn [expr {$y + 2.2}]
    via via3 $trunk_vbp [expr {$y - 3.2}]
    via via3 $trunk_ns [expr {$y - 2.2}]
}
name_net NS m3 $trunk_ns 8.8
trunk $trunk_vbn 13.2 $channel(VBN)
trunk $trunk_vbp 7.8 $channel(VBP)

# VSS spine down to the bottom rail and up to the row rail
rect m1 [expr {$spine - 0.15}] $rail_vss [expr {$spine + 0.15}] [ring_y nfet 1 32.0 top]
via via1 $spine $rail_vss
via via2 $spine $rail_vss
stub $spine [ring_y nfet 1 32.0 top] $rail_vss_row

# Resistor bars: XRS, XRNC in five segments, XRCP in six
set rs 25.2
set rnc 36.48
set rcp 31.43
bar XRS $rs 0
foreach k {1 2 3 4 5} {
    bar XRNC$k $rnc $k
}
foreach k {1 2 3 4 5 6} {
    bar XRCP$k $rcp [expr {$k + 5}]
}

# Join the segments in series
strap 1 2 $head_bottom
strap 2 3 [head_top $rnc]
strap 3 4 $head_bottom
strap 4 5 [head_top $rnc]
strap 6 7 $head_bottom
strap 7 8 [head_top $rcp]
strap 8 9 $head_bottom
strap 9 10 [head_top $rcp]
strap 10 11 $head_bottom

# Resistor ends
stub [bar_x 0] $head_bottom $rail_vss
stub [bar_x 5] $head_bottom $rail_vss
stub [bar_x 0] [head_top $rs] 31.5
track 31.5 $trunk_ns [bar_x 0]
trunk $trunk_ns 8.8 31.5
stub [bar_x 1] [head_top $rnc] $channel(NQ)
stub [bar_x 6] [head_top $rcp] $channel(NP)
stub [bar_x 11] [head_top $rcp] 54.6
trunk [bar_x 11] 54.6 $rail_vrr
rect m3 [expr {[bar_x 11] - 0.2}] 54.25 [expr {[bar_x 11] + 0.2}] 54.95
lappend pins(NQ) [bar_x 1]
lappend pins(NP) [bar_x 6]

# NMOS row below the channel and PMOS row above it
# Each row is aligned on its ring edge next to the channel, so devices of any width share it.
# Both rows reach the channel on metal2, so an NMOS pin must never sit within 0.8 um of a PMOS pin.
foreach {name model w l x source drain gate} {
    XM8 nfet_01v8 1 1 4.2 NQ VBNC VBNC
    XM5 nfet_01v8 0.5 4 10.7 VSS VCP VBN
    XM10 nfet_01v8 0.42 4 18.7 VSS NX VBN
    XM11 nfet_01v8 0.42 1 26.0 VSS VBP NX
    XCX nfet_01v8 6 6 33.9 VSS NX VSS
    XMDP1 pfet_01v8_lvt 2 8 7.7 VRR VRR VRR
    XM3 pfet_01v8_lvt 2 8 19.7 VRR VBN VBP
    XM4 pfet_01v8_lvt 2 8 31.7 VRR VBP VBP
    XMDP2 pfet_01v8_lvt 2 8 43.7 VRR VRR VRR
    XM7 pfet_01v8_lvt 1 8 55.7 VRR VBNC VBP
    XM6 pfet_01v8_lvt 0.5 1 64.2 NP VCP VCP
    XM9 pfet_01v8_lvt 0.42 15 76.2 VRR NX9 VBNC
    XM12 pfet_01v8_lvt 0.42 15 95.2 NX9 NX12 VBNC
    XM13 pfet_01v8_lvt 0.42 15 114.2 NX12 NX VBNC
} {
    set nmos [string match nfet* $model]
    set reach [expr {$l / 2.0 + 1.4}]
    if {$nmos} {
        set y [expr {$n_edge - $w / 2.0 - 0.785}]
        set rail $rail_vss_row
    } else {
        set y [expr {$p_edge + $w / 2.0 + 0.83}]
        set rail $rail_vrr
    }
    mos $name $model $w $l $x $y
    jogs $l $x $y $reach
    if {[string match XMD* $name]} {
        tie_dummy $model $w $l $x $y $reach
    } else {
        foreach net [list $source $drain] pin [list [expr {$x - $reach}] [expr {$x + $reach}]] {
            if {$net eq "VSS" || $net eq "VRR"} {
                stub $pin $y $rail
            } else {
                stub $pin $y $channel($net)
                lappend pins($net) $pin
            }
        }
        if {$gate eq "VSS"} {
            stub $x [gate_y $model $w $y bottom] $rail
        } else {
            set side [expr {$nmos ? "top" : "bottom"}]
            stub $x [gate_y $model $w $y $side] $channel($gate)
            lappend pins($gate) $x
        }
    }
    set side [expr {$nmos ? "bottom" : "top"}]
    stub [expr {$x + 0.6}] [ring_y $model $w $y $side] $rail
}
lappend pins(VBN) $trunk_vbn
lappend pins(VBP) $trunk_vbp
foreach net [array names channel] {
    track $channel($net) [tcl::mathfunc::min {*}$pins($net)] [tcl::mathfunc::max {*}$pins($net)]
}
foreach net {NX NQ NP NX9 NX12} {
    name_net $net m3 [lindex $pins($net) 0] $channel($net)
}

# Rails
track $rail_vss -0.8 [expr {[bar_x 11] + 0.5}] 0.8
track $rail_vss_row -0.8 39.0 0.8
track $rail_vrr 2.0 124.0 0.8

# Label the ports
label_on VRR m3 60.0 $rail_vrr
label_on VSS m3 20.0 $rail_vss
label_on VBP m3 40.0 $channel(VBP)
label_on VBN m3 12.0 $channel(VBN)
label_on VBNC m3 40.0 $channel(VBNC)
label_on VCP m3 30.0 $channel(VCP)

# Write the GDS
write_gds pregap_bias
quit -noprompt
