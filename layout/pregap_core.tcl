# Pregap core layout

drc off
load pregap_core -silent
box 0 0 0 0

# Load the drawing primitives
source layout/draw.tcl

# Place a res_xhigh_po bar by its column, body bottom at y = 0
proc bar_x {column} { return [expr {3.0 + 4.1 * $column}] }
proc bar {name l column {width 2.85}} {
    set left [expr {[bar_x $column] - $width / 2.0}]
    box [um $left] [um -2.08] [um $left] [um -2.08]
    set device sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $width]]
    magic::gencell sky130::$device $name w $width l $l nx 1 guard 0
}
proc head_top {l} { return [expr {$l + 1.0}] }
set head_bottom -1.0

# Place a pnp by its lower left and tie its base to the collector ring
# A dummy gets its emitter tied too, so that all three terminals sit on VSS.
proc pnp {name x y {dummy 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name
    rect li [expr {$x + 0.13}] [expr {$y + 3.2}] [expr {$x + ($dummy ? 1.8 : 1.305)}] [expr {$y + 3.5}]
}

# Resistor array
# Columns 0 and 26 are dummies, 1 to 4 the leg degeneration, 5, 6, 24 and 25 the R3 base,
# 7 to 23 the two R2 halves interleaved with R1 in the middle, 27 to 35 the trim and 36 a dummy.
set long 108.2
set leg 98.13
set unit 8.41
bar XRD0 $long 0
bar XRL3 $leg 1
bar XRL1 $leg 2
bar XRL2 $leg 3
bar XRL4 $leg 4
bar XR3B1 $leg 5
bar XR3B2 $leg 6
set column 7
foreach {a b} {XR2A1 XR2B1 XR2A2 XR2B2 XR2A3 XR2B3 XR2A4 XR2B4} {
    bar $a $long $column
    bar $b $long [expr {$column + 1}]
    incr column 2
}
bar XR1 86.5 15
set column 16
foreach {b a} {XR2B5 XR2A5 XR2B6 XR2A6 XR2B7 XR2A7 XR2B8 XR2A8} {
    bar $b $long $column
    bar $a $long [expr {$column + 1}]
    incr column 2
}
bar XR3B3 $leg 24
bar XR3B4 $leg 25
bar XRD26 $long 26
bar XR3T4 33.69 27
bar XR3T3 16.84 28
bar XR3T2 $unit 29
bar XR3T1A $unit 30
bar XR3T1B $unit 31
bar XR3T0A $unit 32
bar XR3T0B $unit 33
bar XR3T0C $unit 34
bar XR3T0D $unit 35
bar XRD36 $unit 36

# Track heights around the array
set bottom_a -3.5
set bottom_b -4.5
set bottom_ve2 -5.5
set rail_vss -7.0
set top_a 111.5
set top_b 112.5
set top_vb 113.5
set top_nr2 114.5

# Join bar ends on the tracks below
proc bottoms {y columns {net ""}} {
    global head_bottom
    set xs {}
    foreach column $columns {
        stub [bar_x $column] $head_bottom $y
        lappend xs [bar_x $column]
    }
    track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    if {$net ne ""} {
        name_net $net m3 [lindex $xs 0] $y
    }
}
bottoms $bottom_a {1 2 3 4}
bottoms $bottom_a {5 6} NR1
bottoms $bottom_a {7 9} NA1
bottoms $bottom_a {11 13} NA3
bottoms $bottom_a {17 19} NA5
bottoms $bottom_a {21 23} NA7
bottoms $bottom_a {24 25} NR3
bottoms $bottom_a {27 28}
bottoms $bottom_a {29 30 31}
bottoms $bottom_b {8 10} NB1
bottoms $bottom_b {12 14} NB3
bottoms $bottom_b {16 18} NB5
bottoms $bottom_b {20 22} NB7
bottoms $bottom_ve2 {15} VE2
foreach column {0 26 32 33 34 35 36} {
    stub [bar_x $column] $head_bottom $rail_vss
}
track $rail_vss 0.95 [expr {178.0 + 15.67}] 0.8

# Join bar ends on the tracks above
proc tops {y l columns {net ""}} {
    set xs {}
    foreach column $columns {
        stub [bar_x $column] [head_top $l] $y
        lappend xs [bar_x $column]
    }
    track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    if {$net ne ""} {
        name_net $net m3 [lindex $xs 0] $y
    }
}
tops $top_a $long {9 11} NA2
tops $top_a $long {13 17}
tops $top_a $long {19 21} NA6
tops $top_a $long {22 23 26}
tops $top_a $long {0}
tops $top_b $long {10 12} NB2
tops $top_b $long {14 16}
tops $top_b $long {18 20} NB6
tops $top_vb $long {8}
tops $top_vb 86.5 {15}
tops $top_nr2 $leg {6 24} NR2
track $top_a 0.95 [bar_x 0]
track $top_a [bar_x 26] 111.65

# Tie the dummy and VSS ends to the rail
trunk 0.95 $rail_vss $top_a
trunk 111.65 $rail_vss $top_a

# Tracks of the leg outputs
set track_va 120.0
set track_vb 121.0
set track_vref 122.0
set track_shield 123.0
set track_veb 124.0
set track_vcp 149.5
set track_vcp4 148.5
tops $track_vref $leg {5}
tops $track_va $long {7}
track $top_vb [bar_x 8] [bar_x 15]
rect m2 [expr {[bar_x 8] - 0.15}] $top_vb [expr {[bar_x 8] + 0.15}] $track_vb
via via2 [bar_x 8] $track_vb

# Cascode row, legs in the order 1 2 3 4 4 3 2 1
set cascode_y 137.0
set cascode_x {24.0 28.5 33.0 37.5 42.0 46.5 51.0 55.5}
set cascode_leg {1 2 3 4 4 3 2 1}
set output_track [list {} $track_va $track_vb $track_vref $track_veb]
foreach x $cascode_x k $cascode_leg {
    set name XMC${k}[lindex {A B} [expr {[info exists seen($k)] ? 1 : 0}]]
    set seen($k) 1
    mos $name pfet_01v8_lvt 20 0.5 $x $cascode_y
    jogs 0.5 $x $cascode_y 1.6
    stub [expr {$x + 1.6}] $cascode_y [lindex $output_track $k]
    stack [expr {$x - 1.6}] $cascode_y
    lappend source_trunks($k) [expr {$x - 1.6}]
    stub $x [gate_y pfet 20 $cascode_y top] [expr {$k == 4 ? $track_vcp4 : $track_vcp}]
    stub [expr {$x + 0.7}] [ring_y pfet 20 $cascode_y top] 150.5
    lappend output_pins($k) [expr {$x + 1.6}]
}
track $track_va [lindex $output_pins(1) 0] [expr {100.0 + 2 * 6.44 + 3.35}]
track $track_vb [lindex $output_pins(2) 0] [lindex $output_pins(2) 1]
name_net VA m3 [lindex $output_pins(1) 0] $track_va
name_net VB m3 [lindex $output_pins(2) 0] $track_vb
track $track_vref [bar_x 5] 157.0
track $track_veb [lindex $output_pins(4) 0] 143.35

# Shield VREF from the VEB track
# VEB steps by 0.8 V when the test mux selects it, and as VREF's direct neighbour it coupled 8 fF into VREF.
track $track_shield [lindex $output_pins(4) 0] 143.35
via via3 111.65 $track_shield
track $track_vcp 24.0 55.5

# Mirror block, two rows of halves: legs 1 2 3 4 above and 4 3 2 1 below
set row_a 176.0
set row_b 158.0
set channel {163.8 164.6 165.4 166.2 167.0 167.8 168.6 169.4}
foreach j {0 1 2 3} {
    set k [expr {$j + 1}]
    set x [expr {12.0 + 21.0 * $j}]
    mos XMP${k}A pfet_01v8_lvt 8 16 $x $row_a
    jogs 16 $x $row_a 9.5
    stub [expr {$x - 9.5}] $row_a [lindex $channel [expr {$k - 1}]]
    stub [expr {$x + 9.5}] $row_a [lindex $channel [expr {$k + 3}]]
    stub $x [gate_y pfet 8 $row_a top] 182.5
    stub [expr {$x + 4.0}] [ring_y pfet 8 $row_a top] 183.5
    lappend mirror_pins($k) [expr {$x - 9.5}] [expr {$x + 9.5}]

    set k [expr {4 - $j}]
    set x [expr {13.0 + 21.0 * $j}]
    mos XMP${k}B pfet_01v8_lvt 8 16 $x $row_b
    jogs 16 $x $row_b 9.5
    stub [expr {$x - 9.5}] $row_b [lindex $channel [expr {$k - 1}]]
    stub [expr {$x + 9.5}] $row_b [lindex $channel [expr {$k + 3}]]
    stub $x [gate_y pfet 8 $row_b bottom] 151.5
    stub [expr {$x + 4.0}] [ring_y pfet 8 $row_b bottom] 150.5
    lappend mirror_pins($k) [expr {$x - 9.5}] [expr {$x + 9.5}]
}

# Degeneration resistors up to the sources, cascode sources up to the drains
foreach k {1 2 3 4} column {2 3 1 4} {
    set x [bar_x $column]
    stack $x [head_top $leg]
    set y [lindex $channel [expr {$k - 1}]]
    trunk $x [head_top $leg] $y 0.4
    set sources [list [lindex $mirror_pins($k) 0] [lindex $mirror_pins($k) 2] $x]
    track $y [tcl::mathfunc::min {*}$sources] [tcl::mathfunc::max {*}$sources]
    name_net NL$k m3 [lindex $mirror_pins($k) 0] $y

    set y [lindex $channel [expr {$k + 3}]]
    set drains [list [lindex $mirror_pins($k) 1] [lindex $mirror_pins($k) 3]]
    foreach x $source_trunks($k) {
        trunk $x $cascode_y $y
        lappend drains $x
    }
    track $y [tcl::mathfunc::min {*}$drains] [tcl::mathfunc::max {*}$drains]
    name_net NS$k m3 [lindex $mirror_pins($k) 1] $y
}

# Gate lines and the mirror wells
track 151.5 13.0 90.0
track 182.5 12.0 90.0
trunk 90.0 151.5 182.5
track 150.5 17.0 153.0
track 183.5 16.0 92.0
trunk 92.0 150.5 183.5
trunk 21.45 $bottom_a 150.5
track $bottom_a [bar_x 4] 21.45

# Pnp array, Q1 in the centre of the Q2 units, ringed by dummies and the start-up replica
set pitch 6.44
for {set i 0} {$i < 5} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
        set x [expr {100.0 + $pitch * $i}]
        set y [expr {124.0 + $pitch * $j}]
        set ex [expr {$x + 3.35}]
        set ey [expr {$y + 3.35}]
        if {$i == 4 && $j == 2} {
            pnp XQS $x $y
            stack $ex $ey
            set replica_x $ex
            set replica_y $ey
        } elseif {$i == 0 || $i == 4 || $j == 0 || $j == 4} {
            pnp XQD${i}${j} $x $y 1
            if {$j == 4} {
                via via1 $ex $ey
            }
        } elseif {$i == 2 && $j == 2} {
            pnp XQ1 $x $y
            stack $ex $ey
        } else {
            pnp XQ2${i}${j} $x $y
            via via1 $ex $ey
            via via2 $ex $ey
        }
    }
}
set column_1 [expr {100.0 + $pitch + 3.35}]
set column_3 [expr {100.0 + 3 * $pitch + 3.35}]
set row_1 [expr {124.0 + $pitch + 3.35}]
set row_3 [expr {124.0 + 3 * $pitch + 3.35}]
set row_4 [expr {124.0 + 4 * $pitch + 3.35}]
track $row_1 $column_1 $column_3
track $row_3 $column_1 $column_3
rect m3 [expr {$column_1 - 0.2}] $row_1 [expr {$column_1 + 0.2}] $row_3
rect m3 [expr {$column_3 - 0.2}] $row_1 [expr {$column_3 + 0.2}] $row_3

