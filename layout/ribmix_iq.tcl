# ------------------------------------------------------------------------
# ribmix_iq.tcl  RIBMIX-IQ macro: both mixers, the LO path and the pins
# ------------------------------------------------------------------------
# The I half stands above the horizontal LO axis and the Q half below it
# as its mirror image. Each half is the single mixer's core, IF buffer and
# straps, typed in the single macro's coordinates (layout/ribmix.tcl, core
# origin at 250, 30) and mapped through one transform, so both halves and
# their LO lines are equal by construction.

set here [file dirname [file normalize [info script]]]
foreach block {gilbert_core lo_buffer if_buffer bias lo_divider lo_driver} {
    source [file join $here $block.tcl]
}

namespace eval ribmix_iq {
    namespace import ::layout::rect ::layout::straps ::layout::above ::layout::lower \
        ::layout::upper ::layout::stack

    # Floorplan
    # The heights follow the core's, as in the single macro, so the axis,
    # the IF buffers and the edges are set once the core is drawn
    variable axis    0.00
    variable gap      32.00
    variable shift   256.00
    variable width   730.00
    variable side    1

    # Ports in the schematic's order
    variable ports {vdd vss iref rfp rfn lop lon ifip ifin ifqp ifqn
        trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5}

    # Single macro's y of the axis, of the IF buffer and of the top edge
    variable axis_r  [expr {30.00 - 32.00}]
    variable if_y    0.00
    variable top_r   0.00
}

# Height of a drawn cell
proc ribmix_iq::height {cell} {
    box 0um 0um 0um 0um
    getcell $cell
    identify measure
    lassign [box values] x1 y1 x2 y2
    delete
    select clear
    return [expr {$y2 - $y1}]
}

# ------------------------------------------------------------------------
# Half transform
# ------------------------------------------------------------------------

proc ribmix_iq::x {value} {
    variable shift
    return [expr {$value + $shift}]
}

proc ribmix_iq::y {value} {
    variable axis
    variable gap
    variable side
    return [expr {$axis + $side * ($value - 30.00 + $gap)}]
}

