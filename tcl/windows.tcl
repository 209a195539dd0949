# ------------------------------------------------------------------------
# windows.tcl  Figures of long records in long and short windows
# ------------------------------------------------------------------------
# Usage: windows.tcl gain|offset RAW ...
# Each record is measured in the window that the benches used before and
# in the shorter one that they use now, so the two can be compared.

source [file join [file dirname [file normalize [info script]]] post.tcl]

proc with_window {settle periods body} {
    set saved [list $post::settle $post::if_periods]
    set post::settle $settle
    set post::if_periods $periods
    set status [catch {uplevel 1 $body} result]
    lassign $saved post::settle post::if_periods
    if {$status} {
        error $result
    }
    return $result
}

proc with_offset_window {start periods body} {
    set saved [list $post::trim_start $post::lo_periods]
    set post::trim_start $start
    set post::lo_periods $periods
    set status [catch {uplevel 1 $body} result]
    lassign $saved post::trim_start post::lo_periods
    if {$status} {
        error $result
    }
    return $result
}

lassign $argv kind
set worst 0.0
foreach path [lrange $argv 1 end] {
    set raw [rawfile::read $path]
    switch -- $kind {
        gain {
            set long  [with_window 0.5e-6 20 {post::conversion_gain $raw}]
            set short [with_window 0.3e-6 10 {post::conversion_gain $raw}]
            puts [format "%-70s  %8.4f dB  %8.4f dB  %+.4f dB" $path $long $short [expr {$short - $long}]]
        }
        offset {
            set long  [expr {1e3 * [with_offset_window 0.2e-6 10 {post::offset $raw}]}]
            set short [expr {1e3 * [with_offset_window 0.2e-6 4 {post::offset $raw}]}]
            puts [format "%-70s  %9.4f mV  %9.4f mV  %+.4f mV" $path $long $short [expr {$short - $long}]]
        }
        default {
            puts stderr "usage: windows.tcl gain|offset RAW ..."
            exit 2
        }
    }
    set worst [expr {max($worst, abs($short - $long))}]
}
puts "largest difference $worst"
