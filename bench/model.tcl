# ------------------------------------------------------------------------
# model.tcl  Fit of the Verilog-A model, and its gain against transistors
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl post.tcl]
source [file join $root tcl fit.tcl]
source [file join $root tcl trim.tcl]
source [file join $root tcl ngspice.tcl]

set osdi [file join $root build model ribmix.osdi]
set lo_hz 29.7e6

# Trim codes: the LSBs are fitted at full scale and compared at mid-scale
set fit_codes     {0 31 -31}
set compare_codes {0 16 -16}

if {[catch {ngspice::require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}} message]} {
    puts stderr "model: $message"
    exit 2
}
if {![file readable $osdi]} {
    puts stderr "model: $osdi is missing; make model builds it"
    exit 2
}
set folder $env(SIGNOFF_DIR)
set supply $env(SIGNOFF_VDD)

proc raw {name} {
    global folder
    return [rawfile::read [file join $folder $name]]
}

# IF offsets at signed codes, RF off, in one session of a deck of the
# given title and lines; each code is one run of the trim bench's length
proc code_offsets {title lines name codes} {
    global folder supply
    set deck [file join $folder $name.sp]
    ngspice::deck $deck $title [concat $lines {".param rf_amp = 0"}]

    set session [ngspice::open_session $deck [file join $folder $name.log]]
    set status [catch {
        ngspice::command $session "set num_threads=1"
        set offsets [dict create]
        foreach code $codes {
            set raw [file join $folder ${name}_$code.raw]
            ngspice::command $session {*}[trim::run_commands $code $supply $raw]
            dict set offsets $code [post::offset [rawfile::read $raw]]
        }
    } message]
    ngspice::close_session $session
    if {$status} {
        error $message
    }
    return $offsets
}

# ------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------

proc run_transistors {} {
    global env root folder
    set deck [file join $folder fit.sp]
    ngspice::deck $deck "RIBMIX model fit on transistors" \
        [concat [ngspice::fixture $root] [list ".include \"[file join $root bench model_fit.spice]\""]]

    set session [ngspice::open_session $deck [file join $folder fit.log]]
    set status [catch {
        ngspice::command $session "set num_threads=1"

        # 1. RF sweep, LO held high
        ngspice::command $session \
            "alter vlo dc = 0.3" \
            "dc vrf -0.4 0.4 2m" \
            "let vin = v(rfp) - v(rfn)" \
            "let irf = i(vrf)" \
            "let rfcm = (v(rfp) + v(rfn)) / 2" \
            "let ld = v(xdut.loadp) - v(xdut.loadn)" \
            "let lcm = (v(xdut.loadp) + v(xdut.loadn)) / 2" \
            "let ifd = v(ifp) - v(ifn)" \
            "let ifc = (v(ifp) + v(ifn)) / 2" \
            "let iload = i(vifl)" \
            "let vref = v(iref)" \
            "write [file join $folder fit_rf.raw] vin irf rfcm ld lcm ifd ifc iload vref"

        # 2. LO sweep, RF held at 20 mV
        ngspice::command $session \
            "alter vrf dc = 0.02" \
            "dc vlo -0.1 0.1 0.2m" \
            "let vlo = v(lop) - v(lon)" \
            "let ilo = i(vlo)" \
            "let locm = (v(lop) + v(lon)) / 2" \
            "let gate = v(xdut.logp) - v(xdut.logn)" \
            "let ld = v(xdut.loadp) - v(xdut.loadn)" \
            "write [file join $folder fit_lo.raw] vlo ilo locm gate ld" \
            "alter vrf dc = 0"

        # 3. Impedances, LO held high
        ngspice::command $session \
            "alter vrf acmag = 0" \
            "alter izlp acmag = 1" \
            "alter izln acmag = 1" \
            "ac dec 10 1meg 100meg" \
            "let zload = v(xdut.loadp) - v(xdut.loadn)" \
            "write [file join $folder fit_zload.raw] zload" \
            "alter izlp acmag = 0" \
            "alter izln acmag = 0" \
            "alter izip acmag = 1" \
            "alter izin acmag = 1" \
            "ac lin 1 1meg 1meg" \
            "let zif = v(ifp) - v(ifn)" \
            "write [file join $folder fit_zif.raw] zif" \
            "alter izip acmag = 0" \
            "alter izin acmag = 0"

        # 4. Transient at the comparison point
        # It keeps 0.1 ns steps, because the LO pole is fitted from edges
        # read by linear interpolation between time points.
        ngspice::command $session \
            "alter vlo dc = 0" \
            "tran 0.1n 1.3u 0 0.1n" \
            "let emf = v(rfa) - v(rfb)" \
            "let ifdiff = v(ifp) - v(ifn)" \
            "let lopins = v(lop) - v(lon)" \
            "let lodiff = v(xdut.logp) - v(xdut.logn)" \
            "write [file join $folder fit_tran.raw] emf ifdiff lopins lodiff"
    } message]
    ngspice::close_session $session
    if {$status} {
        error $message
    }

    # Trim codes
    global fit_codes compare_codes transistor_offsets
    set transistor_offsets [code_offsets "RIBMIX trim codes on transistors" \
        [ngspice::fixture $root] fit_dac [lsort -unique -integer [concat $fit_codes $compare_codes]]]
}

