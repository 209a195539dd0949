# ------------------------------------------------------------------------
# rf_transconductor.tcl  RF differential pair on a cascoded tail
# ------------------------------------------------------------------------
# Rows from the top: the pair as dummy A B B A dummy (A Xpairp, B Xpairn),
# two rows of the tail cascode Xtailc and two rows of the tail device
# Xtailb, each tail row as dummy, 33 fingers, 33 fingers, dummy. The right
# half of every row is the mirror image of the left half, so the cell is
# symmetric about x = 54 um. Neighbouring rings in a row share their
# contact strip, and so do the two rows of each tail device.

source [file join [file dirname [file normalize [info script]]] common.tcl]

layout::begin rf_transconductor

namespace eval rf_transconductor {

    # ====================================================================
    # Helpers
    # ====================================================================

    namespace import ::layout::um ::layout::rect ::layout::lower ::layout::upper \
        ::layout::above ::layout::ring_width ::layout::nmos ::layout::dummy \
        ::layout::strip_vias ::layout::drops ::layout::gate_tabs ::layout::abba_row

    proc via1 {x1 y1 x2 y2} {layout::via via1 m1 m2 $x1 $y1 $x2 $y2}
    proc via2 {x1 y1 x2 y2} {layout::via via2 m2 m3 $x1 $y1 $x2 $y2}
    proc pin {name x1 y1 x2 y2} {layout::pin $name m3 $x1 $y1 $x2 $y2}

