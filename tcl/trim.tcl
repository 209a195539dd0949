# ------------------------------------------------------------------------
# trim.tcl  Production offset trim search
# ------------------------------------------------------------------------

namespace eval trim {
    variable largest 31
    variable repeat_volts 10e-6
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
    return [dict create code [expr {$direction * $kept}] offset $kept_offset raw $raw]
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

# Commands of one offset run at a signed code: the TRIM sources are
# stepped by alter, so the circuit and its mismatch draw stay as parsed
proc trim::run_commands {code supply raw} {
    set commands {}
    foreach level [bits $code] pin {0 1 2 3 4 5} {
        lappend commands "alter vtrim$pin dc = [expr {$level * $supply}]"
    }
    lappend commands "tran 0.1n 0.34u 0 0.1n" "let ifdiff = v(ifp) - v(ifn)" "write $raw ifdiff"
    return $commands
}
