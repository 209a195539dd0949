# ------------------------------------------------------------------------
# common.tcl  Placement, strap and pin procedures for the core
# ------------------------------------------------------------------------

namespace eval layout {
    namespace export um rect straps lower upper above ring_width nmos dummy strip_vias drops \
        gate_tabs abba_row via1 via2 via3 stack source_span drain_span strap drop dummy_w tie \
        rppd head chain pad_via2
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

# ------------------------------------------------------------------------
# MOS rows
# ------------------------------------------------------------------------

proc layout::lower {span} {return [lindex $span 0]}
proc layout::upper {span} {return [lindex $span 1]}

# Span moved up by y
proc layout::above {y span} {
    return [list [expr {$y + [lower $span]}] [expr {$y + [upper $span]}]]
}

# Ring width, centre line to centre line
proc layout::ring_width {l nf} {
    return [expr {$nf * ($l + 0.38) + 1.02}]
}

# NMOS of w 10 with its ring's lower left centre at x y. A mirrored
# device is flipped in place, which keeps the ring where it was.
proc layout::nmos {name x y mirror args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::sg13_hv_nmos $name w 10 guard 1 conn_gates 1 {*}$args
    if {$mirror} {
        select cell $name
        sideways
        select clear
    }
}

# Dummy with every terminal on its ring
proc layout::dummy {name x y l} {
    nmos $name $x $y 0 l $l nf 2 viagate 0 viasrc 0 viadrn 0
    rect m1 [expr {$x - 0.08}] [expr {$y - 0.08}] \
            [expr {$x + [ring_width $l 2] + 0.08}] [expr {$y + 11.26}]
}

# Via1 on every drain strip (parity 0) or source strip (parity 1)
proc layout::strip_vias {x l nf mirror parity span} {
    set width [ring_width $l $nf]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set offset [expr {0.51 + $k * ($l + 0.38)}]
        set centre [expr {$mirror ? $x + $width - $offset : $x + $offset}]
        rect m1 [expr {$centre - 0.13}] [lower $span] \
                [expr {$centre + 0.13}] [upper $span]
        rect via1 [expr {$centre - 0.1}] [expr {[lower $span] + 0.1}] \
                  [expr {$centre + 0.1}] [expr {[upper $span] - 0.1}]
    }
}

# Metal3 drops at centre +- each offset, landed on every listed span
proc layout::drops {centre half offsets bottom top landings} {
    foreach offset $offsets {
        foreach x [list [expr {$centre - $offset}] [expr {$centre + $offset}]] {
            set x1 [expr {$x - $half}]
            set x2 [expr {$x + $half}]
            rect m3 $x1 $bottom $x2 $top
            foreach span $landings {
                via via2 m2 m3 $x1 [lower $span] $x2 [upper $span]
            }
        }
    }
}

# Gate tabs at centre +- each offset, from a gate bar's edge to a pad
# beside the ring on Metal2, and from the pad to a rail on Metal3
proc layout::gate_tabs {centre offsets bar pad rail} {
    foreach offset $offsets {
        foreach x [list [expr {$centre - $offset}] [expr {$centre + $offset}]] {
            set x1 [expr {$x - 0.50}]
            set x2 [expr {$x + 0.50}]
            rect m2 $x1 [expr {min([lower $pad], $bar)}] $x2 [expr {max([upper $pad], $bar)}]
            rect m3 $x1 [expr {min([lower $pad], [lower $rail])}] \
                    $x2 [expr {max([upper $pad], [upper $rail])}]
            via via2 m2 m3 $x1 [lower $pad] $x2 [upper $pad]
            via via2 m2 m3 $x1 [lower $rail] $x2 [upper $rail]
        }
    }
}

# Row of two devices as dummy A B B A dummy, centred on x, each device in
# two halves of nf fingers with the right half mirrored. Returns the row's
# left and right ends and the halves as name, x and mirror.
proc layout::abba_row {a b dummy_name centre y l nf} {
    set width [ring_width $l $nf]
    set dummy_width [ring_width $l 2]
    set left  [expr {$centre - 2 * $width - $dummy_width}]
    set right [expr {$centre + 2 * $width + $dummy_width}]
    set halves [list \
        ${a}_left  [expr {$centre - 2 * $width}] 0 \
        ${b}_left  [expr {$centre - $width}]     0 \
        ${b}_right $centre                       1 \
        ${a}_right [expr {$centre + $width}]     1]

    dummy ${dummy_name}_left $left $y $l
    foreach {name x mirror} $halves {
        nmos $name $x $y $mirror l $l nf $nf viasrc 0 viadrn 0
    }
    dummy ${dummy_name}_right [expr {$right - $dummy_width}] $y $l
    return [list $left $right $halves]
}