# Q2 emitters down to R1, Q1 emitter down to VA, Q1 and the replica up to the start-up
trunk $column_1 $row_1 $bottom_ve2
track $bottom_ve2 [bar_x 15] $column_1
set q1_x [expr {100.0 + 2 * $pitch + 3.35}]
set start_track(VA) 174.2
set start_track(VS) 175.8
trunk $q1_x $track_va $start_track(VA)
trunk $replica_x $replica_y $start_track(VS)

# Tie the dummy row to the start-up VSS track
rect m2 103.35 [expr {$row_4 - 0.15}] [expr {100.0 + 4 * $pitch + 3.35}] [expr {$row_4 + 0.15}]
rect m2 103.2 $row_4 103.5 162.0
via via2 103.35 162.0

# Replica pnp
pnp XQR 140.0 124.0
stub 143.35 127.35 $track_veb

# Trim switches, one column for each bit from 4 down to 0
set switch_y 70.0
set inverter_n 92.0
set inverter_p 100.0
set trim_track {39.0 40.0 41.0 42.0 43.0}
foreach bit {4 3 2 1 0} {
    set m [expr {4 - $bit}]
    set x [expr {115.75 + 4.1 * $m}]
    mos XMS$bit nfet_01v8 20 0.15 $x $switch_y
    jogs 0.15 $x $switch_y 1.3
    stub [expr {$x + 1.3}] $switch_y [lindex $trim_track $m]
    stub [expr {$x - 1.3}] $switch_y [expr {$bit == 0 ? 44.0 : [lindex $trim_track [expr {$m + 1}]]}]
    lappend trim_pins($m) [expr {$x + 1.3}]
    lappend trim_pins([expr {$m + 1}]) [expr {$x - 1.3}]

    # Inverter of the bit
    mos XMIN$bit nfet_01v8 0.42 0.5 $x $inverter_n
    mos XMIP$bit pfet_01v8 0.42 0.5 $x $inverter_p
    jogs 0.5 $x $inverter_n 1.3
    jogs 0.5 $x $inverter_p 1.3
    stub [expr {$x - 1.3}] $inverter_n 89.0
    stub [expr {$x - 1.3}] $inverter_p 103.0
    stub [expr {$x + 0.6}] [ring_y pfet 0.42 $inverter_p top] 103.0
    via via1 [expr {$x + 1.3}] $inverter_n
    via via1 [expr {$x + 1.3}] $inverter_p
    rect m2 [expr {$x + 1.15}] 81.85 [expr {$x + 1.45}] $inverter_p
    rect m2 [expr {$x - 0.15}] 81.85 [expr {$x + 1.45}] 82.15
    name_net TB$bit m2 [expr {$x + 0.65}] 82.0
    # Raise the gate via off the drain and source ends, and widen the unused gate contact to the minimum area
    set gate [expr {[gate_y nfet 20 $switch_y top] + 0.05}]
    via via1 $x $gate
    rect m2 [expr {$x - 0.15}] $gate [expr {$x + 0.15}] 82.15
    set gate [gate_y nfet 20 $switch_y bottom]
    rect m1 [expr {$x - 0.25}] [expr {$gate - 0.115}] [expr {$x + 0.25}] [expr {$gate + 0.115}]
    via via1 $x [gate_y nfet 0.42 $inverter_n top]
    set input_y [expr {104.5 + 0.8 * $m}]
    stub $x [gate_y pfet 0.42 $inverter_p bottom] $input_y
    rect m2 [expr {$x - 0.15}] [gate_y nfet 0.42 $inverter_n top] [expr {$x + 0.15}] $input_y
    track $input_y $x 155.0
    label_on T$bit m3 155.0 $input_y
}
track 89.0 111.65 [expr {115.75 + 4.1 * 4 - 1.3}]
via via3 111.65 89.0
track 103.0 [expr {115.75 - 1.3}] 153.0

