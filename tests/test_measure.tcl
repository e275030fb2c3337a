# Measurement library tests

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval test_measure {
    variable cases [file join [file dirname [file normalize [info script]]] cases]
    variable pi [expr {acos(-1.0)}]
    variable gain [expr {pow(10.0, 0.5)}]
}

# Chebyshev prototype shifted to 2.5 MHz

proc test_measure::lowpass {offset} {
    set response {1.0 0.0}
    foreach {pole quality} {0.9471e6 0.6188 1.3839e6 2.1829} {
        set x [expr {$offset / $pole}]
        set response [measure::cdiv $response [list [expr {1.0 - $x * $x}] [expr {$x / $quality}]]]
    }
    return $response
}

proc test_measure::bandpass {f} {
    variable gain
    lassign [lowpass [expr {$f - 2.5e6}]] re im
    return [list [expr {$gain * $re}] [expr {$gain * $im}]]
}

proc test_measure::conjugate {value} {
    lassign $value re im
    return [list $re [expr {-$im}]]
}

proc test_measure::scale {value factor} {
    lassign $value re im
    return [list [expr {$factor * $re}] [expr {$factor * $im}]]
}

# The +f run drives Q at -90 degrees, so Q out is -j H(f). The -f run reads
# H(-f) conjugated at +f, with Q out at +j.
proc test_measure::spectra {} {
    set freqs {}
    set runs [dict create HIplus {} HQplus {} HIminus {} HQminus {}]
    for {set k 10} {$k <= 1000} {incr k} {
        set f [expr {$k * 1e4}]
        lappend freqs $f
        set plus [bandpass $f]
        set minus [conjugate [bandpass [expr {-$f}]]]
        dict lappend runs HIplus $plus
        dict lappend runs HQplus [measure::cmul {0.0 -1.0} $plus]
        dict lappend runs HIminus $minus
        dict lappend runs HQminus [measure::cmul {0.0 1.0} $minus]
    }
    return [list $freqs $runs]
}

proc test_measure::scaled {values factor} {
    set result {}
    foreach value $values {
        lappend result [scale $value $factor]
    }
    return $result
}

proc test_measure::tilted {freqs values} {
    set result {}
    foreach f $freqs value $values {
        lappend result [scale $value [expr {$f / 2.5e6}]]
    }
    return $result
}

namespace eval test_measure {
    puts "measure: synthetic complex spectra"
    lassign [spectra] freqs runs
    dict with runs {}

    # Check centre and band edges
    set band [measure::centre $freqs [measure::magnitudes $HIplus]]
    check centre_low_edge {dict get $band flow} 1.044e6 0.01e6
    check centre_high_edge {dict get $band fhigh} 3.956e6 0.01e6
    check centre_frequency {dict get $band centre} 2.5e6 0.01e6
    check centre_error_pct {measure::centre_error_pct 2.55e6 2.5e6} 2.0 1e-9
    check_error centre_missing_edge {
        measure::centre [lrange $freqs 0 250] [measure::magnitudes [lrange $HIplus 0 250]]
    }

    # Check gain and rejection
    check gain_at_centre {measure::gain_db $freqs $HIplus 2.5e6} 10.0 0.01
    check gain_q_output {measure::gain_db $freqs $HQplus 2.5e6} 10.0 0.01
    check_error gain_outside_sweep {measure::gain_db $freqs $HIplus 12e6}
    check rejection_image {measure::rejection_db $freqs $HIplus $HQplus $HIminus $HQminus 2.5e6} 50.71 0.1
    check rejection_swapped {measure::rejection_db $freqs $HIminus $HQminus $HIplus $HQplus 2.5e6} -50.71 0.1
    check attenuation_offset {measure::attenuation_db $freqs $HIplus $HQplus 2.5e6 7.5e6} 50.71 0.1

