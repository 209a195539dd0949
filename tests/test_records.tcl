# ------------------------------------------------------------------------
# test_records.tcl  Records of the long sweeps
# ------------------------------------------------------------------------

source [file join $root tcl records.tcl]

# Mismatch samples written as a sweep's run folders
proc sample_runs {folder samples} {
    file delete -force $folder
    foreach {name lines} $samples {
        set run [file join $folder spec quadrature $name]
        file mkdir $run
        set channel [open [file join $run post.log] w]
        puts $channel [join $lines \n]
        close $channel
    }
    return $folder
}

# Record of a set of run folders, which must hold every expected line
proc record_holding {runs out expected_lines} {
    records::quadrature $runs $out
    set channel [open $out]
    set text [read $channel]
    close $channel
    foreach expected $expected_lines {
        if {[string first $expected $text] < 0} {
            error "record lacks \"$expected\""
        }
    }
    return $text
}

harness::case "quadrature record of known samples" {
    set runs [sample_runs [file join $work quadrature_known] {
        tt_lo_amp_0.12_rf_mhz_19.0_sample_1  {"irr_db = 45" "phase_error_deg = 0.3" "gain_error_db = 0.01" "idd_ma = 8.6"}
        tt_lo_amp_0.12_rf_mhz_19.0_sample_2  {"irr_db = 35" "phase_error_deg = -0.4" "gain_error_db = 0.02" "idd_ma = 8.7"}
        tt_lo_amp_0.12_rf_mhz_19.0_sample_3  {"irr_db = 29" "phase_error_deg = 0.0" "gain_error_db = 0.03" "idd_ma = 8.5"}
        ff_lo_amp_0.12_rf_mhz_19.0_sample_1  {"irr_db = 38" "phase_error_deg = 1.0" "gain_error_db = 0.0" "idd_ma = 8.9"}
        ff_lo_amp_0.12_rf_mhz_19.0_sample_2  {"irr_db = 50" "phase_error_deg = -1.0" "gain_error_db = 0.0" "idd_ma = 8.8"}
        tt_lo_amp_0.12_rf_mhz_19.0           {"irr_db = 90" "phase_error_deg = 0.0" "gain_error_db = 0.0" "idd_ma = 8.6"}
    }]
    set text [record_holding $runs [file join $work quadrature_known.csv] {
        "tt: 3 samples, phase error 0.289 degrees RMS, worst 29.00 dB (sample 3), 2 below 40 dB, 1 below 30 dB"
        "ff: 2 samples, phase error 1.000 degrees RMS, worst 38.00 dB (sample 1), 1 below 40 dB, 0 below 30 dB"
    }]
    if {[string first ",90," $text] >= 0} {
        error "the nominal run was counted as a sample"
    }
}

# A sign-off run names its sample folders by corner alone
harness::case "quadrature record of a sign-off run's sample folders" {
    set runs [sample_runs [file join $work quadrature_signoff] {
        ss_cold_sample_1  {"irr_db = 45" "phase_error_deg = 0.3" "gain_error_db = 0.01" "idd_ma = 8.6"}
        tt_sample_1       {"irr_db = 41" "phase_error_deg = 0.6" "gain_error_db = 0.02" "idd_ma = 8.7"}
        tt_sample_2       {"irr_db = 39" "phase_error_deg = -0.8" "gain_error_db = 0.03" "idd_ma = 8.5"}
    }]
    record_holding $runs [file join $work quadrature_signoff.csv] {
        "ss_cold: 1 samples, phase error 0.300 degrees RMS, worst 45.00 dB (sample 1), 0 below 40 dB, 0 below 30 dB"
        "tt: 2 samples, phase error 0.707 degrees RMS, worst 39.00 dB (sample 2), 1 below 40 dB, 0 below 30 dB"
    }
}

harness::case "quadrature record lists a sample without figures" {
    set runs [sample_runs [file join $work quadrature_failed] {
        tt_lo_amp_0.12_rf_mhz_19.0_sample_1  {"irr_db = 45" "phase_error_deg = 0.3" "gain_error_db = 0.01" "idd_ma = 8.6"}
        tt_lo_amp_0.12_rf_mhz_19.0_sample_2  {"ngspice: timestep too small"}
    }]
    set out [file join $work quadrature_failed.csv]
    records::quadrature $runs $out
    set channel [open $out]
    set text [read $channel]
    close $channel
    if {[string first "runs that gave no figure: tt_lo_amp_0.12_rf_mhz_19.0_sample_2" $text] < 0} {
        error "the failed sample is not listed"
    }
}

harness::case "quadrature record of no samples fails" {
    set runs [sample_runs [file join $work quadrature_empty] {
        tt_lo_amp_0.12_rf_mhz_19.0  {"irr_db = 90"}
    }]
    harness::fails {records::quadrature $runs [file join $work quadrature_empty.csv]} "*no mismatch sample*"
}
