# ------------------------------------------------------------------------
# post.tcl  Figures of the RIBMIX benches from their raw files
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rawfile.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] quadrature.tcl]

namespace eval post {
    variable if_hz       10.7e6
    variable lo_hz       29.7e6
    variable settle      0.3e-6
    variable if_periods  10
    variable trim_start  0.15e-6
    variable lo_periods  2
    variable dac_start   0.2e-6
    variable dac_periods 4
    variable dac_codes   {0 1 -1 2 -2 4 -4 8 -8 15 -15 16 -16 31 -31}
    variable iq_periods  10
    variable iip3_start  0.5e-6
    variable iip3_span   5e-6

    # Noise states held, spread evenly over one LO period
    variable state_count 64

    # A quad-gate level of the transient may lie this share of the half
    # swing beyond the DC transfer, because the limiter's and the drivers'
    # edges overshoot a little past their DC output. Such a level is held
    # at the end of the sweep.
    variable overshoot_share 0.05
}

proc post::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc post::folder {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

proc post::load {name} {
    return [rawfile::read [file join [folder] $name]]
}

# Peak amplitude of a pure sine source
proc post::sine_peak {times values start stop} {
    lassign [measure::extremes $times $values $start $stop] low high
    return [expr {($high - $low) / 2.0}]
}

# Conversion gain from one raw file
proc post::conversion_gain {raw} {
    variable if_hz
    variable settle
    variable if_periods
    set times [rawfile::vector $raw time]
    set stop [expr {$settle + $if_periods / $if_hz}]
    set emf [sine_peak $times [rawfile::vector $raw emf] $settle $stop]
    set output [measure::tone $times [rawfile::vector $raw ifdiff] $if_hz $settle $stop hann]
    return [measure::gain_db $output $emf]
}

# Benches
proc post::mixer {} {
    variable if_hz
    variable settle
    variable if_periods
    set raw [load mixer.raw]
    set times [rawfile::vector $raw time]
    set stop [expr {$settle + $if_periods / $if_hz}]
    set span [expr {$stop - $settle}]
    figure cg_db [conversion_gain $raw]
    figure idd_ma [expr {1e3 * [measure::mean $times [rawfile::vector $raw idd] $settle 1 $span]}]

    foreach name {tail drainp drainn loadp loadn vcm} {
        set wave($name) [rawfile::vector $raw $name]
    }
    set pair_p {}
    set pair_n {}
    set quad {}
    foreach tail $wave(tail) drainp $wave(drainp) drainn $wave(drainn) loadp $wave(loadp) loadn $wave(loadn) {
        lappend pair_p [expr {$drainp - $tail}]
        lappend pair_n [expr {$drainn - $tail}]
        lappend quad [expr {min($loadp, $loadn) - max($drainp, $drainn)}]
    }
    figure pair_vds_min_v [expr {min([measure::minimum $times $pair_p $settle $stop], [measure::minimum $times $pair_n $settle $stop])}]
    figure quad_vds_min_v [measure::minimum $times $quad $settle $stop]
    figure tail_v [measure::mean $times $wave(tail) $settle 1 $span]
    figure vcm_v [measure::mean $times $wave(vcm) $settle 1 $span]
    figure ifcm_v [measure::mean $times [rawfile::vector $raw ifcm] $settle 1 $span]

    set lo [measure::edges $times [rawfile::vector $raw lodiff] $settle $stop]
    figure lo_swing_vpp [dict get $lo swing]
    figure lo_edge_ns [expr {1e9 * [measure::worst largest [list [dict get $lo rise] [dict get $lo fall]]]}]
}

proc post::iip3 {} {
    dict for {name value} [iip3_figures [load iip3.raw]] {
        figure $name $value
    }
}

proc post::iip3_iq {} {
    set raw [load iip3_iq.raw]
    foreach path {i q} {
        dict for {name value} [iip3_figures $raw if$path] {
            regsub {_(mv|dbc)$} $name "_${path}_\\1" name
            figure $name $value
        }
    }
}

# Two-tone figures: tones 18.9 and 19.1 MHz, LO 29.7 MHz
proc post::iip3_figures {raw {output_name ifdiff}} {
    variable iip3_start
    variable iip3_span
    set times [rawfile::vector $raw time]
    set start $iip3_start
    set stop [expr {$start + $iip3_span}]
    set emf [rawfile::vector $raw emf]
    set output [rawfile::vector $raw $output_name]
    set input [measure::tone $times $emf 18.9e6 $start $stop rect]
    foreach {name hz} {low 10.6e6 high 10.8e6 im3_low 10.4e6 im3_high 11.0e6} {
        set tone($name) [measure::tone $times $output $hz $start $stop rect]
    }
    return [dict create \
        iip3_mv    [expr {1e3 * [measure::iip3 $input $tone(low) $tone(high) $tone(im3_low) $tone(im3_high)]}] \
        tone_in_mv [expr {1e3 * $input}] \
        im3_dbc    [measure::gain_db [measure::worst largest [list $tone(im3_low) $tone(im3_high)]] [measure::worst smallest [list $tone(low) $tone(high)]]]]
}

# Noise figures from the states' output densities and gains (V^2/Hz and
# V^2/V^2) and the conversion gain of the same transient
proc post::noise_figures {gain_db densities gains} {
    if {[llength $densities] < 32 || [llength $gains] != [llength $densities]} {
        error "expected 32 or more switching states, read [llength $densities] densities and [llength $gains] gains"
    }
    set gain [expr {pow(10.0, $gain_db / 20.0)}]
    set factor [measure::noise_factor $densities $gain 200.0]
    set share [expr {[tcl::mathop::+ {*}$gains] / [llength $gains] / (2.0 * $gain * $gain)}]
    return [dict create nf_db [measure::db $factor] cg_db $gain_db source_share $share]
}

# Offset over whole LO periods
# The trim's window is the default. The dac benches keep their longer
# window, because their weight error is a difference of a few microvolts
# between full-scale steps, which settle last.
proc post::offset {raw {output_name ifdiff} {start {}} {periods {}}} {
    variable lo_hz
    variable trim_start
    variable lo_periods
    if {$start eq {}} {
        set start $trim_start
    }
    if {$periods eq {}} {
        set periods $lo_periods
    }
    return [measure::mean [rawfile::vector $raw time] [rawfile::vector $raw $output_name] $start $periods [expr {1.0 / $lo_hz}]]
}

proc post::dac {} {
    variable dac_codes
    variable dac_start
    variable dac_periods
    foreach code $dac_codes {
        set offset($code) [offset [load dac_$code.raw] ifdiff $dac_start $dac_periods]
    }
    set result [dac_figures [array get offset]]
    dict for {name value} $result {
        figure $name $value
    }
}

# Both outputs step through the same codes in the same runs, since each
# output's offset depends on its own code alone
proc post::dac_iq {} {
    variable dac_codes
    variable dac_start
    variable dac_periods
    foreach code $dac_codes {
        set raw [load dac_$code.raw]
        foreach path {i q} {
            dict set offsets $path $code [offset $raw if$path $dac_start $dac_periods]
        }
    }
    foreach path {i q} {
        dict for {name value} [dac_figures [dict get $offsets $path]] {
            regsub {_(mv|lsb)$} $name "_${path}_\\1" name
            figure $name $value
        }
    }
}

# DAC figures from offsets (volts) keyed by signed code
proc post::dac_figures {offsets} {
    set lsb [dict create]
    foreach sign {1 -1} {
        set full [expr {$sign * ([dict get $offsets [expr {31 * $sign}]] - [dict get $offsets 0]) / 31.0}]
        if {$full <= 0} {
            error [format "the %s sign has an LSB of %.4f mV, which is not positive" [expr {$sign > 0 ? "positive" : "negative"}] [expr {1e3 * $full}]]
        }
        dict set lsb $sign $full
        set turn [expr {$sign * ([dict get $offsets [expr {16 * $sign}]] - [dict get $offsets [expr {15 * $sign}]])}]
        if {$turn <= 0} {
            error [format "the step from %+d to %+d is %.4f mV, not positive" [expr {15 * $sign}] [expr {16 * $sign}] [expr {1e3 * $turn}]]
        }
        set errors [list [expr {abs($turn / $full - 1.0)}]]
        foreach weight {1 2 4 8 16} {
            set step [expr {$sign * ([dict get $offsets [expr {$weight * $sign}]] - [dict get $offsets 0])}]
            lappend errors [expr {abs($step / $full - $weight)}]
            if {$weight == 1} {
                lappend unit_steps $step
            }
        }
        lappend worst_errors [measure::worst largest $errors]
    }
    return [dict create \
        lsb_mv           [expr {1e3 * [measure::worst largest $unit_steps]}] \
        lsb_full_mv      [expr {1e3 * [measure::worst largest [dict values $lsb]]}] \
        weight_error_lsb [measure::worst largest $worst_errors] \
        zero_offset_mv   [expr {1e3 * abs([dict get $offsets 0])}]]
}

# ------------------------------------------------------------------------
# RIBMIX-IQ
# ------------------------------------------------------------------------

# Image rejection over 10 IF periods, so the image tone 2.14 MHz off lies
# two bins from the wanted one
proc post::quadrature {} {
    dict for {name value} [quadrature_figures [load quadrature.raw]] {
        figure $name $value
    }
}

proc post::quadrature_figures {raw} {
    variable if_hz
    variable settle
    variable iq_periods
    set times [rawfile::vector $raw time]
    set stop [expr {$settle + $iq_periods / $if_hz}]
    foreach name {emf_wanted emf_image ifi ifq idd logi logq} {
        set wave($name) [rawfile::vector $raw $name]
    }
    set figures [quadrature::figures $times $wave(emf_wanted) $wave(emf_image) $wave(ifi) $wave(ifq) $settle $stop]
    dict set figures idd_ma [expr {1e3 * [measure::mean $times $wave(idd) $settle 1 [expr {$stop - $settle}]]}]
    foreach path {i q} {
        set lo [measure::edges $times $wave(log$path) $settle $stop]
        dict set figures lo_swing_${path}_vpp [dict get $lo swing]
        dict set figures lo_edge_${path}_ns [expr {1e9 * [measure::worst largest [list [dict get $lo rise] [dict get $lo fall]]]}]
    }
    return $figures
}

# Start-up: the later of I and Q to reach full swing at the quad gates
proc post::divider {} {
    set raw [load divider.raw]
    set times [rawfile::vector $raw time]
    set starts {}
    foreach name {logi logq} {
        lappend starts [measure::full_swing_time $times [rawfile::vector $raw $name] 0.9]
    }
    figure start_us [expr {1e6 * [measure::worst largest $starts]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set bench [lindex $argv 0]
    if {$bench ni {mixer iip3 dac quadrature iip3_iq dac_iq divider}} {
        puts stderr "usage: post.tcl mixer|iip3|dac|quadrature|iip3_iq|dac_iq|divider"
        exit 2
    }
    if {[catch {post::$bench} message]} {
        puts stderr "post $bench: $message"
        exit 1
    }
}
