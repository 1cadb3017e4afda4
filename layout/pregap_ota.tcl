# Pregap OTA layout

drc off
load pregap_ota -silent
box 0 0 0 0

# Load the drawing primitives
source layout/draw.tcl

# Place a res_xhigh_po bar by its column, body bottom at y = 0
proc bar_x {column} { return [expr {3.0 + 4.1 * $column}] }
proc bar {name l column width} {
    set left [expr {[bar_x $column] - $width / 2.0}]
    box [um $left] [um -2.08] [um $left] [um -2.08]
    set device sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $width]]
    magic::gencell sky130::$device $name w $width l $l nx 1 guard 0
    global bar_length
    set bar_length($column) $l
}
proc head_top {column} {
    global bar_length
    return [expr {$bar_length($column) + 1.0}]
}
set head_bottom -1.0

# Give each channel its tracks, from the row outward
# A channel above its row counts up from the ring edge, one below counts down.
proc channel {name edge direction nets} {
    global track
    set y [expr {$edge + $direction * 1.4}]
    foreach net $nets {
        set track($name,$net) $y
        set y [expr {$y + $direction * 0.8}]
    }
}

# Take a pin up or down to its net's track in a channel
proc pin {channel net x y} {
    global track pins
    stub $x $y $track($channel,$net)
    lappend pins($channel,$net) $x
}

# Place a MOSFET in a row and wire its four pins to the row's channel
proc device {row name model w l x source drain gate body} {
    global rows
    lassign $rows($row) edge side channel
    set ring [expr {$w / 2.0 + ([string match *pfet* $model] ? 0.83 : 0.785)}]
    set y [expr {$side eq "top" ? $edge - $ring : $edge + $ring}]
    mos $name $model $w $l $x $y
    set reach [expr {$l / 2.0 + 1.3}]
    jogs $l $x $y $reach
    pin $channel $source [expr {$x - $reach}] $y
    pin $channel $drain [expr {$x + $reach}] $y
    pin $channel $gate $x [gate_y $model $w $y $side]
    set offset [expr {$l <= 1.0 ? 0.6 : min($l / 4.0 + 0.6, 3.0)}]
    pin $channel $body [expr {$x + $offset}] [ring_y $model $w $y $side]
}

# Join one net's tracks in several channels with a metal4 trunk
proc link {net x args} {
    global track pins
    set ys {}
    foreach channel $args {
        set y $track($channel,$net)
        via via3 $x $y
        lappend pins($channel,$net) $x
        lappend ys $y
    }
    rect m4 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
}

# Place the resistor array
# Columns 0 and 15 are dummies around the sink degeneration (1 to 8, P N N P P N N P) and the
# replica (9 to 14), columns 16 and 25 around the load degeneration (17 to 24, D O O D D O O D),
# then the nulling resistor (26, 27) and the sink-gate filter (28).
puts "placing the resistor array"
set sink 76.0
set load 70.0
bar XRDS0 $sink 0 2.85
foreach column {1 2 3 4 5 6 7 8} side {P N N P P N N P} {
    bar XRS${side}$column $sink $column 2.85
}
foreach column {9 10 11 12 13 14} {
    bar XRR$column $sink $column 2.85
}
bar XRDS15 $sink 15 2.85
bar XRDL16 $load 16 1.41
foreach column {17 18 19 20 21 22 23 24} side {D O O D D O O D} {
    bar XRL${side}$column $load $column 1.41
}
bar XRDL25 $load 25 1.41
bar XRZ26 80.0 26 1.41
bar XRZ27 80.0 27 1.41
bar XRK 50.0 28 0.35

