# ------------------------------------------------------------------------
# windows.tcl  Figures of long records in long and short windows
# ------------------------------------------------------------------------
# Usage: windows.tcl gain|offset|iip3|iip3_iq|quadrature RAW ...
#        windows.tcl trim RUN_FOLDER ...
# Each record is measured in the window that the benches used before and
# in the shorter one that they use now, so the two can be compared. The
# trim kind replays each folder's trim search on its records in both
# windows.

source [file join [file dirname [file normalize [info script]]] post.tcl]
source [file join [file dirname [file normalize [info script]]] trim.tcl]

# Offset window of the trim and dac benches before the present one
set previous_offset_window {trim_start 0.2e-6 lo_periods 4}

# Body evaluated with some of post's window settings changed
proc with_window {settings body} {
    set saved {}
    dict for {name value} $settings {
        lappend saved $name [set post::$name]
        set post::$name $value
    }
    set status [catch {uplevel 1 $body} result]
    foreach {name value} $saved {
        set post::$name $value
    }
    if {$status} {
        error $result
    }
    return $result
}

# Frequency of a pure sine record from its rising zero crossings
proc sine_hz {times values start} {
    set crossings {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {} && $time > $start && $previous_value < 0 && $value >= 0} {
            lappend crossings [expr {$previous_time + ($time - $previous_time) * -$previous_value / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {[llength $crossings] < 3} {
        error "fewer than 3 rising zero crossings after $start s"
    }
    return [expr {([llength $crossings] - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]
}

# Quadrature figures of one record over a number of IF periods
# The image's IF is read from the record's two RF sources, rounded to
# 10 kHz, so records with either image tone can be measured.
proc quadrature_window {raw periods} {
    set times [rawfile::vector $raw time]
    set wanted [sine_hz $times [rawfile::vector $raw emf_wanted] $post::settle]
    set image [sine_hz $times [rawfile::vector $raw emf_image] $post::settle]
    set image_if [expr {1e4 * round(($image - $wanted) / 1e4) - $post::if_hz}]
    set saved $quadrature::image_hz
    set quadrature::image_hz $image_if
    set status [catch {with_window [list iq_periods $periods] {post::quadrature_figures $raw}} figures]
    set quadrature::image_hz $saved
    if {$status} {
        error $figures
    }
    return [dict merge [dict create image_if_mhz [expr {1e-6 * $image_if}]] $figures]
}

# Outputs of a trim or dac record
proc offset_outputs {raw} {
    if {[catch {rawfile::vector $raw ifdiff}]} {
        return {ifi ifq}
    }
    return ifdiff
}

# Trim search replayed on a run folder's records
# The records are taken in the order the search made them, whatever code
# it asks for, and every code asked for is logged, so two replays that
# ask for the same codes have read the same records.
proc replay_trim {folder window} {
    global replay
    set paths [lsort -dictionary [glob -nocomplain -directory $folder trim_*.raw]]
    if {![llength $paths]} {
        error "$folder holds no trim records"
    }
    set replay [dict create records $paths next 0 codes {} window $window]
    set pair [expr {[offset_outputs [rawfile::read [lindex $paths 0]]] ne "ifdiff"}]

    if {$pair} {
        set results [trim::search_lockstep replay_offsets $trim::smallest_lsb {i q}]
        set codes [lmap path {i q} {dict get $results $path code}]
        foreach temperature $trim::hold_temperatures {
            lappend held [replay_offsets $codes]
        }
        set figures [dict create]
        foreach path {i q} index {0 1} {
            set result [dict get $results $path]
            dict set figures code_$path [dict get $result code]
            foreach name {raw offset repeat} {
                dict set figures ${name}_$path [dict get $result $name]
            }
            foreach temperature $trim::hold_temperatures offsets $held {
                dict set figures held_${temperature}_$path [lindex $offsets $index]
            }
        }
    } else {
        set result [trim::search replay_offsets $trim::smallest_lsb]
        set figures [dict create code [dict get $result code]]
        foreach name {raw offset repeat} {
            dict set figures $name [dict get $result $name]
        }
        foreach temperature $trim::hold_temperatures {
            dict set figures held_$temperature [replay_offsets [dict get $result code]]
        }
    }

    if {[dict get $replay next] != [llength $paths]} {
        error "$folder: the replay read [dict get $replay next] of [llength $paths] records"
    }
    return [dict create figures $figures codes [dict get $replay codes]]
}

proc replay_offsets {codes} {
    global replay
    set next [dict get $replay next]
    if {$next >= [llength [dict get $replay records]]} {
        error "the replay asked for more records than the run made"
    }
    set raw [rawfile::read [lindex [dict get $replay records] $next]]
    dict set replay next [expr {$next + 1}]
    dict lappend replay codes $codes
    return [with_window [dict get $replay window] {
        lmap output [offset_outputs $raw] {post::offset $raw $output}
    }]
}

lassign $argv kind
set worst 0.0
foreach path [lrange $argv 1 end] {
    if {$kind eq "trim"} {
        set long  [replay_trim $path $previous_offset_window]
        set short [replay_trim $path [list trim_start $post::trim_start lo_periods $post::lo_periods]]
        set same [expr {[dict get $long codes] eq [dict get $short codes]}]
        puts [format "%s  codes %s" $path [expr {$same ? "same" : "DIFFER"}]]
        if {!$same} {
            puts "  before: [dict get $long codes]"
            puts "  now:    [dict get $short codes]"
            set worst Inf
        }
        dict for {name value} [dict get $long figures] {
            set present [dict get $short figures $name]
            if {[string match code* $name]} {
                puts [format "  %-12s  %+4d  %+4d" $name $value $present]
                if {$value != $present} {
                    set worst Inf
                }
                continue
            }
            set difference [expr {1e3 * ($present - $value)}]
            puts [format "  %-12s  %10.4f mV  %10.4f mV  %+.4f mV" $name [expr {1e3 * $value}] [expr {1e3 * $present}] $difference]
            set worst [expr {max($worst, abs($difference))}]
        }
        continue
    }
    set raw [rawfile::read $path]
    switch -- $kind {
        gain {
            set long  [with_window {settle 0.5e-6 if_periods 20} {post::conversion_gain $raw}]
            set short [with_window {settle 0.3e-6 if_periods 10} {post::conversion_gain $raw}]
            puts [format "%-70s  %8.4f dB  %8.4f dB  %+.4f dB" $path $long $short [expr {$short - $long}]]
        }
        offset {
            foreach output [offset_outputs $raw] {
                set long  [expr {1e3 * [with_window $previous_offset_window {post::offset $raw $output}]}]
                set short [expr {1e3 * [post::offset $raw $output]}]
                puts [format "%-70s  %-6s %9.4f mV  %9.4f mV  %+.4f mV" $path $output $long $short [expr {$short - $long}]]
                set worst [expr {max($worst, abs($short - $long))}]
            }
            continue
        }
        iip3 - iip3_iq {
            set outputs [expr {$kind eq "iip3" ? "ifdiff" : "ifi ifq"}]
            foreach output $outputs {
                set long  [dict get [with_window {iip3_span 10e-6} {post::iip3_figures $raw $output}] iip3_mv]
                set short [dict get [with_window {iip3_span 5e-6} {post::iip3_figures $raw $output}] iip3_mv]
                puts [format "%-70s  %-4s %8.3f mV  %8.3f mV  %+.3f mV" $path $output $long $short [expr {$short - $long}]]
                set worst [expr {max($worst, abs($short - $long))}]
            }
            continue
        }
        quadrature {
            # A record is read over 20 IF periods where it is long enough,
            # and over 10 where the image lies two or more bins of that
            # window from the wanted tone.
            set times [rawfile::vector $raw time]
            set windows {}
            if {[lindex $times end] >= $post::settle + 20 / $post::if_hz} {
                dict set windows 20 [quadrature_window $raw 20]
            }
            set figures [quadrature_window $raw 10]
            if {[dict get $figures image_if_mhz] * 1e6 - $post::if_hz >= 2 * $post::if_hz / 10 - 1e3} {
                dict set windows 10 $figures
            }
            puts [format "%s  image IF %.2f MHz, IF periods %s" $path [dict get $figures image_if_mhz] [join [dict keys $windows] " and "]]
            dict for {name value} $figures {
                if {$name eq "image_if_mhz"} {
                    continue
                }
                set line [format "  %-17s" $name]
                foreach periods [dict keys $windows] {
                    append line [format "  %10.4f" [dict get $windows $periods $name]]
                }
                if {[dict size $windows] == 2} {
                    set difference [expr {[dict get $windows 10 $name] - [dict get $windows 20 $name]}]
                    append line [format "  %+.4f" $difference]
                    if {$name in {irr_db phase_error_deg gain_error_db cg_i_db cg_q_db}} {
                        set worst [expr {max($worst, abs($difference))}]
                    }
                }
                puts $line
            }
            continue
        }
        default {
            puts stderr "usage: windows.tcl gain|offset|iip3|iip3_iq|quadrature RAW ... or windows.tcl trim RUN_FOLDER ..."
            exit 2
        }
    }
    set worst [expr {max($worst, abs($short - $long))}]
}
puts "largest difference $worst"
