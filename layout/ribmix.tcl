# ------------------------------------------------------------------------
# ribmix.tcl  RIBMIX macro: the four drawn blocks and the pins
# ------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach block {gilbert_core lo_buffer if_buffer bias} {
    source [file join $here $block.tcl]
}

namespace eval ribmix {
    namespace import ::layout::rect ::layout::straps ::layout::above ::layout::lower \
        ::layout::upper ::layout::stack

}

proc ribmix::draw {} {
    layout::begin ribmix

    # ====================================================================
    # Floorplan
    # ====================================================================
    # The core's own origin sits at (250, 30), so its axis is x = 304 um.
    # The IF buffer is centred on that axis above the core, the LO buffer
    # and the bias stand to the left, and a channel of straps runs between
    # them and the core. Supplies are straps along the top (VDD, Metal5)
    # and the bottom (VSS, Metal3) edges. Everything above the core is
    # placed from the core's top edge, so the macro follows the core's
    # height.
    set core_x     250.00
    set core_y      30.00
    set width      470.00

    layout::place gilbert_core core   [expr {$core_x - 39.00}] $core_y
    layout::place lo_buffer    lobuf    9.00  76.16
    layout::place bias         biasc  116.00  10.00

    select cell core
    set if_y [expr {[lindex [box values] 3] + 3.88}]
    select clear
    set top [expr {$if_y + 64.00}]
    layout::place if_buffer    ifbuf  229.00 $if_y

    # IF buffer rails and pins, above its lower edge
    foreach {name span} [if_buffer::rails $if_y] {
        set if_$name $span
    }

    # ====================================================================
    # Supplies
    # ====================================================================

    # VSS along the bottom, and a Metal4 riser in the channel that also
    # grounds the LO shields and the IF buffer
    rect m3 0 0 $width 6
    rect m4 203.00 0.00 206.00 [upper $if_vss]
    rect m4 200.00 76.16 206.00 80.16
    rect m3 203.00 [lower $if_vss] 231.00 [upper $if_vss]
    stack 3 4 203.00 0.00 206.00 6.00
    stack 3 4 203.00 [lower $if_vss] 206.00 [upper $if_vss]

    # core, bias and IF buffer grounds down to the bottom strap
    foreach {x1 x2} {303.00 305.00 380.00 383.00 120.00 124.00 180.00 184.00} {
        set rail_top [expr {$x1 < 200 ? 12.50 : 32.40}]
        rect m3 $x1 0 $x2 $rail_top
    }

    # VDD along the top
    rect m5 0 [expr {$top - 6.00}] $width $top

    # core supply straight up over the IF buffer
    rect m5 298.50 186.12 301.50 $top

    # IF buffer rail up to the strap
    foreach x {240.00 360.00} {
        stack 3 5 $x [lower $if_vdd] [expr {$x + 6.00}] [upper $if_vdd]
        rect m5 $x [lower $if_vdd] [expr {$x + 6.00}] $top
    }

    # LO buffer strap up to the top, and the bias over the LO buffer
    rect m4 20.00 214.16 26.00 $top
    stack 4 5 20.00 [expr {$top - 6.00}] 26.00 $top
    stack 3 5 150.00 65.50 153.00 68.50
    rect m5 150.00 65.50 153.00 218.16
    stack 4 5 150.00 214.16 153.00 218.16

    # ====================================================================
    # LO pair
    # ====================================================================
    # Two equal lines from the LO buffer to the quad gates, between VSS
    # shields that keep them from the RF lines below and the loads above.
    # Both lines are 1.50 um wide and 2.18 um from their shields.
    straps {
        {m3 199.00 128.12 262.00 129.62}
        {m3 199.00 126.12 262.00 127.62}
        {m3 203.00 122.44 258.00 123.94}
        {m3 203.00 131.80 258.00 133.30}
    }
    stack 3 4 203.00 122.44 206.00 123.94
    stack 3 4 203.00 131.80 206.00 133.30

    # ====================================================================
    # Bias
    # ====================================================================

    # vbn trunk in the channel, out to the core, the IF and LO buffers
    straps [list \
        [list m2 207.00 26.60 208.50 [upper $if_vbn]] \
        {m3 189.00  26.60 208.50  28.20} \
        {m3 207.00  43.58 251.00  45.18} \
        [list m3 207.00 [lower $if_vbn] 230.00 [upper $if_vbn]] \
        {m3  21.00  72.00 208.50  73.50} \
        {m3  21.00  72.00  23.00  77.00}]
    foreach y [list 26.60 43.58 [lower $if_vbn] 72.00] {
        layout::via via2 m2 m3 207.00 $y 208.50 [expr {$y + 1.50}]
    }

    # vcm and vbc through the channel to the core's left edge
    straps {
        {m3 189.00  30.60 216.50  32.20}
        {m2 215.00  30.60 216.50 108.27}
        {m3 215.00 106.77 251.00 108.27}
        {m3 189.00  48.00 221.50  49.60}
        {m2 220.00  48.00 221.50  69.54}
        {m3 220.00  67.94 251.00  69.54}
    }
    foreach {x y} {215.00 30.60 215.00 106.77 220.00 48.00 220.00 67.94} {
        layout::via via2 m2 m3 $x $y [expr {$x + 1.50}] [expr {$y + 1.50}]
    }

    # vbu under the core to the trim DAC's reference
    straps {
        {m3 189.00  32.60 226.50  34.20}
        {m2 225.00  20.00 226.50  34.20}
        {m2 225.00  20.00 422.75  21.50}
        {m3 421.25  20.00 422.75 121.50}
    }
    foreach {x y} {225.00 32.60 225.00 20.00 421.25 20.00} {
        layout::via via2 m2 m3 $x $y [expr {$x + 1.50}] [expr {$y + 1.50}]
    }

    # ====================================================================
    # Signals
    # ====================================================================

    # RF from the bottom edge to the core's left edge, on Metal2 under the
    # core's vbc strap
    straps {
        {m2 240.00  83.42 251.00  84.92}
        {m2 236.00  81.42 251.00  82.92}
        {m4 240.00   0.00 241.50  84.92}
        {m4 236.00   0.00 237.50  82.92}
    }
    stack 2 4 240.00 83.42 241.50 84.92
    stack 2 4 236.00 81.42 237.50 82.92

    # trim codes straight down from the DAC
    foreach x {404.45 396.45 388.45 380.45 372.45 363.45} {
        rect m4 $x 0.00 [expr {$x + 1.50}] 121.50
        stack 3 4 $x 120.00 [expr {$x + 1.50}] 121.50
    }

    # loads up to the IF buffer, symmetric about the core's axis; loadn
    # rises from the bottom of the core's own strap, which the core's
    # height does not move
    rect m4 211.00 162.50 214.00 [upper $if_inn]
    rect m3 211.00 [lower $if_inn] 231.00 [upper $if_inn]
    rect m4 394.00 182.60 397.00 [upper $if_inp]
    rect m3 377.00 [lower $if_inp] 397.00 [upper $if_inp]
    stack 3 4 211.00 162.50 214.00 165.00
    stack 3 4 211.00 [lower $if_inn] 214.00 [upper $if_inn]
    stack 3 4 394.00 [lower $if_inp] 397.00 [upper $if_inp]

    # IF outputs to the side edges, LO and IREF from the left edge
    rect m3 0.00 [lower $if_outn] 231.00 [upper $if_outn]
    rect m3 377.00 [lower $if_outp] $width [upper $if_outp]
    straps {
        {m3   0.00 120.02  11.00 121.52}
        {m3   0.00 118.02  11.00 119.52}
        {m3   0.00  46.60 118.00  48.20}
    }

    # ====================================================================
    # Pins and probes
    # ====================================================================

    layout::pin vdd   m5 230.00 [expr {$top - 2.00}] 240.00 $top
    layout::pin vss   m3 100.00   0.00 110.00   2.00
    layout::pin iref  m3   0.00  46.60   2.00  48.20
    layout::pin rfp   m4 240.00   0.00 241.50   2.00
    layout::pin rfn   m4 236.00   0.00 237.50   2.00
    layout::pin lop   m3   0.00 120.02   2.00 121.52
    layout::pin lon   m3   0.00 118.02   2.00 119.52
    layout::pin ifp   m3 [expr {$width - 2.00}] [lower $if_outp] $width [upper $if_outp]
    layout::pin ifn   m3 0.00 [lower $if_outn] 2.00 [upper $if_outn]
    foreach {name x} {trim0 404.45 trim1 396.45 trim2 388.45 trim3 380.45 trim4 372.45 trim5 363.45} {
        layout::pin $name m4 $x 0.00 [expr {$x + 1.50}] 2.00
    }

    layout::tag tail   m3 355.50  77.14 357.50  78.74
    layout::tag drainp m3 290.00 111.00 291.50 112.50
    layout::tag drainn m3 314.00 114.00 315.50 115.50
    layout::tag logp   m3 230.00 128.12 232.00 129.62
    layout::tag logn   m3 230.00 126.12 232.00 127.62
    layout::tag loadp  m4 394.00 [expr {$if_y + 13.00}] 397.00 [expr {$if_y + 15.00}]
    layout::tag loadn  m4 211.00 [expr {$if_y + 23.00}] 214.00 [expr {$if_y + 25.00}]
    layout::tag vcm    m3 240.00 106.77 242.00 108.27
    layout::tag vbn    m3 240.00  43.58 242.00  45.18
    layout::tag vbc    m3 240.00  67.94 242.00  69.54
    layout::tag vbu    m3 421.25  60.00 422.75  62.00
}

ribmix::draw
