# Operating range record tests

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches range_record.tcl]

namespace eval test_range {
    variable cases [file join [file dirname [file normalize [info script]]] cases range]
    variable script [file join [file dirname [file dirname [file normalize [info script]]]] benches range_record.tcl]
    variable all_runs $range_record::runs
    variable all_figures $range_record::figures
    variable known_runs {
        response {nominal slow_cold}
        noise {nominal slow_cold}
        im3 {nominal slow_cold}
        cm_step {slow_cold}
        startup {slow_cold}
    }
}

# Run a script on a narrowed record: one cold, high-supply point per corner, the given runs and figures
proc test_range::narrowed {runs headings script} {
    variable all_runs
    variable all_figures
    set range_record::temperatures {-40}
    set range_record::supplies {3.465}
    set range_record::runs $runs
    set range_record::figures [expr {$headings eq "all" ? $all_figures
                                      : [lmap heading $headings {lindex $all_figures [lsearch -exact -index 0 $all_figures $heading]}]}]
    catch {uplevel 1 $script} result options
    set range_record::temperatures {-40 85}
    set range_record::supplies {3.135 3.465}
    set range_record::runs $all_runs
    set range_record::figures $all_figures
    return -options $options $result
}

proc test_range::tables {name} {
    variable cases
    variable known_runs
    narrowed $known_runs all {
        set record [range_record::collect [file join $cases $name]]
        list [range_record::point_table $record] [range_record::worst_table $record]
    }
}

# Worst point, value and margin of one figure
proc test_range::worst {name heading} {
    variable cases
    narrowed {response {nominal slow_cold}} {"Centre error" Gain "Image rejection"} {
        set record [range_record::collect [file join $cases $name]]
        set figure [lindex $range_record::figures [lsearch -exact -index 0 $range_record::figures $heading]]
        lassign [range_record::worst $record $figure] point value margin
        list $point $value [format %.2f $margin]
    }
}

proc test_range::collect {name runs {headings {"Centre error" Gain "Image rejection"}}} {
    variable cases
    narrowed $runs $headings {
        range_record::collect [file join $cases $name]
    }
}

# Message of a whole run of the script, which must exit non-zero
proc test_range::script_fails {name} {
    variable cases
    variable script
    if {![catch {exec tclsh $script [file join $cases $name] 2>@1} output options]} {
        return "exited 0"
    }
    if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return "no exit status: $output"
    }
    return [lindex [lsearch -all -inline -regexp [split $output \n] {^range: run }] 0]
}

puts "operating range record"

# Print every point and the worst of each figure
check range_known_points {lindex [test_range::tables known] 0} [join {
    {| Point | Code | Centre error (%) | Gain (dB) | Image rejection (dB) | Attenuation (dB) | Ripple (dB) | Noise (uVrms) | IM3 (dBc) | CM settling, preamp (ns) | CM settling, biquad1 (ns) | CM settling, biquad2 (ns) | CM overshoot (%) | Start-up (us) |}
    {|---|---|---|---|---|---|---|---|---|---|---|---|---|---|}
    {| tt, 27 C, 3.3 V (tt) | 2 | 0.05 | 10.28 | 50.2 | 52 | 0.83 | 64.3 | -36.2 | not run | not run | not run | not run | not run |}
    {| ss, -40 C, 3.465 V | 3/3/4 | 0.31 | 9.62 | 48.9 | 54.8 | 0.95 | 78.2 | -34.6 | 8.6 | 27.3 | 32.3 | 2.7 | 5.6 |}
} \n]
check range_known_worst {lindex [test_range::tables known] 1} [join {
    {| Figure | Rows | Worst | Point | Limit | Margin | Status |}
    {|---|---|---|---|---|---|---|}
    {| Centre error | tuning | 0.31 % | ss, -40 C, 3.465 V | max 3 % | +89.67 % | met |}
    {| Gain | gain, gain_temps | 9.62 dB | ss, -40 C, 3.465 V | 8.5 to 11.5 dB | +1.12 dB | met |}
    {| Image rejection | image_rejection, no mismatch | 48.9 dB | ss, -40 C, 3.465 V | min 30 dB | +18.90 dB | met |}
    {| Attenuation | attenuation | 52 dB | tt, 27 C, 3.3 V (tt) | min 30 dB | +22.00 dB | met |}
    {| Ripple | passband goal | 0.95 dB | ss, -40 C, 3.465 V | max 1 dB | +0.05 dB | near |}
    {| Noise | noise, noise_hot | 78.2 uVrms | ss, -40 C, 3.465 V | max 80 uVrms | +2.25 % | near |}
    {| IM3 | im3 | -34.6 dBc | ss, -40 C, 3.465 V | max -35 dBc | -0.40 dB | missed |}
    {| CM settling, preamp | cm_settle_preamp | 8.6 ns | ss, -40 C, 3.465 V | max 500 ns | +98.28 % | met |}
    {| CM settling, biquad1 | cm_settle_biquad1 | 27.3 ns | ss, -40 C, 3.465 V | max 500 ns | +94.54 % | met |}
    {| CM settling, biquad2 | cm_settle_biquad2 | 32.3 ns | ss, -40 C, 3.465 V | max 500 ns | +93.54 % | met |}
    {| CM overshoot | cm_overshoot | 2.7 % | ss, -40 C, 3.465 V | max 20 % | +86.50 % | met |}
    {| Start-up | startup, startup_hot | 5.6 us | ss, -40 C, 3.465 V | max 10 us | +44.00 % | met |}
} \n]

# Pick the worst point whichever comes first, on both sides of the gain window
check range_worst_first_centre {test_range::worst order_first "Centre error"} {{tt 27 3.3} 2.9 3.33}
check range_worst_second_centre {test_range::worst order_second "Centre error"} {{ss -40 3.465} 2.9 3.33}
check range_worst_first_gain {test_range::worst order_first Gain} {{tt 27 3.3} 11.3 0.20}
check range_worst_second_gain {test_range::worst order_second Gain} {{ss -40 3.465} 8.6 0.10}
check range_worst_first_rejection {test_range::worst order_first "Image rejection"} {{tt 27 3.3} 31 1.00}
check range_worst_second_rejection {test_range::worst order_second "Image rejection"} {{ss -40 3.465} 31 1.00}

# Fail on a missing run or file, a missing figure and an unparsed value
check_error range_missing_run {test_range::collect order_first {response {nominal slow_cold fast_hot}}}
check_error range_missing_values {test_range::collect faults {response {tt}}}
check_error range_missing_row {test_range::collect faults {response {slow_cold}}}
check_error range_missing_code {test_range::collect faults {noise {nominal}} Noise}
check_error range_garbled_row {test_range::collect faults {response {nominal}}}
check_error range_garbled_log {test_range::collect faults {response {fast_hot}}}
check range_script_missing_run {test_range::script_fails known} "range: run response.tt is missing: no [file join $test_range::cases known response.tt spec values.csv]"
