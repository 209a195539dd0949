# ------------------------------------------------------------------------
# model_iq.tcl  Fit of the pair's Verilog-A model, against transistors
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model_bench.tcl]

set paths {i q}

# Trim codes of each run, I then Q
# Each output's offset depends on its own code alone, so every run fits
# one output at full scale while it compares the other at mid-scale.
set fit_runs     {{0 0} {31 -16} {-31 16} {16 -31} {-16 31}}
set compare_runs {{16 -16} {-16 16}}

if {[catch {
    modelbench::setup ribmix_iq.osdi
    ngspice::require SIGNOFF_TEMP
} message]} {
    puts stderr "model_iq: $message"
    exit 2
}
set folder $modelbench::folder

# Each run of a code solves its operating point after a reset, which
# clears the temperature, as in the trim bench
set after_reset [list "option temp=$env(SIGNOFF_TEMP)" "option gmin=1e-10"]

# ------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------

proc run_transistors {} {
    global root folder paths fit_runs after_reset transistor_offsets
    set fixture [concat [ngspice::fixture $root fixture_iq.spice] \
        [list ".include \"[file join $root bench nodeset_iq.spice]\""]]

    # With the LO pins at DC the ring's symmetric state also solves the
    # operating point, and Newton found it even from the latched node set,
    # with neither quad switched. 20 uA through each start source tips
    # both latches into one state for the DC and AC runs. At tt 3 uA left
    # the latches near their middle and 10 uA latched them, and the quad
    # gates moved by 0.2 mV from 10 to 30 uA, since the drivers limit.
    set tip [list "alter istarti dc = 20u" "alter istartq dc = 20u"]
    modelbench::session fit "RIBMIX-IQ model fit on transistors" \
        [concat $fixture [list ".include \"[file join $root bench model_fit_iq.spice]\""]] \
        [list $tip [modelbench::rf_sweep $paths] [modelbench::impedances $paths]]

    # Quadrature run, as the quadrature bench makes it
    set deck [file join $folder quadrature.sp]
    ngspice::deck $deck "RIBMIX-IQ quadrature run on transistors" [list \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\"" \
        ".include \"[file join $root bench quadrature.sp]\""]
    set here [pwd]
    cd $folder
    set status [catch {ngspice::batch $deck [file join $folder quadrature.log]} message]
    cd $here
    if {$status} {
        error $message
    }

    set transistor_offsets [modelbench::code_offsets fit_dac "RIBMIX-IQ trim codes on transistors" \
        $fixture $fit_runs $paths $after_reset]
}

# ------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------

set shared_keys {rin vcm_rf rlo vcm_lo viref riref}
set path_keys   {a1 a3 itail rd cd vs taulo gf g3f rof vshift voff lsb_pos lsb_neg}

proc fit_parameters {} {
    global paths transistor_offsets quadrature
    set p [modelbench::fit_pins]

    # LO pins, held
    set rf [modelbench::raw fit_rf.raw]
    set vin [rawfile::vector $rf vin]
    foreach name {vlo ilo locm} {
        set held($name) [fit::interpolate $vin [rawfile::vector $rf $name] 0.0]
    }
    dict set p rlo [expr {abs($held(vlo) / $held(ilo))}]
    dict set p vcm_lo $held(locm)

    # Each path
    # The quad gates' swing and edge come from the quadrature run, where
    # the start sources carry no DC. The driver pole is fitted to the edge
    # as a single pole would make it from a step, leaving out the latch's
    # own edge.
    set quadrature [post::quadrature_figures [modelbench::raw quadrature.raw]]
    foreach path $paths {
        set gate [fit::interpolate $vin [rawfile::vector $rf gate$path] 0.0]
        if {abs($gate) < 0.1} {
            error [format "the divider holds no state in the RF sweep: %s quad gates at %.3g V" \
                [string toupper $path] $gate]
        }
        set fitted [modelbench::fit_path $path [dict get $transistor_offsets $path]]
        dict set fitted vs [expr {[dict get $quadrature lo_swing_${path}_vpp] / 2.0}]
        dict set fitted taulo [expr {1e-9 * [dict get $quadrature lo_edge_${path}_ns] / log(9.0)}]
        dict set p $path $fitted
    }
    return $p
}

# Card values: the shared ones, then each path's with its suffix
proc card_values {p errors} {
    global paths shared_keys path_keys
    set values [modelbench::pick $p $shared_keys]
    foreach path $paths {
        dict for {key value} [modelbench::pick [dict get $p $path] $path_keys] {
            dict set values ${key}_$path $value
        }
    }
    return [dict merge $values $errors]
}

