# ------------------------------------------------------------------------
# model_bench.tcl  Transistor runs and fits shared by the model benches
# ------------------------------------------------------------------------
# A path is the suffix of one mixer's nets and vectors: "" for the single
# mixer (loadp, ifp, izlp), i or q for the pair (loadip, ifqp, izlqp).

source [file join [file dirname [file normalize [info script]]] post.tcl]
source [file join [file dirname [file normalize [info script]]] fit.tcl]
source [file join [file dirname [file normalize [info script]]] trim.tcl]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval modelbench {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable folder {}
    variable supply {}
    variable osdi   {}
}

# Run folder, supply and compiled model of a command bench
proc modelbench::setup {osdi_name} {
    variable root
    variable folder
    variable supply
    variable osdi
    ngspice::require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER}
    set osdi [file join $root build model $osdi_name]
    if {![file readable $osdi]} {
        error "$osdi is missing; make model builds it"
    }
    set folder $::env(SIGNOFF_DIR)
    set supply $::env(SIGNOFF_VDD)
}

proc modelbench::raw {name} {
    variable folder
    return [rawfile::read [file join $folder $name]]
}

proc modelbench::real_parts {values} {
    return [lmap value $values {lindex $value 0}]
}

# ------------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------------

# One session of a deck of the given title and lines, through a list of
# steps, each a list of commands
proc modelbench::session {name title lines steps} {
    variable folder
    set deck [file join $folder $name.sp]
    ngspice::deck $deck $title $lines
    set session [ngspice::open_session $deck [file join $folder $name.log]]
    set status [catch {
        ngspice::command $session "set num_threads=1"
        foreach step $steps {
            ngspice::command $session {*}$step
        }
    } message]
    ngspice::close_session $session
    if {$status} {
        error $message
    }
}

# IF offsets at signed codes, RF off, each run of the trim bench's length
# Each run is a list of one code for each path. Returns the offsets as a
# dict of path and code.
proc modelbench::code_offsets {name title lines runs paths {after_reset {}}} {
    variable supply
    set steps {}
    foreach codes $runs {
        lappend steps [trim::run_commands $codes $supply [RunRaw $name $codes] $paths $after_reset]
    }
    session $name $title [concat $lines {".param rf_amp = 0"}] $steps

    set offsets [dict create]
    foreach codes $runs {
        set data [rawfile::read [RunRaw $name $codes]]
        foreach code $codes path $paths {
            dict set offsets $path $code [post::offset $data [expr {$path eq "" ? "ifdiff" : "if$path"}]]
        }
    }
    return $offsets
}

proc modelbench::RunRaw {name codes} {
    variable folder
    return [file join $folder ${name}_[join $codes _].raw]
}

# ------------------------------------------------------------------------
# Transistor steps
# ------------------------------------------------------------------------

# DC sweep of the RF input with the LO pins held high, so that each quad
# holds one state
proc modelbench::rf_sweep {paths} {
    variable folder
    set commands [list \
        "alter vlo dc = 0.3" \
        "dc vrf -0.4 0.4 2m" \
        "let vin = v(rfp) - v(rfn)" \
        "let irf = i(vrf)" \
        "let rfcm = (v(rfp) + v(rfn)) / 2" \
        "let vref = v(iref)" \
        "let vlo = v(lop) - v(lon)" \
        "let ilo = i(vlo)" \
        "let locm = (v(lop) + v(lon)) / 2"]
    set names {vin irf rfcm vref vlo ilo locm}
    foreach path $paths {
        set load "xdut.load$path"
        lappend commands \
            "let ld$path = v(${load}p) - v(${load}n)" \
            "let lcm$path = (v(${load}p) + v(${load}n)) / 2" \
            "let ifd$path = v(if${path}p) - v(if${path}n)" \
            "let ifc$path = (v(if${path}p) + v(if${path}n)) / 2" \
            "let iload$path = i(vif${path}l)" \
            "let gate$path = v(xdut.log${path}p) - v(xdut.log${path}n)"
        lappend names ld$path lcm$path ifd$path ifc$path iload$path gate$path
    }
    lappend commands "write [file join $folder fit_rf.raw] $names"
    return $commands
}

# Differential impedance of each path's load nodes and IF pins, from the
# AC-only test currents, with the LO pins held high
proc modelbench::impedances {paths} {
    variable folder
    set commands [list "alter vlo dc = 0.3" "alter vrf acmag = 0"]
    foreach path $paths {
        lappend commands \
            "alter izl${path}p acmag = 1" \
            "alter izl${path}n acmag = 1" \
            "ac dec 10 1meg 100meg" \
            "let zload = v(xdut.load${path}p) - v(xdut.load${path}n)" \
            "write [file join $folder fit_zload$path.raw] zload" \
            "alter izl${path}p acmag = 0" \
            "alter izl${path}n acmag = 0" \
            "alter izi${path}p acmag = 1" \
            "alter izi${path}n acmag = 1" \
            "ac lin 1 1meg 1meg" \
            "let zif = v(if${path}p) - v(if${path}n)" \
            "write [file join $folder fit_zif$path.raw] zif" \
            "alter izi${path}p acmag = 0" \
            "alter izi${path}n acmag = 0"
    }
    return $commands
}

# ------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------

# RF and IREF pins from the RF sweep
proc modelbench::fit_pins {} {
    set rf [raw fit_rf.raw]
    set vin [rawfile::vector $rf vin]
    set p [dict create]
    dict set p rin [expr {abs([lindex [fit::line [rawfile::vector $rf irf] $vin] 0])}]
    dict set p vcm_rf [fit::interpolate $vin [rawfile::vector $rf rfcm] 0.0]

    # IREF pin: the bench's 20 uA through the pin resistance of the card
    dict set p riref 50e3
    dict set p viref [expr {[fit::interpolate $vin [rawfile::vector $rf vref] 0.0] - 20e-6 * [dict get $p riref]}]
    return $p
}

