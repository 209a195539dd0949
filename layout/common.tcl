# ------------------------------------------------------------------------
# common.tcl  Placement, strap and pin procedures for the core
# ------------------------------------------------------------------------

namespace eval layout {
    namespace export um rect
}

# Coordinate in um on the 5 nm grid
proc layout::um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

# Start a fresh cell
proc layout::begin {cell} {
    drc off
    snap internal
    units microns
    load $cell -silent
    box 0 0 0 0
}

# Generated device centred on a point
proc layout::device {generator name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

# Rectangle of one layer, corners in either order
proc layout::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Straps from a typed list of {layer x1 y1 x2 y2}
proc layout::straps {list} {
    foreach strap $list {
        rect {*}$strap
    }
}

# Via between two metals, cut 0.1 um inside both
proc layout::via {via lower upper x1 y1 x2 y2} {
    rect $lower $x1 $y1 $x2 $y2
    rect $upper $x1 $y1 $x2 $y2
    rect $via [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Instance of a drawn cell with its bounding box's lower left at x y
proc layout::place {cell name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
    lassign [box values] x1 y1
    move [expr {$x - $x1}]um [expr {$y - $y1}]um
    select clear
}

# Labelled net on metal
proc layout::tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5um 0 0 0 c $layer
}

# Labelled port on metal, numbered in the order made unless an index is given
proc layout::pin {name layer x1 y1 x2 y2 {index {}}} {
    tag $name $layer $x1 $y1 $x2 $y2
    port make {*}$index
}
