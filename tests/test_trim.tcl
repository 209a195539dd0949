# ------------------------------------------------------------------------
# test_trim.tcl  Trim search and DAC figures on known DACs
# ------------------------------------------------------------------------

# A DAC model: offset in volts for a signed code
proc linear_dac {raw lsb code} {
    expr {$raw + $code * $lsb}
}

proc wrong_sign_dac {raw lsb code} {
    expr {$raw - $code * $lsb}
}

# Code 0 reads differently the second time, as a new mismatch draw would.
proc drifting_dac {raw lsb code} {
    global drift_reads
    if {$code == 0} {
        incr drift_reads
        return [expr {$raw + ($drift_reads > 1 ? 50e-6 : 0)}]
    }
    expr {$raw + $code * $lsb}
}

harness::case "trim of a 5 mV offset ends inside half an LSB" {
    set result [trim::search {linear_dac 5e-3 1.5e-3} 1.0e-3]
    harness::near [dict get $result offset] 0 0.75e-3 "trimmed offset"
    if {[dict get $result code] != -3} {
        error "code [dict get $result code], expected -3"
    }
}

harness::case "trim of a negative offset picks a positive code" {
    set result [trim::search {linear_dac -20.4e-3 1.5e-3} 1.0e-3]
    harness::near [dict get $result offset] 0 0.75e-3 "trimmed offset"
    if {[dict get $result code] != 14} {
        error "code [dict get $result code], expected 14"
    }
}

harness::case "trim with a step of the wrong sign fails" {
    harness::fails {trim::search {wrong_sign_dac 5e-3 1.5e-3} 1.0e-3} *against*
}

harness::case "trim whose code 0 changes on repeat fails" {
    set drift_reads 0
    harness::fails {trim::search {drifting_dac 5e-3 1.5e-3} 1.0e-3} *code\ 0*
}

harness::case "trim beyond full scale fails as out of range" {
    harness::fails {trim::search {linear_dac 60e-3 1.5e-3} 1.0e-3} *out\ of\ range*
}

harness::case "trim just inside full scale keeps code 31" {
    set result [trim::search {linear_dac -46.8e-3 1.5e-3} 1.0e-3]
    if {[dict get $result code] != 31} {
        error "code [dict get $result code], expected 31"
    }
}

harness::case "trim pin levels of signed codes" {
    if {[trim::bits -5] ne {1 0 1 0 0 1}} {
        error "code -5 gave [trim::bits -5]"
    }
    if {[trim::bits 18] ne {0 1 0 0 1 0}} {
        error "code 18 gave [trim::bits 18]"
    }
    harness::fails {trim::bits 32} *outside*
}

# Two outputs in lock step
# Each output reads its own DAC model at its own code, and every call is
# one transient of both.
proc pair_dac {models codes} {
    global pair_calls
    lappend pair_calls $codes
    set offsets {}
    foreach model $models code $codes {
        lappend offsets [{*}$model $code]
    }
    return $offsets
}

proc counted_dac {model code} {
    global single_calls
    incr single_calls
    {*}$model $code
}

harness::case "lock-step trim ends both outputs inside half an LSB" {
    set pair_calls {}
    set results [trim::search_lockstep {pair_dac {{linear_dac 5e-3 1.3e-3} {linear_dac -20.4e-3 1.6e-3}}} 1.0e-3 {i q}]
    harness::near [dict get $results i offset] 0 0.65e-3 "I offset"
    harness::near [dict get $results q offset] 0 0.8e-3 "Q offset"
    if {[dict get $results i code] != -4 || [dict get $results q code] != 13} {
        error "codes [dict get $results i code] and [dict get $results q code], expected -4 and 13"
    }
}

harness::case "lock-step trim takes as many transients as the longer search" {
    set lengths {}
    foreach model {{linear_dac 5e-3 1.3e-3} {linear_dac -46.8e-3 1.5e-3}} {
        set single_calls 0
        trim::search [list counted_dac $model] 1.0e-3
        lappend lengths $single_calls
    }
    if {[lindex $lengths 0] == [lindex $lengths 1]} {
        error "both searches take [lindex $lengths 0] runs, so the case shows nothing"
    }

    set pair_calls {}
    set results [trim::search_lockstep {pair_dac {{linear_dac 5e-3 1.3e-3} {linear_dac -46.8e-3 1.5e-3}}} 1.0e-3 {i q}]
    if {[llength $pair_calls] != [tcl::mathfunc::max {*}$lengths]} {
        error "[llength $pair_calls] transients for searches of $lengths"
    }
    if {[dict get $results q code] != 31 || [lindex $pair_calls end 1] != 31} {
        error "Q ended at [dict get $results q code] and read [lindex $pair_calls end 1] last, expected 31 held"
    }
}

