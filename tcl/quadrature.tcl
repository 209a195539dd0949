# ------------------------------------------------------------------------
# quadrature.tcl  Image rejection of the RIBMIX-IQ mixer pair
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval quadrature {
    variable wanted_hz   10.7e6
    variable image_hz    12.84e6
    variable window      hann
}

# Every sample a finite number
proc quadrature::Numbers {name values} {
    set index 0
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "sample $index of $name is not a finite number: '$value'"
        }
        incr index
    }
}

# Measurement that names its record on failure
proc quadrature::Measure {name command args} {
    if {[catch {measure::$command {*}$args} result]} {
        error "$name: $result"
    }
    return $result
}

proc quadrature::Degrees {phasor} {
    lassign $phasor real imaginary
    return [expr {atan2($imaginary, $real) * 180.0 / $::measure::pi}]
}

# ------------------------------------------------------------------------
# Figures from the records
# ------------------------------------------------------------------------

proc quadrature::figures {times emf_wanted emf_image if_i if_q start stop} {
    variable wanted_hz
    variable image_hz
    variable window

    # Records
    set records [dict create emf_wanted $emf_wanted emf_image $emf_image if_i $if_i if_q $if_q]
    Numbers time $times
    dict for {name values} $records {
        Numbers $name $values
    }

    # Source peaks
    foreach name {emf_wanted emf_image} {
        lassign [Measure $name extremes $times [dict get $records $name] $start $stop] low high
        if {$high <= $low} {
            error "$name has no swing between $start and $stop s"
        }
        set peak($name) [expr {($high - $low) / 2.0}]
    }

    # IF phasors
    foreach name {if_i if_q} {
        foreach tone {wanted image} frequency [list $wanted_hz $image_hz] {
            set phasor($name,$tone) [Measure $name phasor $times [dict get $records $name] $frequency $start $stop $window]
        }
    }

    return [combine $phasor(if_i,wanted) $phasor(if_q,wanted) $peak(emf_wanted) \
                    $phasor(if_i,image)  $phasor(if_q,image)  $peak(emf_image)]
}

# ------------------------------------------------------------------------
# Quadrature combination
# ------------------------------------------------------------------------

# Phasors are {real imaginary} with cos(wt + phi) giving exp(j phi). The
# LO is high-side and Q lags I, so Y = I + jQ adds the wanted tone and
# cancels the image. The image is combined from its own phasors because
# its phase error differs from the wanted tone's once the IF paths differ.
proc quadrature::combine {wanted_i wanted_q wanted_peak image_i image_q image_peak} {
    foreach peak [list $wanted_peak $image_peak] {
        if {$peak <= 0} {
            error "source peak $peak V is not positive"
        }
    }

    # Y = I + jQ
    foreach tone {wanted image} {
        lassign [set ${tone}_i] i_real i_imaginary
        lassign [set ${tone}_q] q_real q_imaginary
        set combined($tone) [expr {hypot($i_real - $q_imaginary, $i_imaginary + $q_real)}]
    }
    if {$combined(image) == 0} {
        error "the combined image response is exactly zero, so the rejection has no finite value"
    }
    if {$combined(wanted) == 0} {
        error "the combined wanted response is exactly zero, so the rejection has no finite value"
    }

    # Gains of each path
    foreach path {i q} {
        set amplitude [tcl::mathfunc::hypot {*}[set wanted_$path]]
        if {$amplitude == 0} {
            error "the [string toupper $path] output carries no wanted tone"
        }
        set gain($path) [measure::gain_db $amplitude $wanted_peak]
    }

    set phase [expr {fmod([Degrees $wanted_i] - [Degrees $wanted_q] - 90.0, 360.0)}]
    if {$phase > 180.0} {
        set phase [expr {$phase - 360.0}]
    } elseif {$phase <= -180.0} {
        set phase [expr {$phase + 360.0}]
    }

    return [dict create \
        irr_db          [measure::gain_db [expr {$combined(wanted) / $wanted_peak}] [expr {$combined(image) / $image_peak}]] \
        cg_i_db         $gain(i) \
        cg_q_db         $gain(q) \
        phase_error_deg $phase \
        gain_error_db   [expr {$gain(q) - $gain(i)}]]
}
