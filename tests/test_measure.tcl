# ------------------------------------------------------------------------
# test_measure.tcl  Tone, IIP3, noise, offset and worst-of measurements
# ------------------------------------------------------------------------

# Synthetic record
# Time steps alternate between 0.1 and 0.05 ns so the trapezoid weights
# are exercised as on ngspice's uneven steps.
proc synthetic {stop expression} {
    set times {}
    set values {}
    set time 0.0
    set index 0
    while {$time <= $stop} {
        lappend times $time
        lappend values [apply [list t $expression] $time]
        set time [expr {$time + ($index % 2 ? 0.05e-9 : 0.1e-9)}]
        incr index
    }
    return [list $times $values]
}

set tau [expr {2 * 3.14159265358979324}]

harness::case "tone of two sines returns each amplitude" {
    lassign [synthetic 2.4e-6 "expr {0.3 * cos($tau * 10.7e6 * \$t) + 0.1 * sin($tau * 29.7e6 * \$t) + 0.2}"] times values
    harness::near [measure::tone $times $values 10.7e6 0.5e-6 [expr {0.5e-6 + 20 / 10.7e6}]] 0.3 0.3e-3 "10.7 MHz"
    harness::near [measure::tone $times $values 29.7e6 0.5e-6 [expr {0.5e-6 + 20 / 10.7e6}]] 0.1 0.2e-3 "29.7 MHz"
}

harness::case "tone window outside the record fails" {
    lassign [synthetic 1e-6 {expr {sin($t)}}] times values
    harness::fails {measure::tone $times $values 10.7e6 0.5e-6 2e-6} *outside*
}

proc two_tone_cubic {a1 a3 amplitude t} {
    set tau [expr {2 * 3.14159265358979324}]
    set x [expr {$amplitude * (cos($tau * 10.6e6 * $t) + cos($tau * 10.8e6 * $t))}]
    return [expr {$a1 * $x - $a3 * $x * $x * $x}]
}

harness::case "iip3 of a known cubic" {
    set a1 1.0
    set a3 0.1
    set amplitude 0.05
    lassign [synthetic 10.6e-6 "two_tone_cubic $a1 $a3 $amplitude \$t"] times values
    foreach name {low high im3_low im3_high} hz {10.6e6 10.8e6 10.4e6 11.0e6} {
        set tone($name) [measure::tone $times $values $hz 0.5e-6 10.5e-6 rect]
    }
    set expected [expr {sqrt(4.0 * $a1 / (3.0 * $a3))}]
    harness::near [measure::iip3 $amplitude $tone(low) $tone(high) $tone(im3_low) $tone(im3_high)] $expected [expr {0.01 * $expected}] IIP3
}

harness::case "iip3 takes the worse side in both orders" {
    harness::near [measure::iip3 0.1 1.0 1.0 0.01 0.04] 0.5 1e-12 "high side worse"
    harness::near [measure::iip3 0.1 1.0 1.0 0.04 0.01] 0.5 1e-12 "low side worse"
}

harness::case "worst picks in both orders" {
    harness::near [measure::worst largest {1.5 3.5}] 3.5 0 largest
    harness::near [measure::worst largest {3.5 1.5}] 3.5 0 "largest reversed"
    harness::near [measure::worst smallest {1.5 3.5}] 1.5 0 smallest
    harness::near [measure::worst smallest {3.5 1.5}] 1.5 0 "smallest reversed"
    harness::fails {measure::worst largest {}} *empty*
}

harness::case "noise factor of a known output noise and gain" {
    set gain 2.0
    set reference [expr {4 * 1.380649e-23 * 290.0 * 200.0 * 2 * $gain * $gain}]
    set densities [list [expr {3.0 * $reference}] [expr {5.0 * $reference}]]
    harness::near [measure::db [measure::noise_factor $densities $gain 200.0]] [expr {10 * log10(4.0)}] 1e-9 "NF dB"
    harness::fails {measure::noise_factor {} $gain 200.0} *phases*
    harness::fails {measure::noise_factor {-1e-18} $gain 200.0} *not\ positive*
}