# ------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------

# Values of a vector with its mean of the two ends removed
proc centred {values} {
    set middle [expr {([lindex $values 0] + [lindex $values end]) / 2.0}]
    return [lmap value $values {expr {$value - $middle}}]
}

proc real_parts {values} {
    return [lmap value $values {lindex $value 0}]
}

proc fit_parameters {} {
    global supply lo_hz
    set p [dict create]

    # Loads: R_D and C a side from the differential impedance
    set z [raw fit_zload.raw]
    lassign [fit::single_pole [real_parts [rawfile::vector $z frequency]] [rawfile::vector $z zload]] r_diff c_diff
    set rd [expr {$r_diff / 2.0}]
    dict set p rd $rd
    dict set p cd [expr {2.0 * $c_diff}]

    # RF pair through the quad
    set rf [raw fit_rf.raw]
    set vin [rawfile::vector $rf vin]
    lassign [fit::odd_cubic $vin [rawfile::vector $rf ld] 0.1] c1 c3
    if {$c1 == 0 || $c3 / $c1 >= 0} {
        error "pair fit: a3 does not compress (c1 $c1, c3 $c3)"
    }
    set a1 [expr {abs($c1) / $rd}]
    dict set p a1 $a1
    dict set p a3 [expr {$c3 / $c1 * $a1}]
    set lcm0 [fit::interpolate $vin [rawfile::vector $rf lcm] 0.0]
    dict set p itail [expr {2.0 * ($supply - $lcm0) / $rd}]
    dict set p rin [expr {abs([lindex [fit::line [rawfile::vector $rf irf] $vin] 0])}]
    dict set p vcm_rf [fit::interpolate $vin [rawfile::vector $rf rfcm] 0.0]

    # IF followers, loaded by the IF amplifier's input
    set ld [rawfile::vector $rf ld]
    set ifd [rawfile::vector $rf ifd]
    set r_load [expr {abs([lindex [fit::line [rawfile::vector $rf iload] $ifd] 0])}]
    # the followers' output looks inductive above a few MHz, so only the
    # 1 MHz resistance is read
    set r_parallel [lindex [rawfile::vector [raw fit_zif.raw] zif] 0 0]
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
    dict set p vshift [expr {$lcm0 - [fit::interpolate $vin [rawfile::vector $rf ifc] 0.0]}]
    dict set p r_load $r_load
    # IREF pin: the bench's 20 uA through the pin resistance of the card
    dict set p riref 50e3
    dict set p viref [expr {[fit::interpolate $vin [rawfile::vector $rf vref] 0.0] - 20e-6 * [dict get $p riref]}]

    # Offset at code 0 and trim steps, RF off, open circuit
    global transistor_offsets
    lassign [fit::trim_steps $transistor_offsets] lsb_pos lsb_neg
    dict set p lsb_pos [expr {$lsb_pos * $open}]
    dict set p lsb_neg [expr {$lsb_neg * $open}]
    set offset [dict get $transistor_offsets 0]
    dict set p voff [expr {$offset * $open}]
    dict set p offset $offset

    # LO buffer and quad
    set lo [raw fit_lo.raw]
    set vlo [rawfile::vector $lo vlo]
    set gate [centred [rawfile::vector $lo gate]]
    set vs [fit::half_swing $gate]
    dict set p vs [expr {abs($vs)}]
    dict set p vwb [fit::tanh_width $vlo $gate $vs]
    set load [centred [rawfile::vector $lo ld]]
    set pairs [lsort -real -index 0 [lmap a $gate b $load {list [expr {$vs > 0 ? $a : -$a}] $b}]]
    set gates [lmap q $pairs {lindex $q 0}]
    set loads [lmap q $pairs {lindex $q 1}]
    dict set p vq [fit::tanh_width $gates $loads [fit::half_swing $loads]]
    dict set p rlo [expr {abs([lindex [fit::line [rawfile::vector $lo ilo] $vlo] 0])}]
    dict set p vcm_lo [fit::interpolate $vlo [rawfile::vector $lo locm] 0.0]

    # LO pole from the transient
    set tran [raw fit_tran.raw]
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

proc write_card {p path} {
    global card_keys
    set channel [open $path w]
    puts $channel "* Model card fitted by bench/model.tcl at corner $::env(SIGNOFF_CORNER)"
    puts $channel ".model ribmix_fit ribmix_model"
    foreach key $card_keys {
        puts $channel [format "+ %-7s = %.9g" $key [dict get $p $key]]
    }
    close $channel
}

# The model with its fitted card between the bench's sources and IF load
proc model_lines {card} {
    global env root
    return [list \
        ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"$card\"" \
        ".include \"[file join $root bench model.sp]\""]
}

proc run_model {card} {
    global env folder osdi
    set deck [file join $folder model_run.sp]
    ngspice::deck $deck "RIBMIX model at corner $env(SIGNOFF_CORNER)" [concat [model_lines $card] [list \
        ".control" \
        "pre_osdi $osdi" \
        "set num_threads=1" \
        "tran 0.1n 1.3u 0 0.1n" \
        "let emf = v(rfa) - v(rfb)" \
        "let ifdiff = v(ifp) - v(ifn)" \
        "write [file join $folder model_tran.raw] emf ifdiff" \
        ".endc"]]
    ngspice::batch $deck [file join $folder model_run.log]
    return [post::conversion_gain [raw model_tran.raw]]
}

# Largest IF offset error of the model against the transistors, at the
# codes compared
proc model_offset_error {card} {
    global osdi compare_codes transistor_offsets
    set model_offsets [code_offsets "RIBMIX trim codes on the model" \
        [concat [model_lines $card] [list ".control" "pre_osdi $osdi" ".endc"]] \
        model_dac $compare_codes]
    set errors {}
    foreach code $compare_codes {
        lappend errors [expr {abs([dict get $model_offsets $code] - [dict get $transistor_offsets $code])}]
    }
    return [measure::worst largest $errors]
}

if {[catch {
    run_transistors
    set p [fit_parameters]
    set card [file join $folder ribmix_fit.model]
    write_card $p $card
    set cg_model [run_model $card]
    set cg_transistors [dict get $p cg_transistors]

    post::figure cg_error_db      [expr {abs($cg_model - $cg_transistors)}]
    post::figure offset_error_mv  [expr {1e3 * [model_offset_error $card]}]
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
