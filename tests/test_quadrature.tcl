# ------------------------------------------------------------------------
# test_quadrature.tcl  Image rejection of synthetic I and Q records
# ------------------------------------------------------------------------

# Quadrature records
# Both mixers are built from the mixing equations with a high-side LO at
# 29.7 MHz, the wanted tone at 19 MHz and the image tone at the bench's
# image IF above the LO (42.54 MHz).
# theta is the extra lag of the Q LO and psi the extra lag of the Q IF
# path, in degrees, and g the gain of Q over I. Time steps alternate
# between 0.1 and 0.05 ns as on ngspice's uneven steps.
proc quadrature_records {theta psi g {wanted_gain 2.0} {image_gain 2.0}} {
    set tau [expr {2 * 3.14159265358979324}]
    set degree [expr {$tau / 360.0}]
    set wanted_peak 0.01
    set image_peak  0.03
    set wanted_phase 0.7
    set image_phase  -1.9
    set wanted_q_shift [expr {(-90.0 - $theta - $psi) * $degree}]
    set image_q_shift  [expr {(90.0 + $theta - $psi) * $degree}]

    set image_if $::quadrature::image_hz
    set image_rf [expr {29.7e6 + $image_if}]

    set records [dict create times {} emf_wanted {} emf_image {} if_i {} if_q {}]
    set time 0.0
    set index 0
    while {$time <= 2.2e-6} {
        set wanted [expr {$tau * 10.7e6 * $time + $wanted_phase}]
        set image  [expr {$tau * $image_if * $time + $image_phase}]
        set feedthrough [expr {4e-3 * cos($tau * 29.7e6 * $time)}]
        dict lappend records times $time
        dict lappend records emf_wanted [expr {$wanted_peak * sin($tau * 19e6 * $time + 0.3)}]
        dict lappend records emf_image  [expr {$image_peak * cos($tau * $image_rf * $time - 1.1)}]
        dict lappend records if_i [expr {$wanted_gain * $wanted_peak * cos($wanted) \
            + $image_gain * $image_peak * cos($image) + $feedthrough + 2e-3}]
        dict lappend records if_q [expr {$g * $wanted_gain * $wanted_peak * cos($wanted + $wanted_q_shift) \
            + $g * $image_gain * $image_peak * cos($image + $image_q_shift) - $feedthrough - 1e-3}]
        set time [expr {$time + ($index % 2 ? 0.05e-9 : 0.1e-9)}]
        incr index
    }
    return $records
}

proc quadrature_figures {records {start 0.3e-6}} {
    set stop [expr {$start + $::post::iq_periods / 10.7e6}]
    return [quadrature::figures [dict get $records times] [dict get $records emf_wanted] \
        [dict get $records emf_image] [dict get $records if_i] [dict get $records if_q] $start $stop]
}

proc quadrature_swapped {records} {
    set if_i [dict get $records if_i]
    dict set records if_i [dict get $records if_q]
    dict set records if_q $if_i
    return $records
}

# Exact phasor expression of the rejection
proc quadrature_expected_irr {theta psi g} {
    set degree [expr {2 * 3.14159265358979324 / 360.0}]
    set wanted [expr {($theta + $psi) * $degree}]
    set image  [expr {($theta - $psi) * $degree}]
    set numerator   [expr {(1 + $g * cos($wanted)) ** 2 + ($g * sin($wanted)) ** 2}]
    set denominator [expr {(1 - $g * cos($image)) ** 2 + ($g * sin($image)) ** 2}]
    return [expr {10 * log10($numerator / $denominator)}]
}

set quadrature_first   [quadrature_records 1.0 -0.3 1.02]
set quadrature_second  [quadrature_records -2.0 1.2 0.95 2.2 2.1]
set quadrature_perfect [quadrature_records 0.0 0.0 1.0]

# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------

harness::case "quadrature pair with theta 1.0, psi -0.3 and g 1.02" {
    set figures [quadrature_figures $quadrature_first]
    harness::near [dict get $figures irr_db] [quadrature_expected_irr 1.0 -0.3 1.02] 0.1 IRR
    harness::near [dict get $figures cg_i_db] [expr {20 * log10(2.0)}] 0.01 "I gain"
    harness::near [dict get $figures cg_q_db] [expr {20 * log10(2.0 * 1.02)}] 0.01 "Q gain"
    harness::near [dict get $figures gain_error_db] [expr {20 * log10(1.02)}] 0.01 "gain error"
    harness::near [dict get $figures phase_error_deg] 0.7 0.01 "phase error"
}

# The wanted and image tones have their own conversion gains here, so
# their ratio adds to the rejection.
harness::case "quadrature pair near 30 dB with theta -2.0, psi 1.2 and g 0.95" {
    set figures [quadrature_figures $quadrature_second]
    set expected [expr {[quadrature_expected_irr -2.0 1.2 0.95] + 20 * log10(2.2 / 2.1)}]
    harness::near $expected 29.0 1.5 "expected IRR"
    harness::near [dict get $figures irr_db] $expected 0.1 IRR
    harness::near [dict get $figures cg_i_db] [expr {20 * log10(2.2)}] 0.01 "I gain"
    harness::near [dict get $figures cg_q_db] [expr {20 * log10(2.2 * 0.95)}] 0.01 "Q gain"
    harness::near [dict get $figures gain_error_db] [expr {20 * log10(0.95)}] 0.01 "gain error"
    harness::near [dict get $figures phase_error_deg] -0.8 0.01 "phase error"
}