harness::case "mean over whole LO periods removes the ripple" {
    lassign [synthetic 0.6e-6 "expr {3e-3 + 0.05 * sin($tau * 29.7e6 * \$t) + 0.02 * sin($tau * 59.4e6 * \$t)}"] times values
    harness::near [measure::mean $times $values 0.2e-6 10 [expr {1 / 29.7e6}]] 3e-3 2e-6 offset
}

harness::case "conversion gain in dB" {
    harness::near [measure::gain_db 0.05 0.01] [expr {20 * log10(5)}] 1e-12 gain
    harness::fails {measure::gain_db 0.05 0} *positive*
}

# A trapezoid at 40 MHz that rises in 2 ns and falls in 1 ns, 1.2 V pp
proc trapezoid {t} {
    set period 25e-9
    set phase [expr {fmod($t, $period)}]
    if {$phase < 2.5e-9} {
        return [expr {-0.6 + 1.2 * $phase / 2.5e-9}]
    } elseif {$phase < 12.5e-9} {
        return 0.6
    } elseif {$phase < 13.75e-9} {
        return [expr {0.6 - 1.2 * ($phase - 12.5e-9) / 1.25e-9}]
    }
    return -0.6
}

harness::case "edges of a known trapezoid" {
    lassign [synthetic 0.31e-6 {trapezoid $t}] times values
    set edges [measure::edges $times $values 0.1e-6 0.3e-6]
    harness::near [dict get $edges rise] 2e-9 0.02e-9 "rise time"
    harness::near [dict get $edges fall] 1e-9 0.02e-9 "fall time"
    harness::near [dict get $edges swing] 1.2 1e-3 swing
}

harness::case "edges of a flat record fail" {
    lassign [synthetic 0.31e-6 {expr {0.5}}] times values
    harness::fails {measure::edges $times $values 0.1e-6 0.3e-6} *no\ swing*
}

harness::case "conversion gain of a known record" {
    lassign [synthetic 2.4e-6 "expr {0.01 * sin($tau * 19e6 * \$t)}"] times emf
    lassign [synthetic 2.4e-6 "expr {0.05 * cos($tau * 10.7e6 * \$t) + 0.02 * cos($tau * 59.4e6 * \$t) + 1.2}"] times output
    set raw [dict create vectors [dict create time $times emf $emf ifdiff $output]]
    harness::near [post::conversion_gain $raw] [expr {20 * log10(5.0)}] 0.01 "gain dB"
}

# One pole at 31 MHz, 40 points a decade from 1 MHz to 1 GHz
proc single_pole {pole} {
    set frequencies {}
    set response {}
    for {set point 0} {$point <= 120} {incr point} {
        set frequency [expr {1e6 * pow(10.0, $point / 40.0)}]
        set ratio [expr {$frequency / $pole}]
        set denominator [expr {1.0 + $ratio * $ratio}]
        lappend frequencies [list $frequency 0.0]
        lappend response [list [expr {2.0 / $denominator}] [expr {-2.0 * $ratio / $denominator}]]
    }
    return [list $frequencies $response]
}

harness::case "pole of a single-pole response" {
    lassign [single_pole 31e6] frequencies response
    harness::near [measure::pole $frequencies $response] 31e6 0.3e6 pole
    lassign [single_pole 62e6] frequencies response
    harness::near [measure::pole $frequencies $response] 62e6 0.6e6 "doubled pole"
}

harness::case "pole of a flat or short response fails" {
    harness::fails {measure::pole {{1e6 0} {1e7 0}} {{1 0} {1 0}}} *never\ falls*
    harness::fails {measure::pole {{1e6 0}} {{1 0}}} *two\ or\ more*
}

harness::case "phase samples of a known sine" {
    lassign [synthetic 0.2e-6 "expr {0.6 * sin($tau * 29.7e6 * \$t)}"] times values
    set levels [measure::phase_samples $times $values 0.1e-6 [expr {1 / 29.7e6}] 8]
    foreach level $levels k {0 1 2 3 4 5 6 7} {
        set expected [expr {0.6 * sin($tau * 29.7e6 * 0.1e-6 + $tau * ($k + 0.5) / 8)}]
        harness::near $level $expected 2e-3 "sample $k"
    }
}

