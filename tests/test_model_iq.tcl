# ------------------------------------------------------------------------
# test_model_iq.tcl  Quadrature, start and trim pins of the pair's model
# ------------------------------------------------------------------------

source [file join $root tcl ngspice.tcl]

set model_iq_osdi [file join $root build model ribmix_iq.osdi]
set model_iq_runs 0

# The compiled pair model between ideal sources and IF loads, with the
# given card parameters, and the lines of one analysis
proc model_iq_deck {name parameters analysis} {
    global model_iq_osdi work
    if {![file readable $model_iq_osdi]} {
        error "$model_iq_osdi is missing; make model builds it"
    }
    set deck [file join $work $name.sp]
    set lines [list \
        ".param rf_mhz = 19 if_mhz = 10.7" \
        ".model card ribmix_iq_model $parameters" \
        "Vdd     vdd 0 3.3" \
        "Iref    vdd iref 20u" \
        "Vrf     rfa rfm dc 0 sin(0 0.01 {rf_mhz*1meg})" \
        "Vimage  rfm rfb dc 0 sin(0 0.01 {(rf_mhz+2*if_mhz+2.14)*1meg})" \
        "Rrfa    rfa rfp 100" \
        "Rrfb    rfb rfn 100" \
        "Vlo     loa lob dc 0 sin(0 0.12 {2*(rf_mhz+if_mhz)*1meg})" \
        "Rloa    loa lop 50" \
        "Rlob    lob lon 50" \
        "Nmix    vdd 0 iref rfp rfn lop lon ifip ifin ifqp ifqn ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5 card"]
    foreach path {i q} {
        foreach pin {0 1 2 3 4 5} {
            lappend lines "Vt$path$pin t$path$pin 0 0"
        }
        lappend lines "Rif$path if${path}p if${path}n 1k" "Cif${path}p if${path}p 0 2p" "Cif${path}n if${path}n 0 2p"
    }
    ngspice::deck $deck "RIBMIX-IQ model test" [concat $lines \
        [list ".control" "pre_osdi $model_iq_osdi" "set num_threads=1"] $analysis [list ".endc"]]
    return $deck
}

# Quadrature figures of one transient, in the quadrature bench's window
proc model_iq_quadrature {parameters} {
    global work model_iq_runs
    set name model_iq_[incr model_iq_runs]
    set raw [file join $work $name.raw]
    set deck [model_iq_deck $name $parameters [list \
        "tran 0.1n 1.24u 0 0.1n" \
        "let emf_wanted = v(rfa) - v(rfm)" \
        "let emf_image = v(rfm) - v(rfb)" \
        "let ifi = v(ifip) - v(ifin)" \
        "let ifq = v(ifqp) - v(ifqn)" \
        "write $raw emf_wanted emf_image ifi ifq"]]
    ngspice::batch $deck [file rootname $deck].log
    set data [rawfile::read $raw]
    set records [lmap name {emf_wanted emf_image ifi ifq} {rawfile::vector $data $name}]
    return [quadrature::figures [rawfile::vector $data time] {*}$records \
        $post::settle [expr {$post::settle + $post::iq_periods / $post::if_hz}]]
}

# IF offsets of both outputs, I code then Q code for each run
proc model_iq_offsets {runs} {
    global model_iq_runs
    set analysis {}
    foreach run $runs {
        foreach code $run path {i q} {
            foreach level [trim::bits $code] pin {0 1 2 3 4 5} {
                lappend analysis "alter vt$path$pin dc = [expr {3.3 * $level}]"
            }
        }
        lappend analysis "op" "let offset_i = v(ifip) - v(ifin)" "let offset_q = v(ifqp) - v(ifqn)" \
            "echo model_offset [join $run _] \$&offset_i \$&offset_q"
    }
    set deck [model_iq_deck model_iq_[incr model_iq_runs] "" $analysis]
    set log [file rootname $deck].log
    ngspice::batch $deck $log
    set channel [open $log]
    set offsets [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^model_offset\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> run offset_i offset_q]} {
            dict set offsets $run [list $offset_i $offset_q]
        }
    }
    close $channel
    if {[dict size $offsets] != [llength $runs]} {
        error "read [dict size $offsets] of [llength $runs] runs from $log"
    }
    return $offsets
}