    # The cell is drawn inside a procedure, so that its names never meet
    # the global variables of scripts sourced before it.
    proc draw {} {

        # ====================================================================
        # Geometry
        # ====================================================================

        set centre        54.00
        set right         107.50
        set row_height    11.18
        set pair_l        0.45
        set cascode_l     0.50
        set source_l      1.00

        # Ring bottoms, from the bottom of the cell
        set source_low    3.20
        set source_high   [expr {$source_low + $row_height}]
        set cascode_low   [expr {$source_high + $row_height + 2.00}]
        set cascode_high  [expr {$cascode_low + $row_height}]
        set pair_y        [expr {$cascode_high + $row_height + 7.20}]
        set top           [expr {$pair_y + 22.00}]

        # Above a ring bottom: straps, gate bar and resistor head
        set source_strap  {1.00 2.60}
        set drain_strap   {8.40 10.00}
        set bar_top       0.515
        set head_top      0.935

        # Above the pair's ring bottom
        set gate_pad      {-1.40 -0.20}
        set inp_rail      {-3.70 -2.20}
        set inn_rail      {-5.70 -4.20}
        set outn_rail     {12.20 13.70}
        set outp_rail     {14.40 15.90}
        set vcm_strap     {19.90 20.90}

        # Metal3 drops, offsets from the centre line
        set drop_half     0.75
        set tail_drops    {12.00 5.50}
        set foot_drops    {27.00 20.00}
        set vss_drops     {44.00 36.00 12.00 5.50}
        set gate_offset   2.33

        set resistor_x    4.00
        set resistor_w    2.12

        # ====================================================================
        # Pair row
        # ====================================================================

        set pair_width  [ring_width $pair_l 7]
        set pair_dummy  [ring_width $pair_l 2]
        lassign [abba_row pairp pairn pair_dummy $centre $pair_y $pair_l 7] \
            pair_left pair_right halves

        # tail strap across all four
        set span [above $pair_y $source_strap]
        foreach {name x mirror} $halves {
            strip_vias $x $pair_l 7 $mirror 1 $span
        }
        rect m2 [expr {$pair_left + $pair_dummy + 0.30}] [lower $span] \
                [expr {$pair_right - $pair_dummy - 0.30}] [upper $span]

        # drain straps
        set drain_span [above $pair_y $drain_strap]
        foreach {name x mirror} $halves {
            strip_vias $x $pair_l 7 $mirror 0 $drain_span
            rect m2 [expr {$x + 0.30}] [lower $drain_span] \
                    [expr {$x + $pair_width - 0.30}] [upper $drain_span]
        }

        # outn and outp rails
        set outn_span [above $pair_y $outn_rail]
        set outp_span [above $pair_y $outp_rail]
        set b_drop [expr {$pair_width / 2.0}]
        set a_drop [expr {$pair_width * 1.5}]
        rect m2 [expr {$centre - $b_drop - $drop_half}] [lower $outn_span] \
                [expr {$centre + $b_drop + $drop_half}] [upper $outn_span]
        rect m2 [expr {$centre - $a_drop - $drop_half}] [lower $outp_span] \
                [expr {$centre + $a_drop + $drop_half}] [upper $outp_span]
        drops $centre $drop_half $a_drop [lower $drain_span] [upper $outp_span] \
            [list $drain_span $outp_span]
        drops $centre $drop_half $b_drop [lower $drain_span] [upper $outn_span] \
            [list $drain_span $outn_span]

        # gate tabs down to the inp and inn rails
        set pad_span [above $pair_y $gate_pad]
        set inp_span [above $pair_y $inp_rail]
        set inn_span [above $pair_y $inn_rail]
        set bar [expr {$pair_y + $bar_top}]
        gate_tabs $centre [expr {$pair_width + $gate_offset}] $bar $pad_span $inp_span
        gate_tabs $centre $gate_offset $bar $pad_span $inn_span

        # ====================================================================
        # Tail rows
        # ====================================================================

        set cascode_width [ring_width $cascode_l 33]
        set source_width  [ring_width $source_l 33]
        foreach {row l width y} [list \
                cascode_high $cascode_l $cascode_width $cascode_high \
                cascode_low  $cascode_l $cascode_width $cascode_low \
                source_high  $source_l  $source_width  $source_high \
                source_low   $source_l  $source_width  $source_low] {
            set x_left [expr {$centre - $width}]
            set dummy_width [ring_width $l 2]
            dummy ${row}_dummy_left [expr {$x_left - $dummy_width}] $y $l
            nmos ${row}_left  $x_left $y 0 l $l nf 33 viasrc 0 viadrn 0
            nmos ${row}_right $centre $y 1 l $l nf 33 viasrc 0 viadrn 0
            dummy ${row}_dummy_right [expr {$centre + $width}] $y $l

            # drains high, sources low, each strap across both halves
            foreach {parity strap} [list 0 $drain_strap 1 $source_strap] {
                set span [above $y $strap]
                strip_vias $x_left $l 33 0 $parity $span
                strip_vias $centre $l 33 1 $parity $span
                rect m2 [expr {$x_left + 0.30}] [lower $span] \
                        [expr {$centre + $width - 0.30}] [upper $span]
            }
        }

        # vbc and vbn rails on the ring shared by the two rows
        foreach {y width} [list $cascode_high $cascode_width $source_high $source_width] {
            rect m2 0 [expr {$y - $bar_top}] \
                    [expr {$centre + $width - 0.51}] [expr {$y + $bar_top}]
        }

        # tail from the pair to the cascode drains
        drops $centre $drop_half $tail_drops [expr {$cascode_low + [lower $drain_strap]}] \
            [expr {$pair_y + [upper $source_strap]}] \
            [list [above $pair_y $source_strap] \
                  [above $cascode_high $drain_strap] \
                  [above $cascode_low $drain_strap]]

        # foot from the cascode sources to the tail drains
        drops $centre $drop_half $foot_drops [expr {$source_low + [lower $drain_strap]}] \
            [expr {$cascode_high + [upper $source_strap]}] \
            [list [above $cascode_high $source_strap] \
                  [above $cascode_low $source_strap] \
                  [above $source_high $drain_strap] \
                  [above $source_low $drain_strap]]

        # vss from the tail sources to the bottom rail
        drops $centre $drop_half $vss_drops 0.00 [expr {$source_high + [upper $source_strap]}] \
            [list [above $source_high $source_strap] \
                  [above $source_low $source_strap]]

        # ====================================================================
        # Bias resistors
        # ====================================================================

        set x_rbp $resistor_x
        set x_rbn [expr {$resistor_x + $resistor_w}]
        foreach {name x} [list rbp $x_rbp rbn $x_rbn] {
            box values [um $x] [um $pair_y] [um $x] [um $pair_y]
            magic::gencell sg13g2::rppd $name w 1 l 19.2 bar 0
        }

        # vcm heads
        set vcm_span [above $pair_y $vcm_strap]
        rect m2 0 [lower $vcm_span] [expr {$x_rbn + 1.56}] [upper $vcm_span]

        # inp and inn heads down to the rails
        foreach {x rail} [list $x_rbp $inp_span $x_rbn $inn_span] {
            set x1 [expr {$x + 0.56}]
            set x2 [expr {$x + 1.56}]
            rect m2 $x1 [lower $pad_span] $x2 [expr {$pair_y + $head_top}]
            rect m3 $x1 [lower $rail] $x2 [upper $pad_span]
            via2 $x1 [lower $pad_span] $x2 [upper $pad_span]
            via2 $x1 [lower $rail] $x2 [upper $rail]
        }

        # inp and inn rails
        set rail_end [expr {$centre + $pair_width + $gate_offset + 1.00}]
        rect m2 0 [lower $inp_span] $rail_end [upper $inp_span]
        rect m2 0 [lower $inn_span] $rail_end [upper $inn_span]

        # ====================================================================
        # Substrate ties
        # ====================================================================
        # Metal1 wider than 0.3 um must keep 0.22 um from the gate bars, which
        # run 0.185 um inside a ring. Wide metal therefore touches a ring only
        # beside a dummy, and the other ties are 0.3 um wide.

        # pair to the upper cascode row
        foreach offset {0.50 2.00} {
            foreach x [list [expr {$pair_left + $offset}] [expr {$pair_right - $offset}]] {
                rect m1 [expr {$x - 0.15}] [expr {$cascode_high + $row_height}] \
                        [expr {$x + 0.15}] $pair_y
            }
        }

        # lower cascode row to the upper tail row
        set cascode_left [expr {$centre - $cascode_width - [ring_width $cascode_l 2]}]
        foreach offset {0.50 2.00 5.00 10.00 20.00} {
            foreach x [list [expr {$cascode_left + $offset}] \
                            [expr {2 * $centre - $cascode_left - $offset}]] {
                rect m1 [expr {$x - 0.15}] [expr {$source_high + $row_height}] \
                        [expr {$x + 0.15}] $cascode_low
            }
        }

        # resistor ring to the pair's dummy
        rect m1 [expr {$x_rbn + $resistor_w - 0.08}] [expr {$pair_y + 5.00}] \
                [expr {$pair_left + 1.00}] [expr {$pair_y + 6.00}]

        # bottom rail, tied to the ring under each end dummy
        set source_dummy [ring_width $source_l 2]
        set source_left  [expr {$centre - $source_width - $source_dummy}]
        set source_right [expr {$centre + $source_width + $source_dummy}]
        rect m3 $source_left 0.00 $source_right 2.40
        via1 $source_left 0.60 $source_right 1.60
        via2 $source_left 0.60 $source_right 2.40
        foreach x [list $source_left [expr {$source_right - $source_dummy}]] {
            rect m1 $x 0.60 [expr {$x + $source_dummy}] $source_low
        }

        # ====================================================================
        # Pins
        # ====================================================================

        # tail out on the right along the upper cascode drain strap
        set tail_span [above $cascode_high $drain_strap]
        rect m2 [expr {$centre + $cascode_width - 0.30}] [lower $tail_span] \
                $right [upper $tail_span]
        via2 [expr {$right - 2.00}] [lower $tail_span] $right [upper $tail_span]

        # left edge
        foreach span [list $inp_span $inn_span $vcm_span] {
            via2 0 [lower $span] 2.20 [upper $span]
        }
        foreach y [list $source_high $cascode_high] {
            via2 0 [expr {$y - 0.80}] 2.20 [expr {$y + 0.80}]
        }

        # outp and outn up to the top edge
        via2 [expr {$centre - 2.00}] [lower $outp_span] \
             [expr {$centre - 0.50}] [upper $outp_span]
        via2 [expr {$centre + 0.50}] [lower $outn_span] \
             [expr {$centre + 2.00}] [upper $outn_span]
        rect m3 [expr {$centre - 2.00}] [lower $outp_span] [expr {$centre - 0.50}] $top
        rect m3 [expr {$centre + 0.50}] [lower $outn_span] [expr {$centre + 2.00}] $top

        pin inp  0 [lower $inp_span] 2.00 [upper $inp_span]
        pin inn  0 [lower $inn_span] 2.00 [upper $inn_span]
        pin vcm  0 [expr {[lower $vcm_span] - 0.25}] 2.00 [expr {[upper $vcm_span] + 0.25}]
        pin outp [expr {$centre - 2.00}] [expr {$top - 2.00}] [expr {$centre - 0.50}] $top
        pin outn [expr {$centre + 0.50}] [expr {$top - 2.00}] [expr {$centre + 2.00}] $top
        pin tail [expr {$right - 2.00}] [lower $tail_span] $right [upper $tail_span]
        pin vbn  0 [expr {$source_high - 0.80}] 2.00 [expr {$source_high + 0.80}]
        pin vbc  0 [expr {$cascode_high - 0.80}] 2.00 [expr {$cascode_high + 0.80}]
        pin vss  [expr {$centre - 1.00}] 0.00 [expr {$centre + 1.00}] 2.00
    }
}

rf_transconductor::draw
