# ------------------------------------------------------------------------
# lo_buffer.tcl  Two-stage CML limiter for the LO
# ------------------------------------------------------------------------
# Three NMOS rows from the bottom: tails, cascodes and pairs. Stage 1's
# devices are 0.9 um long on 20 um (cascodes) and 30 um (pairs) fingers,
# stage 2's 0.45 um long on 10 um fingers, and every tail has 10 um
# fingers. The cascode mirror and the replica stand at the left end of
# the rows, and stage 2 stands 86 um to the right of stage 1 with the same
# wiring. Each stage's pair row is dummy, input pair A B B A,
# cross-coupled pair A B B A, dummy. The loads stand above the pairs, and
# the long resistors in series segments form a bank at the top left. The
# outputs step down at the right edge to the height of the macro's LO
# lines.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval lo_buffer {

    # ====================================================================
    # Helpers
    # ====================================================================

    namespace import ::layout::um ::layout::rect ::layout::lower ::layout::upper \
        ::layout::via1 ::layout::via2 ::layout::via3 ::layout::source_span ::layout::drain_span \
        ::layout::strap ::layout::drop ::layout::dummy_w ::layout::tie ::layout::rppd \
        ::layout::head ::layout::chain ::layout::pad_via2 \
        ::layout::ring_width ::layout::nmos ::layout::dummy ::layout::strip_vias

    # ====================================================================
    # Drawing
    # ====================================================================

    proc draw {} {
        layout::begin lo_buffer

        # ----------------------------------------------------------------
        # Geometry
        # ----------------------------------------------------------------

        set right         191.00
        set top           142.00
        set strap_height  4.00
        set row_height    11.18

        # Finger widths and ring heights of the upper rows
        set cas_w         20
        set pair_w        30
        set cc_w          20
        set gate_w        26.6
        set cas_height    [expr {$cas_w + 1.18}]
        set pair_height   [expr {$pair_w + 1.18}]

        # Ring bottoms
        set tail_y        6.00
        set cascode_y     [expr {$tail_y + $row_height + 2.00}]
        set pair_y        [expr {$cascode_y + $cas_height + 7.20}]
        set resistor_y    [expr {$pair_y + $pair_w + 8.44}]

        # Output step at the right edge, down to the macro's LO lines
        set step_n        {180.00 181.50}
        set step_p        {183.50 185.00}
        set exit_n        {49.96 51.46}
        set exit_p        {51.96 53.46}

        # Stage devices: L, finger widths of the input pair, the
        # cross-coupled pair and the cascodes, fingers of a pair half, the
        # gap before the cross-coupled pair, the offsets of its cascode and
        # of its foot drop, its tail units and the offsets of the drops from
        # its tail to vss. Stage 1 has the long devices. In stage 1 the
        # cross-coupled rings are shorter than the input pair's, so they
        # stand 1 um apart; abutted, their contacts merge into bars.
        set stages {
            1 {0.90 30 20 20 10 1.00 31.00 33.50  8 {38.50 42.50}}
            2 {0.45 10 10 10 15 0.00 28.00 30.75 12 {40.00 46.00}}
        }

        # Stage resistors: load length, level-shift width and length, and
        # the offsets of the A B S B A columns from the stage centre. The
        # level shift must stand 0.83 um longer than the loads, so that its
        # top head clears the loads' top node.
        set resistors {
            1 {10.52 3 14.71 -7.30 -5.18 -2.06 3.06 5.18}
            2 { 7.40 2  9.04 -6.80 -4.68 -1.56 2.56 4.68}
        }

        # Stage centres and the stage 1 to stage 2 crossing
        set centres       {50.00 136.00}
        set cross_high    95.75
        set cross_low     98.75

        # Ring widths
        set pair_l        0.90
        set tail_l        1.00
        set half_width    [ring_width $pair_l 10]
        set cc_width      [ring_width $pair_l 1]
        set pair_dummy    [ring_width $pair_l 2]
        set tail_dummy    [ring_width $tail_l 2]
        set mcas_width    [ring_width $pair_l 46]
        set mtail_width   [ring_width $tail_l 46]

        # Spans beside the pair row
        set gate_pad      [list [expr {$pair_y - 1.40}] [expr {$pair_y - 0.20}]]
        set gate_a        [list [expr {$pair_y - 3.70}] [expr {$pair_y - 2.20}]]
        set gate_b        [list [expr {$pair_y - 5.70}] [expr {$pair_y - 4.20}]]
        set rail_a        [list [expr {$pair_y + $pair_w + 2.20}] [expr {$pair_y + $pair_w + 3.70}]]
        set rail_b        [list [expr {$pair_y + $pair_w + 4.40}] [expr {$pair_y + $pair_w + 5.90}]]
        set vcas_rail     [list [expr {$cascode_y + $cas_height - 0.515}] \
                                [expr {$cascode_y + $cas_height + 0.515}]]
        set vbn_rail      [list [expr {$tail_y - 0.515}] [expr {$tail_y + 0.515}]]
        set vss_rail      {0.60 3.60}

        set pair_source   [source_span $pair_y]
        set pair_drain    [drain_span $pair_y $pair_w]
        set cc_drain      [drain_span $pair_y $cc_w]
        set cas_source    [source_span $cascode_y]
        set cas_drain     [drain_span $cascode_y $cas_w]
        set tail_source   [source_span $tail_y]
        set tail_drain    [drain_span $tail_y 10]

        # ----------------------------------------------------------------
        # Bias and replica columns
        # ----------------------------------------------------------------
        # Xmcastop is drawn as four 20 um fingers, its schematic likewise.

        set x_mcasbot  [expr {2.00 + $tail_dummy}]
        set x_mrep     [expr {$x_mcasbot + [ring_width $tail_l 1]}]
        set x_mcastop  [expr {2.00 + $pair_dummy}]
        set x_mrepcas  [expr {$x_mcastop + [ring_width $pair_l 4]}]
        set x_mrepgate $x_mrepcas
        set left_tail  [expr {$x_mrep + [ring_width $tail_l 1]}]
        set left_cas   [expr {$x_mrepcas + $cc_width}]

        dummy lob_dummy_tail_left 2.00 $tail_y $tail_l
        nmos lob_mcasbot $x_mcasbot $tail_y 0 l $tail_l nf 1 viasrc 0 viadrn 0
        nmos lob_mrep $x_mrep $tail_y 0 l $tail_l nf 1 viasrc 0 viadrn 0
        dummy_w lob_dummy_cas_left 2.00 $cascode_y $pair_l $cas_w
        nmos lob_mcastop $x_mcastop $cascode_y 0 w $cas_w l $pair_l nf 4 viasrc 0 viadrn 0
        nmos lob_mrepcas $x_mrepcas $cascode_y 0 w $cas_w l $pair_l nf 1 viasrc 0 viadrn 0
        nmos lob_mrepgate $x_mrepgate $pair_y 0 w $gate_w l $pair_l nf 1 viasrc 0 viadrn 0

        foreach {x l nf y w} [list \
                $x_mcasbot  $tail_l 1 $tail_y    10 \
                $x_mrep     $tail_l 1 $tail_y    10 \
                $x_mcastop  $pair_l 4 $cascode_y $cas_w \
                $x_mrepcas  $pair_l 1 $cascode_y $cas_w \
                $x_mrepgate $pair_l 1 $pair_y    $gate_w] {
            strap $x $l $nf 0 0 [drain_span $y $w]
            strap $x $l $nf 0 1 [source_span $y]
        }

        # diodes: drain strap up to the top gate bar
        foreach {x l nf y w} [list \
                $x_mcasbot  $tail_l 1 $tail_y    10 \
                $x_mcastop  $pair_l 4 $cascode_y $cas_w \
                $x_mrepgate $pair_l 1 $pair_y    $gate_w] {
            rect m2 [expr {$x + 0.30}] [expr {$y + $w}] \
                    [expr {$x + [ring_width $l $nf] - 0.30}] [expr {$y + $w + 0.955}]
        }

        # vcasmid, repsrcc and repsrc
        drop [expr {$x_mcasbot + 1.00}] [lower $tail_drain] [upper $cas_source] \
            [list $tail_drain $cas_source] 0.45
        set repsrcc_x [expr {$x_mrepcas + 0.90}]
        set jog [list [expr {$cascode_y - 1.78}] [expr {$cascode_y - 0.98}]]
        drop [expr {$x_mrep + 1.60}] [lower $tail_drain] [upper $jog] [list $tail_drain] 0.40
        rect m3 [expr {$x_mrep + 1.20}] [lower $jog] [expr {$repsrcc_x + 0.40}] [upper $jog]
        drop $repsrcc_x [lower $jog] [upper $cas_source] [list $cas_source] 0.40
        drop [expr {$x_mrepgate + 0.925}] [lower $cas_drain] [upper $pair_source] \
            [list $cas_drain $pair_source] 0.45

        # sources of the mirror foot and the replica sink to vss
        drop [expr {$x_mcasbot + 1.00}] [lower $vss_rail] [upper $tail_source] \
            [list $tail_source] 0.45
        drop [expr {$x_mrep + 0.90}] [lower $vss_rail] [upper $tail_source] \
            [list $tail_source] 0.40

        # ----------------------------------------------------------------
        # Stages
        # ----------------------------------------------------------------

        set stage 0
        foreach centre $centres {
            incr stage
            set s $stage
            lassign [dict get $stages $s] stage_l pw ccw casw nf_half cc_gap cc_cas_offset cc_foot_offset cc_units cc_vss
            lassign [dict get $resistors $s] load_l shift_w shift_l load_pa load_na load_s load_nb load_pb
            set half_width   [ring_width $stage_l $nf_half]
            set cc_width     [ring_width $stage_l 1]
            set pair_dummy   [ring_width $stage_l 2]
            set mcas_width   [ring_width $stage_l 46]
            set cc_cas_width [ring_width $stage_l $cc_units]
            set cc_tail_width [ring_width $tail_l $cc_units]
            set pair_drain   [drain_span $pair_y $pw]
            set cc_drain     [drain_span $pair_y $ccw]
            set cas_drain    [drain_span $cascode_y $casw]

            # pair row
            set a1 [expr {$centre - 2 * $half_width}]
            set b1 [expr {$centre - $half_width}]
            set b2 $centre
            set a2 [expr {$centre + $half_width}]
            set cc_x [expr {$centre + 2 * $half_width + $cc_gap}]
            set halves [list \
                lob_m${s}p_a $a1 0 \
                lob_m${s}n_a $b1 0 \
                lob_m${s}n_b $b2 1 \
                lob_m${s}p_b $a2 1]
            set cc_halves [list \
                lob_mcc${s}p_a $cc_x 0 a \
                lob_mcc${s}n_a [expr {$cc_x + $cc_width}] 0 b \
                lob_mcc${s}n_b [expr {$cc_x + 2 * $cc_width}] 1 b \
                lob_mcc${s}p_b [expr {$cc_x + 3 * $cc_width}] 1 a]
            set pair_left [expr {$a1 - $pair_dummy}]
            set pair_right [expr {$cc_x + 4 * $cc_width}]

            dummy_w lob_dummy_pair${s}_left $pair_left $pair_y $stage_l $pw
            foreach {name x mirror} $halves {
                nmos $name $x $pair_y $mirror w $pw l $stage_l nf $nf_half viasrc 0 viadrn 0
                strap $x $stage_l $nf_half $mirror 0 $pair_drain
                strap $x $stage_l $nf_half $mirror 1 $pair_source
            }
            rect m2 [expr {$a1 + 0.30}] [lower $pair_source] \
                    [expr {$a2 + $half_width - 0.30}] [upper $pair_source]
            foreach {name x mirror side} $cc_halves {
                nmos $name $x $pair_y $mirror w $ccw l $stage_l nf 1 viasrc 0 viadrn 0
                strap $x $stage_l 1 $mirror 0 $cc_drain
                strap $x $stage_l 1 $mirror 1 $pair_source
            }
            if {$cc_gap > 0} {
                rect m1 [expr {$cc_x - $cc_gap}] [expr {$pair_y + 5.44}] $cc_x [expr {$pair_y + 5.74}]
            }
            rect m2 [expr {$cc_x + 0.30}] [lower $pair_source] \
                    [expr {$pair_right - 0.30}] [upper $pair_source]
            dummy_w lob_dummy_pair${s}_right $pair_right $pair_y $stage_l $ccw

            # A drains on rail a, B drains on rail b
            set a_drop [expr {1.5 * $half_width}]
            set b_drop [expr {0.5 * $half_width}]
            foreach x [list [expr {$centre - $a_drop}] [expr {$centre + $a_drop}]] {
                drop $x [lower $pair_drain] [upper $rail_a] [list $pair_drain $rail_a]
            }
            foreach x [list [expr {$centre - $b_drop}] [expr {$centre + $b_drop}]] {
                drop $x [lower $pair_drain] [upper $rail_b] [list $pair_drain $rail_b]
            }

            # Cross-coupled halves: A drains to rail b with gates on rail a,
            # B the other way round. Drain drop and gate tab share a half
            # of 2.30 um, so both are narrow.
            foreach {name x mirror side} $cc_halves {
                if {$side eq "a"} {
                    set drain_rail $rail_b
                    set gate_rail $rail_a
                } else {
                    set drain_rail $rail_a
                    set gate_rail $rail_b
                }
                if {$mirror} {
                    set drain_x [list [expr {$x + 1.20}] [expr {$x + 1.65}]]
                    set gate_x  [list [expr {$x + 0.25}] [expr {$x + 0.90}]]
                } else {
                    set drain_x [list [expr {$x + 0.20}] [expr {$x + 0.65}]]
                    set gate_x  [list [expr {$x + 0.95}] [expr {$x + 1.60}]]
                }
                rect m3 [lower $drain_x] [lower $cc_drain] [upper $drain_x] [upper $drain_rail]
                via2 [lower $drain_x] [lower $cc_drain] [upper $drain_x] [upper $cc_drain]
                via2 [lower $drain_x] [lower $drain_rail] [upper $drain_x] [upper $drain_rail]
                rect m2 [lower $gate_x] [expr {$pair_y + $ccw + 0.665}] [upper $gate_x] [expr {$pair_y + $ccw + 1.90}]
                rect m3 [lower $gate_x] [expr {$pair_y + $ccw + 1.20}] [upper $gate_x] [upper $gate_rail]
                via2 [lower $gate_x] [expr {$pair_y + $ccw + 1.20}] [upper $gate_x] [expr {$pair_y + $ccw + 1.90}]
                via2 [lower $gate_x] [lower $gate_rail] [upper $gate_x] [upper $gate_rail]
            }

            # input gate tabs: A gates on gate rail a, B gates on gate rail b
            foreach {offset rail} [list [expr {$half_width + 2.33}] $gate_a 2.33 $gate_b] {
                foreach x [list [expr {$centre - $offset}] [expr {$centre + $offset}]] {
                    set x1 [expr {$x - 0.50}]
                    set x2 [expr {$x + 0.50}]
                    rect m2 $x1 [lower $gate_pad] $x2 [expr {$pair_y + 0.515}]
                    rect m3 $x1 [lower $rail] $x2 [upper $gate_pad]
                    via2 $x1 [lower $gate_pad] $x2 [upper $gate_pad]
                    via2 $x1 [lower $rail] $x2 [upper $rail]
                }
            }

            # cascode row
            set mcas_x [expr {$centre - $mcas_width / 2.0}]
            set cc_cas_x [expr {$centre + $cc_cas_offset}]
            nmos lob_mcas$s $mcas_x $cascode_y 0 w $casw l $stage_l nf 46 viasrc 0 viadrn 0
            nmos lob_mcccas$s $cc_cas_x $cascode_y 0 w $casw l $stage_l nf $cc_units viasrc 0 viadrn 0
            foreach {x nf} [list $mcas_x 46 $cc_cas_x $cc_units] {
                strap $x $stage_l $nf 0 0 $cas_drain
                strap $x $stage_l $nf 0 1 $cas_source
            }

            # tail row
            set mtail_x [expr {$centre - $mtail_width / 2.0}]
            set cc_tail_x [expr {$mtail_x + $mtail_width}]
            nmos lob_mtail$s $mtail_x $tail_y 0 l $tail_l nf 46 viasrc 0 viadrn 0
            nmos lob_mcctail$s $cc_tail_x $tail_y 0 l $tail_l nf $cc_units viasrc 0 viadrn 0
            foreach {x nf} [list $mtail_x 46 $cc_tail_x $cc_units] {
                strap $x $tail_l $nf 0 0 $tail_drain
                strap $x $tail_l $nf 0 1 $tail_source
            }

            # tail, foot and vss drops
            foreach offset {-12.00 -5.50 5.50 12.00} {
                drop [expr {$centre + $offset}] [lower $cas_drain] [upper $pair_source] \
                    [list $cas_drain $pair_source]
            }
            foreach offset {-16.00 -9.00 9.00 16.00} {
                drop [expr {$centre + $offset}] [lower $tail_drain] [upper $cas_source] \
                    [list $tail_drain $cas_source]
            }
            foreach offset [list -28.00 -20.00 -4.00 4.00 20.00 28.00 {*}$cc_vss] {
                drop [expr {$centre + $offset}] [lower $vss_rail] [upper $tail_source] \
                    [list $tail_source]
            }
            drop [expr {$centre + $cc_foot_offset}] [lower $cas_drain] [upper $pair_source] \
                [list $cas_drain $pair_source]
            drop [expr {$centre + 35.75}] [lower $tail_drain] [upper $cas_source] \
                [list $tail_drain $cas_source]

            # loads, A B S B A about the centre, each load two w 1 halves
            # in parallel. Rings of unequal length must not abut, because
            # their contacts then merge into bars, so the level-shift
            # resistor stands 1 um apart.
            set loads [list \
                lob_rload${s}p_a [expr {$centre + $load_pa}] 1 p \
                lob_rload${s}n_a [expr {$centre + $load_na}] 1 n \
                lob_rshift$s     [expr {$centre + $load_s}] $shift_w s \
                lob_rload${s}n_b [expr {$centre + $load_nb}] 1 n \
                lob_rload${s}p_b [expr {$centre + $load_pb}] 1 p]
            set top_node [list [expr {$resistor_y + $load_l + 0.70}] [expr {$resistor_y + $load_l + 1.50}]]
            foreach {name x w side} $loads {
                if {$side eq "s"} {
                    rppd $name $x $resistor_y $w $shift_l
                    set bottom [head $x $resistor_y $w $shift_l bottom]
                    set head_top [head $x $resistor_y $w $shift_l top]
                    rect m3 [lindex $bottom 0] [lindex $bottom 1] [lindex $bottom 2] [upper $top_node]
                    pad_via2 $bottom
                    via2 [lindex $bottom 0] [lower $top_node] [lindex $bottom 2] [upper $top_node]
                    rect m3 [lindex $head_top 0] [lindex $head_top 1] [lindex $head_top 2] $top
                    pad_via2 $head_top
                    via3 [lindex $head_top 0] [expr {$top - $strap_height + 0.20}] \
                         [lindex $head_top 2] [expr {$top - 0.20}]
                } else {
                    rppd $name $x $resistor_y 1 $load_l
                    set bottom [head $x $resistor_y 1 $load_l bottom]
                    head $x $resistor_y 1 $load_l top
                    pad_via2 $bottom
                    if {$side eq "n"} {
                        rect m3 [lindex $bottom 0] [lower $rail_a] [lindex $bottom 2] [lindex $bottom 3]
                        via2 [lindex $bottom 0] [lower $rail_a] [lindex $bottom 2] [upper $rail_a]
                    } else {
                        # lands on the B drain drop beside it, whose via it shares
                        set b_x [expr {$x < $centre ? $centre - $b_drop : $centre + $b_drop}]
                        rect m3 [lindex $bottom 0] [lower $rail_b] [lindex $bottom 2] [lindex $bottom 3]
                        rect m3 $b_x [lower $rail_b] [lindex $bottom [expr {$x < $centre ? 2 : 0}]] [upper $rail_b]
                    }
                }
            }
            rect m2 [expr {$centre + $load_pa + 0.63}] [lower $top_node] \
                    [expr {$centre + $load_pb + 1.49}] [upper $top_node]
            foreach {x1 x2} [list [expr {$centre + $load_na + 2.12}] [expr {$centre + $load_s}] \
                                  [expr {$centre - $load_s}] [expr {$centre + $load_nb}]] {
                rect m1 $x1 [expr {$resistor_y + 3.00}] $x2 [expr {$resistor_y + 3.30}]
            }

            # ring ties: cascode row to pair row, pair row to loads
            tie [expr {$centre - 19.00}] [expr {$cascode_y + $casw + 1.18}] $pair_y
            tie [expr {$centre - 6.55}] [expr {$pair_y + $pw + 1.18}] $resistor_y

            # gaps between rings bridged at mid height
            set mid [expr {$row_height / 2.0}]
            foreach {x1 x2 y} [list \
                    [expr {$mcas_x + $mcas_width}] $cc_cas_x $cascode_y] {
                rect m1 $x1 [expr {$y + $mid - 0.15}] $x2 [expr {$y + $mid + 0.15}]
            }

            set stage_x($s) [list $centre $a1 $pair_right $mcas_x $cc_cas_x $mtail_x $cc_tail_x]
            foreach name {half_width pair_dummy cc_cas_width cc_tail_width stage_l casw} {
                set ${name}_of($s) [set $name]
            }
        }

        # ----------------------------------------------------------------
        # Rails between and beside the stages
        # ----------------------------------------------------------------

        lassign $stage_x(1) c1 a1_1 pr_1 mcas_1 cccas_1 mtail_1 cctail_1
        lassign $stage_x(2) c2 a1_2 pr_2 mcas_2 cccas_2 mtail_2 cctail_2
        set a_drop1 [expr {1.5 * $half_width_of(1)}]
        set a_drop2 [expr {1.5 * $half_width_of(2)}]

        # stage 1 drains (midn on rail a, midp on rail b) over to the crossing
        rect m2 [expr {$c1 - $a_drop1 - 0.75}] [lower $rail_a] [expr {$cross_low + 0.75}] [upper $rail_a]
        rect m2 [expr {$c1 - $a_drop1 - 0.75}] [lower $rail_b] [expr {$cross_low + 0.75}] [upper $rail_b]

        # stage 2 drains (outn on rail a, outp on rail b) over to the step
        rect m2 [expr {$c2 - $a_drop2 - 0.75}] [lower $rail_a] [upper $step_n] [upper $rail_a]
        rect m2 [expr {$c2 - $a_drop2 - 0.75}] [lower $rail_b] [upper $step_p] [upper $rail_b]
        foreach {step rail exit} [list $step_n $rail_a $exit_n $step_p $rail_b $exit_p] {
            rect m3 [lower $step] [lower $exit] [upper $step] [upper $rail]
            via2 [lower $step] [lower $rail] [upper $step] [upper $rail]
            rect m3 [lower $step] [lower $exit] $right [upper $exit]
        }

        # stage 1 gates from the left edge, stage 2 gates from the crossing
        set gate_end1 [expr {$c1 + $half_width_of(1) + 2.33 + 0.50}]
        set gate_end2 [expr {$c2 + $half_width_of(2) + 2.33 + 0.50}]
        rect m2 0 [lower $gate_a] $gate_end1 [upper $gate_a]
        rect m2 0 [lower $gate_b] $gate_end1 [upper $gate_b]
        rect m2 [expr {$cross_high - 0.75}] [lower $gate_a] $gate_end2 [upper $gate_a]
        rect m2 [expr {$cross_low - 0.75}] [lower $gate_b] $gate_end2 [upper $gate_b]

        # midp down to stage 2's A gates, midn to its B gates
        drop $cross_high [lower $gate_a] [upper $rail_b] [list $gate_a $rail_b]
        drop $cross_low [lower $gate_b] [upper $rail_a] [list $gate_b $rail_a]

        # vcas along the cascode row's top, stepping down to the top of
        # stage 2's shorter rings between the stages; vbn along the tail
        # row's bottom
        set cas_end [expr {$cccas_2 + $cc_cas_width_of(2)}]
        set tail_end [expr {$cctail_2 + $cc_tail_width_of(2)}]
        set vcas_rail2 [list [expr {$cascode_y + $casw_of(2) + 1.18 - 0.515}] \
                             [expr {$cascode_y + $casw_of(2) + 1.18 + 0.515}]]
        set vcas_step {101.00 102.50}
        rect m2 2.20 [lower $vcas_rail] [upper $vcas_step] [upper $vcas_rail]
        rect m3 [lower $vcas_step] [lower $vcas_rail2] [upper $vcas_step] [upper $vcas_rail]
        via2 [lower $vcas_step] [lower $vcas_rail] [upper $vcas_step] [upper $vcas_rail]
        via2 [lower $vcas_step] [lower $vcas_rail2] [upper $vcas_step] [upper $vcas_rail2]
        rect m2 [lower $vcas_step] [lower $vcas_rail2] [expr {$cas_end - 0.51}] [upper $vcas_rail2]
        rect m2 [expr {$x_mrep + 0.20}] [lower $vbn_rail] [expr {$tail_end - 0.51}] [upper $vbn_rail]

        # diode of the mirror top joins the vcas rail
        rect m2 [expr {$x_mcastop + 0.30}] [upper [drain_span $cascode_y $cas_w]] \
                [expr {$x_mcastop + [ring_width $pair_l 4] - 0.30}] [lower $vcas_rail]

        # row end dummies
        dummy lob_dummy_tail_right $tail_end $tail_y $tail_l
        dummy lob_dummy_cas_right $cas_end $cascode_y $stage_l_of(2)

        # gaps between rings bridged at mid height
        set mid [expr {$row_height / 2.0}]
        foreach {x1 x2 y} [list \
                $left_tail $mtail_1 $tail_y \
                [expr {$cctail_1 + $cc_tail_width_of(1)}] $mtail_2 $tail_y \
                $left_cas $mcas_1 $cascode_y \
                [expr {$cccas_1 + $cc_cas_width_of(1)}] $mcas_2 $cascode_y \
                [expr {$x_mrepgate + [ring_width $pair_l 1]}] [expr {$a1_1 - $pair_dummy_of(1)}] $pair_y \
                [expr {$pr_1 + $pair_dummy_of(1)}] [expr {$a1_2 - $pair_dummy_of(2)}] $pair_y] {
            rect m1 $x1 [expr {$y + $mid - 0.15}] $x2 [expr {$y + $mid + 0.15}]
        }

        # ring ties between rows
        foreach x {2.40 4.20} {
            tie $x [expr {$tail_y + $row_height}] $cascode_y
        }
        tie [expr {$cas_end + 1.00}] [expr {$tail_y + $row_height}] $cascode_y
        tie [expr {$x_mrepcas + 0.35}] [expr {$cascode_y + $cas_height}] $pair_y

        # ----------------------------------------------------------------
        # Resistor bank
        # ----------------------------------------------------------------
        # Xrcas in 7 segments of 48.57 um, Xrrepshift in 7 of 38.66 um and
        # Xrrepload in 3 of 37.1 um. Every extra pair of heads adds under
        # 0.6 percent to its resistor. Groups of unequal length stand 1 um
        # apart and are bridged on Metal1.

        set cas_pitch 1.62
        set one_pitch 2.12
        set cas_xs {}
        for {set k 6} {$k >= 0} {incr k -1} {
            lappend cas_xs [expr {2.00 + $k * $cas_pitch}]
        }
        set rcas_end [expr {2.00 + 7 * $cas_pitch}]
        set rbias_x [expr {$rcas_end + 1.00}]
        set load_x [expr {$rbias_x + 2 * $one_pitch + 1.00}]
        set load_xs {}
        for {set k 2} {$k >= 0} {incr k -1} {
            lappend load_xs [expr {$load_x + $k * $one_pitch}]
        }
        set shift_x [expr {$load_x + 3 * $one_pitch + 1.00}]
        set shift_xs {}
        for {set k 0} {$k <= 6} {incr k} {
            lappend shift_xs [expr {$shift_x + $k * $one_pitch}]
        }
        foreach x2 [list $rbias_x $load_x $shift_x] {
            rect m1 [expr {$x2 - 1.00}] [expr {$resistor_y + 3.00}] $x2 [expr {$resistor_y + 3.30}]
        }

        lassign [chain lob_rcas $cas_xs $resistor_y 0.5 48.57 top] rcas_vdd rcas_vcas
        lassign [chain lob_rrepload $load_xs $resistor_y 1 37.1 bottom] load_reptop load_repcm
        lassign [chain lob_rrepshift $shift_xs $resistor_y 1 38.66 bottom] shift_reptop shift_vdd
        rect m2 [lindex $load_reptop 0] [lindex $load_reptop 1] \
                [lindex $shift_reptop 2] [lindex $shift_reptop 3]

        # bias feed to the LO pins
        set rbiasn_x [expr {$rbias_x + $one_pitch}]
        rppd lob_rbiasp $rbias_x $resistor_y 1 38
        rppd lob_rbiasn $rbiasn_x $resistor_y 1 38
        set inp_head [head $rbias_x $resistor_y 1 38 bottom]
        set inn_head [head $rbiasn_x $resistor_y 1 38 bottom]
        set repcm_head [head $rbias_x $resistor_y 1 38 top]
        head $rbiasn_x $resistor_y 1 38 top
        rect m2 [lindex $repcm_head 0] [lindex $load_repcm 1] \
                [lindex $load_repcm 2] [lindex $repcm_head 3]
        foreach {pad rail} [list $inp_head $gate_a $inn_head $gate_b] {
            rect m3 [lindex $pad 0] [lower $rail] [lindex $pad 2] [lindex $pad 3]
            pad_via2 $pad
            via2 [lindex $pad 0] [lower $rail] [lindex $pad 2] [upper $rail]
        }

        # repcm down to the replica gate
        set repcm_x [list [expr {[lindex $load_repcm 2] - 0.80}] [lindex $load_repcm 2]]
        set repcm_y [list [expr {$resistor_y - 2.00}] [expr {$resistor_y - 1.00}]]
        set gate_drain [drain_span $pair_y $gate_w]
        rect m3 [lower $repcm_x] [lower $repcm_y] [upper $repcm_x] [lindex $load_repcm 3]
        via2 [lower $repcm_x] [lindex $load_repcm 1] [upper $repcm_x] [lindex $load_repcm 3]
        via2 [lower $repcm_x] [lower $repcm_y] [upper $repcm_x] [upper $repcm_y]
        set repgate_x [list [expr {$x_mrepgate + 0.45}] [expr {$x_mrepgate + 1.40}]]
        rect m2 [lower $repgate_x] [lower $repcm_y] [upper $repcm_x] [upper $repcm_y]
        rect m3 [lower $repgate_x] [lower $gate_drain] [upper $repgate_x] [upper $repcm_y]
        via2 [lower $repgate_x] [lower $repcm_y] [upper $repgate_x] [upper $repcm_y]
        via2 [lower $repgate_x] [lower $gate_drain] [upper $repgate_x] [upper $gate_drain]

        # vcas down to its rail
        rect m3 [lindex $rcas_vcas 0] [lower $vcas_rail] [lindex $rcas_vcas 2] [lindex $rcas_vcas 3]
        pad_via2 $rcas_vcas
        via2 [lindex $rcas_vcas 0] [lower $vcas_rail] [lindex $rcas_vcas 2] [upper $vcas_rail]

        # vdd ends up to the strap
        foreach pad [list $rcas_vdd $shift_vdd] {
            rect m3 [lindex $pad 0] [lindex $pad 1] [lindex $pad 2] $top
            pad_via2 $pad
            via3 [lindex $pad 0] [expr {$top - $strap_height + 0.20}] \
                 [lindex $pad 2] [expr {$top - 0.20}]
        }

        # bank and replica rings to the pair row
        tie [expr {$x_mrepgate + 0.35}] [expr {$pair_y + $gate_w + 1.18}] $resistor_y
        tie [expr {$a1_1 - $pair_dummy_of(1) + 2.00}] [expr {$pair_y + $pair_height}] $resistor_y

        # ----------------------------------------------------------------
        # Supplies
        # ----------------------------------------------------------------

        rect m4 0 0 $right $strap_height
        rect m4 0 [expr {$top - $strap_height}] $right $top

        # vss rail under the tail row, split where vbn comes down
        set vbn_x {12.00 14.00}
        rect m3 2.00 [lower $vss_rail] [expr {[lower $vbn_x] - 1.00}] [upper $vss_rail]
        rect m3 [expr {[upper $vbn_x] + 1.00}] [lower $vss_rail] [expr {$right - 1.00}] [upper $vss_rail]
        via3 2.00 [lower $vss_rail] [expr {[lower $vbn_x] - 1.00}] [upper $vss_rail]
        via3 [expr {[upper $vbn_x] + 1.00}] [lower $vss_rail] [expr {$right - 1.00}] [upper $vss_rail]

        # tail row ring down to the vss rail at both end dummies
        foreach x [list 2.90 [expr {$tail_end + 1.90}]] {
            tie $x 1.00 $tail_y
            rect m1 [expr {$x - 0.50}] 0.80 [expr {$x + 0.50}] 2.20
            via1 [expr {$x - 0.50}] 0.80 [expr {$x + 0.50}] 2.20
            via2 [expr {$x - 0.50}] 0.80 [expr {$x + 0.50}] 2.20
        }

        # vbn from the bottom edge to its rail
        rect m3 [lower $vbn_x] 0 [upper $vbn_x] [upper $vbn_rail]
        via2 [lower $vbn_x] [lower $vbn_rail] [upper $vbn_x] [upper $vbn_rail]

        # ----------------------------------------------------------------
        # Pins
        # ----------------------------------------------------------------

        via2 0 [lower $gate_a] 2.00 [upper $gate_a]
        via2 0 [lower $gate_b] 2.00 [upper $gate_b]

        layout::pin inp  m3 0 [lower $gate_a] 2.00 [upper $gate_a]
        layout::pin inn  m3 0 [lower $gate_b] 2.00 [upper $gate_b]
        layout::pin outp m3 [expr {$right - 2.00}] [lower $exit_p] $right [upper $exit_p]
        layout::pin outn m3 [expr {$right - 2.00}] [lower $exit_n] $right [upper $exit_n]
        layout::pin vbn  m3 [lower $vbn_x] 0 [upper $vbn_x] 2.00
        layout::pin vdd  m4 0 [expr {$top - $strap_height}] $right $top
        layout::pin vss  m4 0 0 $right $strap_height
    }
}

lo_buffer::draw
