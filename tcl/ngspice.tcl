# ------------------------------------------------------------------------
# ngspice.tcl  Interactive ngspice session over a pipe
# ------------------------------------------------------------------------

namespace eval ngspice {
    variable marker @@ribmix-done
}

# A line of ngspice's output that voids its results
proc ngspice::Failed {line} {
    return [regexp {^\s*(Error|ERROR|Fatal)\b|[Tt]imestep too small|simulation\(s\) aborted|no such vector} $line]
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
        if {[Failed $line]} {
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

# Run a deck in batch mode
# The log is kept, and a line that reports an error, like a non-zero
# exit, fails the run.
proc ngspice::batch {deck log} {
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set channel [open $log]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[Failed $line]} {
            error "ngspice: $line (see $log)"
        }
    }
    if {$status} {
        error "ngspice: $message (see $log)"
    }
}

# Value that a command's output echoed under a tag
proc ngspice::echoed {lines tag} {
    foreach line $lines {
        if {[regexp "^$tag\\s+(\\S+)\\s*\$" $line -> value]} {
            if {![string is double -strict $value]} {
                error "unreadable $tag '$line'"
            }
            return $value
        }
    }
    error "ngspice printed no $tag"
}

# ------------------------------------------------------------------------
# Command benches
# ------------------------------------------------------------------------

# Variables that signoff sets for a command bench
proc ngspice::require {names} {
    foreach name $names {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
}

# Deck of a title line, the given lines and .end
proc ngspice::deck {path title lines} {
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel [join $lines \n]
    puts $channel ".end"
    close $channel
}

# Lines that include the corner's header, the IP as signoff gives it, and
# the fixture of sources and IF load around it
proc ngspice::fixture {root {name fixture.spice}} {
    return [list \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\"" \
        ".include \"[file join $root bench $name]\""]
}
