# Tuning range bench
source [file join [file dirname [file normalize [info script]]] lib filter.tcl]

# Sweep every code at both ends of vctrl in one run
set settings {}
foreach code {0 1 2 3 4 5 6 7} {
    foreach vctrl {0.3 3.0} {
        lappend settings [list $code $vctrl]
    }
}
set start [clock milliseconds]
set centres [filter::centres_plus range $settings 0.2e6 14.0e6 139]
puts [format "range: %d settings took %.0f s" [llength $settings] [expr {([clock milliseconds] - $start) / 1000.0}]]
set ends {}
foreach setting $settings centre $centres {
    lassign $setting code vctrl
    dict set ends $code $vctrl $centre
    puts [format "range: code %d vctrl %.1f centre %.3f MHz" $code $vctrl [expr {$centre / 1e6}]]
}

# Fine ratio of each code
set ratios {}
foreach code [dict keys $ends] {
    set low [dict get $ends $code 0.3]
    set high [dict get $ends $code 3.0]
    lappend ratios [expr {max($low, $high) / min($low, $high)}]
}

# Centre error midway across each gap between adjacent codes
set gap_pct 0.0
foreach code {0 1 2 3 4 5 6} {
    set lower_code_low [expr {min([dict get $ends $code 0.3], [dict get $ends $code 3.0])}]
    set next [expr {$code + 1}]
    set higher_code_high [expr {max([dict get $ends $next 0.3], [dict get $ends $next 3.0])}]
    if {$higher_code_high < $lower_code_low} {
        set gap_pct [expr {max($gap_pct, 100.0 * (sqrt($lower_code_low / $higher_code_high) - 1.0))}]
    }
}

# Report
set all [concat {*}[dict values [dict map {code pair} $ends {dict values $pair}]]]
filter::figure fine_ratio_min [tcl::mathfunc::min {*}$ratios]
filter::figure fine_ratio_max [tcl::mathfunc::max {*}$ratios]
filter::figure tuning_gap_pct $gap_pct
filter::figure centre_lowest_mhz [expr {[tcl::mathfunc::min {*}$all] / 1e6}]
filter::figure centre_highest_mhz [expr {[tcl::mathfunc::max {*}$all] / 1e6}]
