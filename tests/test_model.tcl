# Complex tone and transfer fit tests

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval test_model {
    variable pi [expr {acos(-1.0)}]
}

# Record complex tones {frequency amplitude side degrees}, side +1 with Q lagging I
proc test_model::record {tones} {
    variable pi
    set times {}
    set vI {}
    set vQ {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 4e-9}]
        set i 0.0
        set q 0.0
        foreach tone $tones {
            lassign $tone f amplitude side degrees
            set angle [expr {2.0 * $pi * $f * $t + $degrees * $pi / 180.0}]
            set i [expr {$i + $amplitude * cos($angle)}]
            set q [expr {$q + $side * $amplitude * sin($angle)}]
        }
        lappend times $t
        lappend vI $i
        lappend vQ $q
    }
    return [list $times $vI $vQ]
}

proc test_model::phase_deg {value} {
    variable pi
    lassign $value re im
    return [expr {atan2($im, $re) * 180.0 / $pi}]
}

# Complex tones
namespace eval test_model {
    lassign [record {{2.5e6 0.3 1 30} {2.5e6 0.01 -1 0}}] times vI vQ
    check complex_signal_side {measure::cabs [measure::complex_amplitude $times $vI $vQ 2.5e6 2e-6 12e-6]} 0.3 1e-3
    check complex_signal_phase {phase_deg [measure::complex_amplitude $times $vI $vQ 2.5e6 2e-6 12e-6]} 30.0 0.2
    check complex_image_side {measure::cabs [measure::complex_amplitude $times $vI $vQ -2.5e6 2e-6 12e-6]} 0.01 1e-4
    check complex_swapped_signal {measure::cabs [measure::complex_amplitude $times $vQ $vI -2.5e6 2e-6 12e-6]} 0.3 1e-3
    check complex_swapped_image {measure::cabs [measure::complex_amplitude $times $vQ $vI 2.5e6 2e-6 12e-6]} 0.01 1e-4
    check complex_integer_frequency {measure::cabs [measure::complex_amplitude $times $vI $vQ 2500000 2e-6 12e-6]} 0.3 1e-3
    check complex_other_tone {measure::cabs [measure::complex_amplitude $times $vI $vQ 5e6 2e-6 12e-6]} 0.0 1e-4
    check_error complex_zero_frequency {measure::complex_amplitude $times $vI $vQ 0.0 2e-6 12e-6}
    check_error complex_short_window {measure::complex_amplitude $times $vI $vQ 2.5e6 2e-6 3e-6}
    check_error complex_outside_record {measure::complex_amplitude $times $vI $vQ 2.5e6 2e-6 13e-6}
    check_error complex_nan_sample {measure::complex_amplitude $times [lreplace $vI 5 5 NaN] $vQ 2.5e6 0.0 10e-6}
    check_error complex_short_q {measure::complex_amplitude $times $vI [lrange $vQ 0 end-1] 2.5e6 2e-6 10e-6}
}

# Transfer fit
namespace eval test_model {
    set xs {}
    set rising {}
    set falling {}
    for {set k -20} {$k <= 20} {incr k} {
        set x [expr {$k * 0.01}]
        lappend xs $x
        lappend rising [expr {1e-7 + 8.8e-6 * $x + 1e-6 * $x * $x - 2e-5 * $x ** 3}]
        lappend falling [expr {-8.8e-6 * $x + 3e-5 * $x ** 3}]
    }
    check fit_g1 {lindex [measure::odd_cubic_fit $xs $rising] 0} 8.8e-6 1e-12
    check fit_g3 {lindex [measure::odd_cubic_fit $xs $rising] 1} -2e-5 1e-9
    check fit_negative_g1 {lindex [measure::odd_cubic_fit $xs $falling] 0} -8.8e-6 1e-12
    check fit_positive_g3 {lindex [measure::odd_cubic_fit $xs $falling] 1} 3e-5 1e-9
    check_error fit_asymmetric {measure::odd_cubic_fit [lreplace $xs end end 0.25] $rising}
    check_error fit_few_points {measure::odd_cubic_fit {-0.1 0.0 0.1} {-1.0 0.0 1.0}}
    check_error fit_garbled {measure::odd_cubic_fit $xs [lreplace $rising 3 3 abc]}
    check_error fit_missing_value {measure::odd_cubic_fit $xs [lrange $rising 1 end]}

    set sinking [lmap x $xs {expr {2e-6 - 5.6e-6 * $x * $x + 3e-6 * $x ** 3 + 1e-5 * $x ** 4}}]
    set sourcing [lmap x $xs {expr {5.6e-6 * $x * $x}}]
    check even_k2 {lindex [measure::even_quartic_fit $xs $sinking] 0} -5.6e-6 1e-12
    check even_k4 {lindex [measure::even_quartic_fit $xs $sinking] 1} 1e-5 1e-9
    check even_positive_k2 {lindex [measure::even_quartic_fit $xs $sourcing] 0} 5.6e-6 1e-12
    check_error even_no_zero {measure::even_quartic_fit [lreplace $xs 20 20] [lreplace $sinking 20 20]}
    check_error even_garbled {measure::even_quartic_fit $xs [lreplace $sinking 7 7 {}]}
}
