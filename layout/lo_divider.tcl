# ------------------------------------------------------------------------
# lo_divider.tcl  Master and slave latches with their cascode bias
# ------------------------------------------------------------------------
# The master latch is drawn above the horizontal centre line and the
# slave below it as its mirror image. From the centre line outwards each
# latch has its clock line and data rails, a row of the clock, tracking
# and hold pairs (dummy, three A B B A groups, dummy), its drain rails,
# the cascode and tail in one row, and its vss and vdd rails at the edge.
# The loads stand beside the pair row, past the four Metal3 lines that
# cross the outputs over to the other latch, and the cascode bias column
# of rppd segments stands at the left between the tail rows.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval lo_divider {

    namespace import ::layout::rect ::layout::lower ::layout::upper \
        ::layout::via2 ::layout::via3 ::layout::strap ::layout::strip_vias \
        ::layout::drop ::layout::ring_width ::layout::nmos ::layout::dummy \
        ::layout::tie ::layout::rppd ::layout::head ::layout::chain ::layout::stack

    # ====================================================================
    # Geometry
    # ====================================================================

    variable axis         44.10
    variable right        81.00
    variable side         1
    variable row_height   11.18

    # Offsets from the centre line, on the side of the latch being drawn
    variable clock_line   {0.30 1.30}
    variable far_clock    {-1.30 -0.30}
    variable dn_rail      {1.90 2.90}
    variable dp_rail      {3.50 4.50}
    variable inner_pad    {5.10 6.30}
    variable pair_row     6.50
    variable outer_pad    {17.88 19.08}
    variable outn_rail    {19.70 20.70}
    variable outp_rail    {21.30 22.30}
    variable ctrack_rail  {22.90 23.90}
    variable chold_rail   {24.50 25.50}
    variable tail_row     26.20
    variable vbn_track    {38.20 39.20}
    variable vss_rail     {39.60 41.60}
    variable vdd_rail     {42.10 44.10}

    # Column of Xrcas, seven segments of 48.57 um
    variable column_x     2.50
    variable column_pitch 1.62
    variable column_l     48.57

    # Tail row from the left: dummy, Xmcasbot, Xmcastop, Xmcas, Xmtail,
    # dummy. The master's row has dummies in place of the bias devices.
    variable tail_x       2.00
    variable mcas_x       12.52
    variable mtail_x      36.78

    # Pair row: dummy, clock group, tracking group, hold group, dummy
    variable pair_x       14.84

    # Output crossings (ip, qp, in, qn) and the loads
    variable crossings    {54.00 55.60 57.20 58.80}
    variable load_x       60.40
    variable load_l       15.90

    # ====================================================================
    # Helpers
    # ====================================================================

    # Height of an offset on the side being drawn
    proc at {offset} {
        variable axis
        variable side
        return [expr {$axis + $side * $offset}]
    }

    # Heights of two offsets, lower first
    proc span {offsets} {
        return [lsort -real [list [at [lindex $offsets 0]] [at [lindex $offsets 1]]]]
    }

    # Smallest pair of offsets that holds all the given ones
    proc hull {args} {
        set all [concat {*}$args]
        return [list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
    }

    # Ring bottom of a row whose edge nearer the centre line is at an offset
    proc bottom {offset height} {
        variable side
        set edge [at $offset]
        return [expr {$side > 0 ? $edge : $edge - $height}]
    }

    proc paint {layer x1 x2 offsets} {
        lassign [span $offsets] y1 y2
        rect $layer $x1 $y1 $x2 $y2
    }

    # Metal3 lane at x between two offsets, with a via2 on each listed span
    proc lane {x half offsets landings} {
        lassign [span $offsets] y1 y2
        set spans {}
        foreach landing $landings {
            lappend spans [span $landing]
        }
        drop $x $y1 $y2 $spans $half
    }

    # Gate tab: Metal2 across reach from a gate bar to a pad beside the
    # ring, then a Metal3 lane from the pad to a rail
    proc tab {x half reach bar pad rail} {
        paint m2 {*}$reach [hull $bar $pad]
        lane $x $half [hull $pad $rail] [list $pad $rail]
    }

    # Bars and strap spans of a row of 10 um fingers, as offsets
    proc inner_bar {row} {
        return [list [expr {$row + 0.225}] [expr {$row + 0.515}]]
    }
    proc outer_bar {row} {
        variable row_height
        return [list [expr {$row + $row_height - 0.515}] [expr {$row + $row_height - 0.225}]]
    }
    proc inner_span {row} {
        return [list [expr {$row + 1.00}] [expr {$row + 2.60}]]
    }
    proc outer_span {row} {
        return [list [expr {$row + 8.40}] [expr {$row + 10.00}]]
    }

    # Ring height of an rppd of length l
    proc rppd_height {l} {
        return [expr {$l + 1.98}]
    }

    # ====================================================================
    # Pair row
    # ====================================================================
    # Each pair is an A B B A group of two-finger halves. The outer strips
    # of every half carry the group's common source and the middle strip
    # the half's drain, so neighbouring halves share their source strips.
    # Gate tabs of the clock and tracking pairs run inwards, and those of
    # the hold pair outwards beside the drain lanes.

    proc pair_group {prefix x a b pad drains commons gates} {
        variable pair_row
        variable row_height
        variable inner_pad
        variable outer_pad
        set width [ring_width 0.45 2]
        set y [bottom $pair_row $row_height]
        set common [span [inner_span $pair_row]]
        set drain [span [outer_span $pair_row]]
        set halves [list a_a $x 0 b_a [expr {$x + $width}] 0 \
                         b_b [expr {$x + 2 * $width}] 1 a_b [expr {$x + 3 * $width}] 1]
        foreach {half hx mirror} $halves {
            set device [expr {[string index $half 0] eq "a" ? $a : $b}]
            nmos ${prefix}_${device}_[string index $half 2] $hx $y $mirror \
                l 0.45 nf 2 viasrc 0 viadrn 0
            strap $hx 0.45 2 $mirror 1 $drain
            strip_vias $hx 0.45 2 $mirror 0 $common

            # drain lane from the strap out to its rail
            set rail [dict get $drains [string index $half 0]]
            lane [expr {$hx + $width / 2.0}] 0.35 [hull [outer_span $pair_row] $rail] \
                [list [outer_span $pair_row] $rail]

            # Gate tab on its lane. Its Metal2 covers the whole bar in
            # every half alike, because a tab narrower than the bar leaves
            # a notch at the bar's via pads.
            lassign [dict get $gates [string index $half 0]] rail offset tab_half
            set tab_x [expr {$mirror ? $hx + $width - $offset : $hx + $offset}]
            set reach [list [expr {$hx + 0.25}] [expr {$hx + $width - 0.25}]]
            if {$pad eq "outer"} {
                tab $tab_x $tab_half $reach [outer_bar $pair_row] $outer_pad $rail
            } else {
                tab $tab_x $tab_half $reach [inner_bar $pair_row] $inner_pad $rail
            }
        }
        paint m2 [expr {$x + 0.30}] [expr {$x + 4 * $width - 0.30}] [inner_span $pair_row]

        # common source lanes at the listed half boundaries
        foreach {boundary target} $commons {
            lane [expr {$x + $boundary * $width}] 0.30 [hull [inner_span $pair_row] $target] \
                [list [inner_span $pair_row] $target]
        }
    }

    # ====================================================================
    # Latch
    # ====================================================================

    proc latch {name direction bias} {
        variable side $direction
        variable right
        variable row_height
        foreach var {clock_line far_clock dn_rail dp_rail pair_row outn_rail outp_rail
                     ctrack_rail chold_rail tail_row vbn_track vss_rail vdd_rail
                     tail_x mcas_x mtail_x pair_x crossings load_x load_l} {
            variable $var
        }
        set prefix lod_$name
        set half_width [ring_width 0.45 2]
        set group_width [expr {4 * $half_width}]
        set clock_x [expr {$pair_x + $half_width}]
        set track_x [expr {$clock_x + $group_width}]
        set hold_x [expr {$track_x + $group_width}]
        set pair_end [expr {$hold_x + $group_width + $half_width}]
        set pair_y [bottom $pair_row $row_height]

        # ----------------------------------------------------------------
        # Pair row
        # ----------------------------------------------------------------

        dummy ${prefix}_dummy_pair_left $pair_x $pair_y 0.45
        dummy ${prefix}_dummy_pair_right [expr {$pair_end - $half_width}] $pair_y 0.45

        # The clock tabs of both latches cross the centre line, so the
        # master's take the left lane of each half and the slave's the
        # right. The tail lanes run on to the cascode's drain strap.
        set clock_lane [expr {$direction > 0 ? 0.65 : 2.03}]
        pair_group ${prefix}_clk $clock_x clkt clkh inner \
            [dict create a $ctrack_rail b $chold_rail] \
            [list 1 [inner_span $tail_row] 2 [inner_span $tail_row] 3 [inner_span $tail_row]] \
            [dict create a [list $clock_line $clock_lane 0.35] b [list $far_clock $clock_lane 0.35]]
        pair_group ${prefix}_track $track_x trackp trackn inner \
            [dict create a $outn_rail b $outp_rail] \
            [list 1 $ctrack_rail 2 $ctrack_rail 3 $ctrack_rail] \
            [dict create a [list $dp_rail 1.34 0.35] b [list $dn_rail 1.34 0.35]]
        pair_group ${prefix}_hold $hold_x holdp holdn outer \
            [dict create a $outn_rail b $outp_rail] \
            [list 2 $chold_rail] \
            [dict create a [list $outp_rail 0.475 0.225] b [list $outn_rail 0.475 0.225]]

        # ----------------------------------------------------------------
        # Rails beside the pair row
        # ----------------------------------------------------------------

        set crossing_end [expr {[lindex $crossings end] + 0.50}]
        paint m2 0 [expr {$track_x - 0.30}] $clock_line
        paint m2 [expr {$track_x + 0.60}] $crossing_end $dn_rail
        paint m2 [expr {$track_x + 0.60}] $crossing_end $dp_rail
        paint m2 [expr {$track_x + 0.60}] $right $outn_rail
        paint m2 [expr {$track_x + 0.60}] $right $outp_rail
        paint m2 [expr {$clock_x + 0.80}] [expr {$hold_x - 0.20}] $ctrack_rail
        paint m2 [expr {$clock_x + 3.40}] [expr {$hold_x + 2 * $half_width + 0.50}] $chold_rail

        # ----------------------------------------------------------------
        # Tail row
        # ----------------------------------------------------------------
        # Xmcas and Xmtail share the outer strap (tailc). Xmcasbot and
        # Xmcastop stand on the bias side only, and dummies take their place
        # on the other.

        set tail_y [bottom $tail_row $row_height]
        set mcas_width [ring_width 0.45 28]
        set mtail_width [ring_width 1.00 28]
        set mtail_end [expr {$mtail_x + $mtail_width}]
        set inner [span [inner_span $tail_row]]
        set outer [span [outer_span $tail_row]]
        set ring_line [expr {$tail_row + $row_height}]
        set gate_rail [list [expr {$ring_line - 0.515}] [expr {$ring_line + 0.515}]]

        dummy ${prefix}_dummy_tail_right $mtail_end $tail_y 1.00
        if {$bias} {
            set mcasbot_x [expr {$tail_x + [ring_width 1.00 2]}]
            set mcastop_x [expr {$mcasbot_x + [ring_width 1.00 1]}]
            dummy ${prefix}_dummy_tail_left $tail_x $tail_y 1.00
            nmos lod_mcasbot $mcasbot_x $tail_y 0 l 1.00 nf 1 viasrc 0 viadrn 0
            nmos lod_mcastop $mcastop_x $tail_y 0 l 0.45 nf 4 viasrc 0 viadrn 0

            # vcasmid inside, vss and vcas outside
            strip_vias $mcasbot_x 1.00 1 0 0 $inner
            strip_vias $mcastop_x 0.45 4 0 1 $inner
            rect m2 [expr {$mcasbot_x + 0.30}] [lower $inner] [expr {$mcas_x - 0.30}] [upper $inner]
            strap $mcasbot_x 1.00 1 0 1 $outer
            strap $mcastop_x 0.45 4 0 0 $outer

            # diodes: Xmcasbot's strap to its inner bar, Xmcastop's to its outer bar
            paint m2 [expr {$mcasbot_x + 0.30}] [expr {$mcastop_x - 0.30}] \
                [list [lindex [inner_bar $tail_row] 0] [lindex [inner_span $tail_row] 0]]
            paint m2 [expr {$mcastop_x + 0.30}] [expr {$mcas_x - 0.30}] \
                [list [lindex [outer_span $tail_row] 1] [lindex [outer_bar $tail_row] 1]]

            lane [expr {$mcasbot_x + 1.20}] 0.45 [hull [outer_span $tail_row] $vss_rail] \
                [list [outer_span $tail_row] $vss_rail]
            set vcas_start [expr {$mcastop_x + 0.20}]
            set left_end $tail_x
        } else {
            set left_end [expr {$mcas_x - 2 * [ring_width 1.00 2] - [ring_width 0.45 2]}]
            dummy ${prefix}_dummy_tail_left $left_end $tail_y 1.00
            dummy ${prefix}_dummy_tail_mid [expr {$left_end + [ring_width 1.00 2]}] $tail_y 1.00
            dummy ${prefix}_dummy_tail_cas [expr {$mcas_x - [ring_width 0.45 2]}] $tail_y 0.45
            set vcas_start [expr {$mcas_x + 0.10}]
        }
        nmos ${prefix}_mcas $mcas_x $tail_y 0 l 0.45 nf 28 viasrc 0 viadrn 0
        nmos ${prefix}_mtail $mtail_x $tail_y 0 l 1.00 nf 28 viasrc 0 viadrn 0

        # tail inside on Xmcas, vss inside on Xmtail, tailc outside on both
        strap $mcas_x 0.45 28 0 1 $inner
        strap $mtail_x 1.00 28 0 1 $inner
        strip_vias $mcas_x 0.45 28 0 0 $outer
        strip_vias $mtail_x 1.00 28 0 0 $outer
        rect m2 [expr {$mcas_x + 0.30}] [lower $outer] [expr {$mtail_end - 0.30}] [upper $outer]

        # vcas on the outer gate bars of the cascodes, vbn on the tail's,
        # and the vbn track out to the left edge
        paint m2 $vcas_start [expr {$mtail_x - 0.30}] $gate_rail
        paint m2 [expr {$mtail_x + 0.30}] [expr {$mtail_end - 0.51}] [hull $gate_rail $vbn_track]
        paint m2 0 [expr {$mtail_end - 0.51}] $vbn_track

        # sources of the tail to the vss rail
        foreach offset {4.00 12.00 20.00 28.00 36.00} {
            lane [expr {$mtail_x + $offset}] 0.75 [hull [inner_span $tail_row] $vss_rail] \
                [list [inner_span $tail_row] $vss_rail]
        }

        # ----------------------------------------------------------------
        # Loads
        # ----------------------------------------------------------------
        # The output head is the one away from the centre line, and vdd
        # comes down on Metal4 to the head near it.

        set load_y [bottom $pair_row [rppd_height $load_l]]
        set outer_end [expr {$direction > 0 ? "top" : "bottom"}]
        set inner_end [expr {$direction > 0 ? "bottom" : "top"}]
        set far_head [expr {$pair_row + $load_l + 0.88}]
        set out_head [list $far_head [expr {$far_head + 0.70}]]
        foreach {load x rail} [list loadp $load_x $outp_rail \
                                    loadn [expr {$load_x + 3.12}] $outn_rail] {
            rppd ${prefix}_$load $x $load_y 2 $load_l
            head $x $load_y 2 $load_l $outer_end
            stack 2 4 {*}[head $x $load_y 2 $load_l $inner_end]
            lane [expr {$x + 1.56}] 0.50 [hull $rail $out_head] [list $rail $out_head]
        }

        # ----------------------------------------------------------------
        # Supplies and substrate ties
        # ----------------------------------------------------------------

        paint m3 0 $right $vss_rail
        paint m3 0 $right $vdd_rail

        # tail row ring up to the vss rail at both end dummies
        set tie_rail [list [expr {[lower $vss_rail] + 0.20}] [expr {[upper $vss_rail] - 0.20}]]
        foreach x [list [expr {$left_end + 1.89}] [expr {$mtail_end + 1.89}]] {
            tie $x {*}[span [list $ring_line [upper $tie_rail]]]
            foreach via {via1 via2} {
                lassign [span $tie_rail] y1 y2
                layout::$via [expr {$x - 0.50}] $y1 [expr {$x + 0.50}] $y2
            }
        }

        # pair row and loads to the tail row, pair row across the centre line
        set pair_top [expr {$pair_row + $row_height}]
        foreach x [list [expr {$pair_x + 1.34}] [expr {$pair_end - 1.34}]] {
            tie $x {*}[span [list $pair_top $tail_row]]
            tie $x {*}[span [list 0 $pair_row]]
        }
        tie [expr {$load_x + 3.12}] {*}[span [list [expr {$pair_row + [rppd_height $load_l]}] $tail_row]]
    }

    # ====================================================================
    # Drawing
    # ====================================================================

    proc draw {} {
        variable axis
        variable right
        variable side
        variable row_height
        foreach var {column_x column_pitch column_l mcas_x vbn_track vss_rail vdd_rail
                     dn_rail dp_rail outn_rail outp_rail clock_line tail_row crossings
                     load_x} {
            variable $var
        }
        layout::begin lo_divider

        latch master 1 0
        latch slave -1 1

        # ----------------------------------------------------------------
        # Cascode bias column
        # ----------------------------------------------------------------
        # Xrcas runs from vdd at the top of the first segment to vcas at the
        # bottom of the last, next to Xmcastop in the slave's tail row.

        set side 1
        set column_half [expr {[rppd_height $column_l] / 2.0}]
        set column_y [expr {$axis - $column_half}]
        set xs {}
        for {set k 0} {$k < 7} {incr k} {
            lappend xs [expr {$column_x + $k * $column_pitch}]
        }
        lassign [chain lod_rcas $xs $column_y 0.5 $column_l top] vdd_head vcas_head

        # vdd head up to the top vdd rail on Metal4
        stack 2 4 {*}$vdd_head
        lassign $vdd_head x1 y1 x2
        rect m4 $x1 $y1 $x2 [at [upper $vdd_rail]]
        via3 $x1 [expr {[at [lower $vdd_rail]] + 0.20}] $x2 [expr {[at [upper $vdd_rail]] - 0.20}]

        # vcas line from the slave's cascode bar over the bias head to the master's
        set ring_line [expr {$tail_row + $row_height}]
        set gate_rail [list [expr {$ring_line - 0.515}] [expr {$ring_line + 0.515}]]
        lassign $vcas_head x1 y1 x2 y2
        set vcas_x [expr {($x1 + $x2) / 2.0}]
        set bias_head [list [expr {$y1 - $axis}] [expr {$y2 - $axis}]]
        set slave_rail [list [expr {-[upper $gate_rail]}] [expr {-[lower $gate_rail]}]]
        lane $vcas_x 0.36 [hull $slave_rail $gate_rail] [list $gate_rail $slave_rail $bias_head]

        # column rings to both tail rows
        set tie_x [expr {$column_x + 2 * $column_pitch}]
        tie $tie_x {*}[span [list $column_half $tail_row]]
        tie $tie_x {*}[span [list [expr {-$column_half}] [expr {-$tail_row}]]]

        # ----------------------------------------------------------------
        # Output crossings
        # ----------------------------------------------------------------
        # Each output runs from its own drain rail to the other latch's data
        # rail: ip to the slave's dp, qp to the master's dn, in to the
        # slave's dn and qn to the master's dp.

        foreach x $crossings {own other} [list $outp_rail $dp_rail $outp_rail $dn_rail \
                                                $outn_rail $dn_rail $outn_rail $dp_rail] \
                sign {1 -1 1 -1} {
            set side $sign
            set across [list [expr {-[upper $other]}] [expr {-[lower $other]}]]
            lane $x 0.50 [hull $own $across] [list $own $across]
        }

        # ----------------------------------------------------------------
        # Supplies
        # ----------------------------------------------------------------
        # One Metal4 strap over the loads joins the two vdd rails, another
        # at the right end the two vss rails.

        set vdd_x [list [expr {$load_x + 0.63}] [expr {$load_x + 5.61}]]
        set vss_x [list [expr {$right - 3.00}] [expr {$right - 1.00}]]
        set side 1
        rect m4 [lower $vdd_x] [at [expr {-[upper $vdd_rail]}]] [upper $vdd_x] [at [upper $vdd_rail]]
        rect m4 [lower $vss_x] [at [expr {-[upper $vss_rail]}]] [upper $vss_x] [at [upper $vss_rail]]
        foreach sign {1 -1} {
            set side $sign
            foreach {x rail} [list $vdd_x $vdd_rail $vss_x $vss_rail] {
                lassign [span [list [expr {[lower $rail] + 0.20}] [expr {[upper $rail] - 0.20}]]] y1 y2
                via3 [lower $x] $y1 [upper $x] $y2
            }
        }

        # vbn tracks joined on Metal4 past the last vss lane of the tails
        set vbn_x {74.00 75.50}
        foreach sign {1 -1} {
            set side $sign
            lassign [span $vbn_track] y1 y2
            stack 2 4 [lower $vbn_x] $y1 [upper $vbn_x] $y2
        }
        set side 1
        rect m4 [lower $vbn_x] [at [expr {-[upper $vbn_track]}]] [upper $vbn_x] [at [upper $vbn_track]]

        # ----------------------------------------------------------------
        # Pins
        # ----------------------------------------------------------------

        # In the schematic's order. The vdd and vss rails at the bottom edge
        # are second pieces of the same ports.
        set edge [expr {$right - 2.00}]
        set index 0
        foreach {name sign rail x1 x2} [list \
                clkp  1 $clock_line 0    2.00 \
                clkn -1 $clock_line 0    2.00 \
                ip    1 $outp_rail  $edge $right \
                in    1 $outn_rail  $edge $right \
                qp   -1 $outp_rail  $edge $right \
                qn   -1 $outn_rail  $edge $right \
                vbn   1 $vbn_track  0    2.00 \
                vdd   1 $vdd_rail   0    $right \
                vss   1 $vss_rail   0    $right] {
            set side $sign
            lassign [span $rail] y1 y2
            if {$name ni {vdd vss}} {
                via2 $x1 $y1 $x2 $y2
            }
            layout::pin $name m3 $x1 $y1 $x2 $y2 [incr index]
            if {$name in {vdd vss}} {
                set side -1
                lassign [span $rail] y1 y2
                layout::pin $name m3 $x1 $y1 $x2 $y2 $index
            }
        }
        set side 1
    }
}

lo_divider::draw
