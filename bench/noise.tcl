# ------------------------------------------------------------------------
# noise.tcl  DSB noise figure estimate over the quad's switching states
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl post.tcl]
source [file join $root tcl ngspice.tcl]

if {[catch {ngspice::require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}} message]} {
    puts stderr "noise: $message"
    exit 2
}
set folder $env(SIGNOFF_DIR)

# ------------------------------------------------------------------------
# Session deck
# ------------------------------------------------------------------------

set lines [ngspice::fixture $root]
if {[info exists env(SIGNOFF_LO_AMP)]} {
    lappend lines ".param lo_amp = $env(SIGNOFF_LO_AMP)"
}
set deck [file join $folder noise.sp]
ngspice::deck $deck "RIBMIX noise session" $lines

set session [ngspice::open_session $deck [file join $folder session.log]]
set status [catch {
    ngspice::command $session "set num_threads=1"

    # Conversion gain and quad-gate levels
    set raw [file join $folder noise_tran.raw]
    ngspice::command $session \
        "tran 0.25n 1.3u 0 0.25n" \
        "let emf = v(rfa) - v(rfb)" \
        "let ifdiff = v(ifp) - v(ifn)" \
        "let lopins = v(loa) - v(lob)" \
        "let gate = v(xdut.logp) - v(xdut.logn)" \
        "write $raw emf ifdiff lopins gate"
    set tran [rawfile::read $raw]
    set times [rawfile::vector $tran time]
    set gain_db [post::conversion_gain $tran]
    set lo_peak [post::sine_peak $times [rawfile::vector $tran lopins] $post::settle \
        [expr {$post::settle + $post::if_periods / $post::if_hz}]]
    set gates [measure::phase_samples $times [rawfile::vector $tran gate] $post::settle \
        [expr {1.0 / $post::lo_hz}] $post::state_count]

    # Source at 290 K
    # The noise factor refers the source to 290 K, so the two source
    # resistors are offset from the corner temperature by dtemp. The
    # resistor's temperature reads -273.15 until an analysis has run.
    ngspice::command $session \
        "let offset = 16.85 - @rrfa\[temp\]" \
        "alter rrfa dtemp = \$&offset" \
        "alter rrfb dtemp = \$&offset"

    # DC transfer from the LO pins to the quad gates
    # The sweep spans the sine at the pins and no more, because the
    # limiter's DC transfer turns back beyond about twice a 400 mV peak.
    set raw [file join $folder noise_transfer.raw]
    set step [expr {$lo_peak / 1000.0}]
    ngspice::command $session \
        "dc vlo [expr {-$lo_peak}] $lo_peak $step" \
        "let gate = v(xdut.logp) - v(xdut.logn)" \
        "write $raw gate"
    set transfer [rawfile::read $raw]
    set gate_sweep [rawfile::vector $transfer gate]
    set pin_sweep [lmap value [rawfile::vector $transfer v-sweep] {lindex $value 0}]
    set half_swing [expr {abs([lindex $gate_sweep end] - [lindex $gate_sweep 0]) / 2.0}]
    set levels [measure::invert $pin_sweep $gate_sweep $gates [expr {$post::overshoot_share * $half_swing}]]
    set sampled_peak [expr {max(abs([tcl::mathfunc::min {*}$gates]), abs([tcl::mathfunc::max {*}$gates]))}]
    set overshoot [expr {max(0.0, $sampled_peak / $half_swing - 1.0)}]

    # Switching states
    # ngspice has no periodic noise analysis, so each sampled gate level
    # is held by its DC pin level and the output noise densities averaged.
    set densities {}
    set gains {}
    foreach level $levels {
        set lines [ngspice::command $session \
            "alter vlo dc = $level" \
            "ac lin 1 10.7meg 10.7meg" \
            "let gain = mag(v(ifp) - v(ifn))" \
            "echo noise_gain \$&gain" \
            "noise v(ifp,ifn) vrf lin 1 10.7meg 10.7meg" \
            "let density = onoise_spectrum" \
            "echo noise_density \$&density" \
            "destroy all"]
        lappend gains [expr {[ngspice::echoed $lines noise_gain] ** 2}]
        lappend densities [expr {[ngspice::echoed $lines noise_density] ** 2}]
    }

    # IF pole
    # With the LO held at its peak, one side of the quad carries the whole
    # tail current, so the load node's roll-off shows in a plain AC sweep.
    set raw [file join $folder noise_pole.raw]
    ngspice::command $session \
        "alter vlo dc = $lo_peak" \
        "ac dec 40 1meg 1g" \
        "let loaddiff = v(xdut.loadp) - v(xdut.loadn)" \
        "write $raw loaddiff"
    set pole [rawfile::read $raw]

    dict for {name value} [post::noise_figures $gain_db $densities $gains] {
        post::figure $name $value
    }
    post::figure if_pole_mhz [expr {1e-6 * [measure::pole [rawfile::vector $pole frequency] [rawfile::vector $pole loaddiff]]}]
    post::figure gate_swing_v [expr {2.0 * $half_swing}]
    post::figure gate_overshoot $overshoot
} message]
ngspice::close_session $session
if {$status} {
    puts stderr "noise: $message"
    exit 1
}