harness::case "perfect quadrature pair rejects the image by more than 60 dB" {
    set figures [quadrature_figures $quadrature_perfect]
    if {[dict get $figures irr_db] <= 60} {
        error "IRR is [dict get $figures irr_db] dB"
    }
    harness::near [dict get $figures phase_error_deg] 0.0 0.01 "phase error"
    harness::near [dict get $figures gain_error_db] 0.0 0.01 "gain error"
}

# Swapping turns Y into j(I - jQ), which is the expression with g negated
harness::case "swapped I and Q select the image" {
    set irr [dict get [quadrature_figures [quadrature_swapped $quadrature_perfect]] irr_db]
    if {$irr >= -30} {
        error "IRR of the swapped perfect pair is $irr dB"
    }
    set irr [dict get [quadrature_figures [quadrature_swapped $quadrature_first]] irr_db]
    harness::near $irr [quadrature_expected_irr 1.0 -0.3 -1.02] 0.1 "swapped IRR"
}

# The Hann window of 10 IF periods has 1.07 MHz bins and a main lobe of
# two bins each side, so the image IF must lie two bins above 10.7 MHz.
harness::case "image IF two bins from the wanted tone in the quadrature window" {
    set start 0.3e-6
    set stop [expr {$start + $::post::iq_periods / 10.7e6}]
    set bin [expr {10.7e6 / $::post::iq_periods}]
    harness::near [expr {($::quadrature::image_hz - 10.7e6) / $bin}] 2.0 1e-9 "image offset in bins"

    set tau [expr {2 * 3.14159265358979324}]
    set times {}
    set wanted {}
    set image {}
    set time 0.0
    set index 0
    while {$time <= 1.3e-6} {
        lappend times $time
        lappend wanted [expr {cos($tau * 10.7e6 * $time + 0.4)}]
        lappend image [expr {cos($tau * $::quadrature::image_hz * $time - 0.9)}]
        set time [expr {$time + ($index % 2 ? 0.25e-9 : 0.125e-9)}]
        incr index
    }
    set leak [measure::tone $times $wanted $::quadrature::image_hz $start $stop hann]
    if {$leak > 1e-5} {
        error "a unit wanted tone reads $leak at the image IF"
    }
    set leak [measure::tone $times $image 10.7e6 $start $stop hann]
    if {$leak > 1e-5} {
        error "a unit image tone reads $leak at the wanted IF"
    }
    harness::near [measure::tone $times $image $::quadrature::image_hz $start $stop hann] 1.0 1e-5 "image amplitude"
}

# ------------------------------------------------------------------------
# Combination of known phasors
# ------------------------------------------------------------------------

harness::case "combination of exact phasors" {
    set figures [quadrature::combine {0.02 0.0} {0.0 -0.02} 0.01 {0.03 0.0} {0.0 0.0297} 0.03]
    harness::near [dict get $figures irr_db] [expr {20 * log10(4.0 / 0.01)}] 1e-9 IRR
    harness::near [dict get $figures cg_i_db] [expr {20 * log10(2.0)}] 1e-12 "I gain"
    harness::near [dict get $figures gain_error_db] 0.0 1e-12 "gain error"
    harness::near [dict get $figures phase_error_deg] 0.0 1e-12 "phase error"
}

harness::case "phase error wraps near 180 degrees" {
    set degree [expr {2 * 3.14159265358979324 / 360.0}]
    foreach angle {91.0 89.0} expected {179.0 -179.0} {
        set wanted_q [list [expr {0.02 * cos($angle * $degree)}] [expr {0.02 * sin($angle * $degree)}]]
        set figures [quadrature::combine {0.02 0.0} $wanted_q 0.01 {0.03 0.0} {0.0 -0.03} 0.03]
        harness::near [dict get $figures phase_error_deg] $expected 1e-9 "phase error with Q at $angle degrees"
    }
}

harness::case "exactly zero image response fails" {
    harness::fails {quadrature::combine {0.02 0.0} {0.0 -0.02} 0.01 {0.2 0.1} {-0.1 0.2} 0.03} *image\ response\ is\ exactly\ zero*
}

# ------------------------------------------------------------------------
# Broken records
# ------------------------------------------------------------------------

harness::case "truncated quadrature record fails" {
    set records $quadrature_perfect
    foreach name {times emf_wanted emf_image if_i if_q} {
        dict set records $name [lrange [dict get $records $name] 0 12000]
    }
    harness::fails {quadrature_figures $records} *outside\ the\ record*
}

harness::case "garbled quadrature records fail" {
    set records $quadrature_perfect
    dict set records if_q [lreplace [dict get $records if_q] 1000 1000 0.0O1]
    harness::fails {quadrature_figures $records} "*sample 1000 of if_q is not a finite number*"

    set records $quadrature_perfect
    dict set records if_i [lreplace [dict get $records if_i] 500 500 NaN]
    harness::fails {quadrature_figures $records} "*sample 500 of if_i is not a finite number*"

    set records $quadrature_perfect
    dict set records if_i [lrange [dict get $records if_i] 0 end-1]
    harness::fails {quadrature_figures $records} "if_i: *differ in length*"

    set records $quadrature_perfect
    set times [dict get $records times]
    dict set records times [lreplace $times 9000 9001 [lindex $times 9001] [lindex $times 9000]]
    harness::fails {quadrature_figures $records} *does\ not\ increase*
}

harness::case "silent image source fails" {
    set records $quadrature_perfect
    dict set records emf_image [lmap value [dict get $records emf_image] {expr {0.0}}]
    harness::fails {quadrature_figures $records} "emf_image has no swing*"
}
