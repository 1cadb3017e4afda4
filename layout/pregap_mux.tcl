# Pregap test mux layout

drc off
load pregap_mux -silent
box 0 0 0 0

# Load the drawing primitives
source layout/draw.tcl

# Set the rails, the rows and the channel tracks between them
set rail_vss 0.0
set n_edge 4.0
set p_edge 21.2
set rail_vrr 26.0
set channel_nets {
    SHIELD_A VREF SHIELD_B ref_on half_on veb_on SELREF SELHALF SELVEB ref_mid
    pull1 pull2 ref_b half_b veb_b boost_bottom boost_top half VEB TEST
}
set y 5.0
foreach net $channel_nets {
    set channel($net) $y
    set y [expr {$y + 0.8}]
}

# List the device slots, NMOS below and PMOS above the channel
# Each entry is name, model, w, l, left pin, right pin and gate; "-" leaves the place empty.
# An NMOS stub rises into the channel where its PMOS partner's stub comes down, so every
# gate net of the NMOS row sits on a lower track than the PMOS gate net of the same slot.
set slots {
    {XMRAN nfet_01v8_lvt 1 1 VREF ref_mid ref_on}      {XMRAP pfet_01v8_lvt 2 1 VREF ref_mid ref_b}
    {XMRG nfet_01v8 0.42 1 ref_mid VSS ref_b}          -
    {XMRBN nfet_01v8_lvt 1 2 ref_mid TEST ref_on}      {XMRBP pfet_01v8_lvt 2 2 ref_mid TEST ref_b}
    {XMP1 nfet_01v8 0.42 2 TEST pull1 ref_b}           -
    {XMP2 nfet_01v8 0.42 2 pull1 pull2 half_b}         -
    {XMP3 nfet_01v8 0.42 2 pull2 VSS veb_b}            -
    {XMHN nfet_01v8_lvt 1 1 TEST half half_on}         {XMHP pfet_01v8_lvt 2 1 TEST half half_b}
    {XMBN nfet_01v8 1 0.5 boost_bottom VSS half_on}    {XMBP pfet_01v8 2 0.5 VRR boost_top half_b}
    {XMVN nfet_01v8_lvt 1 1 TEST VEB veb_on}           {XMVP pfet_01v8_lvt 2 1 TEST VEB veb_b}
    {XIR1N nfet_01v8 0.42 1 ref_b VSS SELREF}          {XIR1P pfet_01v8_hvt 0.42 1 ref_b VRR SELREF}
    {XIR2N nfet_01v8 0.42 1 ref_on VSS ref_b}          {XIR2P pfet_01v8_hvt 0.42 1 ref_on VRR ref_b}
    {XIH1N nfet_01v8 0.42 1 half_b VSS SELHALF}        {XIH1P pfet_01v8_hvt 0.42 1 half_b VRR SELHALF}
    {XIH2N nfet_01v8 0.42 1 half_on VSS half_b}        {XIH2P pfet_01v8_hvt 0.42 1 half_on VRR half_b}
    {XIV1N nfet_01v8 0.42 1 veb_b VSS SELVEB}          {XIV1P pfet_01v8_hvt 0.42 1 veb_b VRR SELVEB}
    {XIV2N nfet_01v8 0.42 1 veb_on VSS veb_b}          {XIV2P pfet_01v8_hvt 0.42 1 veb_on VRR veb_b}
}

# Place a device by its row and bring its source and drain out to pins
proc device {name model w l x} {
    global n_edge p_edge
    set nmos [string match nfet* $model]
    if {$nmos} {
        set y [expr {$n_edge - $w / 2.0 - 0.785}]
    } else {
        set y [expr {$p_edge + $w / 2.0 + 0.83}]
    }
    mos $name $model $w $l $x $y
    set reach [expr {$l / 2.0 + 1.3}]
    jogs $l $x $y $reach
    return [list $y $reach]
}

# Place every slot and wire it to the rails and the channel
set x 4.0
set previous_l 0
foreach {n_entry p_entry} $slots {
    set l [lindex $n_entry 3]
    if {$previous_l > 0} {
        set x [expr {$x + ($previous_l + $l) / 2.0 + 4.0}]
    }
    set previous_l $l
    foreach entry [list $n_entry $p_entry] {
        if {$entry eq "-"} continue
        lassign $entry name model w l left right gate
        lassign [device $name $model $w $l $x] y reach
        set nmos [string match nfet* $model]
        foreach net [list $left $right] pin [list [expr {$x - $reach}] [expr {$x + $reach}]] {
            if {$net eq "VSS"} {
                stub $pin $y $rail_vss
            } elseif {$net eq "VRR"} {
                stub $pin $y $rail_vrr
            } else {
                stub $pin $y $channel($net)
                lappend pins($net) $pin
            }
        }
        stub $x [gate_y $model $w $y [expr {$nmos ? "top" : "bottom"}]] $channel($gate)
        lappend pins($gate) $x
        if {$nmos} {
            stub $x [ring_y $model $w $y bottom] $rail_vss
        } else {
            stub [expr {$x + 0.6}] [ring_y $model $w $y top] $rail_vrr
        }
    }
}
set right_edge [expr {$x + 3.5}]

