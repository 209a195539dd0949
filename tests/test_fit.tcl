# ------------------------------------------------------------------------
# test_fit.tcl  Model fits on records with known answers
# ------------------------------------------------------------------------

source [file join $root tcl fit.tcl]

harness::case "odd cubic returns its a1 and a3" {
    set xs {}
    set ys {}
    for {set i -40} {$i <= 40} {incr i} {
        set x [expr {$i * 2.5e-3}]
        lappend xs $x
        lappend ys [expr {0.4 + 12e-3 * $x - 0.35 * $x ** 3}]
    }
    lassign [fit::odd_cubic $xs $ys 0.1] c1 c3
    harness::near $c1 12e-3 1e-9 a1
    harness::near $c3 -0.35 1e-6 a3
}

harness::case "odd cubic on too few points fails" {
    harness::fails {fit::odd_cubic {-1 0 1} {-1 0 1} 2} "*at least 5*"
}

harness::case "single pole returns its R and C" {
    set r 2150.0
    set c 3.1e-12
    set frequencies {}
    set impedances {}
    foreach f {1e6 3e6 10e6 30e6 100e6} {
        set wrc [expr {2 * 3.14159265358979324 * $f * $r * $c}]
        set denominator [expr {1 + $wrc * $wrc}]
        lappend frequencies $f
        lappend impedances [list [expr {$r / $denominator}] [expr {-$r * $wrc / $denominator}]]
    }
    lassign [fit::single_pole $frequencies $impedances] fitted_r fitted_c
    harness::near $fitted_r $r 1e-6 R
    harness::near $fitted_c $c 1e-18 C
}

harness::case "single pole on a rising impedance fails" {
    harness::fails {fit::single_pole {1e6 1e7} {{100 0} {200 0}}} "*no R parallel C*"
}

harness::case "tanh width returns its width" {
    set xs {}
    set ys {}
    for {set i -100} {$i <= 100} {incr i} {
        set x [expr {$i * 1e-3}]
        lappend xs $x
        lappend ys [expr {0.6 * tanh($x / 0.012)}]
    }
    harness::near [fit::tanh_width $xs $ys [fit::half_swing $ys]] 0.012 1e-5 width
}

# A falling transfer on a common mode, as the LO buffer's clock output
# may be, and its mirror image
harness::case "limiter returns the half swing and width of an offset tanh" {
    source [file join $root tcl model_bench.tcl]
    set xs {}
    set ys {}
    for {set i -100} {$i <= 100} {incr i} {
        set x [expr {$i * 0.5e-3}]
        lappend xs $x
        lappend ys [expr {1.9 - 0.57 * tanh($x / 0.0074)}]
    }
    lassign [modelbench::limiter $xs $ys] half width
    harness::near $half -0.57 1e-4 "half swing"
    harness::near $width 0.0074 1e-6 width
    lassign [modelbench::limiter $xs [lmap y $ys {expr {3.8 - $y}}]] half width
    harness::near $half 0.57 1e-4 "mirrored half swing"
    harness::near $width 0.0074 1e-6 "mirrored width"
}

harness::case "LO pole returns the pole that made the edge" {
    set edge [fit::LimiterEdge 29.7e6 0.12 0.01 1.1e-9]
    harness::near [fit::lo_pole $edge 29.7e6 0.12 0.01] 1.1e-9 1e-12 pole
}

harness::case "LO edge faster than the limiter fails" {
    harness::fails {fit::lo_pole 0.1e-9 29.7e6 0.12 0.05} "*faster than the limiter*"
}

harness::case "trim steps of each sign" {
    set offsets [dict create 0 2e-3 31 [expr {2e-3 + 31 * 1.5e-3}] -31 [expr {2e-3 - 31 * 1.3e-3}] 16 0 -16 0]
    lassign [fit::trim_steps $offsets] positive negative
    harness::near $positive 1.5e-3 1e-12 "positive step"
    harness::near $negative 1.3e-3 1e-12 "negative step"
}

harness::case "trim steps of an inverted sign fail" {
    set offsets [dict create 0 2e-3 31 [expr {2e-3 - 31 * 1.5e-3}] -31 [expr {2e-3 - 31 * 1.3e-3}]]
    harness::fails {fit::trim_steps $offsets} "*+31*not up*"
    harness::fails {fit::trim_steps [dict create 0 0 31 0.04]} "*each sign*"
}
