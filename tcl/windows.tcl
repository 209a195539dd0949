# ------------------------------------------------------------------------
# windows.tcl  Figures of long records in long and short windows
# ------------------------------------------------------------------------
# Usage: windows.tcl gain|offset|iip3|iip3_iq RAW ...
# Each record is measured in the window that the benches used before and
# in the shorter one that they use now, so the two can be compared.

source [file join [file dirname [file normalize [info script]]] post.tcl]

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

lassign $argv kind
set worst 0.0
foreach path [lrange $argv 1 end] {
    set raw [rawfile::read $path]
    switch -- $kind {
        gain {
            set long  [with_window {settle 0.5e-6 if_periods 20} {post::conversion_gain $raw}]
            set short [with_window {settle 0.3e-6 if_periods 10} {post::conversion_gain $raw}]
            puts [format "%-70s  %8.4f dB  %8.4f dB  %+.4f dB" $path $long $short [expr {$short - $long}]]
        }
        offset {
            set long  [expr {1e3 * [with_window {trim_start 0.2e-6 lo_periods 10} {post::offset $raw}]}]
            set short [expr {1e3 * [with_window {trim_start 0.2e-6 lo_periods 4} {post::offset $raw}]}]
            puts [format "%-70s  %9.4f mV  %9.4f mV  %+.4f mV" $path $long $short [expr {$short - $long}]]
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
        default {
            puts stderr "usage: windows.tcl gain|offset|iip3|iip3_iq RAW ..."
            exit 2
        }
    }
    set worst [expr {max($worst, abs($short - $long))}]
}
puts "largest difference $worst"