# Draw each divider resistor as one snake, the halves side by side and the boost pair beside them,
# between dummies
# A node between two poly units meets nothing but poly, and the solver can park it in a false state of
# res_xhigh_po's body term.
set array_bottom 34.5
set head_bottom [expr {$array_bottom - 1.0}]
set below {boost_top 27.0 half 27.8 boost_bottom 28.6 VSS 29.4}
foreach {net y} $below { set lower($net) $y }
set snakes {
    {XRDA 60 2 VSS VSS}
    {XRHT 542 16 VRR half}
    {XRHB 542 16 half VSS}
    {XRBT 271 8 boost_top half}
    {XRBB 271 8 half boost_bottom}
    {XRDB 60 2 VSS VSS}
}
set x 4.0
foreach entry $snakes {
    lassign $entry name l nx first last
    set pitch [snake $name 0.35 [segment 0.35 $l $nx] $nx $x [expr {$array_bottom - 2.08}]]
    set left [expr {$x + 0.175}]
    set right [expr {$left + ($nx - 1) * $pitch}]
    foreach net [list $first $last] head_x [list $left $right] {
        head $head_x $head_bottom
        if {$net eq "VRR"} {
            stub $head_x $head_bottom $rail_vrr
        } else {
            stub $head_x $head_bottom $lower($net)
            lappend array_pins($net) $head_x
        }
    }
    set x [expr {$right + 0.175 + 1.65}]
}

# Take the divider nets down to the switches on metal 4
# The trunks sit between the boost switch and the VEB gate, away from the two VSS trunks.
foreach net {half boost_top boost_bottom} trunk_x {45.0 45.9 46.8} {
    lappend pins($net) $trunk_x
    lappend array_pins($net) $trunk_x
    trunk $trunk_x $channel($net) $lower($net)
}
foreach net {half boost_top boost_bottom} {
    track $lower($net) [tcl::mathfunc::min {*}$array_pins($net)] [tcl::mathfunc::max {*}$array_pins($net)]
}

# Run the port tracks out to the right edge and VREF out to the left edge
foreach net {TEST VEB SELREF SELHALF SELVEB} {
    lappend pins($net) [expr {$right_edge - 1.5}]
}
lappend pins(VREF) 1.6
foreach net [array names pins] {
    track $channel($net) [tcl::mathfunc::min {*}$pins($net)] [tcl::mathfunc::max {*}$pins($net)]
}
foreach net {ref_mid ref_b ref_on half_b half_on veb_b veb_on pull1 pull2 boost_top boost_bottom half} {
    name_net $net m3 [lindex $pins($net) 0] $channel($net)
}

# Shield VREF on both sides as far as the T-switch
# VREF is the product's output while TEST carries the tester's 100 pF, so VREF runs between VSS
# tracks and leaves on the left while TEST leaves on the right.
set shield_end [expr {[lindex $pins(TEST) 0] - 1.0}]
track $channel(SHIELD_A) 0.5 $shield_end
track $channel(SHIELD_B) 0.5 $shield_end
trunk 0.5 $rail_vss $channel(SHIELD_B)
via via3 0.5 $channel(SHIELD_A)

# Join the rails and the array's VSS track on the right edge
track $rail_vss 0.5 $right_edge 0.8
track $rail_vrr 0.5 $right_edge 0.8
track $lower(VSS) [tcl::mathfunc::min {*}$array_pins(VSS)] $right_edge
trunk $right_edge $rail_vss $lower(VSS)

# Label the ports
label_on VRR m3 10.0 $rail_vrr
label_on VSS m3 10.0 $rail_vss
label_on VREF m3 1.6 $channel(VREF)
label_on VEB m3 [expr {$right_edge - 1.5}] $channel(VEB)
label_on TEST m3 [expr {$right_edge - 1.5}] $channel(TEST)
label_on SELREF m3 [expr {$right_edge - 1.5}] $channel(SELREF)
label_on SELHALF m3 [expr {$right_edge - 1.5}] $channel(SELHALF)
label_on SELVEB m3 [expr {$right_edge - 1.5}] $channel(SELVEB)

# Write the GDS
write_gds pregap_mux
quit -noprompt
