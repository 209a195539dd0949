# ------------------------------------------------------------------------
# measure.tcl  Tone, gain, IIP3, noise and offset measurements
# ------------------------------------------------------------------------

namespace eval measure {
    variable boltzmann   1.380649e-23
    variable t0_kelvin   290.0
    variable pi          3.14159265358979324
}

# Window
proc measure::Window {kind position} {
    variable pi
    switch -- $kind {
        hann { return [expr {0.5 - 0.5 * cos(2.0 * $pi * $position)}] }
        rect { return 1.0 }
        default { error "unknown window '$kind'" }
    }
}

# Samples inside a span
# The record is cut at exactly start and stop by linear interpolation, so
# a window of whole periods stays whole on any time step.
proc measure::Span {times values start stop} {
    if {[llength $times] != [llength $values]} {
        error "time and value vectors differ in length"
    }
    if {$stop <= $start} {
        error "empty window $start to $stop"
    }
    if {[lindex $times 0] > $start * (1 + 1e-9) || [lindex $times end] < $stop * (1 - 1e-9)} {
        error "window $start to $stop s lies outside the record [lindex $times 0] to [lindex $times end] s"
    }
    set inside {}
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        if {$previous_time ne {} && $time <= $previous_time} {
            error "time does not increase at $time s"
        }
        foreach edge [list $start $stop] {
            if {$previous_time ne {} && $previous_time < $edge && $time > $edge} {
                set share [expr {($edge - $previous_time) / ($time - $previous_time)}]
                lappend inside $edge [expr {$previous_value + $share * ($value - $previous_value)}]
            }
        }
        if {$time >= $start && $time <= $stop} {
            lappend inside $time $value
        }
        set previous_time $time
        set previous_value $value
    }
    if {[llength $inside] < 8} {
        error "fewer than 4 samples in the window $start to $stop s"
    }
    return $inside
}

# Tone phasor
# The window is integrated by trapezoids, so a record with ngspice's
# uneven time steps needs no resampling. The phase is taken from start.
proc measure::phasor {times values frequency start stop {window hann}} {
    variable pi
    set pairs [Span $times $values $start $stop]
    set length [expr {$stop - $start}]
    set real 0.0
    set imaginary 0.0
    set weight 0.0
    set last {}
    foreach {time value} $pairs {
        set w [Window $window [expr {($time - $start) / $length}]]
        set phase [expr {2.0 * $pi * $frequency * ($time - $start)}]
        set this [list $time [expr {$w * $value * cos($phase)}] [expr {-$w * $value * sin($phase)}] $w]
        if {$last ne {}} {
            lassign $last t1 r1 i1 w1
            lassign $this t2 r2 i2 w2
            set step [expr {$t2 - $t1}]
            set real      [expr {$real + 0.5 * $step * ($r1 + $r2)}]
            set imaginary [expr {$imaginary + 0.5 * $step * ($i1 + $i2)}]
            set weight    [expr {$weight + 0.5 * $step * ($w1 + $w2)}]
        }
        set last $this
    }
    return [list [expr {2.0 * $real / $weight}] [expr {2.0 * $imaginary / $weight}]]
}

# Tone amplitude
proc measure::tone {times values frequency start stop {window hann}} {
    return [tcl::mathfunc::hypot {*}[phasor $times $values $frequency $start $stop $window]]
}

# Mean over whole periods
proc measure::mean {times values start periods period} {
    if {$periods < 1 || $period <= 0} {
        error "mean needs at least one whole period"
    }
    set stop [expr {$start + $periods * $period}]
    set pairs [Span $times $values $start $stop]
    set area 0.0
    set last {}
    foreach {time value} $pairs {
        if {$last ne {}} {
            lassign $last t1 v1
            set area [expr {$area + 0.5 * ($time - $t1) * ($value + $v1)}]
        }
        set last [list $time $value]
    }
    set covered [expr {[lindex $pairs end-1] - [lindex $pairs 0]}]
    if {$covered < 0.99 * ($stop - $start)} {
        error "samples cover $covered s of the $periods-period window"
    }
    return [expr {$area / $covered}]
}

# Lowest and highest value in a window
proc measure::extremes {times values start stop} {
    set samples {}
    foreach {time value} [Span $times $values $start $stop] {
        lappend samples $value
    }
    return [list [tcl::mathfunc::min {*}$samples] [tcl::mathfunc::max {*}$samples]]
}

proc measure::minimum {times values start stop} {
    return [lindex [extremes $times $values $start $stop] 0]
}

# Worst of a list
proc measure::worst {kind numbers} {
    if {![llength $numbers]} {
        error "worst of an empty list"
    }
    switch -- $kind {
        largest  { return [tcl::mathfunc::max {*}$numbers] }
        smallest { return [tcl::mathfunc::min {*}$numbers] }
        default  { error "worst is largest or smallest, not '$kind'" }
    }
}

