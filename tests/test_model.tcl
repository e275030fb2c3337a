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

# Netlist census
source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib model.tcl]

# Write the three cells with a count of gm units for every array, each count its own
proc test_model::netlist {counts} {
    set lines {}
    set names {}
    foreach {array path cell prefix nets} $modelrun::arrays {
        if {$cell eq "preamp" && $path == 1} {
            continue
        }
        dict lappend names $cell [list $prefix $nets [dict get $counts $array]]
    }
    set ports {preamp {inp inn outp outn vdd vss} biquad1 {inip inin inqp inqn outip outin outqp outqn} biquad2 {inip inin inqp inqn outip outin outqp outqn}}
    dict for {cell arrays} $names {
        lappend lines ".subckt $cell [dict get $ports $cell]"
        foreach entry $arrays {
            lassign $entry prefix nets count
            for {set k 1} {$k <= $count} {incr k} {
                lappend lines "$prefix$k $nets vdd vss gm_unit"
            }
        }
        lappend lines ".ends $cell"
    }
    return [join $lines \n]
}

namespace eval test_model {
    puts "model: netlist census"
    set counts [dict create]
    for {set array 0} {$array < 14} {incr array} {
        dict set counts $array [expr {$array + 2}]
    }
    set text [netlist $counts]
    set units [modelrun::count_units [modelrun::parse_netlist $text]]
    check census_preamp_input {dict get $units 0 1} 2
    check census_preamp_load {dict get $units 1 0} 3
    check census_b1_damping_q {dict get $units 3 1} 5
    check census_b1_cross2_i {dict get $units 7 0} 9
    check census_b2_cross1_q {dict get $units 12 1} 14
    check census_b2_feedback_i {dict get $units 11 0} 13
    check census_continued_line {dict get [modelrun::count_units [modelrun::parse_netlist [string map {"xfbq_1 outqp" "xfbq_1\n+ outqp"} $text]]] 5 1} 7
    check_error census_swapped_nets {modelrun::count_units [modelrun::parse_netlist [string map {"xfwdi_1 v1ip v1in outip outin" "xfwdi_1 v1ip v1in outin outip"} $text]]}
    check_error census_stray_unit {modelrun::count_units [modelrun::parse_netlist [string map {".ends biquad2" "xspare v1ip v1in outip outin vdd vss gm_unit\n.ends biquad2"} $text]]}
    check_error census_missing_array {modelrun::count_units [modelrun::parse_netlist [regsub -all -line {^xdampq_.*$} $text ""]]}
    check_error census_no_ends {modelrun::parse_netlist [string map {".ends preamp" ""} $text]}

    # Capacitors: a bank of 2 fixed units and groups of 1, 2 and 4, a third unit on v1 and a half unit at the output
    set bank {.subckt cap_bank p n g0p g0n g1p g1n g2p g2n vctrl vss
xf1 p n vctrl vss cap_unit
xf2 p n vctrl vss cap_unit
xu0_1 g0p g0n vctrl vss cap_unit
xs0_1 p n g0p g0n sel0 selb0 ref vdd vss cap_switch
xu1_1 g1p g1n vctrl vss cap_unit
xu1_2 g1p g1n vctrl vss cap_unit
xs1_1 p n g1p g1n sel1 selb1 ref vdd vss cap_switch
xs1_2 p n g1p g1n sel1 selb1 ref vdd vss cap_switch
xu2_1 g2p g2n vctrl vss cap_unit
xu2_2 g2p g2n vctrl vss cap_unit
xu2_3 g2p g2n vctrl vss cap_unit
xu2_4 g2p g2n vctrl vss cap_unit
xs2_1 p n g2p g2n sel2 selb2 ref vdd vss cap_switch
xs2_2 p n g2p g2n sel2 selb2 ref vdd vss cap_switch
xs2_3 p n g2p g2n sel2 selb2 ref vdd vss cap_switch
xs2_4 p n g2p g2n sel2 selb2 ref vdd vss cap_switch
.ends cap_bank}
    set caps {}
    foreach cell {biquad1 biquad2} {
        foreach pair {{v1ip v1in} {v1qp v1qn} {outip outin} {outqp outqn}} name {c1i c1q c2i c2q} {
            lappend caps "x$name$cell $pair a b c d e f vctrl s0 s1 s2 t0 t1 t2 ref vdd vss cap_bank"
            set extra [expr {$cell eq "biquad2" && [string match out* [lindex $pair 0]] ? "cap_half" : "cap_unit"}]
            lappend caps "xf$name$cell [lreverse $pair] vctrl vss $extra"
        }
    }
    set filled $text
    foreach cell {biquad1 biquad2} {
        set mine [join [lsearch -all -inline $caps *$cell*] \n]
        set filled [string map [list ".ends $cell" "$mine\n.ends $cell"] $filled]
    }
    set capacitors [modelrun::count_capacitors [modelrun::parse_netlist "$filled\n$bank"]]
    check capacitors_groups {dict get $capacitors group_units} {1 2 4}
    check capacitors_switches {dict get $capacitors group_switches} {1 2 4}
    check capacitors_inner {dict get $capacitors node 3 fixed_units} 3
    check capacitors_output_units {dict get $capacitors node 8 fixed_units} 2
    check capacitors_output_half {dict get $capacitors node 9 half_units} 1
    check capacitors_preamp {dict get $capacitors node 0 banks} 0
    check_error capacitors_stray {modelrun::count_capacitors [modelrun::parse_netlist \
        "[string map {".ends biquad1" "xloose a b vctrl vss cap_unit\n.ends biquad1"} $filled]\n$bank"]}
    check_error capacitors_group_without_switch {modelrun::count_capacitors [modelrun::parse_netlist \
        "$filled\n[regsub -all -line {^xs2_.*$} $bank {}]"]}
}