# Pair, loads, followers and trim of one path, from the RF sweep, the
# impedances and the path's offsets keyed by code
proc modelbench::fit_path {path offsets} {
    variable supply
    set p [dict create]

    # Loads: R_D and C a side from the differential impedance
    set z [raw fit_zload$path.raw]
    lassign [fit::single_pole [real_parts [rawfile::vector $z frequency]] [rawfile::vector $z zload]] r_diff c_diff
    set rd [expr {$r_diff / 2.0}]
    dict set p rd $rd
    dict set p cd [expr {2.0 * $c_diff}]

    # RF pair through the quad
    set rf [raw fit_rf.raw]
    set vin [rawfile::vector $rf vin]
    set ld [rawfile::vector $rf ld$path]
    lassign [fit::odd_cubic $vin $ld 0.1] c1 c3
    if {$c1 == 0 || $c3 / $c1 >= 0} {
        error "pair fit: a3 does not compress (c1 $c1, c3 $c3)"
    }
    set a1 [expr {abs($c1) / $rd}]
    dict set p a1 $a1
    dict set p a3 [expr {$c3 / $c1 * $a1}]
    set lcm0 [fit::interpolate $vin [rawfile::vector $rf lcm$path] 0.0]
    dict set p itail [expr {2.0 * ($supply - $lcm0) / $rd}]

    # IF followers, loaded by the IF amplifier's input
    set ifd [rawfile::vector $rf ifd$path]
    set r_load [expr {abs([lindex [fit::line [rawfile::vector $rf iload$path] $ifd] 0])}]
    # the followers' output looks inductive above a few MHz, so only the
    # 1 MHz resistance is read
    set r_parallel [lindex [rawfile::vector [raw fit_zif$path.raw] zif] 0 0]
    if {$r_parallel >= $r_load} {
        error "follower fit: the IF pins show $r_parallel ohm, not below the $r_load ohm load"
    }
    set rof [expr {1.0 / (1.0 / $r_parallel - 1.0 / $r_load)}]
    set open [expr {($r_load + $rof) / $r_load}]
    # ld falls as vin rises, so sort the sweep by ld for the fit
    set pairs [lsort -real -index 0 [lmap a $ld b $ifd {list $a $b}]]
    lassign [fit::odd_cubic [lmap q $pairs {lindex $q 0}] [lmap q $pairs {lindex $q 1}] 0.6] g1 g3
    dict set p gf  [expr {$g1 * $open}]
    dict set p g3f [expr {$g3 * $open}]
    dict set p rof $rof
    dict set p vshift [expr {$lcm0 - [fit::interpolate $vin [rawfile::vector $rf ifc$path] 0.0]}]
    dict set p r_load $r_load

    # Offset at code 0 and trim steps, RF off, open circuit
    lassign [fit::trim_steps $offsets] lsb_pos lsb_neg
    dict set p lsb_pos [expr {$lsb_pos * $open}]
    dict set p lsb_neg [expr {$lsb_neg * $open}]
    set offset [dict get $offsets 0]
    dict set p voff [expr {$offset * $open}]
    dict set p offset $offset
    return $p
}

# Half swing and tanh width of a limiter's DC transfer, its output taken
# about the mean of the sweep's two ends
proc modelbench::limiter {inputs outputs} {
    set centred [fit::centred $outputs]
    set half [fit::half_swing $centred]
    return [list $half [fit::tanh_width $inputs $centred $half]]
}

# ------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------

# Values of the given keys, in the keys' order
proc modelbench::pick {values keys} {
    return [dict create {*}[concat {*}[lmap key $keys {list $key [dict get $values $key]}]]]
}

# Card of the given values, in their order
proc modelbench::write_card {path bench model card values} {
    set width [tcl::mathfunc::max {*}[lmap key [dict keys $values] {string length $key}]]
    set channel [open $path w]
    puts $channel "* Model card fitted by bench/$bench.tcl at corner $::env(SIGNOFF_CORNER)"
    puts $channel ".model $card $model"
    dict for {key value} $values {
        puts $channel [format "+ %-${width}s = %.9g" $key $value]
    }
    close $channel
}

# The model with its card between the bench's sources and IF load, which
# bench/NAME instantiates
proc modelbench::model_lines {card name} {
    variable root
    return [list \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$card\"" \
        ".include \"[file join $root bench $name]\""]
}

# A batch run of the model; lines follow the model's and precede the
# control section of the commands
proc modelbench::run_model {name title card bench_deck commands {lines {}}} {
    variable folder
    variable osdi
    set deck [file join $folder $name.sp]
    ngspice::deck $deck $title [concat [model_lines $card $bench_deck] $lines \
        [list ".control" "pre_osdi $osdi" "set num_threads=1"] $commands [list ".endc"]]
    ngspice::batch $deck [file join $folder $name.log]
}

# Largest IF offset error of the model against the transistors, over the
# runs and paths given
proc modelbench::offset_error {name title card bench_deck runs paths transistor_offsets {after_reset {}}} {
    variable osdi
    set lines [concat [model_lines $card $bench_deck] [list ".control" "pre_osdi $osdi" ".endc"]]
    set model_offsets [code_offsets $name $title $lines $runs $paths $after_reset]
    set errors {}
    dict for {path offsets} $model_offsets {
        dict for {code offset} $offsets {
            lappend errors [expr {abs($offset - [dict get $transistor_offsets $path $code])}]
        }
    }
    return [measure::worst largest $errors]
}
