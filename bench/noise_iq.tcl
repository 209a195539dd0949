# ------------------------------------------------------------------------
# noise_iq.tcl  RIBMIX-IQ noise figure estimate, divider replaced
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl post.tcl]
source [file join $root tcl ngspice.tcl]

if {[catch {ngspice::require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}} message]} {
    puts stderr "noise_iq: $message"
    exit 2
}
set folder $env(SIGNOFF_DIR)

# ------------------------------------------------------------------------
# Session decks
# ------------------------------------------------------------------------

set lines [ngspice::fixture $root fixture_iq.spice]
lappend lines ".include \"[file join $root bench nodeset_iq.spice]\""
if {[info exists env(SIGNOFF_LO_AMP)]} {
    lappend lines ".param lo_amp = $env(SIGNOFF_LO_AMP)"
}
set tran_deck [file join $folder noise_iq_tran.sp]
ngspice::deck $tran_deck "RIBMIX-IQ noise transient" $lines

set held_deck [file join $folder noise_iq_held.sp]
ngspice::deck $held_deck "RIBMIX-IQ held-LO noise session" \
    [ngspice::fixture $root fixture_iq_held.spice]

# Held source and output nets of each path
set source(i) vlo
set source(q) vloq
set output(i) {ifip ifin}
set output(q) {ifqp ifqn}
set gate(i)   {xdut.logip xdut.login}
set gate(q)   {xdut.logqp xdut.logqn}

# Strictly monotonic stretch of a swept transfer around its steepest step
# The driver limits once more after the LO buffer, so its DC output levels
# off well inside the sweep and then falls back by nanovolts (past about
# 80 mV at the pins at tt). Only the stretch that holds the transition is
# inverted, which keeps every held level on one branch.
proc monotonic_stretch {inputs outputs} {
    set count [llength $outputs]
    if {$count < 3 || [llength $inputs] != $count} {
        error "a transfer needs three or more input and output pairs of equal count"
    }
    set steepest 1
    set largest -1.0
    for {set k 1} {$k < $count} {incr k} {
        set change [expr {abs([lindex $outputs $k] - [lindex $outputs $k-1])}]
        if {$change > $largest} {
            set largest $change
            set steepest $k
        }
    }
    set direction [expr {[lindex $outputs $steepest] > [lindex $outputs $steepest-1] ? 1 : -1}]
    set first [expr {$steepest - 1}]
    while {$first > 0 && $direction * ([lindex $outputs $first] - [lindex $outputs $first-1]) > 0} {
        incr first -1
    }
    set last $steepest
    while {$last < $count - 1 && $direction * ([lindex $outputs $last+1] - [lindex $outputs $last]) > 0} {
        incr last
    }
    return [list [lrange $inputs $first $last] [lrange $outputs $first $last]]
}

# Session that is closed whatever its script does
proc with_session {name deck log script} {
    upvar 1 $name session
    set session [ngspice::open_session $deck $log]
    set status [catch {uplevel 1 $script} message options]
    ngspice::close_session $session
    return -options $options $message
}

