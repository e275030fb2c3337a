# Tuning map curves
source [file join [file dirname [file normalize [info script]]] lib curves.tcl]

# Sweep every code over vctrl in one run
set settings {}
foreach code {0 1 2 3 4 5 6 7} {
    for {set step 1} {$step <= 10} {incr step} {
        lappend settings [list $code [format %.1f [expr {0.3 * $step}]]]
    }
}
set start [clock milliseconds]
set centres [filter::centres_plus curves_tuning $settings 0.2e6 14.0e6 139]
puts [format "tuning: %d settings took %.0f s" [llength $settings] [expr {([clock milliseconds] - $start) / 1000.0}]]

# Collect the map
set rows {}
foreach setting $settings centre $centres {
    lassign $setting code vctrl
    puts [format "tuning: code %d vctrl %.1f centre %.3f MHz" $code $vctrl [expr {$centre / 1e6}]]
    lappend rows [list $code $vctrl [expr {$centre / 1e6}]]
}

# Report
filter::figure centre_lowest_mhz [expr {[tcl::mathfunc::min {*}$centres] / 1e6}]
filter::figure centre_highest_mhz [expr {[tcl::mathfunc::max {*}$centres] / 1e6}]

# Write the curve
curves::write_table tuning.dat {code vctrl_v centre_mhz} $rows
