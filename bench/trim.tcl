# ------------------------------------------------------------------------
# trim.tcl  Production trim of one mismatch sample
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl post.tcl]
source [file join $root tcl trim.tcl]
source [file join $root tcl ngspice.tcl]

# Smallest LSB at the IF output over the corners, with margin; every trial
# must move the offset by half of it.
set smallest_lsb 1.0e-3
set hold_temperatures {-20 85}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "trim: $name is not set"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
set supply $env(SIGNOFF_VDD)

# Session deck
set deck [file join $folder trim.sp]
set channel [open $deck w]
puts $channel "* RIBMIX trim session"
puts $channel ".include \"$env(SIGNOFF_HEADER)\""
puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
puts $channel ".include \"[file join $root bench fixture.spice]\""
puts $channel ".param rf_amp = 0"
puts $channel ".end"
close $channel

set session [ngspice::open_session $deck [file join $folder session.log]]
set runs 0

# One offset measurement
# The pins are stepped by alter and the temperature by option, so the
# circuit is never parsed again and keeps its mismatch draw.
proc measure_offset {code} {
    global session runs supply folder
    set commands {}
    foreach level [trim::bits $code] pin {0 1 2 3 4 5} {
        lappend commands "alter vtrim$pin dc = [expr {$level * $supply}]"
    }
    incr runs
    set raw [file join $folder trim_$runs.raw]
    lappend commands "tran 0.1n 0.34u 0 0.1n" "let ifdiff = v(ifp) - v(ifn)" "write $raw ifdiff"
    ngspice::command $session {*}$commands
    return [post::offset [rawfile::read $raw]]
}

set status [catch {
    ngspice::command $session "set num_threads=1"
    set result [trim::search measure_offset $smallest_lsb]
    set code [dict get $result code]

    set held [list [expr {abs([dict get $result offset])}]]
    foreach temperature $hold_temperatures {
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