# Trim nodes on their tracks
tops [lindex $trim_track 0] 33.69 {27}
tops [lindex $trim_track 2] 16.84 {28}
tops [lindex $trim_track 2] $unit {29}
tops [lindex $trim_track 4] $unit {30 31 32 33 34 35}
tops 44.0 $unit {36}
stack [bar_x 25] [head_top $leg]
trunk [bar_x 25] [head_top $leg] [lindex $trim_track 0]
trunk 115.75 $bottom_a [lindex $trim_track 1]
trunk 123.95 $bottom_a [lindex $trim_track 3]
lappend trim_pins(0) [bar_x 25] [bar_x 27]
lappend trim_pins(1) 115.75
lappend trim_pins(2) [bar_x 28] [bar_x 29]
lappend trim_pins(3) 123.95
lappend trim_pins(4) [bar_x 30] [bar_x 35]
foreach m {0 1 2 3 4} {
    track [lindex $trim_track $m] [tcl::mathfunc::min {*}$trim_pins($m)] [tcl::mathfunc::max {*}$trim_pins($m)]
    name_net NT[expr {4 - $m}] m3 [lindex $trim_pins($m) 0] [lindex $trim_track $m]
}
track 44.0 111.65 [bar_x 36]
via via3 111.65 44.0

# Start-up, NMOS row below and PMOS row above a shared channel
# Each row is aligned on its ring edge next to the channel, so devices of any width share it.
set start_n_edge 168.8
set start_p_edge 178.6
set start_vss 162.0
set start_vrr 189.5
foreach {net y} {NX 170.2 NXB 171.0 NC 171.8 NCA 172.6 NCT 173.4 VBP 175.0 NRH 176.6 NI 177.4 VINJ 190.5} {
    set start_track($net) $y
}
foreach {name model w l x reach source drain gate} {
    XMXN nfet_01v8 0.42 1 105.5 2.4 VSS NXB NC
    XMYN nfet_01v8 0.42 1 111.5 2.4 VSS NX NXB
    XMCLA nfet_01v8 4 8 184.5 6.0 VSS NCA NCA
    XMCLS nfet_01v8 4 8 198.5 6.0 VSS NC NCA
    XMXP pfet_01v8 0.42 1 104.5 2.4 VRR NXB NC
    XMYP pfet_01v8 0.42 1 110.5 2.4 VRR NX NXB
    XMISW pfet_01v8 0.42 0.5 115.5 1.6 NI VA NX
    XMIS pfet_01v8_lvt 1 8 124.0 6.0 VINJ NI VBP
    XMRHS pfet_01v8 0.42 0.5 133.0 1.6 NRH VS NX
    XMRH pfet_01v8_lvt 1.5 8 141.5 6.0 VRR NRH VBP
    XMRS pfet_01v8_lvt 0.5 8 155.5 6.0 VRR VS VBP
    XMCT pfet_01v8_lvt 1 8 169.5 6.0 VRR NCT VBP
    XMCA pfet_01v8_lvt 8 8 183.5 6.0 NCT NCA VA
    XMCS pfet_01v8_lvt 8 8 197.5 6.0 NCT NC VS
} {
    set nmos [string match nfet* $model]
    if {$nmos} {
        set y [expr {$start_n_edge - $w / 2.0 - 0.785}]
    } else {
        set y [expr {$start_p_edge + $w / 2.0 + 0.83}]
    }
    mos $name $model $w $l $x $y
    jogs $l $x $y $reach
    foreach net [list $source $drain] pin [list [expr {$x - $reach}] [expr {$x + $reach}]] {
        if {$net eq "VSS"} {
            stub $pin $y $start_vss
        } elseif {$net eq "VRR"} {
            stub $pin $y $start_vrr
        } else {
            stub $pin $y $start_track($net)
            lappend start_pins($net) $pin
        }
    }
    set side [expr {$nmos ? "top" : "bottom"}]
    stub $x [gate_y $model $w $y $side] $start_track($gate)
    lappend start_pins($gate) $x
    if {!$nmos} {
        stub [expr {$x + 0.6}] [ring_y $model $w $y top] $start_vrr
    }
}
lappend start_pins(VA) $q1_x
lappend start_pins(VS) $replica_x
foreach net [array names start_pins] {
    track $start_track($net) [tcl::mathfunc::min {*}$start_pins($net)] [tcl::mathfunc::max {*}$start_pins($net)]
}
foreach net {NX NXB NC NCA NCT NI NRH VS} {
    name_net $net m3 [lindex $start_pins($net) 0] $start_track($net)
}
track $start_vss 102.0 193.0
trunk 111.65 $top_a $start_vss
track $start_vrr 102.1 198.1
trunk 153.0 103.0 $start_vrr
via via3 153.0 150.5

