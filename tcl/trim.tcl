# ------------------------------------------------------------------------
# trim.tcl  Production offset trim search
# ------------------------------------------------------------------------

namespace eval trim {
    variable largest      31
    variable repeat_volts 10e-6
    variable step         0.25n
    variable stop         0.22u
    variable serial       0

    # Smallest LSB at the IF output over the corners, with margin. Every
    # trial must move the offset by half of it.
    variable smallest_lsb 1.0e-3
    variable hold_temperatures {-20 85}
}

proc trim::Sign {number} {
    expr {$number > 0 ? 1 : ($number < 0 ? -1 : 0)}
}

# Search
# measure is a command prefix that returns V(IFP) - V(IFN) in volts for a
# signed code. lsb is the smallest LSB expected, in volts; every trial must
# move the offset by half of it in the direction of its step.
proc trim::search {measure lsb} {
    variable largest
    variable repeat_volts
    if {$lsb <= 0} {
        error "trim needs a positive LSB"
    }

    set raw [{*}$measure 0]
    set direction [expr {$raw > 0 ? -1 : 1}]
    set kept 0
    set kept_offset $raw

    foreach bit {16 8 4 2 1} {
        set trial [expr {$kept + $bit}]
        set offset [{*}$measure [expr {$direction * $trial}]]
        set moved [expr {($offset - $kept_offset) * $direction}]
        if {$moved < 0.5 * $lsb} {
            error [format "trial code %+d moved the offset by %.3f mV against a step of %d LSB" \
                [expr {$direction * $trial}] [expr {1e3 * $moved}] $bit]
        }
        if {[Sign $offset] == [Sign $raw]} {
            set kept $trial
            set kept_offset $offset
        }
    }

    if {$kept < $largest} {
        set neighbour [{*}$measure [expr {$direction * ($kept + 1)}]]
        if {abs($neighbour) < abs($kept_offset)} {
            incr kept
            set kept_offset $neighbour
        }
    } elseif {[Sign $kept_offset] == [Sign $raw] && abs($kept_offset) > 0.5 * $lsb} {
        error [format "offset out of range: %.3f mV remain at full scale" [expr {1e3 * $kept_offset}]]
    }

    set repeat [{*}$measure 0]
    if {abs($repeat - $raw) > $repeat_volts} {
        error [format "code 0 read %.6f mV, then %.6f mV" [expr {1e3 * $raw}] [expr {1e3 * $repeat}]]
    }
    return [dict create code [expr {$direction * $kept}] offset $kept_offset raw $raw repeat $repeat]
}

# Lock-step search of several outputs
# measure takes a signed code for each name, in order, and returns the
# offsets in volts in that order. Every offset must depend on its own code
# alone. Each output runs trim::search in a coroutine of its own, and an
# output whose search has ended holds its code while the others go on.
proc trim::search_lockstep {measure lsb names} {
    variable serial
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "output names must differ: $names"
    }

    set searches [dict create]
    set states [dict create]
    try {
        foreach name $names {
            set search ::trim::lockstep[incr serial]
            dict set searches $name $search
            if {[catch {coroutine $search trim::Searcher $lsb} state]} {
                error "output $name: $state"
            }
            dict set states $name $state
        }

        while {1} {
            set codes {}
            set waiting {}
            dict for {name state} $states {
                lassign $state kind value
                if {$kind eq "wants"} {
                    lappend codes $value
                    lappend waiting $name
                } else {
                    lappend codes [dict get $value code]
                }
            }
            if {![llength $waiting]} {
                break
            }

            set offsets [{*}$measure $codes]
            if {[llength $offsets] != [llength $names]} {
                error "measure returned [llength $offsets] offsets for [llength $names] outputs"
            }
            foreach name $names offset $offsets {
                if {$name ni $waiting} {
                    continue
                }
                if {[catch {[dict get $searches $name] $offset} state]} {
                    error "output $name: $state"
                }
                dict set states $name $state
            }
        }
    } finally {
        dict for {name search} $searches {
            if {[llength [info commands $search]]} {
                rename $search {}
            }
        }
    }

    set results [dict create]
    dict for {name state} $states {
        dict set results $name [lindex $state 1]
    }
    return $results
}

# Body of one output's coroutine
proc trim::Searcher {lsb} {
    return [list done [search trim::Wanted $lsb]]
}

# Measure command inside a coroutine
# It hands the code to the driver and resumes with the offset.
proc trim::Wanted {code} {
    return [yield [list wants $code]]
}

# Pin levels of a signed code
proc trim::bits {code} {
    variable largest
    if {![string is integer -strict $code] || abs($code) > $largest} {
        error "code $code is outside -$largest to $largest"
    }
    set magnitude [expr {abs($code)}]
    set levels {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend levels [expr {($magnitude >> $bit) & 1}]
    }
    lappend levels [expr {$code < 0}]
    return $levels
}

# Commands of one offset run
# codes holds one signed code for each path. The path "" is the single
# mixer, whose trim sources vtrim0..5 are stepped by alter and whose
# output is ifdiff from ifp and ifn. A path such as i names the pair's
# pin levels trimi0_v..trimi5_v, which are parameters of step sources, so
# they are set by alterparam and reset, and the output ifi from ifip and
# ifin. The lines after_reset follow the reset, which clears options. In
# both cases the circuit keeps its mismatch draw.
proc trim::run_commands {codes supply raw {paths {""}} {after_reset {}}} {
    variable step
    variable stop
    if {[llength $codes] != [llength $paths]} {
        error "[llength $codes] codes for [llength $paths] trim paths"
    }

    set commands {}
    foreach code $codes path $paths {
        foreach level [bits $code] pin {0 1 2 3 4 5} {
            set volts [expr {$level * $supply}]
            if {$path eq ""} {
                lappend commands "alter vtrim$pin dc = $volts"
            } else {
                lappend commands "alterparam trim$path${pin}_v = $volts"
            }
        }
    }
    if {$paths ne {""}} {
        lappend commands "reset" {*}$after_reset
    }

    lappend commands "tran $step $stop 0 $step"
    set outputs {}
    foreach path $paths {
        set output [expr {$path eq "" ? "ifdiff" : "if$path"}]
        lappend commands "let $output = v(if${path}p) - v(if${path}n)"
        lappend outputs $output
    }
    lappend commands "write $raw [join $outputs]"
    return $commands
}