harness::case "lock-step trim with a wrong step on Q fails and names Q" {
    set pair_calls {}
    harness::fails {
        trim::search_lockstep {pair_dac {{linear_dac 5e-3 1.5e-3} {wrong_sign_dac -8e-3 1.5e-3}}} 1.0e-3 {i q}
    } {output q:*against*}
}

harness::case "lock-step trim whose I code 0 changes on repeat fails" {
    set pair_calls {}
    set drift_reads 0
    harness::fails {
        trim::search_lockstep {pair_dac {{drifting_dac 5e-3 1.5e-3} {linear_dac -8e-3 1.5e-3}}} 1.0e-3 {i q}
    } {output i:*code 0*}
}

harness::case "trim run commands of one mixer and of the I and Q pair" {
    set single [trim::run_commands -5 3.3 one.raw]
    set expected {
        {alter vtrim0 dc = 3.3} {alter vtrim1 dc = 0.0} {alter vtrim2 dc = 3.3}
        {alter vtrim3 dc = 0.0} {alter vtrim4 dc = 0.0} {alter vtrim5 dc = 3.3}
        {tran 0.25n 0.22u 0 0.25n} {let ifdiff = v(ifp) - v(ifn)} {write one.raw ifdiff}
    }
    if {$single ne [list {*}$expected]} {
        error "one mixer gave $single"
    }

    set pair [trim::run_commands {-5 18} 3.3 pair.raw {i q} {"option temp=85"}]
    foreach line {
        {alterparam trimi5_v = 3.3} {alterparam trimq1_v = 3.3} {alterparam trimq5_v = 0.0}
        {let ifi = v(ifip) - v(ifin)} {let ifq = v(ifqp) - v(ifqn)}
    } {
        if {$line ni $pair} {
            error "pair commands lack '$line'"
        }
    }
    if {[lrange $pair 12 13] ne {reset {option temp=85}}} {
        error "pair commands do not reset and set the temperature after the levels: [lrange $pair 12 13]"
    }
    if {[lindex $pair end] ne "write pair.raw ifi ifq" || [llength $pair] != 18} {
        error "pair commands end with '[lindex $pair end]' after [llength $pair] lines"
    }
    harness::fails {trim::run_commands {1 2} 3.3 pair.raw} *codes*
}

# DAC bench figures
proc dac_offsets {lsb_positive lsb_negative {swap_low_bits 0}} {
    set offsets {}
    foreach code {0 1 -1 2 -2 4 -4 8 -8 15 -15 16 -16 31 -31} {
        set magnitude [expr {abs($code)}]
        if {$swap_low_bits} {
            set magnitude [expr {($magnitude & ~3) | (($magnitude & 1) << 1) | (($magnitude >> 1) & 1)}]
        }
        set lsb [expr {$code < 0 ? $lsb_negative : $lsb_positive}]
        dict set offsets $code [expr {0.4e-3 + ($code < 0 ? -1 : 1) * $magnitude * $lsb}]
    }
    return $offsets
}

harness::case "dac figures of an ideal DAC" {
    set figures [post::dac_figures [dac_offsets 1.5e-3 1.4e-3]]
    harness::near [dict get $figures lsb_mv] 1.5 1e-9 "lsb_mv"
    harness::near [dict get $figures weight_error_lsb] 0 1e-9 "weight error"
}

harness::case "dac figures take the larger sign in both orders" {
    harness::near [dict get [post::dac_figures [dac_offsets 1.2e-3 1.7e-3]] lsb_mv] 1.7 1e-9 "negative larger"
    harness::near [dict get [post::dac_figures [dac_offsets 1.7e-3 1.2e-3]] lsb_mv] 1.7 1e-9 "positive larger"
}

harness::case "dac with one dead sign fails" {
    harness::fails {post::dac_figures [dac_offsets 1.5e-3 0]} *not\ positive*
}

harness::case "dac with swapped low bits shows a weight error" {
    set figures [post::dac_figures [dac_offsets 1.5e-3 1.5e-3 1]]
    if {[dict get $figures weight_error_lsb] < 0.5} {
        error "weight error [dict get $figures weight_error_lsb] LSB passes"
    }
    harness::near [dict get $figures lsb_mv] 3.0 1e-9 "lsb_mv from the +1 step"
}
