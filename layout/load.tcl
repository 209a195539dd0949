# ------------------------------------------------------------------------
# load.tcl  Mixer loads and IF roll-off capacitors
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# The drawing runs in a procedure, so its variables stay local when
# other blocks are drawn in the same session.
proc layout::draw_load {} {
    layout::begin load

    # --------------------------------------------------------------------
    # Resistors
    # --------------------------------------------------------------------
    # One row, dummy A1 B1 B2 A2 dummy, with the guard rings overlapping on
    # their contact strips. A is the outn side and B the outp side, so that
    # outn leaves on the left as it does from the quad below.
    set pitch 3.12
    foreach {name index} {load_dummy0 0 load_rn1 1 load_rp1 2 load_rp2 3 load_rn2 4 load_dummy5 5} {
        set x($index) [expr {84.0 + ($index - 2.5) * $pitch}]
        layout::device rppd $name $x($index) 0 w 2 l 7.02 bar 0
    }

    # dummy heads to the ring
    foreach index {0 5} {
        layout::rect metal1 [expr {$x($index) - 0.4}] 3.6 [expr {$x($index) + 0.4}] 4.5
        layout::rect metal1 [expr {$x($index) - 0.4}] -4.5 [expr {$x($index) + 0.4}] -3.6
    }

    # vdd heads, midn and midp
    layout::straps [list \
        [list metal2 [expr {$x(1) - 0.93}] 3.565 [expr {$x(2) + 0.93}] 3.935] \
        [list metal2 [expr {$x(2) - 0.93}] -3.935 [expr {$x(3) + 0.93}] -3.565] \
        [list metal2 [expr {$x(1) - 0.5}] -6.5 [expr {$x(1) + 0.5}] -3.6] \
        [list metal2 [expr {$x(4) - 0.5}] -6.5 [expr {$x(4) + 0.5}] -3.6] \
        [list metal2 [expr {$x(1) - 0.5}] -6.5 [expr {$x(4) + 0.5}] -5.5]]

    # --------------------------------------------------------------------
    # Capacitors
    # --------------------------------------------------------------------
    # Eight units in one row, A B B A A B B A, on one Metal5 bottom plate
    # (vdd). The plate runs on past the row, where the trim DAC's supply lands.
    set cap_y 27.5
    set units {0 A 1 B 2 B 3 A 4 A 5 B 6 B 7 A}
    foreach {index side} $units {
        set cx($index) [expr {11.0 + 22.0 * $index}]
        layout::device cap_cmim load_c$index $cx($index) $cap_y w 18.5 l 18.5
    }
    layout::rect metal5 0 17 186 38

    # top plates and their buses
    foreach {index side} $units {
        layout::rect metal6 [expr {$cx($index) - 9.5}] 18 [expr {$cx($index) + 9.5}] 37
        if {$side eq "A"} {
            layout::rect metal6 [expr {$cx($index) - 2}] 37 [expr {$cx($index) + 2}] 39.5
        } else {
            layout::rect metal6 [expr {$cx($index) - 2}] 16 [expr {$cx($index) + 2}] 18
        }
    }
    layout::rect metal6 -5 39.5 [expr {$cx(7) + 2}] 42
    layout::rect metal6 [expr {$cx(1) - 2}] 13.5 181 16

    # --------------------------------------------------------------------
    # Outputs and supply
    # --------------------------------------------------------------------

    # outn down the left side
    # TopMetal1 must enclose TopVia1 by 0.42 um, so that via is drawn smaller
    layout::rect via5 -4.4 40 -2.6 41.5
    foreach via {via4 via3} {
        layout::rect $via -5 39.5 -2 42
    }
    layout::straps [list \
        [list metal3 -5 -7 -2 42] \
        [list metal2 [expr {$x(4) - 0.5}] 3.6 [expr {$x(4) + 0.5}] 6.5] \
        [list via2 [expr {$x(4) - 0.5}] 5.5 [expr {$x(4) + 0.5}] 6.5] \
        [list metal3 -5 5.5 [expr {$x(4) + 0.5}] 6.5]]

    # outp down the right side
    layout::rect via5 178.6 14 180.4 15.5
    foreach via {via4 via3} {
        layout::rect $via 178 13.5 181 16
    }
    layout::straps [list \
        [list metal3 178 -7 181 16] \
        [list metal2 [expr {$x(3) - 0.5}] 3.6 [expr {$x(3) + 0.5}] 8.5] \
        [list via2 [expr {$x(3) - 0.5}] 7.5 [expr {$x(3) + 0.5}] 8.5] \
        [list metal3 [expr {$x(3) - 0.5}] 7.5 181 8.5]]

    # resistor supply up to the plate
    set vdd_x [expr {($x(1) + $x(2)) / 2.0}]
    layout::straps [list \
        [list metal2 [expr {$vdd_x - 0.75}] 3.6 [expr {$vdd_x + 0.75}] 12.5] \
        [list via2 [expr {$vdd_x - 0.75}] 11 [expr {$vdd_x + 0.75}] 12.5] \
        [list via3 [expr {$vdd_x - 0.75}] 11 [expr {$vdd_x + 0.75}] 12.5] \
        [list via4 [expr {$vdd_x - 0.75}] 11 [expr {$vdd_x + 0.75}] 12.5] \
        [list metal5 [expr {$vdd_x - 0.75}] 11 [expr {$vdd_x + 0.75}] 17] \
        [list metal5 82.5 38 85.5 44]]

    # ring to vss
    layout::straps [list \
        [list metal1 [expr {$x(0) - 0.6}] -7 [expr {$x(0) + 0.6}] -4.42] \
        [list via1 [expr {$x(0) - 0.6}] -7 [expr {$x(0) + 0.6}] -5.8] \
        [list via2 [expr {$x(0) - 0.6}] -7 [expr {$x(0) + 0.6}] -5.8]]

    # --------------------------------------------------------------------
    # Pins
    # --------------------------------------------------------------------
    layout::pin outp metal3 178 -7 181 -5
    layout::pin outn metal3 -5 -7 -2 -5
    layout::pin vdd  metal5 82.5 42 85.5 44
    layout::pin vss  metal3 [expr {$x(0) - 0.75}] -7 [expr {$x(0) + 0.75}] -5.5
}

layout::draw_load
