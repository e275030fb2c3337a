# First biquad tuning bench
source [file join [file dirname [file normalize [info script]]] lib filter.tcl]

# Read the first biquad's own outputs, driven by the preamp and loaded by the second biquad
set filter::probe {xfilter.b1ip xfilter.b1in}

# Tune its centre
set tuned [filter::tune biquad1]
set code [dict get $tuned code]
set vctrl [dict get $tuned vctrl]

# Sweep the tuned biquad
set edges [filter::centre_plus biquad1_final $code $vctrl 0.2e6 8.2e6 321]

# Report
filter::figure code $code
filter::figure vctrl_v $vctrl
filter::figure centre_mhz [expr {$edges / 1e6}]
filter::figure centre_error_pct [measure::centre_error_pct $edges $filter::target]
