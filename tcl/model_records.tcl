# ------------------------------------------------------------------------
# model_records.tcl  Records too long for CI, from the fitted model
# ------------------------------------------------------------------------
# Runs the OSDI build of model/ribmix.va with the card that the model
# bench fitted at one corner, between the transistor benches' own sources
# and IF load, and writes three records:
#   model_gain_CORNER.csv      conversion gain, RF 2 to 60 MHz, LO 10.7 MHz
#                              above at 120 mV peak, RF 10 mV peak
#   model_iip3_CORNER.csv      IIP3 against the level of each of two tones
#                              (18.9 and 19.1 MHz, LO 29.7 MHz at 120 mV)
#   model_spectrum_CORNER.csv  IF output spectrum, RF 19 MHz at 10 mV peak,
#                              relative to the 10.7 MHz IF
#
#   tclsh tcl/model_records.tcl MODEL_RUN OUT
# MODEL_RUN is a run folder of the model bench (header.spice and
# ribmix_fit.model); OUT receives the decks, logs and CSV files.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl post.tcl]
source [file join $root tcl ngspice.tcl]
source [file join $root tcl records.tcl]

# The gain window of 10 IF periods holds a whole RF period from 2 MHz up
set rf_list  {2 4 6 8 10 12 15 19 24 30 36 42 50 60}
set tone_list {0.005 0.01 0.02 0.04 0.07 0.1 0.15 0.2 0.3}

proc deck {path run card analyses} {
    global root env
    set osdi_dir [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open $path w]
    puts $channel "* RIBMIX model record, card fitted at [file tail $run]"
    puts $channel ".include \"[file join $run header.spice]\""
    puts $channel ".include \"$card\""
    puts $channel ".include \"[file join $root bench model.sp]\""
    puts $channel ".control"
    foreach name {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "pre_osdi [file join $osdi_dir $name.osdi]"
    }
    puts $channel "pre_osdi [file join $root build model ribmix.osdi]"
    puts $channel "set num_threads=1"
    puts $channel $analyses
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

proc main {run out} {
    global rf_list tone_list root
    foreach path [list [file join $run header.spice] [file join $run ribmix_fit.model] [file join $root build model ribmix.osdi]] {
        if {![file readable $path]} {
            error "$path is missing"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set corner [file tail $run]
    set work [file join $out model_$corner]
    file mkdir $work
    set card [file join $run ribmix_fit.model]

    # Conversion gain over RF
    set lines {}
    foreach f $rf_list {
        lappend lines "alterparam rf_mhz = $f" "reset" "tran 0.1n 1.3u 0 0.1n" \
            "let emf = v(rfa) - v(rfb)" "let ifdiff = v(ifp) - v(ifn)" \
            "write [file join $work gain_$f.raw] emf ifdiff"
    }
    deck [file join $work gain.sp] $run $card [join $lines \n]
    ngspice::batch [file join $work gain.sp] [file join $work gain.log]
    set rows {}
    foreach f $rf_list {
        set cg [post::conversion_gain [rawfile::read [file join $work gain_$f.raw]]]
        lappend rows [list $f [expr {$f + 10.7}] [format %.4f $cg]]
    }
    Write [file join $out model_gain_$corner.csv] "rf_mhz,lo_mhz,cg_db" $rows $corner

    # IIP3 against tone level
    set lines [list "alterparam rf_mhz = 18.9" "alterparam rf2_mhz = 19.1" "alterparam if_mhz = 10.8"]
    foreach a $tone_list {
        lappend lines "alterparam rf_amp = $a" "alterparam rf2_amp = $a" "reset" \
            "tran 0.1n 10.5u 0 0.1n" "let emf = v(rfa) - v(rfb)" "let ifdiff = v(ifp) - v(ifn)" \
            "write [file join $work iip3_$a.raw] emf ifdiff"
    }
    deck [file join $work iip3.sp] $run $card [join $lines \n]
    ngspice::batch [file join $work iip3.sp] [file join $work iip3.log]
    set rows {}
    foreach a $tone_list {
        set figures [post::iip3_figures [rawfile::read [file join $work iip3_$a.raw]]]
        lappend rows [list [expr {1e3 * $a}] [format %.1f [dict get $figures iip3_mv]] [format %.2f [dict get $figures im3_dbc]]]
    }
    Write [file join $out model_iip3_$corner.csv] "tone_mv,iip3_mv,im3_dbc" $rows $corner

    # IF spectrum over 10 us after settling
    set lines [list "set specwindow = hanning" "tran 0.1n 10.5u 0.5u 0.1n" \
        "let ifdiff = v(ifp) - v(ifn)" "linearize ifdiff" "fft ifdiff" \
        "write [file join $work spectrum.raw] ifdiff"]
    deck [file join $work spectrum.sp] $run $card [join $lines \n]
    ngspice::batch [file join $work spectrum.sp] [file join $work spectrum.log]
    set raw [rawfile::read [file join $work spectrum.raw]]
    set frequencies [lmap f [rawfile::vector $raw frequency] {lindex $f 0}]
    set magnitudes [lmap z [rawfile::vector $raw ifdiff] {expr {hypot([lindex $z 0], [lindex $z 1] eq "" ? 0 : [lindex $z 1])}}]
    set reference 0.0
    foreach f $frequencies m $magnitudes {
        if {abs($f - 10.7e6) < 0.2e6 && $m > $reference} {
            set reference $m
        }
    }
    if {$reference <= 0} {
        error "spectrum: no IF tone near 10.7 MHz"
    }
    set rows {}
    foreach f $frequencies m $magnitudes {
        if {$f > 100e6} {
            break
        }
        lappend rows [list [format %.3f [expr {$f * 1e-6}]] [format %.2f [expr {20 * log10(max($m, 1e-12) / $reference)}]]]
    }
    Write [file join $out model_spectrum_$corner.csv] "f_mhz,dbc" $rows $corner
}

# A record with the note of where its figures come from
proc Write {path header rows corner} {
    records::write $path $header $rows \
        [list "from the model (model/ribmix.va), parameters fitted by the model bench at $corner"]
    puts "wrote $path"
}

if {[llength $argv] != 2} {
    puts stderr "usage: model_records.tcl MODEL_RUN OUT"
    exit 2
}
if {[catch {main {*}$argv} message]} {
    puts stderr "model_records: $message"
    exit 1
}
