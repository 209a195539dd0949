# ------------------------------------------------------------------------
# run.tcl  Runs every Tcl test of the measurement code
# ------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
source [file join $root tcl post.tcl]
source [file join $root tcl trim.tcl]
source [file join $root tcl quadrature.tcl]

harness::listed_misses [file join $here misses.txt]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ribmix-tests-[pid]]
file delete -force $work
file mkdir $work

foreach test [lsort [glob [file join $here test_*.tcl]]] {
    source $test
}

file delete -force $work
exit [harness::report]
