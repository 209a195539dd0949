# ------------------------------------------------------------------------
# test_rules.tcl  Own LU.b and wide-metal rule script on small layouts
# ------------------------------------------------------------------------

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set rules  [file join $root layout rules.py]
set cases  [file join $work rule_cases]

# Run the script; returns its exit status and output
proc run_rules {python rules gds} {
    set status [catch {exec $python $rules $gds 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    set code [lindex [dict get $options -errorcode] 0]
    if {$code ne "CHILDSTATUS"} {
        error "rule script did not run: $output"
    }
    return [list [lindex [dict get $options -errorcode] 2] $output]
}

harness::case "rule layouts are written" {
    exec $python [file join $here cases rule_layouts.py] $cases
    if {[llength [glob -nocomplain [file join $cases *.gds]]] != 11} {
        error "expected 11 case layouts"
    }
}

foreach name {lub_met m1_met m1_short_run_met m3_met m2_wide10_met tm2_met} {
    harness::case "rules pass on $name" {
        lassign [run_rules $python $rules [file join $cases $name.gds]] status output
        if {$status != 0 || ![regexp {rules: 12 met, 0 broken} $output]} {
            error "status $status: $output"
        }
    }
}

foreach {name rule figure} {
    lub_broken        LU.b       45.1
    m1_broken         M1.wide    0.200
    m3_broken         M3.wide    0.220
    m2_wide10_broken  M2.wide10  0.500
    tm2_broken        TM2.wide   4.000
} {
    harness::case "rules fail $rule on $name" {
        lassign [run_rules $python $rules [file join $cases $name.gds]] status output
        if {$status != 1} {
            error "status $status, expected 1: $output"
        }
        if {![regexp -line "^FAIL +[string map {. \\.} $rule] +(\[0-9.\]+) um" $output -> measured]} {
            error "no failing $rule line: $output"
        }
        harness::near $measured $figure 0.06 "$rule figure"
        if {![regexp {rules: 11 met, 1 broken} $output]} {
            error "other rules broke too: $output"
        }
    }
}

harness::case "rules fail on a missing layout" {
    lassign [run_rules $python $rules [file join $cases absent.gds]] status output
    if {$status != 2} {
        error "status $status, expected 2"
    }
}

harness::case "rules fail on a garbled layout" {
    set path [file join $cases garbled.gds]
    set channel [open $path wb]
    puts -nonewline $channel "not a stream file"
    close $channel
    lassign [run_rules $python $rules $path] status output
    if {$status != 2} {
        error "status $status, expected 2"
    }
}
