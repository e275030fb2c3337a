# Output offset bench
source [file join [file dirname [file normalize [info script]]] lib filter.tcl]

# Tune the centre
set tuned [filter::tune offset]
set code [dict get $tuned code]
set vctrl [dict get $tuned vctrl]

# Start up with the inputs at the common mode
set stop 8e-6
set outputs [filter::output_transient offset_idle [filter::fixture -code $code -vctrl $vctrl -supply ramp] 20n $stop]

# Average the last microsecond
set times [dict get $outputs times]
set offsets {}
foreach path {I Q} name {vi vq} {
    set values [measure::column $outputs $name]
    set first [measure::interp $times $values [expr {$stop - 1e-6}]]
    set average [filter::window_average $times $values [expr {$stop - 1e-6}] $stop]
    puts [format "offset: %s output %.3f mV, %.3f mV 1 us before the end" $path [expr {1e3 * $average}] [expr {1e3 * $first}]]
    lappend offsets [expr {abs($average)}]
}

# Report
filter::figure code $code
filter::figure vctrl_v $vctrl
filter::figure offset_mv [expr {1e3 * [tcl::mathfunc::max {*}$offsets]}]
