# ------------------------------------------------------------------------
# rawfile.tcl  ngspice raw file reader, binary and ASCII
# ------------------------------------------------------------------------

namespace eval rawfile {
    namespace export read vector
}

# Header
proc rawfile::Header {channel path} {
    set header [dict create]
    set variables {}
    while {[gets $channel line] >= 0} {
        if {$line in {Binary: Values:}} {
            dict set header format [expr {$line eq "Binary:" ? "binary" : "ascii"}]
            break
        }
        if {[regexp {^\s+(\d+)\s+(\S+)\s+(\S+)} $line -> index name kind]} {
            if {$index != [llength $variables]} {
                error "$path: variable $name is numbered $index, expected [llength $variables]"
            }
            lappend variables $name
            continue
        }
        if {![regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
            error "$path: unreadable header line '$line'"
        }
        dict set header [string tolower $key] $value
    }
    if {![dict exists $header format]} {
        error "$path: no data section"
    }
    foreach key {flags {no. variables} {no. points}} {
        if {![dict exists $header $key]} {
            error "$path: header has no '$key'"
        }
    }
    set count [dict get $header {no. variables}]
    set points [dict get $header {no. points}]
    if {![string is integer -strict $count] || ![string is integer -strict $points] || $points < 1} {
        error "$path: bad variable or point count"
    }
    if {$count != [llength $variables]} {
        error "$path: header names [llength $variables] variables, expected $count"
    }
    set flags [dict get $header flags]
    if {$flags ni {real complex}} {
        error "$path: unsupported flags '$flags'"
    }
    dict set header variables $variables
    return $header
}

# Binary data
proc rawfile::Binary {channel path header} {
    set count [llength [dict get $header variables]]
    set points [dict get $header {no. points}]
    set width [expr {[dict get $header flags] eq "complex" ? 2 : 1}]
    set size [expr {8 * $width * $count * $points}]
    fconfigure $channel -translation binary
    set bytes [::read $channel $size]
    if {[string length $bytes] != $size} {
        error "$path: truncated, [string length $bytes] of $size data bytes"
    }
    binary scan $bytes q* numbers
    return [Columns $numbers $count $points $width]
}

# ASCII data
proc rawfile::Ascii {channel path header} {
    set count [llength [dict get $header variables]]
    set points [dict get $header {no. points}]
    set complex [expr {[dict get $header flags] eq "complex"}]
    set numbers {}
    set width [expr {$complex ? 2 : 1}]
    set words [regexp -all -inline {\S+} [::read $channel]]
    set expected [expr {$points * ($count * $width + 1)}]
    if {[llength $words] < $expected} {
        error "$path: truncated, [llength $words] of $expected values"
    }
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $words $position] != $point} {
            error "$path: point $point is numbered '[lindex $words $position]'"
        }
        incr position
        for {set index 0} {$index < $count} {incr index} {
            set word [lindex $words $position]
            incr position
            if {$complex} {
                set parts [split $word ,]
                if {[llength $parts] != 2} {
                    error "$path: '$word' is no complex value"
                }
                lappend numbers {*}$parts
            } else {
                lappend numbers $word
            }
        }
    }
    foreach number $numbers {
        if {![string is double -strict $number]} {
            error "$path: '$number' is no number"
        }
    }
    return [Columns $numbers $count $points $width]
}

proc rawfile::Columns {numbers count points width} {
    set columns {}
    set stride [expr {$count * $width}]
    for {set index 0} {$index < $count} {incr index} {
        set column {}
        for {set point 0} {$point < $points} {incr point} {
            set first [expr {$point * $stride + $index * $width}]
            if {$width == 1} {
                lappend column [lindex $numbers $first]
            } else {
                lappend column [lrange $numbers $first [expr {$first + 1}]]
            }
        }
        lappend columns $column
    }
    return $columns
}

# Public
proc rawfile::read {path} {
    if {![file readable $path]} {
        error "$path: raw file missing"
    }
    set channel [open $path rb]
    try {
        set header [Header $channel $path]
        if {[dict get $header format] eq "binary"} {
            set columns [Binary $channel $path $header]
        } else {
            fconfigure $channel -translation auto
            set columns [Ascii $channel $path $header]
        }
    } finally {
        close $channel
    }
    set data [dict create]
    foreach name [dict get $header variables] column $columns {
        if {[dict get $header flags] eq "real"} {
            foreach number $column {
                if {[catch {expr {abs($number) < Inf}} finite] || !$finite} {
                    error "$path: vector $name holds '$number'"
                }
            }
        }
        dict set data [string tolower $name] $column
    }
    return [dict create plot [dict get $header plotname] flags [dict get $header flags] \
        points [dict get $header {no. points}] vectors $data]
}

# ngspice writes a vector made by let as v(name) or i(name) when it keeps
# the type of a voltage or current, so those spellings are accepted too.
proc rawfile::vector {raw name} {
    set name [string tolower $name]
    foreach spelling [list $name v($name) i($name)] {
        if {[dict exists $raw vectors $spelling]} {
            return [dict get $raw vectors $spelling]
        }
    }
    error "raw file has no vector $name (has [dict keys [dict get $raw vectors]])"
}