# Gain and IIP3
proc measure::gain_db {output input} {
    if {$input <= 0 || $output <= 0} {
        error "gain needs positive amplitudes, got $output over $input"
    }
    return [expr {20.0 * log10(double($output) / $input)}]
}

# Input IIP3 from two tones of equal input amplitude. Each side pairs the
# IM3 product with its nearer fundamental; the worse side is returned.
proc measure::iip3 {input fundamental_low fundamental_high im3_low im3_high} {
    foreach amplitude [list $input $fundamental_low $fundamental_high $im3_low $im3_high] {
        if {$amplitude <= 0} {
            error "IIP3 needs positive amplitudes"
        }
    }
    set low  [expr {$input * sqrt(double($fundamental_low) / $im3_low)}]
    set high [expr {$input * sqrt(double($fundamental_high) / $im3_high)}]
    return [worst smallest [list $low $high]]
}

# Noise factor
# DSB noise factor of a switching mixer. output_psd holds the output noise
# density (V^2/Hz) of each LO phase; the source is referred to 290 K.
proc measure::noise_factor {output_psd gain source_ohms} {
    variable boltzmann
    variable t0_kelvin
    if {![llength $output_psd] || $gain <= 0 || $source_ohms <= 0} {
        error "noise factor needs phases, a positive gain and a source"
    }
    set total 0.0
    foreach density $output_psd {
        if {$density <= 0} {
            error "output noise density $density is not positive"
        }
        set total [expr {$total + $density}]
    }
    set mean [expr {$total / [llength $output_psd]}]
    return [expr {$mean / (4.0 * $boltzmann * $t0_kelvin * $source_ohms * 2.0 * $gain * $gain)}]
}

proc measure::db {ratio} {
    if {$ratio <= 0} {
        error "dB of a ratio that is not positive: $ratio"
    }
    return [expr {10.0 * log10($ratio)}]
}

# Edges of a square wave
# Returns the slowest 10 to 90 percent rise and fall, in seconds, between
# levels taken from the extremes in the window.
proc measure::edges {times values start stop} {
    set pairs [Span $times $values $start $stop]
    lassign [extremes $times $values $start $stop] low high
    if {$high <= $low} {
        error "no swing in the window"
    }
    set level10 [expr {$low + 0.1 * ($high - $low)}]
    set level90 [expr {$low + 0.9 * ($high - $low)}]

    set rises {}
    set falls {}
    set rise_start {}
    set fall_start {}
    set last {}
    foreach {time value} $pairs {
        if {$last ne {}} {
            lassign $last t1 v1
            foreach level [list $level10 $level90] {
                if {($v1 - $level) * ($value - $level) < 0 || ($value == $level && $v1 != $level)} {
                    set crossing [expr {$t1 + ($level - $v1) / ($value - $v1) * ($time - $t1)}]
                    set rising [expr {$value > $v1}]
                    if {$rising && $level == $level10} {
                        set rise_start $crossing
                    } elseif {$rising && $rise_start ne {}} {
                        lappend rises [expr {$crossing - $rise_start}]
                        set rise_start {}
                    } elseif {!$rising && $level == $level90} {
                        set fall_start $crossing
                    } elseif {!$rising && $fall_start ne {}} {
                        lappend falls [expr {$crossing - $fall_start}]
                        set fall_start {}
                    }
                }
            }
        }
        set last [list $time $value]
    }
    if {![llength $rises] || ![llength $falls]} {
        error "no whole rising and falling edge in the window"
    }
    return [dict create rise [worst largest $rises] fall [worst largest $falls] swing [expr {$high - $low}]]
}

# -3 dB corner of a low-pass response
# Frequencies and complex samples {re im} from an AC sweep; the corner is
# taken against the first sample and interpolated in log frequency.
proc measure::pole {frequencies response} {
    if {[llength $frequencies] != [llength $response] || [llength $frequencies] < 2} {
        error "pole needs matching frequency and response lists of two or more points"
    }
    set magnitudes {}
    foreach sample $response {
        lassign $sample real imaginary
        if {$imaginary eq ""} {
            set imaginary 0.0
        }
        lappend magnitudes [expr {hypot($real, $imaginary)}]
    }
    set reference [lindex $magnitudes 0]
    if {$reference <= 0} {
        error "pole needs a response that is not zero at [lindex $frequencies 0] Hz"
    }
    set level [expr {$reference / sqrt(2.0)}]
    set last_frequency {}
    foreach sample $frequencies magnitude $magnitudes {
        set frequency [lindex $sample 0]
        if {$last_frequency ne {} && $magnitude <= $level} {
            set share [expr {log($last_magnitude / $level) / log($last_magnitude / $magnitude)}]
            return [expr {$last_frequency * pow($frequency / $last_frequency, $share)}]
        }
        set last_frequency $frequency
        set last_magnitude $magnitude
    }
    error "response never falls 3 dB below its value at [lindex $frequencies 0 0] Hz"
}

