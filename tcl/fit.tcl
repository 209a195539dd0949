# ------------------------------------------------------------------------
# fit.tcl  Fits of the model's parameters to block simulations
# ------------------------------------------------------------------------
# Each fit takes plain lists of numbers, so it can be tested on records
# with known answers. Each raises an error when its data cannot decide the
# answer, since a guessed parameter would make the model look right.

namespace eval fit {
    variable pi 3.14159265358979324
}

# Odd cubic y = c1 x + c3 x^3 by least squares, over the points with
# |x| <= xmax, after removing y at x = 0 (interpolated).
proc fit::odd_cubic {xs ys xmax} {
    set y0 [interpolate $xs $ys 0.0]
    set s2 0.0; set s4 0.0; set s6 0.0; set sy1 0.0; set sy3 0.0
    set used 0
    foreach x $xs y $ys {
        if {abs($x) > $xmax} {
            continue
        }
        set y [expr {$y - $y0}]
        set s2  [expr {$s2 + $x ** 2}]
        set s4  [expr {$s4 + $x ** 4}]
        set s6  [expr {$s6 + $x ** 6}]
        set sy1 [expr {$sy1 + $y * $x}]
        set sy3 [expr {$sy3 + $y * $x ** 3}]
        incr used
    }
    if {$used < 5} {
        error "odd cubic needs at least 5 points within $xmax, got $used"
    }
    set det [expr {$s2 * $s6 - $s4 * $s4}]
    if {$det <= 0} {
        error "odd cubic: the points do not decide both terms"
    }
    set c1 [expr {($sy1 * $s6 - $sy3 * $s4) / $det}]
    set c3 [expr {($s2 * $sy3 - $s4 * $sy1) / $det}]
    return [list $c1 $c3]
}

# Straight line y = slope x + intercept by least squares
proc fit::line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "line needs two or more matching points"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$det <= 0} {
        error "line: the points share one x"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $det}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# y at x by linear interpolation in a sweep sorted by x
proc fit::interpolate {xs ys x} {
    set last_x {}
    foreach xi $xs yi $ys {
        if {$xi == $x} {
            return $yi
        }
        if {$last_x ne {} && ($last_x - $x) * ($xi - $x) < 0} {
            return [expr {$last_y + ($x - $last_x) / ($xi - $last_x) * ($yi - $last_y)}]
        }
        set last_x $xi
        set last_y $yi
    }
    error "$x lies outside the sweep"
}

# Single pole: R parallel C from an impedance sweep
# 1/|Z|^2 = 1/R^2 + (2 pi f C)^2 is a line in f^2, so R and C come from
# its intercept and slope. Samples are {re im}.
proc fit::single_pole {frequencies impedances} {
    variable pi
    set xs {}
    set ys {}
    foreach f $frequencies z $impedances {
        lassign $z re im
        if {$im eq ""} {
            set im 0.0
        }
        set magnitude2 [expr {$re * $re + $im * $im}]
        if {$magnitude2 <= 0} {
            error "single pole: zero impedance at $f Hz"
        }
        lappend xs [expr {(2 * $pi * $f) ** 2}]
        lappend ys [expr {1.0 / $magnitude2}]
    }
    lassign [line $xs $ys] slope intercept
    if {$intercept <= 0 || $slope <= 0} {
        error "single pole: the sweep shows no R parallel C (slope $slope, intercept $intercept)"
    }
    return [list [expr {1.0 / sqrt($intercept)}] [expr {sqrt($slope)}]]
}

# Width of a tanh: y = ysat tanh(x / w), from the points with
# |y/ysat| below 0.9, where atanh is well conditioned.
proc fit::tanh_width {xs ys ysat} {
    set us {}
    set vs {}
    foreach x $xs y $ys {
        set ratio [expr {double($y) / $ysat}]
        if {abs($ratio) < 0.9} {
            lappend us $x
            lappend vs [expr {0.5 * log((1 + $ratio) / (1 - $ratio))}]
        }
    }
    if {[llength $us] < 3} {
        error "tanh width: fewer than 3 points inside the transition"
    }
    lassign [line $us $vs] slope intercept
    if {$slope <= 0} {
        error "tanh width: the transition does not rise"
    }
    return [expr {1.0 / $slope}]
}

