# ------------------------------------------------------------------------
# trim_dac.tcl  Layout of the sign-magnitude trim DAC
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval trim_dac {
    namespace import ::layout::rect
    variable defs
    array set defs {}
}

# ------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------

# single cuts with pads of 0.05 um all round
proc trim_dac::via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1   [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

proc trim_dac::via2 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2   [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Metal1 to Metal3; the Metal2 island is 0.4 um square for M2.d
proc trim_dac::stack {x y} {
    rect metal2 [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
    via1 $x $y
    via2 $x $y
}

# wide via areas; Magic fills them with cuts
proc trim_dac::vias {layer x1 y1 x2 y2} {
    switch $layer {
        via1 {set lower metal1; set upper metal2}
        via2 {set lower metal2; set upper metal3}
    }
    rect $lower [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $upper [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $layer $x1 $y1 $x2 $y2
}

# One cell per device shape, generated once and placed by its origin
proc trim_dac::place {name type x y params} {
    variable defs
    set key "$type $params"
    if {![info exists defs($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$type trim_dac_generated {*}$params \
            guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 0
        set defs($key) [instance list celldef trim_dac_generated]
        select cell trim_dac_generated
        delete
    }
    getcell $defs($key) child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

proc trim_dac::pin {name index x1 y1 x2 y2} {
    layout::pin $name metal3 $x1 $y1 $x2 $y2 $index
}

# ------------------------------------------------------------------------
# Fresh cell
# ------------------------------------------------------------------------

layout::begin trim_dac
select top cell
select area
delete
select clear

namespace eval trim_dac {

    # --------------------------------------------------------------------
    # Floor plan (um)
    # --------------------------------------------------------------------

    # Rows are spaced so that the thick oxide of neighbouring rows stays
    # 0.86 um apart (TGO.e). Oxide of separate instances never merges.

    # Bit of each sink and cascode column; d is a dummy.
    set columns {d 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 d}
    set pitch       3.0
    set first_x     4.0
    set last_x      [expr {$first_x + $pitch * ([llength $columns] - 1)}]
    set sink_y      3.4
    set casc_y      10.3
    set bus_y       4.95
    set bus_pitch   0.52

    set leg_row     11.8
    set outp_row    12.32
    set outn_row    12.84
    set sum_row     13.36
    set vdd_row     14.05
    set pad_top     19.7

    set nmos_y      23.6
    set pmos_y      26.4
    set gap_y       24.75

    # Upper blocks: name, centre, inverter input pin, switch fingers and width
    set blocks {
        sign  6  sign  4 5
        bit4 15  b4    4 4
        bit3 23  b3    2 4
        bit2 31  b2    2 2
        bit1 39  b1    2 2
        bit0 47  b0    2 2
    }

    set vbc_x       50.0
    set vdd_x       54.0
    set vss_x       58.0
    set vbu_x       62.0
    set right_x     [expr {$last_x + 3.0}]
    set top_y       29.25

    proc foot_y {bit} {
        variable bus_y; variable bus_pitch
        expr {$bus_y + $bus_pitch * $bit}
    }
    proc leg_y {bit} {
        variable bus_y; variable bus_pitch
        expr {$bus_y + $bus_pitch * ($bit + 5)}
    }

    # --------------------------------------------------------------------
    # Substrate tie under the array
    # --------------------------------------------------------------------

    rect hvpsd  1.0 0.4  $right_x 1.0
    rect hvpsc  1.2 0.62 [expr {$right_x - 0.2}] 0.78
    rect metal1 1.0 0.4  $right_x 1.0

    # --------------------------------------------------------------------
    # Sink and cascode rows
    # --------------------------------------------------------------------

    set index 0
    foreach bit $columns {
        set x [expr {$first_x + $pitch * $index}]
        place sink$index sg13_hv_nmos $x $sink_y {w 2 l 2 nf 1 topc 0 botc 1}
        place casc$index sg13_hv_nmos $x $casc_y {w 1.1 l 0.5 nf 1 topc 1 botc 0}

        via1 [expr {$x + 1.19}] $sink_y

        if {$bit eq "d"} {
            # dummy column tied to vss on every terminal
            via1 [expr {$x - 1.19}] $sink_y
            rect metal1 [expr {$x - 0.3}]  0.9  [expr {$x + 0.3}]  2.3
            rect metal1 [expr {$x - 1.32}] 4.3  [expr {$x + 1.32}] 9.85
            rect metal1 [expr {$x - 0.57}] 9.725 [expr {$x + 0.57}] 11.055
        } else {
            set foot [foot_y $bit]
            set leg  [leg_y $bit]
            rect metal1 [expr {$x - 1.32}] 4.3 [expr {$x - 1.06}] $foot
            via1 [expr {$x - 1.19}] $foot
            rect metal1 [expr {$x + 0.31}] $foot [expr {$x + 0.57}] 9.85
            via1 [expr {$x + 0.44}] $foot
            rect metal1 [expr {$x - 0.57}] $leg [expr {$x - 0.31}] 9.85
            via1 [expr {$x - 0.44}] $leg
        }
        incr index
    }

    # gate lines of the active columns
    set active_left  [expr {$first_x + $pitch}]
    set active_right [expr {$last_x - $pitch}]
    rect metal1 [expr {$active_left - 0.98}] 1.895  [expr {$active_right + 0.98}] 2.355
    rect metal1 [expr {$active_left - 0.23}] 10.895 [expr {$active_right + 0.23}] 11.355

    # vss over the sink bodies, strapped to the tie at both ends
    rect metal2 1.45 3.1 [expr {$right_x - 0.45}] 3.7
    foreach x [list 1.9 [expr {$right_x - 0.9}]] {
        rect metal1 [expr {$x - 0.45}] 0.4 [expr {$x + 0.45}] 3.7
        vias via1 [expr {$x - 0.3}] 3.2 [expr {$x + 0.3}] 3.6
    }

    # foot and leg buses
    for {set bit 0} {$bit < 5} {incr bit} {
        foreach y [list [foot_y $bit] [leg_y $bit]] {
            rect metal2 5.6 [expr {$y - 0.15}] [expr {$last_x - 1.6}] [expr {$y + 0.15}]
        }
    }

    # --------------------------------------------------------------------
    # Switches, steering and input inverters
    # --------------------------------------------------------------------

    foreach {block xb input fingers width} $blocks {

        # switch strips from left to right
        if {$block eq "sign"} {
            set nets {outn sum outp sum outn}
        } elseif {$fingers == 4} {
            set nets {vdd leg sum leg vdd}
        } else {
            set nets {vdd leg sum}
        }
        set switch_y [expr {$pad_top - $width / 2.0 - 0.205}]
        place ${block}_switch sg13_hv_nmos $xb $switch_y \
            [list w $width l 0.5 nf $fingers topc 1 botc 0]
        set strip_bottom [expr {$switch_y - $width / 2.0 - 0.025}]

        set position [expr {-0.44 * $fingers}]
        set legs {}
        foreach net $nets {
            set xs [expr {$xb + $position}]
            set row [set ${net}_row]
            rect metal1 [expr {$xs - 0.13}] [expr {$row - 0.15}] \
                        [expr {$xs + 0.13}] [expr {$strip_bottom + 0.1}]
            if {$net eq "leg"} {
                lappend legs $xs
            } else {
                via1 $xs $row
            }
            set position [expr {$position + 0.88}]
        }

        # leg riser from the array on Metal3
        if {[llength $legs] > 0} {
            set bit [string index $block end]
            set xs [lindex $legs 0]
            rect metal3 [expr {$xs - 0.15}] [expr {[leg_y $bit] - 0.15}] \
                        [expr {$xs + 0.15}] [expr {$leg_row + 0.15}]
            via2 $xs [leg_y $bit]
            stack $xs $leg_row
            if {[llength $legs] == 2} {
                set xr [lindex $legs 1]
                via1 $xr $leg_row
                rect metal2 $xs [expr {$leg_row - 0.15}] $xr [expr {$leg_row + 0.15}]
            }
        }

        # gate straps; off drives the outer fingers, on the inner ones
        set off_x [expr {$xb - 0.83}]
        set on_x  [expr {$xb + 0.83}]
        if {$fingers == 2} {
            rect metal1 [expr {$xb - 0.67}] 19.54 [expr {$xb - 0.21}] 19.82
            rect metal1 [expr {$xb + 0.21}] 19.54 [expr {$xb + 0.67}] 19.82
            via1 [expr {$xb - 0.44}] 19.67
            rect metal2 [expr {$xb - 0.93}] 19.52 [expr {$xb - 0.29}] 19.82
            set off_bottom 19.52
        } else {
            rect metal1 [expr {$xb - 0.67}] 19.54 [expr {$xb + 0.67}] 19.82
            rect metal1 [expr {$xb - 1.55}] 19.54 [expr {$xb - 1.09}] 20.35
            rect metal1 [expr {$xb + 1.09}] 19.54 [expr {$xb + 1.55}] 20.35
            rect metal1 [expr {$xb - 1.55}] 20.05 [expr {$xb + 1.55}] 20.35
            via1 $off_x 20.2
            set off_bottom 20.05
        }
        via1 [expr {$xb + 0.44}] 19.67
        rect metal2 [expr {$xb + 0.29}] 19.52 [expr {$xb + 0.93}] 19.82

        # inverter pair: finger 0 drives off, finger 1 drives on
        place ${block}_invn sg13_hv_nmos $xb $nmos_y {w 1 l 0.45 nf 2 topc 1 botc 0}
        place ${block}_invp sg13_hv_pmos $xb $pmos_y {w 2 l 0.4 nf 2 topc 0 botc 1}

        rect metal1 [expr {$xb - 0.13}] 21.4 [expr {$xb + 0.13}] 23.2
        rect metal1 [expr {$xb - 0.13}] 27.3 [expr {$xb + 0.13}] 28.1

        rect metal1 [expr {$xb - 0.57}] 24.145 [expr {$xb - 0.21}] 25.355
        rect metal1 [expr {$xb + 0.15}] 24.145 [expr {$xb + 0.57}] 25.355
        rect metal1 [expr {$xb - 1.95}] [expr {$gap_y - 0.15}] \
                    [expr {$xb - 0.57}] [expr {$gap_y + 0.15}]

        via1 $off_x 23.5
        via1 [expr {$xb - 0.78}] 26.5
        rect metal2 [expr {$off_x - 0.1}] $off_bottom [expr {$off_x + 0.1}] 26.65
        rect metal2 [expr {$off_x - 0.1}] [expr {$gap_y - 0.15}] \
                    [expr {$xb + 0.45}] [expr {$gap_y + 0.15}]
        via1 [expr {$xb + 0.30}] $gap_y

        via1 $on_x 23.5
        via1 [expr {$xb + 0.78}] 26.5
        rect metal2 [expr {$on_x - 0.1}] 19.52 [expr {$on_x + 0.1}] 26.65

        # input riser from its bottom pin
        set xv [expr {$xb - 1.8}]
        rect metal3 [expr {$xv - 0.15}] 0 [expr {$xv + 0.15}] [expr {$gap_y + 0.15}]
        stack $xv $gap_y
        set input_x($input) $xv
    }

    # --------------------------------------------------------------------
    # Rows under the switches
    # --------------------------------------------------------------------

    rect metal2 4.97 [expr {$sum_row - 0.15}] 48.03 [expr {$sum_row + 0.15}]
    rect metal2 13.09 [expr {$vdd_row - 0.25}] [expr {$vdd_x + 0.6}] [expr {$vdd_row + 0.25}]

    rect metal2 0.55 [expr {$outn_row - 0.15}] 7.91 [expr {$outn_row + 0.15}]
    via2 0.9 $outn_row

    rect metal2 2.2  [expr {$outp_row - 0.15}] 6.15 [expr {$outp_row + 0.15}]
    rect metal2 2.2  11.35 2.5  [expr {$outp_row + 0.15}]
    rect metal2 0.55 11.35 2.5  11.65
    via2 0.9 11.5

    # --------------------------------------------------------------------
    # Tie under the inverters, NWell tie and supply spines
    # --------------------------------------------------------------------

    rect hvpsd  2.8 20.9  [expr {$vss_x + 0.8}] 21.5
    rect hvpsc  3.0 21.12 [expr {$vss_x + 0.6}] 21.28
    rect metal1 2.8 20.9  [expr {$vss_x + 0.8}] 21.5

    rect nwell  2.3 24.875 [expr {$vdd_x + 1.7}] $top_y
    rect hvnsd  3.0 28.0  [expr {$vdd_x + 1.0}] 28.6
    rect hvnsc  3.2 28.22 [expr {$vdd_x + 0.8}] 28.38
    rect metal1 3.0 28.0  [expr {$vdd_x + 1.0}] 28.6

    rect metal3 [expr {$vdd_x - 0.5}] [expr {$vdd_row - 0.25}] [expr {$vdd_x + 0.5}] $top_y
    vias via2 [expr {$vdd_x - 0.4}] [expr {$vdd_row - 0.15}] [expr {$vdd_x + 0.4}] [expr {$vdd_row + 0.15}]
    vias via1 [expr {$vdd_x - 0.4}] 28.1 [expr {$vdd_x + 0.4}] 28.5
    vias via2 [expr {$vdd_x - 0.4}] 28.1 [expr {$vdd_x + 0.4}] 28.5

    rect metal3 [expr {$vss_x - 0.5}] 0 [expr {$vss_x + 0.5}] 21.5
    foreach y {0.7 21.2} {
        vias via1 [expr {$vss_x - 0.4}] [expr {$y - 0.2}] [expr {$vss_x + 0.4}] [expr {$y + 0.2}]
        vias via2 [expr {$vss_x - 0.4}] [expr {$y - 0.2}] [expr {$vss_x + 0.4}] [expr {$y + 0.2}]
    }

    # --------------------------------------------------------------------
    # Bias risers
    # --------------------------------------------------------------------

    rect metal3 [expr {$vbc_x - 0.15}] 0 [expr {$vbc_x + 0.15}] 11.3
    stack $vbc_x 11.125

    rect metal3 [expr {$vbu_x - 0.15}] 0 [expr {$vbu_x + 0.15}] 2.3
    stack $vbu_x 2.125

    # --------------------------------------------------------------------
    # Pins, in the order of the schematic
    # --------------------------------------------------------------------

    set ports [list \
        outp  0                          10.75 \
        outn  0                          12.6  \
        b0    [expr {$input_x(b0) - 0.75}]   0 \
        b1    [expr {$input_x(b1) - 0.75}]   0 \
        b2    [expr {$input_x(b2) - 0.75}]   0 \
        b3    [expr {$input_x(b3) - 0.75}]   0 \
        b4    [expr {$input_x(b4) - 0.75}]   0 \
        sign  [expr {$input_x(sign) - 0.75}] 0 \
        vbu   [expr {$vbu_x - 0.75}]         0 \
        vbc   [expr {$vbc_x - 0.75}]         0 \
        vdd   [expr {$vdd_x - 0.75}]         [expr {$top_y - 1.5}] \
        vss   [expr {$vss_x - 0.75}]         0 \
    ]
    set index 1
    foreach {name x y} $ports {
        pin $name $index $x $y [expr {$x + 1.5}] [expr {$y + 1.5}]
        incr index
    }
}

select top cell