# Plate terms: change per volt of common mode and per square volt of differential
namespace eval test_model {
    puts "model: plate terms"
    set values {}
    foreach {name shift diff} $model::plate_points {
        lappend values [expr {1e-12 + 1e-13 * $shift + 2e-14 * $diff * $diff + 5e-15 * $diff ** 4}]
    }
    check plate_common_mode {lindex [model::plate_terms 1e-12 $values] 0} 1e-13 1e-20
    check plate_square {lindex [model::plate_terms 1e-12 $values] 1} 2e-14 1e-20
    check_error plate_garbled {model::plate_terms 1e-12 [lreplace $values 3 3 abc]}
}

# IM3 split: one figure per case, and a plusarg in the model for every term it turns off
namespace eval test_model {
    puts "model: IM3 split cases"
    set cases [model::im3_split_cases]
    check split_case_count {expr {[llength $cases] / 2}} 16
    check split_names_unique {dict size $cases} 16
    check split_names_dbc {llength [lsearch -all -inline -not [dict keys $cases] *_dbc]} 0
    set channel [open [file join $modelrun::root model complex_filter.sv]]
    set source [read $channel]
    close $channel
    foreach {term label} $model::im3_terms {
        check split_plusarg_$term {expr {[string first "\$test\$plusargs(\"without_$term\")" $source] >= 0}} 1
    }
}

# Monte Carlo draws
namespace eval test_model {
    puts "model: Monte Carlo draws"
    expr {srand(7)}
    set draws {}
    for {set k 0} {$k < 4000} {incr k} {
        lappend draws [modelrun::normal]
    }
    check normal_mean {dict get [measure::statistics $draws] mean} 0.0 0.05
    check normal_sigma {dict get [measure::statistics $draws] sigma} 1.0 0.05

    # An array of 4 units draws half the unit's sigma, a half unit its own sigma
    set units {0 {0 4 1 1}}
    set capacitors [dict create group_units {1 2 4} node {2 {banks 1 fixed_units 3 half_units 0} 8 {banks 1 fixed_units 2 half_units 1}}]
    set sigmas {gm 0.02 gout 1e-8 cu 0.004 ch 0.01}
    set draws [dict create]
    for {set k 0} {$k < 2000} {incr k} {
        foreach line [modelrun::mismatch_lines $units $capacitors $sigmas] {
            lassign $line name i j zero value
            dict lappend draws $name.$i.$j $value
        }
    }
    check mismatch_gm_four {dict get [measure::statistics [dict get $draws gm_error.0.0]] sigma} 0.01 0.0008
    check mismatch_gm_one {dict get [measure::statistics [dict get $draws gm_error.0.1]] sigma} 0.02 0.0016
    check mismatch_gout_four {dict get [measure::statistics [dict get $draws gout_error.0.0]] sigma} 5e-9 4e-10
    check mismatch_group_four {dict get [measure::statistics [dict get $draws cap_error.2.2]] sigma} 0.002 0.00016
    check mismatch_half {dict get [measure::statistics [dict get $draws cap_error.8.4]] sigma} 0.01 0.0008
    check mismatch_no_half_on_inner {dict exists $draws cap_error.2.4} 0
    check_error mismatch_missing_sigma {modelrun::mismatch_lines $units $capacitors {gm 0.02 gout 1e-8 cu 0.004}}
    check_error mismatch_garbled_sigma {modelrun::mismatch_lines $units $capacitors {gm 0.02 gout x cu 0.004 ch 0.01}}
}

# Image response
namespace eval test_model {
    puts "model: image response and capacitor curves"
    set grid {2.0e6 2.5e6 3.0e6}
    set summary [modelrun::image_summary $grid 2.5e6 {2 2 2} {1 1 1} {0.02 0.02 0.2} {0.001 0.001 0.001}]
    check image_rejection {dict get $summary rejection_db} 40.0 1e-9
    check image_response_centre {lindex [dict get $summary image_db] 1} -40.0 1e-9
    check image_response_edge {lindex [dict get $summary image_db] 2} -20.0 1e-9
    check image_gain_of_the_other_path {lindex [dict get [modelrun::image_summary $grid 2.5e6 {2 2 2} {1 1 1} {0.001 0.001 0.001} {0.1 0.1 0.1}] image_db] 0} -20.0 1e-9
    check image_leak_above_signal {dict get [modelrun::image_summary $grid 2.5e6 {1 1 1} {1 1 1} {2 2 2} {0.1 0.1 0.1}] rejection_db} -6.0206 1e-3
    check_error image_garbled {modelrun::image_summary $grid 2.5e6 {2 2 2} {1 1 1} {0.02 abc 0.2} {0.001 0.001 0.001}}
    check_error image_short {modelrun::image_summary $grid 2.5e6 {2 2} {1 1 1} {0.02 0.02 0.2} {0.001 0.001 0.001}}
    check_error image_centre_outside {modelrun::image_summary $grid 3.5e6 {2 2 2} {1 1 1} {0.02 0.02 0.2} {0.001 0.001 0.001}}

    # Capacitor curve over the 28 points from 0.3 V
    set curve {}
    for {set k 0} {$k < 28} {incr k} {
        lappend curve [expr {1e-12 - 1e-14 * $k}]
    }
    check curve_between_points {model::curve_at $curve 1.65} [expr {1e-12 - 1e-14 * 13.5}] 1e-20
    check_error curve_outside {model::curve_at $curve 3.2}
}