harness::case "phase samples outside the record fail" {
    lassign [synthetic 0.1e-6 {expr {sin($t)}}] times values
    harness::fails {measure::phase_samples $times $values 0.09e-6 [expr {1 / 29.7e6}] 32} *outside*
}

# A limiter's transfer, 0.6 tanh(x / 11 mV), swept from -60 to 60 mV
proc limiter_sweep {} {
    set inputs {}
    set outputs {}
    for {set k -120} {$k <= 120} {incr k} {
        set x [expr {$k * 0.5e-3}]
        lappend inputs $x
        lappend outputs [expr {0.6 * tanh($x / 11e-3)}]
    }
    return [list $inputs $outputs]
}

harness::case "inverse of a known limiter" {
    lassign [limiter_sweep] inputs outputs
    set targets {-0.55 -0.3 0.0 0.1 0.46 0.59}
    foreach level [measure::invert $inputs $outputs $targets] target $targets {
        set ratio [expr {$target / 0.6}]
        set expected [expr {11e-3 * 0.5 * log((1 + $ratio) / (1 - $ratio))}]
        harness::near $level $expected [expr {2e-3 * abs($expected) + 2e-5}] "input for $target"
    }
    set falling [lmap value $outputs {expr {-$value}}]
    harness::near [lindex [measure::invert $inputs $falling {0.3}] 0] [expr {-11e-3 * 0.5 * log(3.0)}] 2e-5 "falling transfer"
}

harness::case "inverse holds a small overshoot at the end" {
    lassign [limiter_sweep] inputs outputs
    set top [lindex $outputs end]
    harness::near [lindex [measure::invert $inputs $outputs [list [expr {$top + 0.005}]] 0.01] 0] 0.06 1e-12 "held level"
    harness::fails {measure::invert $inputs $outputs [list [expr {$top + 0.005}]]} *outside*
}

harness::case "inverse of a transfer that turns back fails" {
    lassign [limiter_sweep] inputs outputs
    lset outputs 200 [expr {[lindex $outputs 199] - 1e-3}]
    harness::fails {measure::invert $inputs $outputs {0.2}} *not\ monotonic*
}

harness::case "inverse beyond a truncated transfer fails" {
    lassign [limiter_sweep] inputs outputs
    set inputs [lrange $inputs 0 130]
    set outputs [lrange $outputs 0 130]
    harness::fails {measure::invert $inputs $outputs {0.4}} *outside*
    harness::fails {measure::invert $inputs $outputs {0.4} 0.01} *outside*
    harness::fails {measure::invert {0 1} {0 1} {0.5}} *three\ or\ more*
}

# Divider output that grows from the operating point
# A 20 MHz square-like wave whose envelope grows by e every 10 ns from
# 1 uV and is clipped at 0.6 V, as a latch ring's output is.
proc growing_ring {t} {
    set envelope [expr {min(0.6, 1e-6 * exp($t / 10e-9))}]
    return [expr {$envelope * tanh(5.0 * sin(2 * 3.14159265358979324 * 20e6 * $t))}]
}

harness::case "start-up of a growing ring" {
    lassign [synthetic 0.4e-6 {growing_ring $t}] times values
    set start [measure::full_swing_time $times $values 0.9]
    set reached [expr {10e-9 * log(0.9 * 0.6 / 1e-6 * 1.0 / tanh(5.0))}]
    if {$start < $reached - 25e-9 || $start > $reached} {
        error "start $start s, envelope reaches 90 percent at $reached s"
    }
    harness::near [expr {$start / 25e-9}] [expr {round($start / 25e-9)}] 1e-3 "start in half periods"
}

harness::case "start-up of a ring that never settles fails" {
    lassign [synthetic 0.4e-6 {expr {1e-6 * exp($t / 40e-9) * sin(2 * 3.14159265358979324 * 20e6 * $t)}}] times values
    harness::fails {measure::full_swing_time $times $values 0.9} *does\ not\ end*
    lassign [synthetic 0.04e-6 {growing_ring $t}] times values
    harness::fails {measure::full_swing_time $times $values 0.9} *fewer\ than\ eight*
}
