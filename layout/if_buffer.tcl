# ------------------------------------------------------------------------
# if_buffer.tcl  IF source followers and their sinks
# ------------------------------------------------------------------------
# Rows from the bottom: two rows of the sinks, A B over B A (A Xsinkp,
# B Xsinkn), sharing one ring, then the followers as dummy A B B A dummy
# (A Xfollowp, B Xfollown). Every row is symmetric about x = 75 um, and
# the right half of each row is the mirror image of its left half.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval if_buffer {
    namespace import ::layout::rect ::layout::lower ::layout::upper \
        ::layout::above ::layout::ring_width ::layout::nmos ::layout::dummy \
        ::layout::strip_vias ::layout::drops ::layout::gate_tabs ::layout::abba_row

    proc via1 {x1 y1 x2 y2} {layout::via via1 m1 m2 $x1 $y1 $x2 $y2}
    proc via2 {x1 y1 x2 y2} {layout::via via2 m2 m3 $x1 $y1 $x2 $y2}
    proc pin {name x1 y1 x2 y2} {layout::pin $name m3 $x1 $y1 $x2 $y2}
}

# Rails and pins of a placed IF buffer, above its lower edge y
proc if_buffer::rails {y} {
    set rails {}
    foreach {name span} {
        vss  {0.00 2.40}
        vbn  {13.63 15.13}
        outn {26.20 27.70}
        outp {28.40 29.90}
        inp  {44.50 46.00}
        inn  {46.70 48.20}
        vdd  {49.50 52.50}
    } {
        lappend rails $name [layout::above $y $span]
    }
    return $rails
}

