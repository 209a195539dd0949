# ------------------------------------------------------------------------
# test_rawfile.tcl  Raw reader on ngspice's own binary and ASCII files
# ------------------------------------------------------------------------

set env(PDK) ihp-sg13g2
file copy -force [file join $here cases tone.sp] $work
set status [catch {exec sh -c "cd '$work' && ngspice -b tone.sp" 2>@1} output]
set window_start 0.5e-6
set window_stop  [expr {0.5e-6 + 20 / 10.7e6}]

foreach format {binary ascii} {
    harness::case "raw $format tone returns its amplitude" {
        set raw [rawfile::read [file join $work tone_$format.raw]]
        set times [rawfile::vector $raw time]
        set amplitude [measure::tone $times [rawfile::vector $raw tone] 10.7e6 $window_start $window_stop]
        harness::near $amplitude 0.25 0.25e-3 "tone amplitude"
    }
}

harness::case "raw binary and ascii agree" {
    set binary [rawfile::vector [rawfile::read [file join $work tone_binary.raw]] tone]
    set ascii [rawfile::vector [rawfile::read [file join $work tone_ascii.raw]] tone]
    if {[llength $binary] != [llength $ascii]} {
        error "lengths differ"
    }
    harness::near [lindex $binary 1000] [lindex $ascii 1000] 1e-12 "sample 1000"
}

# Damaged copies
proc damaged_copy {work source name change} {
    set channel [open [file join $work $source] rb]
    set bytes [read $channel]
    close $channel
    set bytes [apply [list bytes $change] $bytes]
    set path [file join $work $name]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}

harness::case "raw truncated binary fails" {
    set path [damaged_copy $work tone_binary.raw cut.raw {string range $bytes 0 end-100}]
    harness::fails {rawfile::read $path} *truncated*
}

harness::case "raw truncated ascii fails" {
    set path [damaged_copy $work tone_ascii.raw cut_ascii.raw {string range $bytes 0 end-300}]
    harness::fails {rawfile::read $path} *truncated*
}

harness::case "raw garbled header fails" {
    set path [damaged_copy $work tone_binary.raw garbled.raw {regsub {No. Points: \d+} $bytes {No. Points: many}}]
    harness::fails {rawfile::read $path} *count*
}

harness::case "raw garbled ascii value fails" {
    set path [damaged_copy $work tone_ascii.raw garbled_ascii.raw {regsub {\t(\S+)\n\n 5\t} $bytes "\tx.y\n\n 5\t"}]
    harness::fails {rawfile::read $path} *number*
}

harness::case "raw missing file fails" {
    harness::fails {rawfile::read [file join $work absent.raw]} *missing*
}

harness::case "raw missing vector fails" {
    set raw [rawfile::read [file join $work tone_binary.raw]]
    harness::fails {rawfile::vector $raw ifdiff} *no\ vector*
}
