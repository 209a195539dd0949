# ------------------------------------------------------------------------
# bench_times.tcl  Run time of each bench of a sign-off run
# ------------------------------------------------------------------------
# Usage: bench_times.tcl SPEC_FOLDER
# Each run of a bench has its own folder under SPEC_FOLDER/BENCH. A run's
# time is taken from its files, from the first one written to the last.

if {$argc != 1 || ![file isdirectory [lindex $argv 0]]} {
    puts stderr "usage: bench_times.tcl SPEC_FOLDER"
    exit 2
}

puts [format "%-10s %5s %12s %10s %10s" bench runs core_seconds longest_s mean_s]
foreach bench [lsort [glob -nocomplain -types d -directory [lindex $argv 0] *]] {
    set durations {}
    foreach run [glob -nocomplain -types d -directory $bench *] {
        set times [lmap path [glob -nocomplain -types f -directory $run *] {file mtime $path}]
        if {[llength $times] < 2} {
            puts stderr "bench_times: $run holds fewer than two files"
            exit 1
        }
        lappend durations [expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}]
    }
    if {![llength $durations]} {
        continue
    }
    set total [tcl::mathop::+ {*}$durations]
    puts [format "%-10s %5d %12d %10d %10.0f" [file tail $bench] [llength $durations] $total \
        [tcl::mathfunc::max {*}$durations] [expr {double($total) / [llength $durations]}]]
}
