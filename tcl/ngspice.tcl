# ------------------------------------------------------------------------
# ngspice.tcl  Interactive ngspice session over a pipe
# ------------------------------------------------------------------------

namespace eval ngspice {
    variable marker @@ribmix-done
}

# Open a session
# stdbuf keeps ngspice's output line-buffered, because a full pipe buffer
# would otherwise hold back the marker that ends each command.
proc ngspice::open_session {deck log} {
    set channel [open "|stdbuf -oL -eL ngspice -p [list $deck] 2>@1" r+]
    fconfigure $channel -buffering line
    set logfile [open $log w]
    set session [dict create channel $channel log $logfile]
    command $session "echo started"
    return $session
}

# Run commands
# Every line that ngspice prints is logged. A line that reports an error
# ends the session with an error, because its results would be worthless.
proc ngspice::command {session args} {
    variable marker
    set channel [dict get $session channel]
    set logfile [dict get $session log]
    foreach line $args {
        puts $channel $line
    }
    puts $channel "echo $marker"
    set output {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice ended during '[join $args {; }]'"
        }
        puts $logfile $line
        if {$line eq $marker} {
            break
        }
        if {[regexp {^\s*(Error|ERROR|Fatal)\b|[Tt]imestep too small|simulation\(s\) aborted|no such vector} $line]} {
            error "ngspice: $line"
        }
        lappend output $line
    }
    flush $logfile
    return $output
}

proc ngspice::close_session {session} {
    set channel [dict get $session channel]
    catch {
        puts $channel quit
        flush $channel
        while {[gets $channel line] >= 0} {
            puts [dict get $session log] $line
        }
    }
    catch {close $channel}
    close [dict get $session log]
}
