# Pregap layout primitives

# Round to the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {type x y} {
    set half [expr {$type eq "via1" ? 0.16 : 0.2}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a track on metal3 between two x positions
proc track {y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect m3 [expr {min($x1, $x2) - 0.35}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.35}] [expr {$y + $half}]
}

# Take a metal1 pin up to a metal3 track through a metal2 stub
proc stub {x y1 y2} {
    via via1 $x $y1
    rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    via via2 $x $y2
}

# Join two metal3 tracks with a vertical metal4 trunk
proc trunk {x y1 y2 {width 0.4}} {
    via via3 $x $y1
    via via3 $x $y2
    set half [expr {$width / 2.0}]
    rect m4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Take a metal1 pin straight up to metal4
proc stack {x y} {
    via via1 $x $y
    via via2 $x $y
    via via3 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
}

# Label a port on metal
proc label_on {name layer x y} {
    name_net $name $layer $x $y
    port make
}

# Name an inner net so that the extracted netlist keeps the schematic's name
proc name_net {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# Place a MOSFET by its centre
# The generator puts the lower left of its boundary at the box.
proc mos {name model w l x y} {
    set half_y [expr {$w / 2.0 + ([string match *pfet* $model] ? 0.83 : 0.785)}]
    box [um [expr {$x - $l / 2.0 - 0.715}]] [um [expr {$y - $half_y}]] \
        [um [expr {$x - $l / 2.0 - 0.715}]] [um [expr {$y - $half_y}]]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 viagt 100 viagb 100
}

# Pin positions of a placed MOSFET
proc sd_offset {l} { return [expr {$l / 2.0 + 0.145}] }
proc gate_y {model w y side} {
    set offset [expr {$w / 2.0 + ([string match *pfet* $model] ? 0.32 : 0.275)}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}
proc ring_y {model w y side} {
    set offset [expr {$w / 2.0 + ([string match *pfet* $model] ? 0.83 : 0.785)}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

# Bring source and drain out sideways on metal1 to pins at x - reach and x + reach
proc jogs {l x y reach} {
    set inner [sd_offset $l]
    rect m1 [expr {$x - $reach - 0.16}] [expr {$y - 0.15}] [expr {$x - $inner}] [expr {$y + 0.15}]
    rect m1 [expr {$x + $inner}] [expr {$y - 0.15}] [expr {$x + $reach + 0.16}] [expr {$y + 0.15}]
}

# Segment length of a res_xhigh_po snake that extracts as length l
# Magic adds about 1.07 + 0.13 nx um on the 0.35 um snakes and 0.27 - 0.93 (nx - 2) um on the 1.41 um ones.
proc segment {width l nx} {
    if {$width < 1.0} {
        return [format %.2f [expr {($l - 1.07) / $nx - 0.13}]]
    }
    return [format %.2f [expr {($l - 0.27 + 0.93 * ($nx - 2)) / $nx}]]
}

# Place a snake by its lower left head and return the pitch of its segments
proc snake {name width length nx x y} {
    set device sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $width]]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name w $width l $length nx $nx snake 1 guard 0
    return [expr {$width + 0.48}]
}

# Take a snake head from local interconnect up to metal1
proc head {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.4}] [expr {$x + 0.16}] [expr {$y + 0.4}]
}

# Write the top cell's GDS under build/layout
proc write_gds {cell} {
    select top cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
    puts "wrote build/layout/$cell.gds"
}