# Values of a sweep with the mean of its two ends removed
proc fit::centred {values} {
    set middle [expr {([lindex $values 0] + [lindex $values end]) / 2.0}]
    return [lmap value $values {expr {$value - $middle}}]
}

# Saturated half swing: half the difference of the ends of a sweep
proc fit::half_swing {ys} {
    return [expr {([lindex $ys end] - [lindex $ys 0]) / 2.0}]
}

# LO buffer pole
# The model's gate voltage follows vs tanh(A sin(2 pi f t) / w) through one
# pole. The pole is found by bisection so that the model's slower 10 to 90
# percent edge equals the measured one. A measured edge faster than the
# limiter alone gives fails, since no pole can explain it.
proc fit::lo_pole {edge frequency amplitude width} {
    set floor [LimiterEdge $frequency $amplitude $width 0.0]
    if {$edge < $floor} {
        error "LO pole: measured edge [expr {$edge * 1e9}] ns is faster than the limiter alone ([expr {$floor * 1e9}] ns)"
    }
    set low 0.0
    set high [expr {$edge}]
    if {[LimiterEdge $frequency $amplitude $width $high] < $edge} {
        error "LO pole: no pole up to [expr {$high * 1e9}] ns gives a [expr {$edge * 1e9}] ns edge"
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[LimiterEdge $frequency $amplitude $width $middle] < $edge} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# 10 to 90 percent rise of the pole-filtered limiter, in the last two of six periods
proc fit::LimiterEdge {frequency amplitude width tau} {
    variable pi
    set steps 2000
    set dt [expr {1.0 / $frequency / $steps}]
    set decay [expr {$tau > 0 ? exp(-$dt / $tau) : 0.0}]
    set g [expr {-1.0}]
    set times {}
    set values {}
    for {set i 0} {$i < 6 * $steps} {incr i} {
        set t [expr {$i * $dt}]
        set u [expr {tanh($amplitude * sin(2 * $pi * $frequency * $t) / $width) / tanh($amplitude / $width)}]
        set g [expr {$u + ($g - $u) * $decay}]
        if {$i >= 4 * $steps} {
            lappend times $t
            lappend values $g
        }
    }
    set low  [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set level10 [expr {$low + 0.1 * ($high - $low)}]
    set level90 [expr {$low + 0.9 * ($high - $low)}]
    set start {}
    set last {}
    foreach t $times v $values {
        if {$last ne {}} {
            lassign $last t1 v1
            if {$v1 < $level10 && $v >= $level10} {
                set start [expr {$t1 + ($level10 - $v1) / ($v - $v1) * ($t - $t1)}]
            } elseif {$start ne {} && $v1 < $level90 && $v >= $level90} {
                return [expr {$t1 + ($level90 - $v1) / ($v - $v1) * ($t - $t1) - $start}]
            }
        }
        set last [list $t $v]
    }
    error "LO pole: no whole rising edge in the last period"
}

# Trim steps of each sign from IF offsets keyed by signed code
# Positive codes raise V(IFP) - V(IFN). Each sign's step is taken from its
# largest code and must be positive, so a dead or inverted sign fails.
proc fit::trim_steps {offsets} {
    set steps {}
    foreach sign {1 -1} {
        set codes [lmap code [dict keys $offsets] {expr {$code * $sign > 0 ? $code : [continue]}}]
        if {![dict exists $offsets 0] || ![llength $codes]} {
            error "trim steps need code 0 and a code of each sign"
        }
        set code [expr {$sign * [tcl::mathfunc::max {*}[lmap c $codes {expr {abs($c)}}]]}]
        set step [expr {([dict get $offsets $code] - [dict get $offsets 0]) / $code}]
        if {$step <= 0} {
            error [format "code %+d moves the offset by %.4f mV a step, not up in its direction" $code [expr {1e3 * $step}]]
        }
        lappend steps $step
    }
    return $steps
}