proc ribmix_iq::span {y1 y2} {
    set a [y $y1]
    set b [y $y2]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

proc ribmix_iq::r {layer x1 y1 x2 y2} {
    rect $layer [x $x1] [y $y1] [x $x2] [y $y2]
}

proc ribmix_iq::rs {list} {
    foreach strap $list {
        r {*}$strap
    }
}

proc ribmix_iq::st {from to x1 y1 x2 y2} {
    lassign [span $y1 $y2] low high
    stack $from $to [x $x1] $low [x $x2] $high
}

proc ribmix_iq::v2 {x1 y1 x2 y2} {
    lassign [span $y1 $y2] low high
    layout::via via2 m2 m3 [x $x1] $low [x $x2] $high
}

proc ribmix_iq::tag {name layer x1 y1 x2 y2} {
    lassign [span $y1 $y2] low high
    layout::tag $name $layer [x $x1] $low [x $x2] $high
}

proc ribmix_iq::pin {name layer x1 y1 x2 y2} {
    lassign [span $y1 $y2] low high
    port $name $layer [x $x1] $low [x $x2] $high
}

# Port on metal, numbered by its place in the schematic
proc ribmix_iq::port {name layer x1 y1 x2 y2} {
    variable ports
    layout::pin $name $layer $x1 $y1 $x2 $y2 [expr {[lsearch -exact $ports $name] + 1}]
}

# Rectangle and via2 at offsets from the axis, outward in either half
proc ribmix_iq::ar {layer x1 d1 x2 d2} {
    variable axis
    variable side
    rect $layer $x1 [expr {$axis + $side * $d1}] $x2 [expr {$axis + $side * $d2}]
}

proc ribmix_iq::av2 {x1 d1 x2 d2} {
    variable axis
    variable side
    set a [expr {$axis + $side * $d1}]
    set b [expr {$axis + $side * $d2}]
    layout::via via2 m2 m3 $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

# Instance with its bounding box's lower left at x y, flipped upside down
# in the Q half
proc ribmix_iq::place {cell name x y} {
    variable side
    layout::place $cell $name $x $y
    if {$side < 0} {
        select cell $name
        upsidedown
        select cell $name
        lassign [box values] x1 y1 x2 y2
        move [expr {$x - $x1}]um [expr {$y - $y1}]um
        select clear
    }
}

# ------------------------------------------------------------------------
# One mixer: core, IF buffer and their straps
# ------------------------------------------------------------------------

proc ribmix_iq::half {path} {
    variable side
    variable width
    variable axis_r
    variable if_y
    variable top_r
    set side [expr {$path eq "i" ? 1 : -1}]

    # Core and IF buffer
    # A flipped cell is placed by its lower edge, which is then its top
    set core_bottom [lindex [span 30.00 [expr {$if_y - 3.88}]] 0]
    set if_bottom [lindex [span $if_y [expr {$if_y + 52.50}]] 0]
    place gilbert_core core$path [x 211.00] $core_bottom
    place if_buffer    if$path   [x 229.00] $if_bottom

    foreach {name span} [if_buffer::rails $if_y] {
        set if_$name $span
    }

    # ====================================================================
    # Supplies
    # ====================================================================

    # VSS riser in the channel, from the axis to the IF buffer, which also
    # grounds the LO shields
    r m4 203.00 $axis_r 206.00 [upper $if_vss]
    r m3 203.00 [lower $if_vss] 231.00 [upper $if_vss]
    st 3 4 203.00 [lower $if_vss] 206.00 [upper $if_vss]

    # core grounds down to the axis strap
    foreach {x1 x2} {303.00 305.00 380.00 383.00} {
        r m3 $x1 $axis_r $x2 32.40
    }

    # VDD along the outer edge, the core supply over the IF buffer and
    # the IF buffer's rail up to the strap
    r m5 -256.00 [expr {$top_r - 6.00}] [expr {$width - 256.00}] $top_r
    r m5 298.50 186.12 301.50 $top_r
    foreach xv {240.00 360.00} {
        st 3 5 $xv [lower $if_vdd] [expr {$xv + 6.00}] [upper $if_vdd]
        r m5 $xv [lower $if_vdd] [expr {$xv + 6.00}] $top_r
    }

    # ====================================================================
    # LO driver
    # ====================================================================
    # The driver stands left of the channel with its outn level with the
    # LO line. Its outp sits 1.5 um above logp, so a short bridge joins
    # them inside the driver's pin.

    place lo_driver drv$path [x 116.00] [lindex [span 92.44 147.74] 0]
    r m3 197.00 128.12 199.00 131.12

    r m3 199.00 92.44 206.00 94.94
    st 3 4 203.00 92.44 206.00 94.94
    st 3 5 150.00 145.04 153.00 147.74
    r m5 150.00 145.04 153.00 $top_r

    # Divider outputs to the driver inputs, offsets from the axis. The
    # positive line rises on the left, so the two lines never cross.
    set positive {99.24 100.74}
    set negative {97.24 98.74}
    ar m3 283.00 21.30 301.00 22.30
    ar m2 300.00 21.30 301.00 [upper $positive]
    av2 300.00 21.30 301.00 22.30
    av2 300.00 [lower $positive] 301.00 [upper $positive]
    ar m3 300.00 [lower $positive] 374.00 [upper $positive]
    ar m3 283.00 19.70 305.00 20.70
    ar m2 304.00 19.70 305.00 [upper $negative]
    av2 304.00 19.70 305.00 20.70
    av2 304.00 [lower $negative] 305.00 [upper $negative]
    ar m3 304.00 [lower $negative] 374.00 [upper $negative]

    # driver bias from the vbn riser
    ar m3 368.50 101.24 374.00 102.44
    av2 368.50 101.24 370.00 102.44

    # ====================================================================
    # LO lines
    # ====================================================================
    # Both lines are 1.50 um wide and 2.18 um from their VSS shields, and
    # the Q half's are the mirror image of the I half's.

    rs {
        {m3 199.00 128.12 262.00 129.62}
        {m3 199.00 126.12 262.00 127.62}
        {m3 203.00 122.44 258.00 123.94}
        {m3 203.00 131.80 258.00 133.30}
    }
    st 3 4 203.00 122.44 206.00 123.94
    st 3 4 203.00 131.80 206.00 133.30

    # ====================================================================
    # Bias
    # ====================================================================
    # Trunks on Metal2 cross the axis, so both halves share them

    rs [list \
        [list m2 207.00 $axis_r 208.50 [upper $if_vbn]] \
        {m3 207.00  43.58 251.00  45.18} \
        [list m3 207.00 [lower $if_vbn] 230.00 [upper $if_vbn]]]
    v2 207.00 43.58 208.50 45.08
    v2 207.00 [lower $if_vbn] 208.50 [upper $if_vbn]

    rs [list \
        [list m2 215.00 $axis_r 216.50 108.27] \
        {m3 215.00 106.77 251.00 108.27} \
        [list m2 220.00 $axis_r 221.50 69.54] \
        {m3 220.00  67.94 251.00  69.54}]
    v2 215.00 106.77 216.50 108.27
    v2 220.00 67.94 221.50 69.44

    # vbu under the core to the trim DAC's reference
    rs [list \
        [list m2 225.00 $axis_r 226.50 21.50] \
        {m2 225.00  20.00 422.75  21.50} \
        {m3 421.25  20.00 422.75 121.50}]
    v2 421.25 20.00 422.75 21.50

    # ====================================================================
    # Signals
    # ====================================================================

    # RF risers from the axis to the core's left edge
    rs [list \
        {m2 240.00  83.42 251.00  84.92} \
        {m2 236.00  81.42 251.00  82.92} \
        [list m4 240.00 $axis_r 241.50 84.92] \
        [list m4 236.00 $axis_r 237.50 82.92]]
    st 2 4 240.00 83.42 241.50 84.92
    st 2 4 236.00 81.42 237.50 82.92

    # Trim codes down from the DAC, then out to the far edge on Metal4,
    # each turning below the ones to its right so that none crosses
    set level 18.00
    foreach bit {0 1 2 3 4 5} xt {404.45 396.45 388.45 380.45 372.45 363.45} {
        r m4 $xt [expr {$level - 1.50}] [expr {$xt + 1.50}] 121.50
        st 3 4 $xt 120.00 [expr {$xt + 1.50}] 121.50
        r m4 $xt [expr {$level - 1.50}] [expr {$width - 256.00}] $level
        pin trim$path$bit m4 [expr {$width - 258.00}] [expr {$level - 1.50}] \
            [expr {$width - 256.00}] $level
        set level [expr {$level - 2.50}]
    }

    # Loads up to the IF buffer, symmetric about the core's axis
    rs [list \
        [list m4 211.00 162.50 214.00 [upper $if_inn]] \
        [list m3 211.00 [lower $if_inn] 231.00 [upper $if_inn]] \
        [list m4 394.00 182.60 397.00 [upper $if_inp]] \
        [list m3 377.00 [lower $if_inp] 397.00 [upper $if_inp]]]
    st 3 4 211.00 162.50 214.00 165.00
    st 3 4 211.00 [lower $if_inn] 214.00 [upper $if_inn]
    st 3 4 394.00 [lower $if_inp] 397.00 [upper $if_inp]

    # IF outputs to the side edges
    r m3 -256.00 [lower $if_outn] 231.00 [upper $if_outn]
    r m3 377.00 [lower $if_outp] [expr {$width - 256.00}] [upper $if_outp]
    pin if${path}p m3 [expr {$width - 258.00}] [lower $if_outp] [expr {$width - 256.00}] [upper $if_outp]
    pin if${path}n m3 -256.00 [lower $if_outn] -254.00 [upper $if_outn]

    # ====================================================================
    # Probes
    # ====================================================================

    tag tail$path    m3 355.50  77.14 357.50  78.74
    tag drain${path}p m3 290.00 111.00 291.50 112.50
    tag drain${path}n m3 314.00 114.00 315.50 115.50
    tag log${path}p  m3 230.00 128.12 232.00 129.62
    tag log${path}n  m3 230.00 126.12 232.00 127.62
    tag load${path}p m4 394.00 [expr {$if_y + 13.00}] 397.00 [expr {$if_y + 15.00}]
    tag load${path}n m4 211.00 [expr {$if_y + 23.00}] 214.00 [expr {$if_y + 25.00}]
}

# ------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------

proc ribmix_iq::draw {} {
    variable axis
    variable width
    variable gap
    variable if_y
    variable top_r
    layout::begin ribmix_iq

    # The IF buffer stands 3.88 um above the core, and the edge 64 um above
    # the IF buffer, so the Q half's edge is at y = 0
    set if_y  [expr {30.00 + [height gilbert_core] + 3.88}]
    set top_r [expr {$if_y + 64.00}]
    set axis  [expr {$top_r - 30.00 + $gap}]
    set top   [expr {2 * $axis}]

    # ====================================================================
    # LO path and bias on the axis
    # ====================================================================

    layout::place lo_buffer  lobuf   9.00 [expr {$axis - 51.71}]
    layout::place lo_divider div   204.00 [expr {$axis - 44.10}]
    layout::place bias       biasc 372.00 [expr {$axis - 29.25}]

    half i
    half q

    # ====================================================================
    # LO buffer and divider
    # ====================================================================

    # LO pins to the buffer, and the buffer's outputs to the clock pairs
    rect m3 0.00 [expr {$axis - 7.85}] 11.00 [expr {$axis - 6.35}]
    rect m3 0.00 [expr {$axis - 9.85}] 11.00 [expr {$axis - 8.35}]
    rect m3 198.00 [expr {$axis + 0.30}] 206.00 [expr {$axis + 1.30}]
    rect m3 198.00 [expr {$axis - 1.30}] 206.00 [expr {$axis - 0.30}]

    # VDD risers of the buffer and the divider
    rect m4 20.00 [expr {$axis + 86.29}] 26.00 $top
    stack 4 5 20.00 [expr {$top - 6.00}] 26.00 $top
    stack 3 5 240.00 [expr {$axis + 42.10}] 243.00 [expr {$axis + 44.10}]
    rect m5 240.00 [expr {$axis + 42.10}] 243.00 $top

    # VSS under the divider, from the buffer's rail to the channel riser
    rect m4 200.00 [expr {$axis - 51.71}] 462.00 [expr {$axis - 47.71}]
    rect m4 282.00 [expr {$axis - 47.71}] 284.00 [expr {$axis - 41.60}]

    # vbn below the buffer and the divider, from the channel trunk to the
    # buffer, and risers to the divider and both drivers
    rect m3 21.00 [expr {$axis - 56.00}] 23.00 [expr {$axis - 49.71}]
    stack 3 4 21.00 [expr {$axis - 56.00}] 23.00 [expr {$axis - 54.50}]
    rect m4 21.00 [expr {$axis - 56.00}] 450.00 [expr {$axis - 54.50}]
    stack 3 4 448.00 [expr {$axis - 56.00}] 450.00 [expr {$axis - 54.50}]
    rect m3 448.00 [expr {$axis - 56.00}] 464.50 [expr {$axis - 54.50}]
    layout::via via2 m2 m3 463.00 [expr {$axis - 56.00}] 464.50 [expr {$axis - 54.50}]
    rect m2 201.00 [expr {$axis - 56.00}] 202.00 [expr {$axis + 39.20}]
    stack 2 4 201.00 [expr {$axis - 56.00}] 202.00 [expr {$axis - 54.50}]
    layout::via via2 m2 m3 201.00 [expr {$axis + 38.20}] 202.00 [expr {$axis + 39.20}]
    rect m3 201.00 [expr {$axis + 38.20}] 206.00 [expr {$axis + 39.20}]
    rect m2 368.50 [expr {$axis - 102.44}] 370.00 [expr {$axis + 102.44}]
    stack 2 4 368.50 [expr {$axis - 56.00}] 370.00 [expr {$axis - 54.50}]

    # ====================================================================
    # Bias
    # ====================================================================

    # Outputs to the channel trunks
    foreach {low high end} {-12.65 -11.05 464.50  -8.65 -7.05 472.50
                             -6.65  -5.05 482.50   8.75 10.35 477.50} {
        rect m3 444.00 [expr {$axis + $low}] $end [expr {$axis + $high}]
        layout::via via2 m2 m3 [expr {$end - 1.50}] [expr {$axis + $low}] $end [expr {$axis + $high}]
    }

    # Supplies
    rect m3 444.00 [expr {$axis - 29.25}] 462.00 [expr {$axis - 26.75}]
    stack 3 4 459.00 [expr {$axis - 29.25}] 462.00 [expr {$axis - 26.75}]
    stack 3 5 406.00 [expr {$axis + 26.25}] 409.00 [expr {$axis + 29.25}]
    rect m5 406.00 [expr {$axis + 26.25}] 409.00 [expr {$axis + 149.74}]

    # IREF over the LO path on Metal5, to a Metal4 pin past the VDD strap
    rect m3 364.00 [expr {$axis + 7.35}] 374.00 [expr {$axis + 8.95}]
    stack 3 5 364.00 [expr {$axis + 7.35}] 366.00 [expr {$axis + 8.95}]
    rect m5 10.00 [expr {$axis + 7.35}] 366.00 [expr {$axis + 8.95}]
    stack 4 5 10.00 [expr {$axis + 7.35}] 12.00 [expr {$axis + 8.95}]
    rect m4 0.00 [expr {$axis + 7.35}] 12.00 [expr {$axis + 8.95}]

    # ====================================================================
    # Channel and axis
    # ====================================================================

    # VDD from the bottom strap to the top one along the left edge
    rect m5 3.00 0.00 9.00 $top

    # VSS along the axis, from the channel to the far edge
    rect m3 459.00 [expr {$axis - 3.00}] $width [expr {$axis + 3.00}]
    stack 3 4 459.00 [expr {$axis - 3.00}] 462.00 [expr {$axis + 3.00}]

    # RF along the axis over the VSS strap, rfn a layer higher so that it
    # crosses the rfp riser
    rect m4 496.00 [expr {$axis + 0.75}] $width [expr {$axis + 2.25}]
    rect m5 492.00 [expr {$axis - 2.25}] $width [expr {$axis - 0.75}]
    stack 4 5 492.00 [expr {$axis - 2.25}] 493.50 [expr {$axis - 0.75}]

    # ====================================================================
    # Pins
    # ====================================================================

    port vdd  m5 230.00 [expr {$top - 2.00}] 240.00 $top
    port vss  m3 [expr {$width - 2.00}] [expr {$axis - 3.00}] $width [expr {$axis + 3.00}]
    port iref m4 0.00 [expr {$axis + 7.35}] 2.00 [expr {$axis + 8.95}]
    port rfp  m4 [expr {$width - 2.00}] [expr {$axis + 0.75}] $width [expr {$axis + 2.25}]
    port rfn  m5 [expr {$width - 2.00}] [expr {$axis - 2.25}] $width [expr {$axis - 0.75}]
    port lop  m3 0.00 [expr {$axis - 7.85}] 2.00 [expr {$axis - 6.35}]
    port lon  m3 0.00 [expr {$axis - 9.85}] 2.00 [expr {$axis - 8.35}]

    # ====================================================================
    # Probes
    # ====================================================================

    layout::tag clkp  m3 198.00 [expr {$axis + 0.30}] 200.00 [expr {$axis + 1.30}]
    layout::tag clkn  m3 198.00 [expr {$axis - 1.30}] 200.00 [expr {$axis - 0.30}]
    layout::tag divip m3 290.00 [expr {$axis + 21.30}] 292.00 [expr {$axis + 22.30}]
    layout::tag divin m3 290.00 [expr {$axis + 19.70}] 292.00 [expr {$axis + 20.70}]
    layout::tag divqp m3 290.00 [expr {$axis - 22.30}] 292.00 [expr {$axis - 21.30}]
    layout::tag divqn m3 290.00 [expr {$axis - 20.70}] 292.00 [expr {$axis - 19.70}]
    layout::tag vbn   m3 450.00 [expr {$axis - 12.65}] 452.00 [expr {$axis - 11.05}]
    layout::tag vcm   m3 450.00 [expr {$axis - 8.65}] 452.00 [expr {$axis - 7.05}]
    layout::tag vbu   m3 450.00 [expr {$axis - 6.65}] 452.00 [expr {$axis - 5.05}]
    layout::tag vbc   m3 450.00 [expr {$axis + 8.75}] 452.00 [expr {$axis + 10.35}]
}

ribmix_iq::draw
