# ------------------------------------------------------------------------
# records.tcl  Records of the long sweeps, from their run folders
# ------------------------------------------------------------------------
# Reads the figures that each run of a signoff sim sweep printed (post.log
# of a deck, command.log of a command bench) and writes one CSV a record.
# A run that printed no figure is written down as failed with its folder,
# never dropped; a record with no figure at all fails.
#
#   tclsh tcl/records.tcl compression RUNS OUT.csv
#   tclsh tcl/records.tcl iip3_lo     RUNS OUT.csv
#   tclsh tcl/records.tcl quadrature  RUNS OUT.csv


namespace eval records {}

# Figures printed in one run folder, as a dict
proc records::figures {folder} {
    set figures [dict create]
    foreach name {post.log command.log} {
        set path [file join $folder $name]
        if {![file readable $path]} {
            continue
        }
        set channel [open $path]
        foreach line [split [read $channel] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
                dict set figures $key $value
            }
        }
        close $channel
    }
    return $figures
}

# Run folders of one bench, with the value of a swept parameter in each
# name (CORNER_NAME_VALUE). Returns {corner value folder} triples.
proc records::runs {runs bench parameter} {
    set found {}
    foreach folder [lsort [glob -nocomplain -type d [file join $runs spec $bench *]]] {
        if {[regexp "^(.+)_${parameter}_(\[-0-9.e\]+)\$" [file tail $folder] -> corner value]} {
            lappend found [list $corner $value $folder]
        }
    }
    if {![llength $found]} {
        error "no run of $bench with $parameter in [file join $runs spec $bench]"
    }
    return [lsort -index 1 -real $found]
}

proc records::write {path header rows notes} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    foreach note $notes {
        puts $channel "# $note"
    }
    puts $channel $header
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
}

# Input 1 dB compression: conversion gain against RF level
proc records::compression {runs out} {
    set rows {}
    set points {}
    set failed {}
    foreach run [runs $runs mixer rf_amp] {
        lassign $run corner amplitude folder
        set figures [figures $folder]
        if {[dict exists $figures cg_db]} {
            lappend rows [list $corner [expr {1e3 * $amplitude}] [dict get $figures cg_db]]
            lappend points [list $amplitude [dict get $figures cg_db]]
        } else {
            lappend rows [list $corner [expr {1e3 * $amplitude}] failed]
            lappend failed [file tail $folder]
        }
    }
    if {[llength $points] < 2} {
        error "compression: fewer than two levels gave a gain"
    }
    set small [lindex $points 0 1]
    set result "not reached up to [expr {1e3 * [lindex $points end 0]}] mV peak"
    set last {}
    foreach point $points {
        lassign $point amplitude gain
        if {$last ne {} && $gain <= $small - 1.0} {
            lassign $last a0 g0
            set share [expr {($small - 1.0 - $g0) / ($gain - $g0)}]
            set at [expr {1e3 * exp(log($a0) + $share * (log($amplitude) - log($a0)))}]
            set result [format "%.0f mV peak differential" $at]
            break
        }
        set last $point
    }
    set notes [list "input 1 dB compression: $result (small-signal gain [format %.2f $small] dB)"]
    if {[llength $failed]} {
        lappend notes "runs that gave no figure: [join $failed {, }]"
    }
    write $out "corner,rf_amp_mv,cg_db" $rows $notes
    puts [lindex $notes 0]
}

# IIP3 against LO level
proc records::iip3_lo {runs out} {
    set rows {}
    set failed {}
    foreach run [runs $runs iip3 lo_amp] {
        lassign $run corner amplitude folder
        set figures [figures $folder]
        if {[dict exists $figures iip3_mv]} {
            lappend rows [list $corner [expr {1e3 * $amplitude}] [dict get $figures iip3_mv]]
        } else {
            lappend rows [list $corner [expr {1e3 * $amplitude}] failed]
            lappend failed [file tail $folder]
        }
    }
    if {[llength $failed] == [llength $rows]} {
        error "iip3_lo: no run gave an IIP3"
    }
    set notes {}
    if {[llength $failed]} {
        lappend notes "runs that gave no figure: [join $failed {, }]"
    }
    write $out "corner,lo_amp_mv,iip3_mv" [lsort -index 0 $rows] $notes
    foreach row [lsort -index 0 $rows] {
        puts [format "%-8s LO %3.0f mV  IIP3 %s mV" {*}$row]
    }
}

# Image rejection of many mismatch samples, with the phase error's RMS
# and the samples below 40 and 30 dB at each corner
proc records::quadrature {runs out} {
    set rows {}
    set failed {}
    set notes {}
    set folders [lsort -dictionary [glob -nocomplain -type d [file join $runs spec quadrature *_sample_*]]]
    if {![llength $folders]} {
        error "no mismatch sample of quadrature in [file join $runs spec quadrature]"
    }
    foreach folder $folders {
        if {![regexp {^([^_]+(?:_cold)?)(?:_.*)?_sample_([0-9]+)$} [file tail $folder] -> corner sample]} {
            error "unexpected run folder [file tail $folder]"
        }
        set figures [figures $folder]
        if {![dict exists $figures irr_db] || ![dict exists $figures phase_error_deg]} {
            lappend rows [list $corner $sample failed failed failed failed]
            lappend failed [file tail $folder]
            continue
        }
        set row [list $corner $sample]
        foreach name {irr_db phase_error_deg gain_error_db idd_ma} {
            lappend row [dict get $figures $name]
        }
        lappend rows $row
        lappend samples($corner) $row
    }
    if {![array size samples]} {
        error "quadrature: no sample gave a figure"
    }
    foreach corner [lsort [array names samples]] {
        set squares 0.0
        set worst {}
        set below40 0
        set below30 0
        foreach row $samples($corner) {
            lassign $row - sample irr phase
            set squares [expr {$squares + $phase * $phase}]
            if {$worst eq {} || $irr < [lindex $worst 1]} {
                set worst [list $sample $irr]
            }
            incr below40 [expr {$irr < 40}]
            incr below30 [expr {$irr < 30}]
        }
        set count [llength $samples($corner)]
        lappend notes [format "%s: %d samples, phase error %.3f degrees RMS, worst %.2f dB (sample %d), %d below 40 dB, %d below 30 dB" \
            $corner $count [expr {sqrt($squares / $count)}] [lindex $worst 1] [lindex $worst 0] $below40 $below30]
    }
    if {[llength $failed]} {
        lappend notes "runs that gave no figure: [join $failed {, }]"
    }
    write $out "corner,sample,irr_db,phase_error_deg,gain_error_db,idd_ma" $rows $notes
    foreach note $notes {
        puts $note
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv record runs out
    if {$record ni {compression iip3_lo quadrature} || $out eq ""} {
        puts stderr "usage: records.tcl compression|iip3_lo|quadrature RUNS OUT.csv"
        exit 2
    }
    if {[catch {records::$record $runs $out} message]} {
        puts stderr "records $record: $message"
        exit 1
    }
}