    # Take the worse output in both orders
    set leaky [scaled $HQminus 2.0]
    check rejection_q_worse {measure::rejection_db $freqs $HIplus $HQplus $HIminus $leaky 2.5e6} 44.69 0.1
    set leaky [scaled $HIminus 2.0]
    check rejection_i_worse {measure::rejection_db $freqs $HIplus $HQplus $leaky $HQminus 2.5e6} 44.69 0.1
    set tilt [tilted $freqs $HQplus]
    check attenuation_q_worse {measure::attenuation_db $freqs $HIplus $tilt 2.5e6 7.5e6} 41.16 0.1
    set tilt [tilted $freqs $HIplus]
    check attenuation_i_worse {measure::attenuation_db $freqs $tilt $HQplus 2.5e6 7.5e6} 41.16 0.1

    # Check the passband ripple, worse output in both orders
    check ripple_prototype {measure::worst_ripple_db $freqs $HIplus $HQplus 1.3e6 3.7e6} 0.1 0.01
    set tilt [tilted $freqs $HQplus]
    check ripple_q_worse {measure::worst_ripple_db $freqs $HIplus $tilt 1.3e6 3.7e6} 9.17 0.1
    set tilt [tilted $freqs $HIplus]
    check ripple_i_worse {measure::worst_ripple_db $freqs $tilt $HQplus 1.3e6 3.7e6} 9.17 0.1
    check_error ripple_empty_band {measure::ripple_db $freqs $HIplus 3.7e6 1.3e6}
    check_error ripple_garbled {measure::ripple_db $freqs [lreplace $HIplus 5 5 {1.0 nan}] 1.3e6 3.7e6}

    # Find the corner of one and of two real poles, gain and bandwidth scaled
    set logs {}
    for {set i 0} {$i <= 120} {incr i} { lappend logs [expr {1e4 * pow(10.0, $i / 30.0)}] }
    set onePole [lmap f $logs {expr {10.0 / sqrt(1.0 + pow($f / 3.2e6, 2))}}]
    check corner_one_pole {measure::lowpass_corner $logs $onePole} 3.2e6 0.02e6
    set twoPoles [lmap f $logs {expr {2.0 / (1.0 + pow($f / 6.4e6, 2))}}]
    check corner_two_poles {measure::lowpass_corner $logs $twoPoles} [expr {6.4e6 * sqrt(sqrt(2.0) - 1.0)}] 0.03e6
    check_error corner_never {measure::lowpass_corner $logs [lrepeat [llength $logs] 3.0]}
    check_error corner_garbled {measure::lowpass_corner $logs [lreplace $onePole 4 4 gain]}
    check_error corner_descending {measure::lowpass_corner [lreverse $logs] $onePole}
    check_error corner_short {measure::lowpass_corner $logs [lrange $onePole 0 end-1]}

    # Check the sample statistics of a mismatch record
    check statistics_mean {dict get [measure::statistics {31.0 35.0 39.0 43.0}] mean} 37.0 1e-9
    check statistics_sigma {dict get [measure::statistics {31.0 35.0 39.0 43.0}] sigma} 5.1640 1e-3
    check_error statistics_single {measure::statistics {31.0}}
    check_error statistics_garbled {measure::statistics {31.0 dB 39.0}}
}

# Source resistor noise

