# ------------------------------------------------------------------------
# harness.tcl  Test cases, checks and the closing count
# ------------------------------------------------------------------------

namespace eval harness {
    variable passed 0
    variable failed {}
    variable missed {}
    variable listed {}
}

proc harness::listed_misses {path} {
    variable listed
    if {[file exists $path]} {
        set channel [open $path]
        foreach line [split [read $channel] \n] {
            set line [string trim $line]
            if {$line ne "" && ![string match #* $line]} {
                lappend listed [lindex $line 0]
            }
        }
        close $channel
    }
}

# Run one case; its body raises an error to fail
proc harness::case {name body} {
    variable passed
    variable failed
    variable missed
    variable listed
    if {[catch {uplevel 1 $body} message]} {
        if {$name in $listed} {
            lappend missed $name
            puts "miss  $name: $message"
        } else {
            lappend failed $name
            puts "FAIL  $name: $message"
        }
    } else {
        incr passed
        puts "ok    $name"
    }
}

proc harness::near {value expected tolerance {what value}} {
    if {abs($value - $expected) > $tolerance} {
        error "$what is $value, expected $expected within $tolerance"
    }
}

proc harness::fails {body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        error "did not fail"
    }
    if {![string match -nocase $pattern $message]} {
        error "failed for another reason: $message"
    }
}

proc harness::report {} {
    variable passed
    variable failed
    variable missed
    if {[llength $missed]} {
        puts "listed misses: [join $missed {, }]"
    }
    puts "$passed passed, [llength $failed] failed"
    return [expr {[llength $failed] ? 1 : 0}]
}
