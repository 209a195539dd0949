# ------------------------------------------------------------------------
# switching_quad.tcl  Gilbert switching quad in one row
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

layout::begin switching_quad

namespace eval switching_quad {

    # ====================================================================
    # Helpers
    # ====================================================================

    namespace import ::layout::um ::layout::rect

    proc lower {pair} {return [lindex $pair 0]}
    proc upper {pair} {return [lindex $pair 1]}

    proc via1 {x1 y1 x2 y2} {layout::via via1 m1 m2 $x1 $y1 $x2 $y2}
    proc via2 {x1 y1 x2 y2} {layout::via via2 m2 m3 $x1 $y1 $x2 $y2}

    proc bus_via {span bus} {
        via2 [lower $span] [lower $bus] [upper $span] [upper $bus]
    }

    proc pin {name x1 y1 x2 y2} {layout::pin $name m3 $x1 $y1 $x2 $y2}

    # Substrate ring given by its centre lines, one contact column wide
    proc ring {x1 y1 x2 y2} {
        foreach {layer half} {m1 0.50 hvpsd 0.25 hvpsc 0.18} {
            rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] \
                        [expr {$x2 + $half}] [expr {$y1 + $half}]
            rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] \
                        [expr {$x2 + $half}] [expr {$y2 + $half}]
            rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] \
                        [expr {$x1 + $half}] [expr {$y2 + $half}]
            rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] \
                        [expr {$x2 + $half}] [expr {$y2 + $half}]
        }
    }

    # ====================================================================
    # Geometry (um)
    # ====================================================================

    # Generated device w 9 l 0.45, from its lower left corner
    set strip_pitch    0.83
    set strip_left     0.05
    set strip_width    0.20
    set strip_bottom   0.40
    set strip_top      9.34
    set device_top     9.74
    set bar_inset      0.15
    set gate_bottom    {0.07 0.23}
    set gate_top       {9.51 9.67}
    set half_width     6.94
    set dummy_width    1.96

    # Row
    set gap            2.00
    set pitch          [expr {$half_width + $gap}]
    set row_x          9.00
    set row_y          17.50

    # Straps
    set riser_width    1.00
    set gate_offset    0.50
    set gate_width     1.00
    set stub_width     1.50
    set gate_pad       {15.90 16.70}
    set source_bar     {15.70 16.70}
    set drain_bar      {27.90 28.90}

    # Metal3 buses, bottom to top
    set pin_bottom     {0.00 2.00}
    set inn_bus        {2.50 4.50}
    set inp_bus        {5.00 7.00}
    set vss_low        {7.50 8.50}
    set lon_bus        {9.00 10.50}
    set lop_bus        {11.00 12.50}
    set vss_high       {13.00 14.00}
    set outn_bus       {30.00 32.00}
    set outp_bus       {32.50 34.50}
    set pin_top        {35.00 37.00}

    # ====================================================================
    # Devices
    # ====================================================================

    # Each switch is split into two 8-finger halves, placed A B C D D C B A
    # about the row centre, with a 2-finger dummy at both ends. Every half
    # sees the same 2 um gap on both sides.
    set halves {
        Xsw1 lop inp outp
        Xsw2 lon inp outn
        Xsw3 lop inn outn
        Xsw4 lon inn outp
        Xsw4 lon inn outp
        Xsw3 lop inn outn
        Xsw2 lon inp outn
        Xsw1 lop inp outp
    }

    set index 0
    foreach {device gate source drain} $halves {
        set x [expr {$row_x + $index * $pitch}]
        set name ${device}_[expr {$index < 4 ? "a" : "b"}]
        box values [um $x] [um $row_y] [um $x] [um $row_y]
        magic::gencell sg13g2::sg13_hv_nmos $name \
            w 9 l 0.45 nf 8 guard 0 viagate 0 conn_gates 1
        incr index
    }

    set dummy_left  [expr {$row_x - $gap - $dummy_width}]
    set dummy_right [expr {$row_x + 7 * $pitch + $half_width + $gap}]
    foreach {name x} [list Xdummy_a $dummy_left Xdummy_b $dummy_right] {
        box values [um $x] [um $row_y] [um $x] [um $row_y]
        magic::gencell sg13g2::sg13_hv_nmos $name \
            w 9 l 0.45 nf 2 guard 0 viagate 0 conn_gates 1
    }

    # ====================================================================
    # Straps
    # ====================================================================

    # Gate strip in the gap beside a device, tied to both gate bars, with
    # a via pad at its foot. Returns the strip's x span.
    proc gate_strap {x width side} {
        variable gate_offset
        variable gate_width
        variable gate_pad
        variable gate_bottom
        variable gate_top
        variable bar_inset
        variable row_y
        if {$side eq "left"} {
            set x1 [expr {$x - $gate_offset - $gate_width}]
            set x2 [expr {$x - $gate_offset}]
            set bar [list $x1 [expr {$x + $bar_inset}]]
        } else {
            set x1 [expr {$x + $width + $gate_offset}]
            set x2 [expr {$x1 + $gate_width}]
            set bar [list [expr {$x + $width - $bar_inset}] $x2]
        }
        rect m1 $x1 [lower $gate_pad] $x2 [expr {$row_y + [upper $gate_top]}]
        foreach rail [list $gate_bottom $gate_top] {
            rect m1 [lower $bar] [expr {$row_y + [lower $rail]}] \
                    [upper $bar] [expr {$row_y + [upper $rail]}]
        }
        via1 $x1 [lower $gate_pad] $x2 [upper $gate_pad]
        return [list $x1 $x2]
    }

    # Metal2 risers from every second diffusion strip, starting at strip
    # first, down to the source bar or up to the drain bar. A riser keeps
    # the strip's 0.2 um width until it is 0.4 um clear of the device, to
    # stay apart from the strips of the other terminal.
    proc comb {x first strips direction width} {
        variable strip_pitch
        variable strip_left
        variable strip_width
        variable strip_bottom
        variable strip_top
        variable device_top
        variable source_bar
        variable drain_bar
        variable row_y
        for {set k $first} {$k < $strips} {incr k 2} {
            set x1 [expr {$x + $strip_left + $k * $strip_pitch}]
            set x2 [expr {$x1 + $strip_width}]
            set centre [expr {($x1 + $x2) / 2.0}]
            set wide1 [expr {$centre - $width / 2.0}]
            set wide2 [expr {$centre + $width / 2.0}]
            if {$direction eq "down"} {
                rect m2 $x1 [expr {$row_y - 0.1}] $x2 [expr {$row_y + $strip_bottom + 0.1}]
                rect m2 $wide1 [lower $source_bar] $wide2 $row_y
            } else {
                rect m2 $x1 [expr {$row_y + $strip_top - 0.1}] $x2 [expr {$row_y + $device_top + 0.1}]
                rect m2 $wide1 [expr {$row_y + $device_top}] $wide2 [upper $drain_bar]
            }
        }
        set first_x [expr {$x + $strip_left + $first * $strip_pitch}]
        set last_x  [expr {$x + $strip_left + ($k - 2) * $strip_pitch + $strip_width}]
        return [list $first_x $last_x]
    }

    # Switch halves, sources on odd strips and drains on even strips. The
    # left halves take their gates out on the left and the right halves on
    # the right, so the row is a mirror image about its centre.
    set index 0
    set stubs {}
    foreach {device gate source drain} $halves {
        set x [expr {$row_x + $index * $pitch}]
        set side [expr {$index < 4 ? "left" : "right"}]

        set sources [comb $x 1 9 down $riser_width]
        rect m2 [lower $sources] [lower $source_bar] [upper $sources] [upper $source_bar]
        set drains [comb $x 0 9 up $riser_width]
        rect m2 [lower $drains] [lower $drain_bar] [upper $drains] [upper $drain_bar]

        set stub_x1 [expr {$x + ($half_width - $stub_width) / 2.0}]
        set stub [list $stub_x1 [expr {$stub_x1 + $stub_width}]]
        set source_bus [set ${source}_bus]
        set drain_bus  [set ${drain}_bus]
        rect m2 [lower $stub] [lower $source_bus] [upper $stub] [upper $source_bar]
        rect m2 [lower $stub] [lower $drain_bar] [upper $stub] [upper $drain_bus]
        bus_via $stub $source_bus
        bus_via $stub $drain_bus
        lappend stubs $stub

        # Every gate stub runs over both LO buses, so lop and lon see the
        # same crossings.
        set gate_x [gate_strap $x $half_width $side]
        rect m2 [lower $gate_x] [lower $lon_bus] [upper $gate_x] [upper $gate_pad]
        bus_via $gate_x [set ${gate}_bus]

        incr index
    }
    set gate_end [upper $gate_x]

    # Dummies, every strip and the gate on a vss drop. Their risers keep
    # the strip width to clear the gate stub of the next half.
    set drops {}
    foreach {x side} [list $dummy_left left $dummy_right right] {
        set gate_x [gate_strap $x $dummy_width $side]
        comb $x 0 3 down $strip_width
        comb $x 1 3 down $strip_width
        if {$side eq "left"} {
            set bar  [list [lower $gate_x] [expr {$x + $dummy_width - $strip_left}]]
            set drop [list [lower $gate_x] [expr {[lower $gate_x] + $stub_width}]]
            set foot [lower $pin_bottom]
        } else {
            set bar  [list [expr {$x + $strip_left}] [upper $gate_x]]
            set drop [list [expr {[upper $gate_x] - $stub_width}] [upper $gate_x]]
            set foot [lower $vss_low]
        }
        rect m2 [lower $bar] [lower $source_bar] [upper $bar] [upper $source_bar]
        rect m2 [lower $drop] $foot [upper $drop] [upper $source_bar]
        bus_via $drop $vss_low
        bus_via $drop $vss_high
        lappend drops $drop
    }

    # ====================================================================
    # Buses
    # ====================================================================

    set row_first [lower [lindex $stubs 0]]
    set row_last  [upper [lindex $stubs end]]
    foreach bus [list $inn_bus $inp_bus $outn_bus $outp_bus] {
        rect m3 $row_first [lower $bus] $row_last [upper $bus]
    }

    # The LO buses run the same length, each between two vss lines, and
    # carry four gate taps each.
    foreach bus [list $lon_bus $lop_bus] {
        rect m3 0 [lower $bus] $gate_end [upper $bus]
    }
    set vss_drop [lindex $drops 0]
    foreach bus [list $vss_low $vss_high] {
        rect m3 [lower $vss_drop] [lower $bus] [upper [lindex $drops 1]] [upper $bus]
    }

    # ====================================================================
    # Substrate tie
    # ====================================================================

    ring 2.50 14.80 85.02 28.60
    via1  3.54 14.30  5.04 15.30
    via1 82.48 14.30 83.98 15.30

    # ====================================================================
    # Pins
    # ====================================================================

    set left_stub  [lindex $stubs 1]
    set right_stub [lindex $stubs 6]
    rect m2 [lower $left_stub] [lower $pin_bottom] [upper $left_stub] [upper $inp_bus]
    rect m2 [lower $left_stub] [lower $outn_bus] [upper $left_stub] [upper $pin_top]
    bus_via $left_stub $pin_bottom
    bus_via $left_stub $pin_top
    bus_via $vss_drop $pin_bottom

    pin lop   0                    [lower $lop_bus]     2.00                 [upper $lop_bus]
    pin lon   0                    [lower $lon_bus]     2.00                 [upper $lon_bus]
    pin inp   [lower $left_stub]   [lower $pin_bottom]  [upper $left_stub]   [upper $pin_bottom]
    pin inn   [lower $right_stub]  [lower $pin_bottom]  [upper $right_stub]  [upper $inn_bus]
    pin outp  [lower $right_stub]  [lower $outp_bus]    [upper $right_stub]  [upper $pin_top]
    pin outn  [lower $left_stub]   [lower $pin_top]     [upper $left_stub]   [upper $pin_top]
    pin vss   [lower $vss_drop]    [lower $pin_bottom]  [upper $vss_drop]    [upper $pin_bottom]
}