# ------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------

# Quadrature figures of the model with a card of the given values, in the
# quadrature bench's window
proc run_model {name values} {
    global folder
    set card [file join $folder $name.model]
    modelbench::write_card $card model_iq ribmix_iq_model ribmix_iq_fit $values
    set raw [file join $folder $name.raw]
    modelbench::run_model $name "RIBMIX-IQ model at corner $::env(SIGNOFF_CORNER)" $card model_iq.sp [list \
        "tran 0.1n 1.24u 0 0.1n" \
        "let emf_wanted = v(rfa) - v(rfm)" \
        "let emf_image = v(rfi) - v(rfb)" \
        "let ifi = v(ifip) - v(ifin)" \
        "let ifq = v(ifqp) - v(ifqn)" \
        "write $raw emf_wanted emf_image ifi ifq"] \
        {".param image_amp = 0.01"}

    set data [rawfile::read $raw]
    set stop [expr {$post::settle + $post::iq_periods / $post::if_hz}]
    set records {}
    foreach vector {emf_wanted emf_image ifi ifq} {
        lappend records [rawfile::vector $data $vector]
    }
    return [quadrature::figures [rawfile::vector $data time] {*}$records $post::settle $stop]
}

if {[catch {
    run_transistors
    set p [fit_parameters]

    # The model's own phase and gain error come from the two paths' fitted
    # parameters alone, and the die's errors are fitted on top of them
    set own [run_model model_own [card_values $p {phase_error 0 gain_error 0}]]
    set errors [dict create \
        phase_error [expr {[dict get $quadrature phase_error_deg] - [dict get $own phase_error_deg]}] \
        gain_error  [expr {[dict get $quadrature gain_error_db] - [dict get $own gain_error_db]}]]
    set values [card_values $p $errors]
    set fitted [run_model ribmix_iq_fit $values]

    # A start ten times the model's own (1e-6) bounds its phase effect
    set start [dict get [run_model model_start [dict merge $values {start 1e-5}]] phase_error_deg]

    set offset_error [modelbench::offset_error model_dac "RIBMIX-IQ trim codes on the model" \
        [file join $folder ribmix_iq_fit.model] model_iq.sp $compare_runs $paths $transistor_offsets $after_reset]

    set gain_errors {}
    foreach path $paths {
        lappend gain_errors [expr {abs([dict get $own cg_${path}_db] - [dict get $quadrature cg_${path}_db])}]
    }
    post::figure cg_error_db                [measure::worst largest $gain_errors]
    foreach path $paths {
        post::figure cg_${path}_model_db      [dict get $own cg_${path}_db]
        post::figure cg_${path}_transistor_db [dict get $quadrature cg_${path}_db]
    }
    post::figure irr_model_db               [dict get $fitted irr_db]
    post::figure irr_transistor_db          [dict get $quadrature irr_db]
    post::figure phase_error_fit_deg        [dict get $errors phase_error]
    post::figure phase_error_transistor_deg [dict get $quadrature phase_error_deg]
    post::figure gain_error_fit_db          [dict get $errors gain_error]
    post::figure gain_error_transistor_db   [dict get $quadrature gain_error_db]
    post::figure q_lag_model_deg            [expr {90.0 + [dict get $own phase_error_deg]}]
    post::figure start_phase_deg            [expr {abs($start - [dict get $fitted phase_error_deg])}]
    post::figure offset_error_mv            [expr {1e3 * $offset_error}]
    foreach path $paths {
        set fitted_path [dict get $p $path]
        post::figure a1_${path}_ms            [expr {1e3 * [dict get $fitted_path a1]}]
        post::figure rd_${path}_kohm          [expr {1e-3 * [dict get $fitted_path rd]}]
        post::figure cd_${path}_pf            [expr {1e12 * [dict get $fitted_path cd]}]
        post::figure follower_gain_$path      [dict get $fitted_path gf]
        post::figure lsb_pos_${path}_mv       [expr {1e3 * [dict get $fitted_path lsb_pos]}]
        post::figure lsb_neg_${path}_mv       [expr {1e3 * [dict get $fitted_path lsb_neg]}]
        post::figure lo_half_swing_${path}_v  [dict get $fitted_path vs]
        post::figure lo_pole_${path}_ns       [expr {1e9 * [dict get $fitted_path taulo]}]
    }
    post::figure rin_kohm                   [expr {1e-3 * [dict get $p rin]}]
} message]} {
    puts stderr "model_iq: $message"
    exit 1
}