namespace eval test_measure {
    puts "measure: input-referred noise"
    set density [expr {4.0 * $measure::boltzmann * 300.15 * 2000.0}]
    set nfreqs {}
    set noiseI {}
    set silent {}
    for {set k 0} {$k <= 600} {incr k} {
        set f [expr {1.0e6 + $k * 7e3}]
        lappend nfreqs $f
        set power [expr {[measure::cabs2 [bandpass $f]] + [measure::cabs2 [bandpass [expr {-$f}]]]}]
        lappend noiseI [expr {sqrt($density * $power / 2.0)}]
        lappend silent 0.0
    }
    set expected [expr {1e6 * sqrt($density * 2.4e6)}]
    check noise_source_referred {measure::input_noise_uvrms $nfreqs $noiseI $noiseI $freqs $HIplus $HQplus 1.3e6 3.7e6} $expected 0.02
    check noise_total_value {set expected} 8.9 0.05
    check noise_i_alone_3db_low {
        measure::db [expr {[measure::input_noise_uvrms $nfreqs $noiseI $silent $freqs $HIplus $HQplus 1.3e6 3.7e6] / $expected}]
    } -3.01 0.02
    check_error noise_band_outside {measure::input_noise_uvrms $nfreqs $noiseI $noiseI $freqs $HIplus $HQplus 0.5e6 3.7e6}
    check_error noise_length_mismatch {measure::input_noise_uvrms $nfreqs [lrange $noiseI 1 end] $noiseI $freqs $HIplus $HQplus 1.3e6 3.7e6}
}

# Tones on a nonuniform grid

proc test_measure::time_grid {stop} {
    expr {srand(7)}
    set times {}
    set t 0.0
    while {$t < $stop} {
        lappend times $t
        set t [expr {$t + 2e-9 + 6e-9 * rand()}]
    }
    lappend times $stop
    return $times
}

proc test_measure::two_tones {times low_dbc high_dbc quadrature} {
    variable pi
    set low [expr {pow(10.0, $low_dbc / 20.0)}]
    set high [expr {pow(10.0, $high_dbc / 20.0)}]
    set values {}
    foreach t $times {
        set sum 0.0
        foreach f {2.2e6 2.8e6 1.6e6 3.4e6} amplitude [list 1.0 1.0 $low $high] phase {0.0 0.4 1.1 2.3} {
            set angle [expr {2.0 * $pi * $f * $t + $phase}]
            set sum [expr {$sum + $amplitude * ($quadrature ? sin($angle) : cos($angle))}]
        }
        lappend values $sum
    }
    return $values
}

namespace eval test_measure {
    puts "measure: tones and intermodulation"
    set times [time_grid 12e-6]
    set tone {}
    foreach t $times {
        lappend tone [expr {0.7 * cos(2.0 * $pi * 1e6 * $t + 0.3) + 0.2}]
    }
    check tone_amplitude {measure::tone_amplitude $times $tone 1e6 1e-6 11.5e-6} 0.7 0.002
    check_error tone_too_few_periods {measure::tone_amplitude $times $tone 1e6 1e-6 5.5e-6}
    check_error tone_outside_record {measure::tone_amplitude $times $tone 1e6 1e-6 13e-6}

    set reference_I [two_tones $times -40 -45 0]
    set reference_Q [two_tones $times -40 -45 1]
    check im3_equal_outputs {measure::im3_dbc $times $reference_I $reference_Q 1e-6 11e-6} -40.0 0.3
    check im3_i_worse {
        measure::im3_dbc $times [two_tones $times -38 -45 0] [two_tones $times -41 -45 1] 1e-6 11e-6
    } -38.0 0.3
    check im3_q_worse {
        measure::im3_dbc $times [two_tones $times -41 -45 0] [two_tones $times -38 -45 1] 1e-6 11e-6
    } -38.0 0.3
    check im3_upper_product_worse {
        measure::im3_dbc $times [two_tones $times -45 -39 0] [two_tones $times -45 -42 1] 1e-6 11e-6
    } -39.0 0.3
    check_error im3_short_window {measure::im3_dbc $times $reference_I $reference_Q 1e-6 4e-6}
}

# Step responses

proc test_measure::step {stop shape} {
    set times {}
    set values {}
    for {set k 0} {$k <= 5000} {incr k} {
        set t [expr {$k * $stop / 5000.0}]
        lappend times $t
        lappend values [{*}$shape [expr {$t - 1e-6}]]
    }
    return [list $times $values]
}

proc test_measure::first_order {tau} {
    if {$tau <= 0.0} {
        return 0.2
    }
    return [expr {0.2 + 1.0 - exp(-$tau / 0.1e-6)}]
}

