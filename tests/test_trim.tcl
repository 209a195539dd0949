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