# Switching states
# Levels of a periodic record at count instants spread evenly over one
# period from start, each in the middle of its share of the period.
proc measure::phase_samples {times values start period count} {
    if {$count < 1 || $period <= 0} {
        error "phase samples need a positive period and count"
    }
    set inside [Span $times $values $start [expr {$start + $period}]]
    set levels {}
    set index 0
    set previous_time {}
    set previous_value {}
    for {set k 0} {$k < $count} {incr k} {
        set instant [expr {$start + ($k + 0.5) * $period / $count}]
        while {[lindex $inside [expr {2 * $index}]] < $instant} {
            set previous_time [lindex $inside [expr {2 * $index}]]
            set previous_value [lindex $inside [expr {2 * $index + 1}]]
            incr index
        }
        set time [lindex $inside [expr {2 * $index}]]
        set value [lindex $inside [expr {2 * $index + 1}]]
        if {$time == $instant || $previous_time eq {}} {
            lappend levels $value
        } else {
            set share [expr {($instant - $previous_time) / ($time - $previous_time)}]
            lappend levels [expr {$previous_value + $share * ($value - $previous_value)}]
        }
    }
    return $levels
}

# Inputs that give each target on a swept transfer
# The transfer must be strictly monotonic over the whole sweep, and every
# target must lie inside its range, because a level found by extrapolation
# or on the wrong branch would hold a state that the circuit never reaches.
# A target at most beyond past either end is held at that end.
proc measure::invert {inputs outputs targets {beyond 0.0}} {
    if {[llength $inputs] != [llength $outputs] || [llength $inputs] < 3} {
        error "a transfer needs three or more input and output pairs of equal count"
    }
    set direction [expr {[lindex $outputs end] > [lindex $outputs 0] ? 1 : -1}]
    for {set k 1} {$k < [llength $inputs]} {incr k} {
        if {[lindex $inputs $k] <= [lindex $inputs [expr {$k - 1}]]} {
            error "the sweep does not increase at input [lindex $inputs $k]"
        }
        if {$direction * ([lindex $outputs $k] - [lindex $outputs [expr {$k - 1}]]) <= 0} {
            error "the transfer is not monotonic at input [lindex $inputs $k]"
        }
    }
    set low  [expr {min([lindex $outputs 0], [lindex $outputs end])}]
    set high [expr {max([lindex $outputs 0], [lindex $outputs end])}]
    set levels {}
    foreach target $targets {
        if {$target < $low - $beyond || $target > $high + $beyond} {
            error [format "target %.6g lies outside the transfer's range %.6g to %.6g" $target $low $high]
        }
        set target [expr {min(max($target, $low), $high)}]
        set k 1
        while {$direction * ([lindex $outputs $k] - $target) < 0} {
            incr k
        }
        set x0 [lindex $inputs [expr {$k - 1}]]
        set y0 [lindex $outputs [expr {$k - 1}]]
        set x1 [lindex $inputs $k]
        set y1 [lindex $outputs $k]
        lappend levels [expr {$x0 + ($target - $y0) / ($y1 - $y0) * ($x1 - $x0)}]
    }
    return $levels
}

# Start-up of an oscillating record
# Returns the first zero crossing after which every half cycle peaks at
# share of the final amplitude or more, the final amplitude being the
# largest magnitude over the last two half cycles. A record that does
# not end with four such half cycles, or has fewer than eight, fails.
proc measure::full_swing_time {times values {share 0.9}} {
    if {[llength $times] != [llength $values] || [llength $times] < 8} {
        error "start-up needs matching time and value vectors of eight or more samples"
    }
    set crossings {}
    set peaks {}
    set peak 0.0
    set last_time {}
    set last_value {}
    foreach time $times value $values {
        if {$last_time ne {} && $time <= $last_time} {
            error "time does not increase at $time s"
        }
        if {$last_value ne {} && (($last_value < 0 && $value >= 0) || ($last_value >= 0 && $value < 0))} {
            lappend crossings [expr {$last_time + (0.0 - $last_value) / ($value - $last_value) * ($time - $last_time)}]
            lappend peaks $peak
            set peak 0.0
        }
        set peak [expr {max($peak, abs($value))}]
        set last_time $time
        set last_value $value
    }

    # Whole half cycles lie between crossings, so the first peak is dropped
    set halves [lrange $peaks 1 end]
    if {[llength $halves] < 8} {
        error "fewer than eight whole half cycles in the record"
    }
    set final [expr {max([lindex $halves end], [lindex $halves end-1])}]
    set level [expr {$share * $final}]
    set start {}
    for {set k [expr {[llength $halves] - 1}]} {$k >= 0} {incr k -1} {
        if {[lindex $halves $k] < $level} {
            break
        }
        set start [lindex $crossings $k]
    }
    if {$k > [llength $halves] - 5} {
        error "the record does not end at full swing"
    }
    return $start
}