proc if_buffer::draw {} {
    layout::begin if_buffer

    # ====================================================================
    # Geometry
    # ====================================================================

    set centre        75.00
    set right         150.00
    set row_height    11.18
    set follower_l    0.45
    set sink_l        1.00
    set follower_nf   40
    set sink_nf       39

    # Ring bottoms
    set sink_low      3.20
    set sink_high     [expr {$sink_low + $row_height}]
    set follower_y    31.00

    # Above a ring bottom: straps and gate bar
    set source_strap  {1.00 2.60}
    set drain_strap   {8.40 10.00}
    set bar_top       0.515

    # Rails
    set outn_rail     {26.20 27.70}
    set outp_rail     {28.40 29.90}
    set inp_rail      {44.50 46.00}
    set inn_rail      {46.70 48.20}
    set vdd_rail      {49.50 52.50}
    set gate_pad      [above [expr {$follower_y + $row_height}] {0.20 1.40}]

    # Metal3 drops, offsets from the centre line
    set drop_half     0.75
    set vss_drops     {5.00 20.00 35.00 52.00}
    set low_drops     {12.50 42.50}
    set high_drops    {27.50 47.50}
    set b_out_drops   {10.00 24.00}
    set a_out_drops   {40.00 56.00}
    set vdd_drops     {12.00 26.00 46.00 60.00}
    set gate_offset   2.33

    # ====================================================================
    # Sink rows
    # ====================================================================
    # The lower row is A B and the upper row B A, so each sink's centroid
    # sits on the centre line.

    set sink_width [ring_width $sink_l $sink_nf]
    set sink_dummy [ring_width $sink_l 2]
    set sink_left  [expr {$centre - $sink_width - $sink_dummy}]
    set sink_right [expr {$centre + $sink_width + $sink_dummy}]
    foreach {row y left_name right_name} [list \
            low  $sink_low  ifb_sinkp_left ifb_sinkn_right \
            high $sink_high ifb_sinkn_left ifb_sinkp_right] {
        set x_left [expr {$centre - $sink_width}]
        dummy ifb_sink_${row}_dummy_left $sink_left $y $sink_l
        nmos $left_name  $x_left $y 0 l $sink_l nf $sink_nf viasrc 0 viadrn 0
        nmos $right_name $centre $y 1 l $sink_l nf $sink_nf viasrc 0 viadrn 0
        dummy ifb_sink_${row}_dummy_right [expr {$centre + $sink_width}] $y $sink_l

        # sources across the row, drains a half each
        set span [above $y $source_strap]
        strip_vias $x_left $sink_l $sink_nf 0 1 $span
        strip_vias $centre $sink_l $sink_nf 1 1 $span
        rect m2 [expr {$x_left + 0.30}] [lower $span] \
                [expr {$centre + $sink_width - 0.30}] [upper $span]
        set span [above $y $drain_strap]
        strip_vias $x_left $sink_l $sink_nf 0 0 $span
        strip_vias $centre $sink_l $sink_nf 1 0 $span
        rect m2 [expr {$x_left + 0.30}] [lower $span] [expr {$centre - 0.30}] [upper $span]
        rect m2 [expr {$centre + 0.30}] [lower $span] \
                [expr {$centre + $sink_width - 0.30}] [upper $span]
    }

    # vbn rail on the ring shared by the two rows
    rect m2 0 [expr {$sink_high - $bar_top}] \
            [expr {$centre + $sink_width - 0.51}] [expr {$sink_high + $bar_top}]

    # vss from the sources to the bottom rail
    drops $centre $drop_half $vss_drops 0.00 [expr {$sink_high + [upper $source_strap]}] \
        [list [above $sink_low $source_strap] [above $sink_high $source_strap]]

    # drains up to the output rails
    set low_drain  [above $sink_low $drain_strap]
    set high_drain [above $sink_high $drain_strap]
    # Each drop lands on its row's drain strap and on the rail of the sink
    # below it, which is A on the left of the lower row and on the right
    # of the upper one.
    foreach {drain offsets left_rail right_rail} [list \
            $low_drain  $low_drops  $outp_rail $outn_rail \
            $high_drain $high_drops $outn_rail $outp_rail] {
        foreach offset $offsets {
            drops $centre $drop_half [list $offset] [lower $drain] [upper $outp_rail] {}
            foreach {x rail} [list [expr {$centre - $offset}] $left_rail [expr {$centre + $offset}] $right_rail] {
                via2 [expr {$x - $drop_half}] [lower $drain] [expr {$x + $drop_half}] [upper $drain]
                via2 [expr {$x - $drop_half}] [lower $rail] [expr {$x + $drop_half}] [upper $rail]
            }
        }
    }

    # ====================================================================
    # Follower row
    # ====================================================================

    set follower_width [ring_width $follower_l $follower_nf]
    set follower_dummy [ring_width $follower_l 2]
    lassign [abba_row ifb_followp ifb_follown ifb_follow_dummy $centre $follower_y \
        $follower_l $follower_nf] follower_left follower_right halves

    # drains to vdd across the row, sources a half each
    set drain_span [above $follower_y $drain_strap]
    set source_span [above $follower_y $source_strap]
    foreach {name x mirror} $halves {
        strip_vias $x $follower_l $follower_nf $mirror 0 $drain_span
        strip_vias $x $follower_l $follower_nf $mirror 1 $source_span
        rect m2 [expr {$x + 0.30}] [lower $source_span] \
                [expr {$x + $follower_width - 0.30}] [upper $source_span]
    }
    rect m2 [expr {$follower_left + $follower_dummy + 0.30}] [lower $drain_span] \
            [expr {$follower_right - $follower_dummy - 0.30}] [upper $drain_span]

    # sources down to the output rails
    drops $centre $drop_half $b_out_drops [lower $outn_rail] [upper $source_span] \
        [list $source_span $outn_rail]
    drops $centre $drop_half $a_out_drops [lower $outp_rail] [upper $source_span] \
        [list $source_span $outp_rail]

    # drains up to the vdd rail
    drops $centre $drop_half $vdd_drops [lower $drain_span] [upper $vdd_rail] \
        [list $drain_span]

    # gate tabs up to the inp and inn rails
    set bar [expr {$follower_y + $row_height - $bar_top}]
    gate_tabs $centre [expr {$follower_width + $gate_offset}] $bar $gate_pad $inp_rail
    gate_tabs $centre $gate_offset $bar $gate_pad $inn_rail

    # ====================================================================
    # Rails
    # ====================================================================

    foreach rail [list $outn_rail $outp_rail $inp_rail $inn_rail] {
        rect m2 0 [lower $rail] $right [upper $rail]
    }
    rect m3 0 [lower $vdd_rail] $right [upper $vdd_rail]

    # ====================================================================
    # Substrate ties
    # ====================================================================

    # bottom rail, tied to the ring under each end dummy
    rect m3 0 0.00 $right 2.40
    via1 $sink_left 0.60 $sink_right 1.60
    via2 $sink_left 0.60 $sink_right 2.40
    foreach x [list $sink_left [expr {$sink_right - $sink_dummy}]] {
        rect m1 $x 0.60 [expr {$x + $sink_dummy}] $sink_low
    }

    # sink ring to the follower ring
    foreach x [list [expr {$sink_left + 1.00}] $centre [expr {$sink_right - 1.00}]] {
        rect m1 [expr {$x - 0.15}] [expr {$sink_high + $row_height}] \
                [expr {$x + 0.15}] $follower_y
    }

    # ====================================================================
    # Pins
    # ====================================================================

    # edges, in the order of the schematic's ports
    foreach rail [list $outn_rail $inn_rail] {
        via2 0 [lower $rail] 2.00 [upper $rail]
    }
    foreach rail [list $outp_rail $inp_rail] {
        via2 [expr {$right - 2.00}] [lower $rail] $right [upper $rail]
    }
    set vbn_pad [list [expr {$sink_high - 0.75}] [expr {$sink_high + 0.75}]]
    via2 0 [lower $vbn_pad] 2.00 [upper $vbn_pad]

    pin inp  [expr {$right - 2.00}] [lower $inp_rail]  $right [upper $inp_rail]
    pin inn  0                      [lower $inn_rail]  2.00   [upper $inn_rail]
    pin outp [expr {$right - 2.00}] [lower $outp_rail] $right [upper $outp_rail]
    pin outn 0                      [lower $outn_rail] 2.00   [upper $outn_rail]
    pin vbn  0                      [lower $vbn_pad]   2.00   [upper $vbn_pad]
    pin vdd  [expr {$centre - 1.50}] [lower $vdd_rail] [expr {$centre + 1.50}] [upper $vdd_rail]
    pin vss  [expr {$centre - 1.50}] 0.00 [expr {$centre + 1.50}] 2.40
}

if_buffer::draw
