# ------------------------------------------------------------------------
# model.tcl  Fit of the Verilog-A model, and its gain against transistors
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model_bench.tcl]

set lo_hz 29.7e6

# Trim codes: the LSBs are fitted at full scale and compared at mid-scale
set fit_codes     {0 31 -31}
set compare_codes {0 16 -16}

if {[catch {modelbench::setup ribmix.osdi} message]} {
    puts stderr "model: $message"
    exit 2
}

# ------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------

proc run_transistors {} {
    global root fit_codes compare_codes transistor_offsets
    set folder $modelbench::folder
    set lines [concat [ngspice::fixture $root] [list ".include \"[file join $root bench model_fit.spice]\""]]

    # LO sweep, RF held at 20 mV
    set lo_sweep [list \
        "alter vrf dc = 0.02" \
        "dc vlo -0.1 0.1 0.2m" \
        "let vlo = v(lop) - v(lon)" \
        "let ilo = i(vlo)" \
        "let locm = (v(lop) + v(lon)) / 2" \
        "let gate = v(xdut.logp) - v(xdut.logn)" \
        "let ld = v(xdut.loadp) - v(xdut.loadn)" \
        "write [file join $folder fit_lo.raw] vlo ilo locm gate ld" \
        "alter vrf dc = 0"]

    # Transient at the comparison point
    # It keeps 0.1 ns steps, because the LO pole is fitted from edges
    # read by linear interpolation between time points.
    set transient [list \
        "alter vlo dc = 0" \
        "tran 0.1n 1.3u 0 0.1n" \
        "let emf = v(rfa) - v(rfb)" \
        "let ifdiff = v(ifp) - v(ifn)" \
        "let lopins = v(lop) - v(lon)" \
        "let lodiff = v(xdut.logp) - v(xdut.logn)" \
        "write [file join $folder fit_tran.raw] emf ifdiff lopins lodiff"]

    modelbench::session fit "RIBMIX model fit on transistors" $lines [list \
        [modelbench::rf_sweep {""}] $lo_sweep [modelbench::impedances {""}] $transient]

    set codes [lsort -unique -integer [concat $fit_codes $compare_codes]]
    set transistor_offsets [dict get [modelbench::code_offsets fit_dac "RIBMIX trim codes on transistors" \
        [ngspice::fixture $root] [lmap code $codes {list $code}] {""}] ""]
}

# ------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------

proc fit_parameters {} {
    global lo_hz transistor_offsets
    set p [dict merge [modelbench::fit_pins] [modelbench::fit_path "" $transistor_offsets]]

    # LO buffer and quad
    set lo [modelbench::raw fit_lo.raw]
    set vlo [rawfile::vector $lo vlo]
    set gate [fit::centred [rawfile::vector $lo gate]]
    lassign [modelbench::limiter $vlo $gate] vs vwb
    dict set p vs [expr {abs($vs)}]
    dict set p vwb $vwb
    set load [fit::centred [rawfile::vector $lo ld]]
    set pairs [lsort -real -index 0 [lmap a $gate b $load {list [expr {$vs > 0 ? $a : -$a}] $b}]]
    set gates [lmap q $pairs {lindex $q 0}]
    set loads [lmap q $pairs {lindex $q 1}]
    dict set p vq [fit::tanh_width $gates $loads [fit::half_swing $loads]]
    dict set p rlo [expr {abs([lindex [fit::line [rawfile::vector $lo ilo] $vlo] 0])}]
    dict set p vcm_lo [fit::interpolate $vlo [rawfile::vector $lo locm] 0.0]

    # LO pole from the transient
    set tran [modelbench::raw fit_tran.raw]
    set times [rawfile::vector $tran time]
    set start $post::settle
    set stop [expr {$start + $post::if_periods / $post::if_hz}]
    set edges [measure::edges $times [rawfile::vector $tran lodiff] $start $stop]
    set edge [measure::worst largest [list [dict get $edges rise] [dict get $edges fall]]]
    set amplitude [post::sine_peak $times [rawfile::vector $tran lopins] $start $stop]
    dict set p lo_edge $edge
    dict set p taulo [fit::lo_pole $edge $lo_hz $amplitude [dict get $p vwb]]
    dict set p cg_transistors [post::conversion_gain $tran]
    return $p
}

# ------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------

set card_keys {rin vcm_rf rlo vcm_lo a1 a3 itail rd cd vs vwb taulo vq gf g3f rof vshift voff lsb_pos lsb_neg viref riref}

proc run_model {card} {
    modelbench::run_model model_run "RIBMIX model at corner $::env(SIGNOFF_CORNER)" $card model.sp [list \
        "tran 0.1n 1.3u 0 0.1n" \
        "let emf = v(rfa) - v(rfb)" \
        "let ifdiff = v(ifp) - v(ifn)" \
        "write [file join $modelbench::folder model_tran.raw] emf ifdiff"]
    return [post::conversion_gain [modelbench::raw model_tran.raw]]
}

if {[catch {
    run_transistors
    set p [fit_parameters]
    set card [file join $modelbench::folder ribmix_fit.model]
    modelbench::write_card $card model ribmix_model ribmix_fit [modelbench::pick $p $card_keys]
    set cg_model [run_model $card]
    set cg_transistors [dict get $p cg_transistors]
    set offset_error [modelbench::offset_error model_dac "RIBMIX trim codes on the model" $card model.sp \
        [lmap code $compare_codes {list $code}] {""} [dict create "" $transistor_offsets]]

    post::figure cg_error_db      [expr {abs($cg_model - $cg_transistors)}]
    post::figure offset_error_mv  [expr {1e3 * $offset_error}]
    post::figure lsb_pos_mv       [expr {1e3 * [dict get $p lsb_pos]}]
    post::figure lsb_neg_mv       [expr {1e3 * [dict get $p lsb_neg]}]
    post::figure cg_model_db      $cg_model
    post::figure cg_transistor_db $cg_transistors
    post::figure a1_ms            [expr {1e3 * [dict get $p a1]}]
    post::figure a3_a_per_v3      [dict get $p a3]
    post::figure itail_ma         [expr {1e3 * [dict get $p itail]}]
    post::figure rd_kohm          [expr {1e-3 * [dict get $p rd]}]
    post::figure cd_pf            [expr {1e12 * [dict get $p cd]}]
    post::figure lo_half_swing_v  [dict get $p vs]
    post::figure lo_width_mv      [expr {1e3 * [dict get $p vwb]}]
    post::figure lo_pole_ns       [expr {1e9 * [dict get $p taulo]}]
    post::figure lo_edge_ns       [expr {1e9 * [dict get $p lo_edge]}]
    post::figure quad_width_mv    [expr {1e3 * [dict get $p vq]}]
    post::figure follower_gain    [dict get $p gf]
    post::figure follower_rout_ohm [dict get $p rof]
    post::figure if_load_ohm      [dict get $p r_load]
    post::figure rin_kohm         [expr {1e-3 * [dict get $p rin]}]
    post::figure offset_mv        [expr {1e3 * abs([dict get $p offset])}]
} message]} {
    puts stderr "model: $message"
    exit 1
}
