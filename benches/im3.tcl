# Two-tone intermodulation bench
source [file join [file dirname [file normalize [info script]]] lib filter.tcl]

# Tune the centre
set tuned [filter::tune im3]
set code [dict get $tuned code]
set vctrl [dict get $tuned vctrl]

# Settle for 4 us, then read two 5 us periods
set window_start 4e-6
set window_stop 14e-6

# Hold the step to 5 ns, because the tones are read from interpolated samples and 10 ns steps read them about 0.5% low.
set step 5n

# Drive two signal-side tones
set fixture [filter::fixture -code $code -vctrl $vctrl -tones {{2.2e6 15e-3 1} {2.8e6 15e-3 1}}]
set outputs [filter::output_transient im3_tones $fixture $step $window_stop]

# Compare the products with the tones
set times [dict get $outputs times]
set vI [dict get $outputs vi]
set vQ [dict get $outputs vq]
foreach path {I Q} values [list $vI $vQ] {
    set amplitudes {}
    foreach f {1.6e6 2.2e6 2.8e6 3.4e6} {
        lappend amplitudes [format "%.3g mV" [expr {1e3 * [measure::tone_amplitude $times $values $f $window_start $window_stop]}]]
    }
    puts "im3: $path output at 1.6, 2.2, 2.8 and 3.4 MHz: [join $amplitudes {, }]"
}

# Report
filter::figure code $code
filter::figure vctrl_v $vctrl
filter::figure im3_dbc [measure::im3_dbc $times $vI $vQ $window_start $window_stop]