# ------------------------------------------------------------------------
# CML rows: straps, drops and resistor chains
# ------------------------------------------------------------------------

proc layout::via1 {x1 y1 x2 y2} {layout::via via1 m1 m2 $x1 $y1 $x2 $y2}
proc layout::via2 {x1 y1 x2 y2} {layout::via via2 m2 m3 $x1 $y1 $x2 $y2}
proc layout::via3 {x1 y1 x2 y2} {layout::via via3 m3 m4 $x1 $y1 $x2 $y2}

# Strap spans above a ring bottom for a finger width w
proc layout::source_span {y} {
    return [list [expr {$y + 1.0}] [expr {$y + 2.6}]]
}
proc layout::drain_span {y w} {
    return [list [expr {$y + $w - 1.6}] [expr {$y + $w}]]
}

# Strip vias joined by a Metal2 strap across the device
proc layout::strap {x l nf mirror parity span} {
    strip_vias $x $l $nf $mirror $parity $span
    rect m2 [expr {$x + 0.30}] [lower $span] \
            [expr {$x + [ring_width $l $nf] - 0.30}] [upper $span]
}

# Metal3 drop at x, 1.5 um wide unless told, landed on every listed span
proc layout::drop {x bottom top landings {half 0.75}} {
    set x1 [expr {$x - $half}]
    set x2 [expr {$x + $half}]
    rect m3 $x1 $bottom $x2 $top
    foreach span $landings {
        via2 $x1 [lower $span] $x2 [upper $span]
    }
}

# Dummy of finger width w with every terminal on its ring
proc layout::dummy_w {name x y l w} {
    nmos $name $x $y 0 w $w l $l nf 2 viagate 0 viasrc 0 viadrn 0
    rect m1 [expr {$x - 0.08}] [expr {$y - 0.08}] \
            [expr {$x + [ring_width $l 2] + 0.08}] [expr {$y + $w + 1.26}]
}

# Metal1 tie of 0.3 um, kept narrow to clear the gate bars
proc layout::tie {x y1 y2} {
    rect m1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# rppd with its ring's lower left centre at x y
proc layout::rppd {name x y w l} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
}

# Metal2 pad over one head of an rppd, wide enough for a via2
proc layout::head {x y w l end} {
    set centre [expr {$x + 0.56 + $w / 2.0}]
    set half [expr {max(0.36, $w / 2.0 - 0.07)}]
    if {$end eq "bottom"} {
        set y1 [expr {$y + 0.40}]
        set y2 [expr {$y + 1.10}]
    } else {
        set y1 [expr {$y + $l + 0.88}]
        set y2 [expr {$y + $l + 1.58}]
    }
    set pad [list [expr {$centre - $half}] $y1 [expr {$centre + $half}] $y2]
    rect m2 {*}$pad
    return $pad
}

# Series chain of equal segments at the listed x, entered at one end of
# the first. Returns the pads of the two free ends.
proc layout::chain {prefix xs y w l first} {
    set end $first
    set index 0
    set previous {}
    foreach x $xs {
        rppd ${prefix}_$index $x $y $w $l
        set in [head $x $y $w $l $end]
        set end [expr {$end eq "top" ? "bottom" : "top"}]
        set out [head $x $y $w $l $end]
        if {$index == 0} {
            set start $in
        } else {
            rect m2 [lindex $previous 0] [lindex $in 1] [lindex $in 2] [lindex $in 3]
        }
        set previous $out
        incr index
    }
    return [list $start $out]
}

proc layout::pad_via2 {pad} {via2 {*}$pad}

# Stack of vias from one metal up to another over one rectangle
proc layout::stack {from to x1 y1 x2 y2} {
    set metals {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3 via4}
    for {set level [expr {$from - 1}]} {$level < $to - 1} {incr level} {
        via [lindex $vias $level] [lindex $metals $level] \
            [lindex $metals [expr {$level + 1}]] $x1 $y1 $x2 $y2
    }
}