# Join bar ends on one level, below the array for a negative level
proc join_ends {level columns} {
    global head_bottom
    set xs {}
    foreach column $columns {
        set y [expr {$level < 0 ? $head_bottom : [head_top $column]}]
        stub [bar_x $column] $y $level
        lappend xs [bar_x $column]
    }
    track $level [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Take one bar end to its net's track
proc bar_pin {channel net column end} {
    global head_bottom
    set y [expr {$end eq "top" ? [head_top $column] : $head_bottom}]
    pin $channel $net [bar_x $column] $y
}

# Channels below and above the array, with two levels of joins next to the bar ends
set low_a -3.5
set low_b -4.3
set high_a 84.0
set high_b 84.8
channel RB -3.7 -1 {VSS NKD}
channel RT 84.2 1 {VSS SP SN SR VRR LD LO O1 NC NK}

# Chain the series bars
foreach {level columns} [list \
        $low_a {2 3} $low_a {6 7} $low_a {9 10} $low_a {11 12} $low_a {13 14} \
        $low_a {18 19} $low_a {22 23} $low_a {26 27} \
        $low_b {1 4} $low_b {5 8} $low_b {17 20} $low_b {21 24} \
        $high_a {4 5} $high_a {10 11} $high_a {12 13} $high_a {20 21} \
        $high_b {3 6} $high_b {19 22}] {
    join_ends $level $columns
}

# Name the joints between each resistor's halves, where the noise bench attaches
foreach {net level column} [list RSP1 $high_a 4 RSN1 $high_b 3 RR1 $low_a 11 RLD1 $high_a 20 RLO1 $high_b 19] {
    name_net $net m3 [bar_x $column] $level
}

# Take the chain ends and the dummies to the channels
foreach {net column} {SP 1 SN 2 SR 9 VRR 17 VRR 18 LD 24 LO 23 O1 26 NC 27 NK 28} {
    bar_pin RT $net $column top
}
foreach column {0 7 8 14 15 16 25} {
    bar_pin RT VSS $column top
}
foreach column {0 15 16 25} {
    bar_pin RB VSS $column bottom
}
bar_pin RB NKD 28 bottom

# Set the device rows and their channels, each row with its ring edge on the channel side
set rows(N1) {113.0 top N1}
set rows(N2) {143.0 top N2}
set rows(PB) {159.4 bottom PB}
set rows(PT) {191.12 top PT}
set rows(P) {203.0 top P}
channel N1 113.0 1 {SP SN SR NFP NFN NR VSS}
channel N2 143.0 1 {O1 VBNC NFP ND NFN OUT NK VSS NKD NB NR VRR}
channel PB 159.4 -1 {INN INP NT NFP NFN VRR}
channel PT 191.12 1 {INP INN NT NFP NFN VRR}
channel P 203.0 1 {VRR NT VBP ND LD LO O1 OUT NR NKD NB}

puts "placing the device rows"

# Place the folding sinks in common centroid (P N N P) with the replica beside them
device N1 XMSPA nfet_01v8 12 20 30.6 SP NFP NR VSS
device N1 XMSNA nfet_01v8 12 20 54.2 SN NFN NR VSS
device N1 XMSNB nfet_01v8 12 20 77.8 NFN SN NR VSS
device N1 XMSPB nfet_01v8 12 20 101.4 NFP SP NR VSS
device N1 XMRN nfet_01v8 16 20 125.0 SR NR NR VSS

# Place the cascodes, the output sink with its filter and the start-up boost
device N2 XCK1 pfet_01v8 20 20 11.0 VSS VSS NK VSS
device N2 XMK nfet_01v8 10 20 34.6 VSS OUT NK VSS
device N2 XMKD nfet_01v8 0.5 4 50.2 VSS NKD NKD VSS
device N2 XMBN nfet_01v8 0.42 8 59.8 VSS NB NR VSS
device N2 XMCP nfet_01v8 1 1 67.9 NFP O1 VBNC VSS
device N2 XMCN nfet_01v8 1 1 72.5 NFN ND VBNC VSS
device N2 XMBS nfet_01v8 1 0.5 76.85 NR VRR NB VSS
device N2 XMBK nfet_01v8 0.42 0.5 80.95 NK VRR NB VSS
device N2 XCK2 pfet_01v8 20 20 94.8 VSS VSS NK VSS

# Place the input pair, P N N P over N P P N between dummies
# Pair units of one side share a gate track in each channel. The bottom row takes INN nearest, so
# that each side has two short and two long gate stubs.
set pair_x {19.5 38.1 56.7 75.3 93.9 112.5}
set count(P) 0
set count(N) 0
set count(D) 0
foreach row {PT PB} sides {{D P N N P D} {D N P P N D}} {
    foreach side $sides x $pair_x {
        set name XM[expr {$side eq "D" ? "DP" : $side}][incr count($side)]
        switch $side {
            D {device $row $name pfet_01v8_lvt 13 15 $x VRR VRR VRR VRR}
            P {device $row $name pfet_01v8_lvt 13 15 $x NT NFP INP VRR}
            N {device $row $name pfet_01v8_lvt 13 15 $x NT NFN INN VRR}
        }
    }
}

# Place the tail, the load mirror in common centroid (D O O D) and the PMOS sources
device P XMRP pfet_01v8_lvt 2 8 11.4 VRR NR VBP VRR
device P XMT pfet_01v8_lvt 4 8 23.0 VRR NT VBP VRR
device P XMLDA pfet_01v8_lvt 4 15 38.1 LD ND ND VRR
device P XMLOA pfet_01v8_lvt 4 15 56.7 LO O1 ND VRR
device P XMLOB pfet_01v8_lvt 4 15 75.3 O1 LO ND VRR
device P XMLDB pfet_01v8_lvt 4 15 93.9 ND LD ND VRR
device P XMO pfet_01v8_lvt 4 3 106.5 VRR OUT O1 VRR
device P XMKP pfet_01v8_lvt 1 8 115.6 VRR NKD VBP VRR
device P XMBP pfet_01v8_lvt 0.5 16 131.2 NB VRR VBP VRR

# Place the Miller capacitor right of the trunks, top plate on NC and bottom plate on OUT
# Raise the generator's wmax, which stops at 30 um otherwise, so that one 50 x 50 um plate stays the
# schematic's single device.
set cap_x 150.0
set cap_y 20.0
box [um $cap_x] [um $cap_y] [um $cap_x] [um $cap_y]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCC1 w 50 l 50 wmax 50 lmax 50
set top_plate_x [expr {$cap_x + 10.0}]
rect m4 [expr {$top_plate_x - 0.5}] [expr {$cap_y + 45.0}] [expr {$top_plate_x + 0.5}] $track(RT,NC)
via via3 $top_plate_x $track(RT,NC)
lappend pins(RT,NC) $top_plate_x
set bottom_plate_x [expr {$cap_x + 51.6}]
rect m4 [expr {$bottom_plate_x - 0.24}] [expr {$cap_y + 0.06}] [expr {$bottom_plate_x + 0.24}] $track(P,OUT)
foreach channel {N2 P} {
    via via3 $bottom_plate_x $track($channel,OUT)
    lappend pins($channel,OUT) $bottom_plate_x
}

puts "wiring the channels"

# Join the channels with trunks left and right of the rows
# The pair's gate trunks sit just outside the pair, one on each side.
link VSS -1.5 RB RT N1 N2
link VRR -2.5 RT N2 PB PT P
link SP -3.5 RT N1
link SR -4.5 RT N1
link NFP -5.5 N1 N2 PB PT
link NR -6.5 N1 N2 P
link O1 -7.5 RT N2 P
link LD -8.5 RT P
link NT -9.5 PB PT P
link NKD -10.5 RB N2 P
link SN 142.0 RT N1
link NFN 143.0 N1 N2 PB PT
link LO 144.0 RT P
link NK 145.0 RT N2
link ND 146.0 N2 P
link INP 8.8 PB PT
link INN 123.2 PB PT

# Keep the start-up boost's gate line short and off the spine
# XMBP feeds NB with only 30 nA, so every 10 fF of wiring there delays the boost by about 0.3 us per volt.
link NB 86.0 N2 P

# Draw every track over its pins
foreach key [array names pins] {
    lassign [split $key ,] channel net
    track $track($key) [tcl::mathfunc::min {*}$pins($key)] [tcl::mathfunc::max {*}$pins($key)]
}

# Name the inner nets
foreach {net channel} {NT P NFP N1 NFN N1 O1 N2 ND N2 NR N1 NB N2 NK N2 NKD N2 NC RT SP RT SN RT SR RT LD RT LO RT} {
    name_net $net m3 [lindex $pins($channel,$net) 0] $track($channel,$net)
}

# Label the ports
label_on VRR m3 [lindex $pins(P,VRR) 0] $track(P,VRR)
label_on VSS m3 [lindex $pins(RB,VSS) 0] $track(RB,VSS)
label_on INP m3 [lindex $pins(PT,INP) 0] $track(PT,INP)
label_on INN m3 [lindex $pins(PT,INN) 0] $track(PT,INN)
label_on OUT m3 [lindex $pins(P,OUT) 0] $track(P,OUT)
label_on VBP m3 [lindex $pins(P,VBP) 0] $track(P,VBP)
label_on VBNC m3 [lindex $pins(N2,VBNC) 0] $track(N2,VBNC)

# Write the GDS
write_gds pregap_ota
quit -noprompt