proc test_measure::second_order {direction tau} {
    if {$tau <= 0.0} {
        return 0.0
    }
    set zeta 0.3
    set omega [expr {2.0 * acos(-1.0) * 2e6}]
    set damped [expr {$omega * sqrt(1.0 - $zeta * $zeta)}]
    set envelope [expr {exp(-$zeta * $omega * $tau)}]
    set response [expr {1.0 - $envelope * (cos($damped * $tau) + $zeta / sqrt(1.0 - $zeta * $zeta) * sin($damped * $tau))}]
    return [expr {$direction * 0.5 * $response}]
}

proc test_measure::ramp {tau} {
    return [expr {max(0.0, $tau) * 1e5}]
}

namespace eval test_measure {
    puts "measure: settling and overshoot"
    lassign [step 5e-6 first_order] times values
    check settle_first_order {measure::settle_time $times $values 1e-6 0.01} [expr {0.1e-6 * log(100.0)}] 0.005e-6
    check overshoot_first_order {measure::overshoot_pct $times $values 1e-6} 0.0 1e-9
    check settle_never_leaves {measure::settle_time $times $values 1e-6 2.0} 0.0 0.0

    set expected [expr {100.0 * exp(-acos(-1.0) * 0.3 / sqrt(1.0 - 0.09))}]
    lassign [step 8e-6 {second_order 1.0}] times values
    check overshoot_rising {measure::overshoot_pct $times $values 1e-6} $expected 0.05
    lassign [step 8e-6 {second_order -1.0}] times values
    check overshoot_falling {measure::overshoot_pct $times $values 1e-6} $expected 0.05

    lassign [step 5e-6 ramp] times values
    check_error settle_unsettled_end {measure::settle_time $times $values 1e-6 0.01}
    check_error settle_short_record {measure::settle_time [lrange $times 0 9] [lrange $values 0 9] 0.0 0.01}
    check_error overshoot_no_step {measure::overshoot_pct $times [lrepeat [llength $times] 0.5] 1e-6}
}

# Tables and bad input

namespace eval test_measure {
    puts "measure: tables and bad input"
    set table [measure::read_table [file join $cases ac.dat]]
    check table_complex_column {lindex [dict get $table v(b)] 0} {0.7169568 -0.450477243}
    check table_scale {lindex [dict get $table scale] end} 300000.0 0.0
    check table_complex_magnitude {measure::cabs [lindex [dict get $table v(b)] 1]} [expr {sqrt(0.5)}] 1e-12
    set table [measure::read_table [file join $cases tran.dat]]
    check table_real_column {dict get $table v(b)} {0.0 0.25 0.5 0.75}
    set table [measure::read_table [file join $cases noise.dat]]
    check table_noise_column {lindex [dict get $table onoise_spectrum] 1} 3e-8 1e-20
    check_error table_missing_name {measure::column $table v(out)}

    check_error table_missing_file {measure::read_table [file join $cases absent.dat]}
    check_error table_garbled_token {measure::read_table [file join $cases garbled_token.dat]}
    check_error table_missing_column {measure::read_table [file join $cases missing_column.dat]}
    check_error table_truncated_row {measure::read_table [file join $cases truncated_row.dat]}
    check_error table_nan_value {measure::read_table [file join $cases nan_value.dat]}
    check_error table_no_rows {measure::read_table [file join $cases header_only.dat]}

    check interp_inside {measure::interp {1.0 2.0 4.0} {10.0 20.0 0.0} 3.0} 10.0 1e-12
    check_error interp_outside {measure::interp {1.0 2.0 4.0} {10.0 20.0 0.0} 4.5}
    check_error interp_nan {measure::interp {1.0 2.0 4.0} {10.0 NaN 0.0} 1.5}
    check_error interp_empty {measure::interp {} {} 1.0}
    check_error db_of_zero {measure::db 0.0}
}
