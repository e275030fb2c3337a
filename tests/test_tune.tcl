# Tuning search tests

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval test_tune {
    variable calls {}
    variable stray {}
}

# Synthetic centre maps

proc test_tune::ideal {code vctrl} {
    return [expr {2.5e6 * 5.5 / (3.5 + $code) * (0.9 + 0.2 * ($vctrl - 0.3) / 2.7)}]
}

# Fixed wiring capacitance makes the code estimate land one step off.
proc test_tune::parasitic {code vctrl} {
    set varactor [expr {1.0 - 0.1 * ($vctrl - 0.3) / 2.7}]
    return [expr {2.5e6 * 8.5 / (3.5 + $code + 3.0) / $varactor}]
}

# A varactor curve that bends like the real one: flat near 0.3 V, steepest near 1.5 V
proc test_tune::bent {code vctrl} {
    set rise [expr {1.0 / (1.0 + exp(-($vctrl - 1.5) / 0.35))}]
    return [expr {2.5e6 * 5.5 / (3.5 + $code) * (0.8 + 0.4 * $rise)}]
}

proc test_tune::bent_shape {} {
    set low [bent 0 0.3]
    set high [bent 0 3.0]
    set shape {}
    for {set step 0} {$step <= 18} {incr step} {
        set vctrl [format %.2f [expr {0.3 + 0.15 * $step}]]
        lappend shape $vctrl [expr {([bent 0 $vctrl] - $low) / ($high - $low)}]
    }
    return $shape
}

proc test_tune::logged {map code vctrl} {
    variable calls
    variable stray
    lappend calls [list $code $vctrl]
    if {$vctrl < 0.3 || $vctrl > 3.0} {
        lappend stray [list $code $vctrl]
        error "vctrl $vctrl outside 0.3 to 3.0"
    }
    return [$map $code $vctrl]
}

proc test_tune::failing {code vctrl} {
    error "simulation failed at code $code"
}

proc test_tune::run {map target args} {
    variable calls
    set calls {}
    return [measure::tune [list [namespace current]::logged [namespace current]::$map] $target {*}$args]
}

proc test_tune::codes_revisited {} {
    variable calls
    set seen {}
    set previous ""
    foreach call $calls {
        set code [lindex $call 0]
        if {$code ne $previous && $code in $seen} {
            return 1
        }
        lappend seen $code
        set previous $code
    }
    return 0
}

namespace eval test_tune {
    puts "tune: reachable targets"
    foreach target {2.5e6 3.3e6 1.6e6 2.405e6} {
        set result [run ideal $target]
        set label [format %.3f [expr {$target / 1e6}]]
        check tune_reached_$label {dict get $result reached} 1
        check tune_error_$label {expr {[dict get $result error_pct] <= 0.2}} 1
        check tune_runs_counted_$label {expr {[dict get $result runs] == [llength $calls]}} 1
    }
    set result [run ideal 3.3e6]
    check tune_code_for_3.3 {dict get $result code} 1

    puts "tune: targets that two codes reach"
    set result [run ideal 1.5e6]
    check tune_lower_code {dict get $result code} 5
    check tune_lower_reached {dict get $result reached} 1
    check tune_lower_error {expr {[dict get $result error_pct] <= 0.2}} 1
    check tune_lower_one_probe {llength [lsearch -all -index 0 $calls 4]} 1
    check tune_lower_probe_at_vmin {lindex [lsearch -inline -index 0 $calls 4] 1} 0.3 1e-12
    set result [run ideal 1.55e6]
    check tune_lower_estimated_code {dict get $result code} 5
    set result [run ideal [ideal 7 1.65] -start_code 7]
    check tune_lower_than_exact_start {dict get $result code} 6
    check tune_lower_than_exact_start_error {expr {[dict get $result error_pct] <= 0.2}} 1
    set result [run ideal [ideal 6 3.0]]
    check tune_lower_at_top_code {dict get $result code} 5

    set result [run parasitic 2.0e6]
    check tune_parasitic_reached {dict get $result reached} 1
    check tune_parasitic_no_revisit {codes_revisited} 0

    set result [run parasitic 2.0e6 -tolerance 1e-12 -max_runs 5]
    check tune_run_limit {dict get $result runs} 5
    check tune_run_limit_not_reached {dict get $result reached} 0
    check tune_run_limit_calls {llength $calls} 5

    puts "tune: refinement on the varactor shape"
    set plain [run bent 2.5e6 -tolerance 1e-4]
    set plain_runs [llength $calls]
    set shaped [run bent 2.5e6 -tolerance 1e-4 -shape [bent_shape]]
    check tune_shape_reached {dict get $shaped reached} 1
    check tune_shape_same_code {expr {[dict get $shaped code] == [dict get $plain code]}} 1
    check tune_shape_error {expr {[dict get $shaped error_pct] <= 0.01}} 1
    check tune_shape_fewer_runs {expr {[llength $calls] < $plain_runs}} 1
    set shaped [run bent 2.5e6 -shape [bent_shape]]
    check tune_shape_one_refinement {llength [lsearch -all -index 0 $calls [dict get $shaped code]]} 3
    check_error tune_shape_odd {measure::tune [namespace current]::ideal 2.5e6 -shape {0.3 0 3.0}}
    check_error tune_shape_span {measure::tune [namespace current]::ideal 2.5e6 -shape {0.3 0 2.0 1}}
    check_error tune_shape_falling {measure::tune [namespace current]::ideal 2.5e6 -shape {0.3 0 1.0 0.6 2.0 0.5 3.0 1}}
    check_error tune_shape_garbled {measure::tune [namespace current]::ideal 2.5e6 -shape {0.3 0 1.5 x 3.0 1}}

    puts "tune: unreachable targets"
    set result [run ideal 1.0e6]
    check tune_low_reached {dict get $result reached} 0
    check tune_low_code {dict get $result code} 7
    check tune_low_vctrl {dict get $result vctrl} 0.3 1e-12
    check tune_low_error {dict get $result error_pct} [expr {100.0 * ([ideal 7 0.3] - 1.0e6) / 1.0e6}] 1e-9
    set result [run ideal 5.0e6]
    check tune_high_reached {dict get $result reached} 0
    check tune_high_code {dict get $result code} 0
    check tune_high_vctrl {dict get $result vctrl} 3.0 1e-12
    check tune_high_no_revisit {codes_revisited} 0
    check tune_stays_in_range {set stray} {}

    puts "tune: failures"
    check_error tune_simulation_error {measure::tune [namespace current]::failing 2.5e6}
    check_error tune_unknown_option {measure::tune [namespace current]::ideal 2.5e6 -speed 3}
    check_error tune_start_outside {measure::tune [namespace current]::ideal 2.5e6 -start_v 3.5}
}
