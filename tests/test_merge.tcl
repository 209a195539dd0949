# ------------------------------------------------------------------------
# test_merge.tcl  Finger merge of an extracted netlist
# ------------------------------------------------------------------------

source [file join $root layout merge_fingers.tcl]

proc write_netlist {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc merged_devices {path} {
    set channel [open $path]
    set devices [lsearch -all -inline -regexp [split [read $channel] \n] {^XM}]
    close $channel
    return $devices
}

harness::case "merge joins fingers with swapped ends" {
    set input [file join $work fingers.spice]
    write_netlist $input {
        {.subckt cell d g s b}
        {X0 d g s b sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=0.45u pre_layout=0}
        {X1 s g d b sg13_hv_nmos ad=3p pd=8u as=5p ps=12u w=10u l=0.45u pre_layout=0}
        {X2 d g s b sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0}
        {X3 b b b b cap_cmim l=18.5u w=18.5u}
        {Cw0 d b 1e-15}
        {.ends cell}
    }
    merge $input [file join $work merged.spice]
    set devices [merged_devices [file join $work merged.spice]]
    if {[llength $devices] != 2} {
        error "expected 2 devices, got [llength $devices]: $devices"
    }
    set first [lindex $devices 0]
    foreach expected {{w=20u} {ng=2} {ad=6p} {as=5p} {pd=16u} {ps=14u} {l=0.45u}} {
        if {[lsearch -exact $first $expected] < 0} {
            error "merged device lacks $expected: $first"
        }
    }
    if {[lrange $first 1 5] ne {d g s b sg13_hv_nmos}} {
        error "merged device has terminals [lrange $first 1 5]"
    }
}

harness::case "merge keeps every other line" {
    set channel [open [file join $work merged.spice]]
    set text [read $channel]
    close $channel
    foreach line {{X3 b b b b cap_cmim l=18.5u w=18.5u} {Cw0 d b 1e-15} {.ends cell}} {
        if {[string first $line $text] < 0} {
            error "lost line '$line'"
        }
    }
}

harness::case "merge of a garbled device fails" {
    set input [file join $work garbled.spice]
    write_netlist $input {
        {.subckt cell d g s b}
        {X0 d g s b sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=ten l=0.45u}
        {.ends cell}
    }
    harness::fails {merge $input [file join $work garbled_out.spice]} *unreadable*
}

harness::case "merge of a netlist without MOS fails" {
    set input [file join $work empty.spice]
    write_netlist $input {{.subckt cell a b} {R1 a b 1k} {.ends cell}}
    harness::fails {merge $input [file join $work empty_out.spice]} *no\ sg13_hv*
}
