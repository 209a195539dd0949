# ------------------------------------------------------------------------
# trim.tcl  Production trim of one mismatch sample
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl post.tcl]
source [file join $root tcl trim.tcl]
source [file join $root tcl ngspice.tcl]

if {[catch {ngspice::require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP}} message]} {
    puts stderr "trim: $message"
    exit 2
}
set folder $env(SIGNOFF_DIR)
set supply $env(SIGNOFF_VDD)

set deck [file join $folder trim.sp]
ngspice::deck $deck "RIBMIX trim session" [concat [ngspice::fixture $root] {".param rf_amp = 0"}]

set session [ngspice::open_session $deck [file join $folder session.log]]
set runs 0

# One offset measurement
# The temperature is set by option, so the circuit is never parsed again
# and keeps its mismatch draw.
proc measure_offset {code} {
    global session runs supply folder
    incr runs
    set raw [file join $folder trim_$runs.raw]
    ngspice::command $session {*}[trim::run_commands $code $supply $raw]
    return [post::offset [rawfile::read $raw]]
}

set status [catch {
    ngspice::command $session "set num_threads=1"
    set result [trim::search measure_offset $trim::smallest_lsb]
    set code [dict get $result code]

    set held [list [expr {abs([dict get $result offset])}]]
    foreach temperature $trim::hold_temperatures {
        ngspice::command $session "option temp=$temperature"
        lappend held [expr {abs([measure_offset $code])}]
    }
    ngspice::command $session "option temp=$env(SIGNOFF_TEMP)"

    post::figure raw_offset_mv  [expr {1e3 * abs([dict get $result raw])}]
    post::figure offset_mv      [expr {1e3 * abs([dict get $result offset])}]
    post::figure held_offset_mv [expr {1e3 * [measure::worst largest $held]}]
    post::figure trim_code      $code
    post::figure transients     $runs
} message]
ngspice::close_session $session
if {$status} {
    puts stderr "trim: $message"
    exit 1
}