# Transistors' offsets in volts, keyed by path and code
proc model_iq_record {} {
    global here
    set channel [open [file join $here cases trim_iq_offsets.csv]]
    set offsets [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^([iq]),(-?\d+),(\S+)$} $line -> path code value]} {
            dict set offsets $path $code [expr {1e-3 * $value}]
        }
    }
    close $channel
    return $offsets
}

# ------------------------------------------------------------------------
# Quadrature
# ------------------------------------------------------------------------

# With Q leading I the phase error would read near 180 degrees and the
# image would win.
harness::case "pair model's Q lags I by 90 degrees" {
    set figures [model_iq_quadrature ""]
    harness::near [dict get $figures phase_error_deg] 0.0 0.01 "phase error"
    harness::near [dict get $figures gain_error_db] 0.0 0.005 "gain error"
    if {[dict get $figures irr_db] < 60} {
        error "image rejection is [dict get $figures irr_db] dB"
    }
}

# The LO phase error enters the wanted and the image tone with opposite
# signs, so the rejection is 10 log10((1 + 2 g cos + g^2) / (1 - 2 g cos
# + g^2)), 29.45 dB at 2 degrees and 0.5 dB. Each tone is referred to
# its own source, so the load pole's loss at the image IF adds to it.
harness::case "pair model's phase and gain errors read back with their signs" {
    set rd 2e3
    set cd 2e-12
    set figures [model_iq_quadrature "phase_error=2 gain_error=0.5 rd_i=$rd rd_q=$rd cd_i=$cd cd_q=$cd"]
    harness::near [dict get $figures phase_error_deg] 2.0 0.01 "phase error"
    harness::near [dict get $figures gain_error_db] 0.5 0.005 "gain error"
    set g [expr {10 ** (0.5 / 20)}]
    set c [expr {cos(2 * $measure::pi / 180)}]
    set expected [expr {10 * log10((1 + 2 * $g * $c + $g * $g) / (1 - 2 * $g * $c + $g * $g))}]
    harness::near $expected 29.45 0.01 "expected rejection"
    set pole [expr {1.0 / (2 * $measure::pi * $rd * $cd)}]
    set loss [expr {10 * log10((1 + ($quadrature::image_hz / $pole) ** 2) / (1 + ($quadrature::wanted_hz / $pole) ** 2))}]
    harness::near [dict get $figures irr_db] [expr {$expected + $loss}] 0.02 "image rejection"
}

# ------------------------------------------------------------------------
# Start
# ------------------------------------------------------------------------

harness::case "pair model starts the same way in two runs" {
    set first  [dict get [model_iq_quadrature ""] phase_error_deg]
    set second [dict get [model_iq_quadrature ""] phase_error_deg]
    if {$first != $second} {
        error "phase errors of $first and $second degrees"
    }
}

# The start's effect grows with its size, so a tenfold start bounds it
harness::case "pair model's start moves the I/Q phase by less than 0.01 degrees" {
    set own    [dict get [model_iq_quadrature ""] phase_error_deg]
    set larger [dict get [model_iq_quadrature "start=1e-5"] phase_error_deg]
    harness::near $larger $own 0.01 "phase error with a tenfold start"
}

# ------------------------------------------------------------------------
# Trim pins
# ------------------------------------------------------------------------

harness::case "pair model's trim codes move each output the transistors' way" {
    set record [model_iq_record]
    set offsets [model_iq_offsets {{0 0} {16 0} {-16 0} {0 16} {0 -16}}]
    foreach path {i q} index {0 1} {
        set other [expr {1 - $index}]
        foreach code {16 -16} {
            set run [expr {$path eq "i" ? "${code}_0" : "0_$code"}]
            set moved [expr {[lindex [dict get $offsets $run] $index] - [lindex [dict get $offsets 0_0] $index]}]
            set wanted [expr {[dict get $record $path $code] - [dict get $record $path 0]}]
            if {$moved * $wanted <= 0 || abs($moved) < 1e-3} {
                error [format "%s code %+d moves the model's offset by %.4f mV, the transistors' by %.4f mV" \
                    [string toupper $path] $code [expr {1e3 * $moved}] [expr {1e3 * $wanted}]]
            }
            set crossed [expr {[lindex [dict get $offsets $run] $other] - [lindex [dict get $offsets 0_0] $other]}]
            harness::near $crossed 0.0 1e-9 "other output's offset at [string toupper $path] code $code"
        }
    }
}
