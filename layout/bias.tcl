# ------------------------------------------------------------------------
# bias.tcl  Mirror tree, cascode bias and common-mode replica
# ------------------------------------------------------------------------
# Three MOS rows beside a column of rppd segments. The bottom row holds
# the NMOS copies about the stacked reference diode (dummy, Xrep, Xsinklb,
# Xsinkl, Xref, Xrefb, Xref, Xsinkr, Xsinkrb, Xudiode, dummy), the middle
# row the sink cascode and the cascode bias diode, and the top row the
# PMOS mirror (dummy, Xpcas, Xprep, Xpdiode, Xprep, Xpdac, dummy). Signals
# run on Metal2 tracks in the two channels between the rows and rise on
# Metal3.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval bias {

    # ====================================================================
    # Helpers
    # ====================================================================

    namespace import ::layout::um ::layout::rect ::layout::lower ::layout::upper \
        ::layout::above ::layout::ring_width ::layout::strip_vias

    proc via1 {x1 y1 x2 y2} {layout::via via1 m1 m2 $x1 $y1 $x2 $y2}
    proc via2 {x1 y1 x2 y2} {layout::via via2 m2 m3 $x1 $y1 $x2 $y2}

    # Span shrunk by 0.1 um at both ends, for a via pad
    proc inside {span} {
        return [list [expr {[lower $span] + 0.10}] [expr {[upper $span] - 0.10}]]
    }

    # Ring height, centre line to centre line
    proc ring_height {w} {
        return [expr {$w + 1.18}]
    }

    # Drain strap and upper gate bar above a ring bottom, for w um fingers
    proc top_strap {w} {
        return [list [expr {$w - 1.50}] $w]
    }

    proc top_gate {w} {
        return [list [expr {$w + 0.665}] [expr {$w + 0.955}]]
    }

    # Centre of diffusion strip k of a device whose ring starts at x
    proc strip {x l k} {
        return [expr {$x + 0.51 + $k * ($l + 0.38)}]
    }

    # MOS with its ring's lower left centre at x y
    proc mos {type name x y w l nf args} {
        box values [um $x] [um $y] [um $x] [um $y]
        magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf \
            guard 1 conn_gates 1 viasrc 0 viadrn 0 {*}$args
    }

    # Dummy with every terminal on its ring
    proc dummy {type name x y w l} {
        mos $type $name $x $y $w $l 2 viagate 0
        rect m1 [expr {$x - 0.08}] [expr {$y - 0.08}] \
                [expr {$x + [ring_width $l 2] + 0.08}] \
                [expr {$y + [ring_height $w] + 0.08}]
    }

    # Metal2 across a device's strips
    proc strap {x l nf y1 y2} {
        rect m2 [expr {[strip $x $l 0] - 0.26}] $y1 \
                [expr {[strip $x $l $nf] + 0.26}] $y2
    }

    # Metal3 riser from a pad to a track, landed on both
    proc riser {x1 x2 pad track} {
        rect m3 $x1 [expr {min([lower $pad], [lower $track])}] \
                $x2 [expr {max([upper $pad], [upper $track])}]
        via2 $x1 [lower $pad] $x2 [upper $pad]
        via2 $x1 [lower $track] $x2 [upper $track]
    }

    # Port on Metal3 over the end of a track
    proc pin {name x1 x2 track} {
        layout::pin $name m3 $x1 [expr {[lower $track] - 0.40}] \
                            $x2 [expr {[upper $track] + 0.40}]
    }

    proc draw {} {
        layout::begin bias

        # ================================================================
        # Geometry
        # ================================================================

        set right        74.00

        # Ring bottoms of the resistor column and the NMOS rows, ring top
        # of the PMOS row. The lower NMOS row sits 2 um below the column,
        # so that its 12.5 um fingers clear the vbn track.
        set row_low      5.00
        set nmos_low     3.00
        set row_mid      25.00
        set row_high     54.00

        # Metal2 tracks, lower channel then upper channel
        set vbn_track    {17.00 17.80}
        set sinkd_track  {19.00 19.80}
        set vcm_track    {21.00 21.80}
        set vbu_track    {23.00 23.80}
        set iref_track   {37.00 37.80}
        set vbc_track    {38.40 39.20}
        set pgate_track  {39.80 40.60}

        set vss_rail     {0.00 2.50}
        set vdd_rail     {55.50 58.50}

        # Above a ring bottom, for 10 um fingers
        set low_strap    {1.00 2.50}
        set high_strap   {8.50 10.00}
        set low_gate     {0.225 0.515}
        set high_gate    {10.665 10.955}

        # Rings of unequal height are kept apart by this gap, because
        # Magic cuts broken contact bars where their strips overlap.
        set ring_gap     1.00

        # ================================================================
        # Resistor column
        # ================================================================
        # Xrin is five segments of 38.6 um (193 um) and Xrrep two of 29 um
        # (58 um). Every extra segment adds two heads of 35 ohm, so in the
        # kit's typical model the chains come out 0.6 and 0.5 percent above
        # the single resistors (49.94 against 49.66 kohm, 15.04 against
        # 14.97 kohm at 27 C).

        set column_x     3.00
        set column_pitch 2.12
        set x $column_x
        for {set k 1} {$k <= 7} {incr k} {
            if {$k <= 5} {
                set name bias_rin$k
                set l 38.60
            } else {
                set name bias_rrep[expr {$k - 5}]
                set l 29.00
            }
            if {$k == 6} {
                set x [expr {$x + $ring_gap}]
            }
            set rx($k) [expr {$x + 1.06}]
            box values [um $x] [um $row_low] [um $x] [um $row_low]
            magic::gencell sg13g2::rppd $name w 1 l $l bar 0
            set head_high($k) [expr {$row_low + $l + 1.98 - 0.935}]
            set x [expr {$x + $column_pitch}]
        }
        set column_right [expr {$x + 0.08}]
        set head_low [expr {$row_low + 0.565}]

        # head links
        foreach {from to end} {1 2 low 2 3 high 3 4 low 4 5 high 6 7 high} {
            set y1 [expr {$end eq "low" ? $head_low : $head_high($from)}]
            rect m2 [expr {$rx($from) - 0.43}] $y1 [expr {$rx($to) + 0.43}] [expr {$y1 + 0.37}]
        }

        # Xrrep foot to its ring
        rect m1 [expr {$rx(6) - 0.20}] $row_low [expr {$rx(6) + 0.20}] [expr {$head_low + 0.20}]

        # iref head down to its track, vbn head up to its track
        set iref_pad [list [expr {$head_high(1) - 1.00}] [expr {$head_high(1) - 0.20}]]
        rect m2 [expr {$rx(1) - 0.40}] [lower $iref_pad] \
                [expr {$rx(1) + 0.40}] [expr {$head_high(1) + 0.37}]
        riser [expr {$rx(1) - 0.40}] [expr {$rx(1) + 0.40}] $iref_pad $iref_track

        set vbn_pad [list [expr {$head_low + 0.60}] [expr {$head_low + 1.40}]]
        rect m2 [expr {$rx(5) - 0.40}] $head_low [expr {$rx(5) + 0.40}] [upper $vbn_pad]
        riser [expr {$rx(5) - 0.40}] [expr {$rx(5) + 0.40}] $vbn_pad $vbn_track

        # ================================================================
        # NMOS row about the reference diode
        # ================================================================
        # The diode is a stack of an upper device of 12.5 um fingers and a
        # lower one of 9 um fingers. The upper device is split about the
        # lower, and each copy is two half stacks, one on either side, so
        # every centroid sits on the diode's. The mid nodes run on Metal3
        # at the height of the lower devices' drain straps.

        set y $nmos_low
        set x_dummy_left  21.00
        set x_rep         [expr {$x_dummy_left + [ring_width 0.45 2]}]
        set x_sinkb_left  [expr {$x_rep + [ring_width 0.45 1] + $ring_gap}]
        set x_sink_left   [expr {$x_sinkb_left + [ring_width 1 2] + $ring_gap}]
        set x_ref_left    [expr {$x_sink_left + [ring_width 1 2]}]
        set x_refb        [expr {$x_ref_left + [ring_width 1 2] + $ring_gap}]
        set x_ref_right   [expr {$x_refb + [ring_width 1 4] + $ring_gap}]
        set x_sink_right  [expr {$x_ref_right + [ring_width 1 2]}]
        set x_sinkb_right [expr {$x_sink_right + [ring_width 1 2] + $ring_gap}]
        set x_udiode      [expr {$x_sinkb_right + [ring_width 1 2] + $ring_gap}]
        set x_dummy_right [expr {$x_udiode + [ring_width 2 2]}]

        dummy nmos bias_dummy_low_left $x_dummy_left $y 7 0.45
        mos nmos bias_rep         $x_rep         $y 7    0.45 1
        mos nmos bias_sinkb_left  $x_sinkb_left  $y 9    1    2
        mos nmos bias_sink_left   $x_sink_left   $y 12.5 1    2
        mos nmos bias_ref_left    $x_ref_left    $y 12.5 1    2
        mos nmos bias_refb        $x_refb        $y 9    1    4
        mos nmos bias_ref_right   $x_ref_right   $y 12.5 1    2
        mos nmos bias_sink_right  $x_sink_right  $y 12.5 1    2
        mos nmos bias_sinkb_right $x_sinkb_right $y 9    1    2
        mos nmos bias_udiode      $x_udiode      $y 10   2    2
        dummy nmos bias_dummy_low_right $x_dummy_right $y 10 2

        # name, x, finger width and count, diode
        set upper [list \
            sink_left  $x_sink_left  0 \
            ref_left   $x_ref_left   1 \
            ref_right  $x_ref_right  1 \
            sink_right $x_sink_right 0]
        set lower [list \
            sinkb_left  $x_sinkb_left  2 \
            refb        $x_refb        4 \
            sinkb_right $x_sinkb_right 2]

        # every source strip strapped on Metal2
        set source [above $y $low_strap]
        foreach {x l nf} [list $x_sinkb_left 1 2 $x_sink_left 1 2 $x_ref_left 1 2 \
                               $x_refb 1 4 $x_ref_right 1 2 $x_sink_right 1 2 \
                               $x_sinkb_right 1 2 $x_udiode 2 2] {
            strip_vias $x $l $nf 0 1 $source
            strap $x $l $nf {*}$source
        }

        # lower devices' sources down to the vss rail
        foreach {name x nf} $lower {
            set centre [expr {$x + [ring_width 1 $nf] / 2.0}]
            rect m3 [expr {$centre - 0.40}] [lower $vss_rail] \
                    [expr {$centre + 0.40}] [upper $source]
            via2 [expr {$centre - 0.40}] [lower $source] [expr {$centre + 0.40}] [upper $source]
        }

        # DAC diode source to the right dummy
        set x2 [expr {$x_dummy_right + 2.00}]
        rect m2 [expr {[strip $x_udiode 2 0] - 0.26}] [lower $source] $x2 [upper $source]
        via1 [expr {$x_dummy_right + 0.60}] [lower $source] $x2 [upper $source]

        # drains, and the diodes joined to their upper gate bars
        foreach {name x diode} $upper {
            set drain [above $y [top_strap 12.5]]
            set gate  [above $y [top_gate 12.5]]
            strip_vias $x 1 2 0 0 $drain
            strap $x 1 2 [lower $drain] [expr {$diode ? [upper $gate] : [upper $drain]}]
        }
        set low_drain [above $y [top_strap 9]]
        foreach {name x nf} $lower {
            strip_vias $x 1 $nf 0 0 $low_drain
            strap $x 1 $nf {*}$low_drain
        }
        set drain [above $y [top_strap 10]]
        strip_vias $x_udiode 2 2 0 0 $drain
        strap $x_udiode 2 2 [lower $drain] [upper [above $y [top_gate 10]]]

        # gates up to vbn
        foreach {x w nf} [list $x_sinkb_left 9 2 $x_sink_left 12.5 2 $x_ref_left 12.5 2 \
                               $x_refb 9 4 $x_ref_right 12.5 2 $x_sink_right 12.5 2 \
                               $x_sinkb_right 9 2] {
            set centre [expr {$x + [ring_width 1 $nf] / 2.0}]
            rect m2 [expr {$centre - 0.40}] [lower [above $y [top_gate $w]]] \
                    [expr {$centre + 0.40}] [upper $vbn_track]
        }

        # Mid nodes. Each upper source rises on a Metal3 bar at the side
        # facing its lower device, and a Metal3 run joins it to that
        # device's drain strap.
        set bar_left  {0.25 0.95}
        set bar_right {2.83 3.53}
        set run [list [expr {[lower $low_drain] + 0.10}] [expr {[upper $low_drain] - 0.10}]]
        foreach {x side} [list $x_sink_left $bar_left $x_ref_left $bar_right \
                               $x_ref_right $bar_left $x_sink_right $bar_right] {
            set x1 [expr {$x + [lower $side]}]
            set x2 [expr {$x + [upper $side]}]
            rect m3 $x1 [lower $source] $x2 [upper $run]
            via2 $x1 [lower $source] $x2 [upper $source]
        }
        foreach {x1 x2} [list \
                [expr {[strip $x_sinkb_left 1 0] - 0.26}] [expr {$x_sink_left + [upper $bar_left]}] \
                [expr {$x_ref_left + [lower $bar_right]}] [expr {$x_ref_right + [upper $bar_left]}] \
                [expr {$x_sink_right + [lower $bar_right]}] [expr {[strip $x_sinkb_right 1 2] + 0.26}]] {
            rect m3 $x1 [lower $run] $x2 [upper $run]
        }
        foreach {x nf} [list $x_sinkb_left 2 $x_refb 4 $x_sinkb_right 2] {
            via2 [expr {[strip $x 1 0] - 0.13}] [lower $run] [expr {[strip $x 1 $nf] + 0.13}] [upper $run]
        }

        # sink drains up to sinkd
        foreach x [list $x_sink_left $x_sink_right] {
            set x1 [expr {$x + 1.54}]
            riser $x1 [expr {$x1 + 0.70}] [inside [above $y [top_strap 12.5]]] $sinkd_track
        }

        # DAC diode up to vbu
        set riser_vbu [expr {[strip $x_udiode 2 0] + 0.45}]
        riser $riser_vbu [expr {$riser_vbu + 0.70}] [inside $drain] $vbu_track

        # The replica's 7 um fingers lower its drain strap and gate bar by
        # 3 um. Its lone lower gate bar is widened for M2.d.
        set rep_drain [above $y [top_strap 7]]
        set rep_gate  [above $y [top_gate 7]]
        strip_vias $x_rep 0.45 1 0 0 $rep_drain
        strip_vias $x_rep 0.45 1 0 1 $source
        strap $x_rep 0.45 1 [lower $rep_drain] [upper $rep_gate]
        strap $x_rep 0.45 1 {*}[above $y $low_gate]

        # replica diode up to vcm
        set riser_rep [expr {[strip $x_rep 0.45 1] - 0.40}]
        riser $riser_rep [expr {$riser_rep + 0.65}] [inside $rep_drain] $vcm_track

        # replica source to the Xrrep head
        rect m2 [expr {$rx(7) - 0.43}] [lower $source] [expr {$rx(7) + 0.43}] [expr {$head_low + 0.37}]
        rect m2 [expr {$rx(7) - 0.43}] [lower $source] \
                [expr {[strip $x_rep 0.45 1] + 0.26}] [upper $source]

        # ================================================================
        # Sink cascode and cascode bias diode
        # ================================================================

        set y $row_mid
        set x_sinkc  $x_refb
        set x_cdiode [expr {$x_sinkc + [ring_width 1 2] + $ring_gap}]
        set x_dummy_mid [expr {$x_cdiode + [ring_width 1 1]}]
        mos nmos bias_sinkc  $x_sinkc  $y 10  1 2
        mos nmos bias_cdiode $x_cdiode $y 1.5 1 1
        dummy nmos bias_dummy_mid $x_dummy_mid $y 1.5 1

        # cascode source down to sinkd
        set source [above $y $low_strap]
        strip_vias $x_sinkc 1 2 0 1 $source
        set centre [strip $x_sinkc 1 1]
        riser [expr {$centre - 0.40}] [expr {$centre + 0.40}] $source $sinkd_track

        # cascode drain up to pgate
        set drain [above $y $high_strap]
        strip_vias $x_sinkc 1 2 0 0 $drain
        strap $x_sinkc 1 2 {*}$drain
        set x1 [expr {[strip $x_sinkc 1 0] + 0.19}]
        riser $x1 [expr {$x1 + 0.70}] [inside $drain] $pgate_track

        # cascode gate up to iref
        set gate [above $y $high_gate]
        set centre [expr {[strip $x_sinkc 1 1] + 0.80}]
        set iref_right [expr {$centre + 0.40}]
        rect m2 [expr {$centre - 0.40}] [lower $gate] $iref_right [upper $iref_track]

        # The cascode bias diode has 1.5 um fingers, so its drain and
        # source pads sit between its gate bars, drain on the left.
        set strip_span [above $y {0.76 1.92}]
        set x_drain [strip $x_cdiode 1 0]
        set x_source [strip $x_cdiode 1 1]
        strip_vias $x_cdiode 1 1 0 0 $strip_span
        strip_vias $x_cdiode 1 1 0 1 $strip_span
        rect m2 [expr {$x_cdiode - 0.45}] [lower $strip_span] \
                [expr {$x_drain + 0.13}] [upper $strip_span]
        rect m2 [expr {$x_drain - 0.13}] [lower $strip_span] \
                [expr {$x_drain + 0.13}] [expr {$y + 2.455}]
        rect m2 [expr {$x_drain - 0.13}] [expr {$y + 2.165}] \
                [expr {$x_drain + 0.39}] [expr {$y + 2.455}]
        set x1 [expr {$x_cdiode - 0.45}]
        riser $x1 [expr {$x1 + 0.70}] [list [lower $strip_span] [expr {[upper $strip_span] - 0.16}]] \
            $vbc_track

        # diode source to the dummy beside it
        rect m2 [expr {$x_source - 0.13}] [lower $strip_span] \
                [expr {$x_dummy_mid + 0.90}] [upper $strip_span]
        via1 [expr {$x_dummy_mid + 0.20}] [lower $strip_span] \
             [expr {$x_dummy_mid + 0.90}] [upper $strip_span]

        # rings down to the lower row, 0.3 um wide beside the gate bars
        foreach {x w} [list $x_sinkc 9 [expr {$x_sinkc + [ring_width 1 2]}] 9 \
                            [expr {$x_dummy_mid + [ring_width 1 2] / 2.0}] 12.5] {
            rect m1 [expr {$x - 0.15}] [expr {$nmos_low + [ring_height $w]}] \
                    [expr {$x + 0.15}] $y
        }

        # ================================================================
        # PMOS mirror
        # ================================================================
        # The rings share their top edge, so Xpdac and its dummy (11 um
        # fingers) reach 1 um lower than the rest.

        set x_pdummy_left  20.00
        set x_pcas         [expr {$x_pdummy_left + [ring_width 2 2]}]
        set x_prep_left    [expr {$x_pcas + [ring_width 2 2]}]
        set x_pdiode       [expr {$x_prep_left + [ring_width 2 3]}]
        set x_prep_right   [expr {$x_pdiode + [ring_width 2 4]}]
        set x_pdac         [expr {$x_prep_right + [ring_width 2 3] + $ring_gap}]
        set x_pdummy_right [expr {$x_pdac + [ring_width 2 2]}]
        set y10 [expr {$row_high - [ring_height 10]}]
        set y11 [expr {$row_high - [ring_height 11]}]

        dummy pmos bias_dummy_high_left $x_pdummy_left $y10 10 2
        mos pmos bias_pcas       $x_pcas       $y10 10 2 2
        mos pmos bias_prep_left  $x_prep_left  $y10 10 2 3
        mos pmos bias_pdiode     $x_pdiode     $y10 10 2 4
        mos pmos bias_prep_right $x_prep_right $y10 10 2 3
        mos pmos bias_pdac       $x_pdac       $y11 11 2 2
        dummy pmos bias_dummy_high_right $x_pdummy_right $y11 11 2

        # sources to both dummies
        set source [above $y10 $high_strap]
        set x1 $x_pdummy_left
        set x2 [expr {$x_pdummy_right + [ring_width 2 2]}]
        rect m2 [expr {$x1 + 1.00}] [lower $source] [expr {$x2 - 1.00}] [upper $source]
        via1 [expr {$x1 + 1.00}] [lower $source] [expr {$x1 + 4.00}] [upper $source]
        via1 [expr {$x2 - 4.00}] [lower $source] [expr {$x2 - 1.00}] [upper $source]

        set devices [list \
            pcas       $x_pcas       2 $y10 0 \
            prep_left  $x_prep_left  3 $y10 0 \
            pdiode     $x_pdiode     4 $y10 1 \
            prep_right $x_prep_right 3 $y10 0 \
            pdac       $x_pdac       2 $y11 0]
        foreach {name x nf y diode} $devices {
            strip_vias $x 2 $nf 0 1 $source

            # drain strap, joined to the lower gate bar for the diode
            set drain [above $y $low_strap]
            set drain_pad($name) [inside $drain]
            strip_vias $x 2 $nf 0 0 $drain
            strap $x 2 $nf [expr {$diode ? $y + [lower $low_gate] : [lower $drain]}] [upper $drain]

            # gate down to pgate
            set centre [expr {$x + [ring_width 2 $nf] / 2.0}]
            rect m2 [expr {$centre - 0.40}] [lower $pgate_track] \
                    [expr {$centre + 0.40}] [expr {$y + [upper $low_gate]}]
        }
        set pgate_left  [expr {$x_pcas + [ring_width 2 2] / 2.0 - 0.40}]
        set pgate_right [expr {$x_pdac + [ring_width 2 2] / 2.0 + 0.40}]

        # drains down to vbc, vcm and vbu, beside the drain strip
        foreach {name x track} [list \
                pcas       $x_pcas       $vbc_track \
                prep_left  $x_prep_left  $vcm_track \
                prep_right $x_prep_right $vcm_track \
                pdac       $x_pdac       $vbu_track] {
            set x1 [expr {[strip $x 2 0] + 1.20}]
            riser $x1 [expr {$x1 + 0.70}] $drain_pad($name) $track
        }
        set riser_vbc [expr {[strip $x_pcas 2 0] + 1.20}]
        set riser_vcm [expr {[strip $x_prep_left 2 0] + 1.20}]

        # ================================================================
        # Tracks and rails
        # ================================================================

        foreach {x1 track x2} [list \
                [expr {$rx(5) - 0.40}]       $vbn_track   $right \
                [expr {$x_sink_left + 1.54}] $sinkd_track [expr {$x_sink_right + 2.24}] \
                $riser_rep                   $vcm_track   $right \
                $riser_vbu                   $vbu_track   $right \
                0                            $iref_track  $iref_right \
                $riser_vbc                   $vbc_track   $right \
                $pgate_left                  $pgate_track $pgate_right] {
            rect m2 $x1 [lower $track] $x2 [upper $track]
        }

        # vss under the column, the lower row's dummies and every ring that
        # the gaps leave apart
        rect m3 0 [lower $vss_rail] $right [upper $vss_rail]
        foreach {x1 x2 bottom} [list \
                [expr {$column_x - 0.08}] $column_right $row_low \
                [expr {$x_dummy_left - 0.08}] [expr {$x_rep - 0.23}] $nmos_low \
                [expr {$x_dummy_right + 0.23}] [expr {$x_dummy_right + [ring_width 2 2] + 0.08}] $nmos_low] {
            rect m1 $x1 0.50 $x2 $bottom
            via1 $x1 0.60 $x2 2.30
            via2 $x1 0.60 $x2 2.30
        }
        foreach {x nf} [list $x_sinkb_left 2 $x_sink_left 2 $x_refb 4 $x_ref_right 2 $x_sinkb_right 2] {
            # The 1 um pad stops at 2.40 um and a 0.30 um neck joins it to
            # the ring, so that no metal wider than 0.3 um faces the lower
            # gate bars 0.185 um above the ring, nearer than the 0.22 um kept
            # from wide Metal1.
            set centre [expr {$x + [ring_width 1 $nf] / 2.0}]
            rect m1 [expr {$centre - 0.50}] 0.50 [expr {$centre + 0.50}] 2.40
            rect m1 [expr {$centre - 0.15}] 2.40 [expr {$centre + 0.15}] $nmos_low
            via1 [expr {$centre - 0.50}] 0.60 [expr {$centre + 0.50}] 2.30
            via2 [expr {$centre - 0.50}] 0.60 [expr {$centre + 0.50}] 2.30
        }

        # vdd over the upper row's dummies
        rect m3 0 [lower $vdd_rail] $right [upper $vdd_rail]
        foreach {x1 x2} [list \
                [expr {$x_pdummy_left - 0.08}] [expr {$x_pcas - 0.23}] \
                [expr {$x_pdummy_right + 0.23}] [expr {$x_pdummy_right + [ring_width 2 2] + 0.08}]] {
            rect m1 $x1 [expr {$row_high - 0.08}] $x2 [expr {[upper $vdd_rail] - 0.50}]
            via1 $x1 [expr {[lower $vdd_rail] + 0.10}] $x2 [expr {[upper $vdd_rail] - 0.60}]
            via2 $x1 [expr {[lower $vdd_rail] + 0.10}] $x2 [expr {[upper $vdd_rail] - 0.60}]
        }

        # ================================================================
        # Pins
        # ================================================================

        set edge [expr {$right - 2.00}]
        via2 0 [lower $iref_track] 2.00 [upper $iref_track]
        foreach track [list $vbn_track $vbc_track $vcm_track $vbu_track] {
            via2 $edge [lower $track] $right [upper $track]
        }

        pin iref 0     2.00   $iref_track
        pin vbn  $edge $right $vbn_track
        pin vbc  $edge $right $vbc_track
        pin vcm  $edge $right $vcm_track
        pin vbu  $edge $right $vbu_track
        layout::pin vdd m3 0 [lower $vdd_rail] $right [upper $vdd_rail]
        layout::pin vss m3 0 [lower $vss_rail] $right [upper $vss_rail]
    }
}

bias::draw
