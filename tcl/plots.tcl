# ------------------------------------------------------------------------
# plots.tcl  Data of the datasheet's curves, from what the runs left
# ------------------------------------------------------------------------
# Reads the sign-off run of signoff/ribmix.toml (spec/values.csv and the
# trim DAC bench's raw files) and the records in build/records, and writes
# one whitespace-separated table a curve into build/plots for
# doc/plots/datasheet.gp. A source that is missing fails the run.
#
#   tclsh tcl/plots.tcl SIGNOFF_RUN RECORDS OUT

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl post.tcl]

set corners {tt ss ss_cold ff}

proc read_csv {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set rows {}
    set header {}
    foreach line [split [read $channel] \n] {
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {$header eq ""} {
            set header [split $line ,]
            continue
        }
        set row [dict create]
        foreach key $header value [split $line ,] {
            dict set row $key $value
        }
        lappend rows $row
    }
    close $channel
    return $rows
}

proc write_table {path header lines} {
    set channel [open $path w]
    puts $channel "# $header"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

# Value of a row at a corner and its parameters, from values.csv
proc values_at {values row corner args} {
    set found {}
    foreach entry $values {
        if {[dict get $entry row] ne $row} {
            continue
        }
        set where [split [dict get $entry where] " "]
        if {[lindex $where 0] ne $corner} {
            continue
        }
        set match 1
        foreach {name value} $args {
            if {"$name=$value" ni $where} {
                set match 0
            }
        }
        if {$match} {
            lappend found [dict get $entry value]
        }
    }
    return $found
}

proc main {run records out} {
    global corners
    file mkdir $out
    set values [read_csv [file join $run spec values.csv]]

    # Conversion gain over the band, extracted core
    foreach lo {0.12 0.4} {
        set lines {}
        foreach rf {8 19 30} {
            set line $rf
            foreach corner $corners {
                set found [values_at $values conversion_gain $corner rf_mhz $rf lo_amp $lo]
                if {[llength $found] != 1} {
                    error "conversion_gain at $corner, RF $rf MHz, LO $lo V: [llength $found] values"
                }
                append line " $found"
            }
            lappend lines $line
        }
        write_table [file join $out gain_lo[expr {round($lo * 1000)}].dat] "rf_mhz $corners" $lines
    }

    # Noise figure over the corners
    set lines {}
    set index 0
    foreach corner $corners {
        set found [values_at $values noise_figure $corner]
        if {[llength $found] != 1} {
            error "noise_figure at $corner: [llength $found] values"
        }
        lappend lines "$index $corner $found"
        incr index
    }
    write_table [file join $out noise.dat] "index corner nf_db" $lines

    # Trim transfer: IF offset against code, from the DAC bench's runs
    set codes {-31 -16 -15 -8 -4 -2 -1 0 1 2 4 8 15 16 31}
    set lines {}
    foreach code $codes {
        set line $code
        foreach corner $corners {
            set raw [file join $run spec dac $corner dac_$code.raw]
            append line [format " %.4f" [expr {1e3 * [post::offset [rawfile::read $raw]]}]]
        }
        lappend lines $line
    }
    write_table [file join $out trim.dat] "code $corners (mV)" $lines

    # IIP3 against LO level and compression, on transistors
    foreach corner {tt ss} {
        set lines {}
        foreach row [read_csv [file join $records iip3_lo.csv]] {
            if {[dict get $row corner] eq $corner && [dict get $row iip3_mv] ne "failed"} {
                lappend lines "[dict get $row lo_amp_mv] [dict get $row iip3_mv]"
            }
        }
        write_table [file join $out iip3_lo_$corner.dat] "lo_amp_mv iip3_mv" $lines
    }
    set lines {}
    foreach row [read_csv [file join $records compression.csv]] {
        if {[dict get $row cg_db] ne "failed"} {
            lappend lines "[dict get $row rf_amp_mv] [dict get $row cg_db]"
        }
    }
    write_table [file join $out compression.dat] "rf_amp_mv cg_db" $lines

    # Model records at tt
    foreach {name columns} {model_gain_tt {rf_mhz cg_db} model_iip3_tt {tone_mv iip3_mv im3_dbc} model_spectrum_tt {f_mhz dbc}} {
        set lines {}
        foreach row [read_csv [file join $records $name.csv]] {
            lappend lines [join [lmap column $columns {dict get $row $column}] " "]
        }
        write_table [file join $out $name.dat] $columns $lines
    }
    puts "wrote the datasheet's tables in $out"
}

if {[llength $argv] != 3} {
    puts stderr "usage: plots.tcl SIGNOFF_RUN RECORDS OUT"
    exit 2
}
if {[catch {main {*}$argv} message]} {
    puts stderr "plots: $message"
    exit 1
}
