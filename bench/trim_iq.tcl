# ------------------------------------------------------------------------
# trim_iq.tcl  Production trim of both RIBMIX-IQ paths
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl post.tcl]
source [file join $root tcl trim.tcl]
source [file join $root tcl ngspice.tcl]

set paths {i q}

if {[catch {ngspice::require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP}} message]} {
    puts stderr "trim_iq: $message"
    exit 2
}
set folder $env(SIGNOFF_DIR)
set supply $env(SIGNOFF_VDD)

set deck [file join $folder trim_iq.sp]
ngspice::deck $deck "RIBMIX-IQ trim session" \
    [concat [ngspice::fixture $root fixture_iq.spice] \
        [list ".include \"[file join $root bench nodeset_iq.spice]\"" ".param rf_amp = 0"]]

set session [ngspice::open_session $deck [file join $folder session.log]]
set runs 0

# One run at an I and a Q code
# The codes are set by alterparam and reset, so each run starts from the
# parsed circuit with its mismatch draw, and its operating point is solved
# at code 0 before the pins step (bench/sources_iq.spice). The temperature
# is set again after reset, which clears it. A gmin of 0.1 nS, beside the
# configuration's 10 Gohm shunt, lets the operating point of ff sample 8
# converge, where every solver step of ngspice ended in NaN without it;
# 0.1 nA a volt is 1e-4 of the DAC's 1.1 uA unit.
proc measure_offsets {codes} {
    global session runs supply folder paths temperature
    incr runs
    set raw [file join $folder trim_iq_$runs.raw]
    ngspice::command $session {*}[trim::run_commands $codes $supply $raw $paths [list "option temp=$temperature" "option gmin=1e-10"]]
    set data [rawfile::read $raw]
    set offsets {}
    foreach path $paths {
        lappend offsets [post::offset $data if$path]
    }
    return $offsets
}

set temperature $env(SIGNOFF_TEMP)
set status [catch {
    ngspice::command $session "set num_threads=1"
    set results [trim::search_lockstep measure_offsets $trim::smallest_lsb $paths]

    set codes {}
    foreach path $paths {
        lappend codes [dict get $results $path code]
        set held($path) [list [expr {abs([dict get $results $path offset])}]]
    }

    foreach temperature $trim::hold_temperatures {
        foreach path $paths offset [measure_offsets $codes] {
            lappend held($path) [expr {abs($offset)}]
        }
    }
    set temperature $env(SIGNOFF_TEMP)

    foreach path $paths {
        set result [dict get $results $path]
        post::figure raw_offset_${path}_mv  [expr {1e3 * abs([dict get $result raw])}]
        post::figure offset_${path}_mv      [expr {1e3 * abs([dict get $result offset])}]
        post::figure held_offset_${path}_mv [expr {1e3 * [measure::worst largest $held($path)]}]
    }
    foreach path $paths {
        post::figure trim_code_$path [dict get $results $path code]
    }
    post::figure transients $runs

    # Code 0 read at the start and again at the end of each search
    foreach path $paths {
        set result [dict get $results $path]
        post::figure repeat_${path}_uv [expr {1e6 * abs([dict get $result repeat] - [dict get $result raw])}]
    }
} message]
ngspice::close_session $session
if {$status} {
    puts stderr "trim_iq: $message"
    exit 1
}
