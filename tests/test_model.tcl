# ------------------------------------------------------------------------
# test_model.tcl  Trim pins of the compiled Verilog-A model
# ------------------------------------------------------------------------

source [file join $root tcl ngspice.tcl]

# IF offset of the model at signed codes, into a 1 kohm differential load
proc model_offsets {codes} {
    global root work
    set osdi [file join $root build model ribmix.osdi]
    if {![file readable $osdi]} {
        error "$osdi is missing; make model builds it"
    }
    set deck [file join $work model_codes.sp]
    set channel [open $deck w]
    puts $channel "* Model trim pins"
    puts $channel ".model card ribmix_model lsb_pos=1.5e-3 lsb_neg=1.0e-3 voff=0 rof=100"
    puts $channel "Vdd vdd 0 3.3"
    puts $channel "Nmix vdd 0 iref rfp rfn lop lon ifp ifn t0 t1 t2 t3 t4 t5 card"
    puts $channel "Iref vdd iref 20u"
    foreach pin {rfp rfn lop lon} {
        puts $channel "R$pin $pin 0 1meg"
    }
    puts $channel "Rif ifp ifn 1k"
    puts $channel "Rifp ifp 0 1meg"
    puts $channel "Rifn ifn 0 1meg"
    foreach pin {0 1 2 3 4 5} {
        puts $channel "Vtrim$pin t$pin 0 0"
    }
    puts $channel ".control"
    puts $channel "pre_osdi $osdi"
    foreach code $codes {
        foreach level [trim::bits $code] pin {0 1 2 3 4 5} {
            puts $channel "alter vtrim$pin dc = [expr {3.3 * $level}]"
        }
        puts $channel "op"
        puts $channel "let offset = v(ifp) - v(ifn)"
        puts $channel "echo model_offset $code \$&offset"
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    set log [file join $work model_codes.log]
    ngspice::batch $deck $log
    set channel [open $log]
    set offsets [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^model_offset\s+(\S+)\s+(\S+)\s*$} $line -> code value]} {
            dict set offsets $code $value
        }
    }
    close $channel
    if {[dict size $offsets] != [llength $codes]} {
        error "read [dict size $offsets] of [llength $codes] offsets from $log"
    }
    return $offsets
}

harness::case "model trim code raises the IF offset with its sign" {
    set offsets [model_offsets {0 16 -16 31}]
    set scale [expr {1000.0 / 1100.0}]
    harness::near [dict get $offsets 0] 0.0 1e-6 "code 0"
    harness::near [dict get $offsets 16] [expr {16 * 1.5e-3 * $scale}] 0.2e-3 "code +16"
    harness::near [dict get $offsets -16] [expr {-16 * 1.0e-3 * $scale}] 0.2e-3 "code -16"
    harness::near [dict get $offsets 31] [expr {31 * 1.5e-3 * $scale}] 0.4e-3 "code +31"
}
