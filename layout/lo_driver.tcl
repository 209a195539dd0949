# ------------------------------------------------------------------------
# lo_driver.tcl  Level-shifting CML stage for one quad
# ------------------------------------------------------------------------
# Two NMOS rows from the bottom. The tail row holds the mirror foot and
# the tail units. The upper row holds the mirror top, the tail cascode and
# the input pair as dummy A B B A dummy (A Xinp, B Xinn), so the pair
# stands at the right end near the outputs. The input rails run under the
# tail row, the output rails over the pair. The loads stand above the
# pair and the cascode bias resistor in 19 series segments above the
# cascode.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval lo_driver {
    namespace import ::layout::rect ::layout::lower ::layout::upper ::layout::above \
        ::layout::ring_width ::layout::nmos ::layout::dummy ::layout::strap ::layout::strip_vias \
        ::layout::drop ::layout::drops ::layout::gate_tabs ::layout::abba_row ::layout::tie \
        ::layout::rppd ::layout::head ::layout::chain ::layout::pad_via2 \
        ::layout::via1 ::layout::via2
}

proc lo_driver::draw {} {
    layout::begin lo_driver

    # ====================================================================
    # Geometry
    # ====================================================================

    set right         83.00
    set row_height    11.18
    set tail_l        1.00
    set pair_l        0.45
    set pair_nf       5
    set tail_nf       50

    # Ring bottoms
    set tail_y        8.30
    set upper_y       [expr {$tail_y + $row_height + 2.00}]
    set load_y        [expr {$upper_y + 19.74}]
    set bank_y        [expr {$upper_y + $row_height + 2.14}]

    # Above a ring bottom: straps and gate bar
    set source_strap  {1.00 2.60}
    set drain_strap   {8.40 10.00}
    set bar_top       0.515

    # Rails
    set vss_rail      {0.00 2.50}
    set inn_rail      {2.80 4.30}
    set inp_rail      {4.80 6.30}
    set vbn_feed      {6.80 8.00}
    set vbn_rail      [list [expr {$tail_y - $bar_top}] [expr {$tail_y + $bar_top}]]
    set gate_pad      [above $upper_y {-1.40 -0.20}]
    set vcas_rail     [above [expr {$upper_y + $row_height}] [list -$bar_top $bar_top]]
    set outn_rail     [above $upper_y {12.20 13.70}]
    set outp_rail     [above $upper_y {15.70 17.20}]

    # Resistors: load and level-shift length, the offsets of the A B S B A
    # columns from the pair centre, and the bias resistor's segments
    set load_l        9.40
    set shift_l       10.50
    set load_columns  {-6.80 -4.68 -1.56 2.56 4.68}
    set bank_pitch    1.62
    set bank_count    19
    set bank_l        17.90

    set top           [expr {$load_y + $shift_l + 0.88 + 2.70}]
    set vdd_rail      [list [expr {$top - 2.70}] $top]

    # Metal3 drops: vss and tail-to-cascode drops along the mirror, and
    # offsets from the pair centre
    set drop_half     0.75
    set vss_xs        {14.00 22.00 30.00 38.00 46.00}
    set foot_xs       {13.00 21.00 29.00 37.00 45.00}
    set vss_offsets   {4.91 11.94}
    set gate_offset   2.33

    set source_span   [above $upper_y $source_strap]
    set drain_span    [above $upper_y $drain_strap]
    set tail_source   [above $tail_y $source_strap]
    set tail_drain    [above $tail_y $drain_strap]

    # ====================================================================
    # Tail row
    # ====================================================================

    set tail_dummy [ring_width $tail_l 2]
    set x_mcasbot  [expr {2.00 + $tail_dummy}]
    set x_mtail    [expr {$x_mcasbot + [ring_width $tail_l 1]}]
    set tail_end   [expr {$x_mtail + [ring_width $tail_l $tail_nf]}]

    dummy ldr_dummy_tail_left 2.00 $tail_y $tail_l
    nmos ldr_mcasbot $x_mcasbot $tail_y 0 l $tail_l nf 1 viasrc 0 viadrn 0
    nmos ldr_mtail $x_mtail $tail_y 0 l $tail_l nf $tail_nf viasrc 0 viadrn 0
    dummy ldr_dummy_tail_right $tail_end $tail_y $tail_l
    foreach {x nf} [list $x_mcasbot 1 $x_mtail $tail_nf] {
        strap $x $tail_l $nf 0 0 $tail_drain
        strap $x $tail_l $nf 0 1 $tail_source
    }

    # mirror foot as a diode
    rect m2 [expr {$x_mcasbot + 0.30}] [expr {$tail_y + 10.00}] \
            [expr {$x_mcasbot + [ring_width $tail_l 1] - 0.30}] [expr {$tail_y + 10.955}]

    # vbn from the left edge under the foot, then along the tail gates
    rect m2 0 [lower $vbn_feed] [expr {$x_mtail + 1.00}] [upper $vbn_feed]
    rect m2 [expr {$x_mtail + 0.20}] [lower $vbn_rail] [expr {$tail_end - 0.51}] [upper $vbn_rail]

    # sources down to the vss rail
    drop [expr {$x_mcasbot + 1.00}] [lower $vss_rail] [upper $tail_source] [list $tail_source] 0.45
    foreach x $vss_xs {
        drop $x [lower $vss_rail] [upper $tail_source] [list $tail_source]
    }

    # ====================================================================
    # Upper row
    # ====================================================================

    set pair_dummy [ring_width $pair_l 2]
    set half_width [ring_width $pair_l $pair_nf]
    set x_mcastop  [expr {2.00 + $pair_dummy}]
    set x_mcas     [expr {$x_mcastop + [ring_width $pair_l 4]}]
    set mcas_end   [expr {$x_mcas + [ring_width $pair_l $tail_nf]}]
    set centre     [expr {$mcas_end + $pair_dummy + 2 * $half_width}]

    dummy ldr_dummy_upper_left 2.00 $upper_y $pair_l
    nmos ldr_mcastop $x_mcastop $upper_y 0 l $pair_l nf 4 viasrc 0 viadrn 0
    nmos ldr_mcas $x_mcas $upper_y 0 l $pair_l nf $tail_nf viasrc 0 viadrn 0
    foreach {x nf} [list $x_mcastop 4 $x_mcas $tail_nf] {
        strap $x $pair_l $nf 0 0 $drain_span
        strap $x $pair_l $nf 0 1 $source_span
    }

    # mirror top as a diode on the vcas rail, which runs along the cascode gates
    rect m2 [expr {$x_mcastop + 0.30}] [upper $drain_span] \
            [expr {$x_mcas - 0.30}] [lower $vcas_rail]
    rect m2 [expr {$x_mcastop + 0.30}] [lower $vcas_rail] [expr {$mcas_end - 0.51}] [upper $vcas_rail]

    # vcasmid from the foot's drain to the top's source
    drop [expr {$x_mcasbot + 1.00}] [lower $tail_drain] [upper $source_span] \
        [list $tail_drain $source_span] 0.45

    # tail drains up to the cascode sources
    foreach x $foot_xs {
        drop $x [lower $tail_drain] [upper $source_span] [list $tail_drain $source_span]
    }

    # input pair
    lassign [abba_row ldr_inp ldr_inn ldr_dummy_pair $centre $upper_y $pair_l $pair_nf] \
        pair_left pair_right halves
    foreach {name x mirror} $halves {
        strap $x $pair_l $pair_nf $mirror 0 $drain_span
        strip_vias $x $pair_l $pair_nf $mirror 1 $source_span
    }
    rect m2 [expr {$centre - 2 * $half_width + 0.30}] [lower $source_span] \
            [expr {$centre + 2 * $half_width - 0.30}] [upper $source_span]

    # Cascode drain to the pair's sources, which sit at the bottom of the
    # same row, so the tail node jumps over the dummy on Metal3
    set jump_x [list [expr {$mcas_end - 2.24}] [expr {$mcas_end - 0.74}]]
    set land_x [list [expr {$pair_left + $pair_dummy + 0.40}] [expr {$pair_left + $pair_dummy + 1.40}]]
    rect m3 [lower $jump_x] [lower $source_span] [upper $jump_x] [upper $drain_span]
    rect m3 [lower $jump_x] [lower $source_span] [upper $land_x] [upper $source_span]
    via2 [lower $jump_x] [lower $drain_span] [upper $jump_x] [upper $drain_span]
    via2 [lower $land_x] [lower $source_span] [upper $land_x] [upper $source_span]

    # A drains on the outn rail, B drains on the outp rail
    set a_drop [expr {1.5 * $half_width}]
    set b_drop [expr {0.5 * $half_width}]
    drops $centre $drop_half [list $a_drop] [lower $drain_span] [upper $outn_rail] \
        [list $drain_span $outn_rail]
    drops $centre $drop_half [list $b_drop] [lower $drain_span] [upper $outp_rail] \
        [list $drain_span $outp_rail]

    # gate tabs down across the tail row to the input rails
    set bar [expr {$upper_y + $bar_top}]
    gate_tabs $centre [expr {$half_width + $gate_offset}] $bar $gate_pad $inp_rail
    gate_tabs $centre $gate_offset $bar $gate_pad $inn_rail

    # vss drops of the tail row under the pair, clear of the gate tabs
    drops $centre $drop_half $vss_offsets [lower $vss_rail] [upper $tail_source] [list $tail_source]

    # ====================================================================
    # Loads
    # ====================================================================
    # A B S B A about the pair centre, each load two w 1 halves in
    # parallel, outn outside and outp inside beside its B drain drops.
    # The level shift stands 1 um apart, since rings of unequal length
    # must not abut.

    lassign $load_columns n_a p_a shift p_b n_b
    set top_node [above $load_y [list [expr {$load_l + 0.70}] [expr {$load_l + 1.50}]]]
    foreach {name offset side} [list \
            ldr_rloadn_a $n_a n \
            ldr_rloadp_a $p_a p \
            ldr_rloadp_b $p_b p \
            ldr_rloadn_b $n_b n] {
        set x [expr {$centre + $offset}]
        rppd $name $x $load_y 1 $load_l
        set bottom [head $x $load_y 1 $load_l bottom]
        head $x $load_y 1 $load_l top
        pad_via2 $bottom
        set rail [expr {$side eq "n" ? $outn_rail : $outp_rail}]
        rect m3 [lindex $bottom 0] [lower $rail] [lindex $bottom 2] [lindex $bottom 3]
        if {$side eq "n"} {
            via2 [lindex $bottom 0] [lower $rail] [lindex $bottom 2] [upper $rail]
        } else {
            # lands on the B drain drop beside it, whose via it shares
            set b_x [expr {$offset < 0 ? $centre - $b_drop : $centre + $b_drop}]
            rect m3 $b_x [lower $rail] [lindex $bottom [expr {$offset < 0 ? 0 : 2}]] [upper $rail]
        }
    }
    rect m2 [expr {$centre + $n_a + 0.63}] [lower $top_node] \
            [expr {$centre + $n_b + 1.49}] [upper $top_node]

    # level shift from the top node to the vdd rail
    set x [expr {$centre + $shift}]
    rppd ldr_rshift $x $load_y 2 $shift_l
    set bottom [head $x $load_y 2 $shift_l bottom]
    set head_top [head $x $load_y 2 $shift_l top]
    rect m3 [lindex $bottom 0] [lindex $bottom 1] [lindex $bottom 2] [upper $top_node]
    pad_via2 $bottom
    via2 [lindex $bottom 0] [lower $top_node] [lindex $bottom 2] [upper $top_node]
    pad_via2 $head_top

    # rings bridged across the gaps beside the level shift
    foreach {x1 x2} [list [expr {$centre + $p_a + 2.12}] [expr {$centre + $shift}] \
                          [expr {$centre - $shift}] [expr {$centre + $p_b}]] {
        rect m1 $x1 [expr {$load_y + 3.00}] $x2 [expr {$load_y + 3.30}]
    }

    # ====================================================================
    # Cascode bias resistor
    # ====================================================================
    # Entered from vdd at the top of the left segment, so that the last
    # one ends at the bottom above the vcas rail

    set bank_xs {}
    for {set k 0} {$k < $bank_count} {incr k} {
        lappend bank_xs [expr {2.00 + $k * $bank_pitch}]
    }
    lassign [chain ldr_rcas $bank_xs $bank_y 0.5 $bank_l top] rcas_vdd rcas_vcas
    pad_via2 $rcas_vdd
    rect m3 [lindex $rcas_vcas 0] [lower $vcas_rail] [lindex $rcas_vcas 2] [lindex $rcas_vcas 3]
    pad_via2 $rcas_vcas
    via2 [lindex $rcas_vcas 0] [lower $vcas_rail] [lindex $rcas_vcas 2] [upper $vcas_rail]

    # ====================================================================
    # Rails and substrate ties
    # ====================================================================

    foreach rail [list $inp_rail $inn_rail] {
        rect m2 0 [lower $rail] [expr {$centre + $half_width + $gate_offset + 0.50}] [upper $rail]
    }
    foreach rail [list $outn_rail $outp_rail] {
        rect m2 [expr {$centre - $a_drop - $drop_half}] [lower $rail] $right [upper $rail]
    }
    rect m3 0 [lower $vss_rail] $right [upper $vss_rail]
    rect m3 0 [lower $vdd_rail] $right [upper $vdd_rail]

    # bottom rail, tied to the ring under each end dummy
    set tail_right [expr {$tail_end + $tail_dummy}]
    via1 2.00 0.60 $tail_right 1.60
    via2 2.00 0.60 $tail_right 2.40
    foreach x [list 2.00 $tail_end] {
        rect m1 $x 0.60 [expr {$x + $tail_dummy}] $tail_y
    }

    # tail ring to the upper ring, and that to the bank and the loads
    foreach x [list 2.40 4.20 [expr {$pair_right - 0.40}]] {
        tie $x [expr {$tail_y + $row_height}] $upper_y
    }
    foreach x {2.35 20.00} {
        tie $x [expr {$upper_y + $row_height}] $bank_y
    }
    tie [expr {$centre + $n_a + 0.25}] [expr {$upper_y + $row_height}] $load_y

    # ====================================================================
    # Pins
    # ====================================================================

    foreach rail [list $inp_rail $inn_rail $vbn_feed] {
        via2 0 [lower $rail] 2.00 [upper $rail]
    }
    foreach rail [list $outp_rail $outn_rail] {
        via2 [expr {$right - 2.00}] [lower $rail] $right [upper $rail]
    }

    layout::pin inp  m3 0 [lower $inp_rail] 2.00 [upper $inp_rail]
    layout::pin inn  m3 0 [lower $inn_rail] 2.00 [upper $inn_rail]
    layout::pin outp m3 [expr {$right - 2.00}] [lower $outp_rail] $right [upper $outp_rail]
    layout::pin outn m3 [expr {$right - 2.00}] [lower $outn_rail] $right [upper $outn_rail]
    layout::pin vbn  m3 0 [lower $vbn_feed] 2.00 [upper $vbn_feed]
    layout::pin vdd  m3 0 [lower $vdd_rail] $right [upper $vdd_rail]
    layout::pin vss  m3 0 [lower $vss_rail] $right [upper $vss_rail]
}

lo_driver::draw