set status [catch {

    # --------------------------------------------------------------------
    # Transient with the divider running
    # --------------------------------------------------------------------

    with_session session $tran_deck [file join $folder session_tran.log] {
        ngspice::command $session \
            "set num_threads=1" \
            "tran 0.25n 1.3u 0 0.25n" \
            "let emf = v(rfa) - v(rfb)" \
            "let lopins = v(loa) - v(lob)"
        foreach path {i q} {
            lassign $output($path) plus minus
            lassign $gate($path) gate_plus gate_minus
            ngspice::command $session \
                "let ifdiff = v($plus) - v($minus)" \
                "let gate = v($gate_plus) - v($gate_minus)" \
                "write [file join $folder noise_iq_tran_$path.raw] emf ifdiff lopins gate"
        }
    }

    # Gains and sampled gate levels
    # Both quads are sampled at the same instants, so each state pairs an
    # I level with the Q level that the divider gives it.
    foreach path {i q} {
        set tran [rawfile::read [file join $folder noise_iq_tran_$path.raw]]
        set times [rawfile::vector $tran time]
        set gain_db($path) [post::conversion_gain $tran]
        set gates($path) [measure::phase_samples $times [rawfile::vector $tran gate] \
            $post::settle [expr {1.0 / $post::lo_hz}] $post::state_count]
    }
    set lo_peak [post::sine_peak $times [rawfile::vector $tran lopins] $post::settle \
        [expr {$post::settle + $post::if_periods / $post::if_hz}]]

    # --------------------------------------------------------------------
    # Held LO paths
    # --------------------------------------------------------------------

    with_session session $held_deck [file join $folder session_held.log] {

        ngspice::command $session "set num_threads=1"

        # DC transfer from each path's pins to its quad's gates
        # The sweep spans the sine at the real pins, with the other path
        # at its balanced point.
        set step [expr {$lo_peak / 1000.0}]
        foreach path {i q} {
            lassign $gate($path) gate_plus gate_minus
            set raw [file join $folder noise_iq_transfer_$path.raw]
            ngspice::command $session \
                "dc $source($path) [expr {-$lo_peak}] $lo_peak $step" \
                "let gate = v($gate_plus) - v($gate_minus)" \
                "write $raw gate" \
                "destroy all"
            set transfer [rawfile::read $raw]
            lassign [monotonic_stretch \
                [lmap value [rawfile::vector $transfer v-sweep] {lindex $value 0}] \
                [rawfile::vector $transfer gate]] pin_sweep gate_sweep
            set half_swing($path) [expr {abs([lindex $gate_sweep end] - [lindex $gate_sweep 0]) / 2.0}]
            set gate_low($path) [expr {min([lindex $gate_sweep 0], [lindex $gate_sweep end])}]
            set gate_high($path) [expr {max([lindex $gate_sweep 0], [lindex $gate_sweep end])}]
            set levels($path) [measure::invert $pin_sweep $gate_sweep $gates($path) \
                [expr {$post::overshoot_share * $half_swing($path)}]]
            set sampled_peak [expr {max(abs([tcl::mathfunc::min {*}$gates($path)]), abs([tcl::mathfunc::max {*}$gates($path)]))}]
            set overshoot($path) [expr {max(0.0, $sampled_peak / $half_swing($path) - 1.0)}]
        }

        # Source at 290 K
        # The noise factor refers the source to 290 K, so the two source
        # resistors are offset from the corner temperature by dtemp. The
        # resistor's temperature reads -273.15 until an analysis has run.
        ngspice::command $session \
            "let offset = 16.85 - @rrfa\[temp\]" \
            "alter rrfa dtemp = \$&offset" \
            "alter rrfb dtemp = \$&offset"

        # Switching states
        # ngspice has no periodic noise analysis, so each pair of sampled
        # gate levels is held by its two DC pin levels and the output
        # noise densities are averaged. The operating point of each state
        # gives the hold error, which shows whether the two paths pull
        # each other off the transfers swept one at a time.
        foreach path {i q} {
            set densities($path) {}
            set gains($path) {}
            set hold_error($path) 0.0
        }
        foreach level_i $levels(i) level_q $levels(q) target_i $gates(i) target_q $gates(q) {
            set commands [list \
                "alter $source(i) dc = $level_i" \
                "alter $source(q) dc = $level_q" \
                "op"]
            foreach path {i q} {
                lassign $gate($path) gate_plus gate_minus
                lappend commands \
                    "let held = v($gate_plus) - v($gate_minus)" \
                    "echo held_$path \$&held"
            }
            lappend commands "ac lin 1 10.7meg 10.7meg"
            foreach path {i q} {
                lassign $output($path) plus minus
                lappend commands \
                    "let gain = mag(v($plus) - v($minus))" \
                    "echo noise_gain_$path \$&gain"
            }
            foreach path {i q} {
                lassign $output($path) plus minus
                lappend commands \
                    "noise v($plus,$minus) vrf lin 1 10.7meg 10.7meg" \
                    "let density = onoise_spectrum" \
                    "echo noise_density_$path \$&density"
            }
            lappend commands "destroy all"
            set lines [ngspice::command $session {*}$commands]
            foreach path {i q} {
                set target [expr {min(max([set target_$path], $gate_low($path)), $gate_high($path))}]
                set miss [expr {abs([ngspice::echoed $lines held_$path] - $target)}]
                set hold_error($path) [expr {max($hold_error($path), $miss)}]
                lappend gains($path) [expr {[ngspice::echoed $lines noise_gain_$path] ** 2}]
                lappend densities($path) [expr {[ngspice::echoed $lines noise_density_$path] ** 2}]
            }
        }
    }

    # --------------------------------------------------------------------
    # Figures
    # --------------------------------------------------------------------

    # Each noise figure is an estimate with the divider replaced, because
    # its states are held through two copies of the LO path rather than
    # taken from the running divider.
    foreach path {i q} {
        dict for {name value} [post::noise_figures $gain_db($path) $densities($path) $gains($path)] {
            if {![regsub {_db$} $name "_${path}_db" name]} {
                append name _$path
            }
            post::figure $name $value
        }
    }
    foreach path {i q} {
        post::figure gate_swing_${path}_v [expr {2.0 * $half_swing($path)}]
        post::figure gate_overshoot_$path $overshoot($path)
        post::figure hold_error_${path}_mv [expr {1e3 * $hold_error($path)}]
    }
} message]
if {$status} {
    puts stderr "noise_iq: $message"
    exit 1
}