# Output filter capacitors, one column of four
set x 178.0
foreach row {0 1 2 3} y {16.0 50.0 84.0 118.0} {
    box [um [expr {$x - 15.93}]] [um [expr {$y - 15.7}]] [um [expr {$x - 15.93}]] [um [expr {$y - 15.7}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCF[expr {$row + 1}] w 30 l 31 lmax 31
}
rect m4 [expr {$x - 5.5}] 1.0 [expr {$x - 4.5}] 133.0
rect m4 [expr {$x + 15.43}] $rail_vss [expr {$x + 15.91}] 133.64
via via3 [expr {$x + 15.67}] $rail_vss
via via3 157.0 $track_vref
rect m4 156.8 121.8 173.0 122.2

# Filter of the VEB cascode gate, resistor beside the capacitor column
bar XRCV 175 38 0.35
stub [bar_x 38] [head_top 175] $track_vcp4
track $track_vcp4 37.5 209.0
name_net VCP4 m3 60.0 $track_vcp4
stub [bar_x 38] $head_bottom $bottom_a
track $bottom_a 156.2 [bar_x 38]
trunk 156.2 $bottom_a $track_vcp
track $track_vcp 55.5 156.2

# Gate filter capacitor beside the top VREF unit, top plate on VCP4 and bottom plate on VRR
set x 214.0
set y 118.0
box [um [expr {$x - 15.93}]] [um [expr {$y - 15.7}]] [um [expr {$x - 15.93}]] [um [expr {$y - 15.7}]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCCV w 30 l 31 lmax 31
rect m4 [expr {$x - 5.5}] [expr {$y - 15.0}] [expr {$x - 4.5}] $track_vcp4
via via3 [expr {$x - 5.0}] $track_vcp4
rect m4 [expr {$x + 15.43}] [expr {$y + 15.0}] [expr {$x + 15.91}] 150.5
via via3 [expr {$x + 15.67}] 150.5
track 150.5 153.0 [expr {$x + 15.67}]

# Label the ports
label_on VRR m3 60.0 150.5
label_on VSS m3 60.0 $rail_vss
label_on VG m3 60.0 151.5
label_on VCP m3 40.0 149.5
label_on VTA m3 64.0 $top_a
label_on VTB m3 64.0 $top_b
label_on VREF m3 80.0 $track_vref
label_on VEB m3 80.0 $track_veb
label_on VBP m3 124.0 $start_track(VBP)
label_on VINJ m3 118.0 $start_track(VINJ)

# Write the GDS
write_gds pregap_core
quit -noprompt
