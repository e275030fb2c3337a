# Input-referred noise bench
source [file join [file dirname [file normalize [info script]]] lib filter.tcl]

# Tune the centre
set tuned [filter::tune noise]
set code [dict get $tuned code]
set vctrl [dict get $tuned vctrl]

# Output noise of each path, source resistors noiseless
set noise [filter::output_noise noise_out $code $vctrl 1.2e6 3.8e6 25]

# Signal-side gain of each path
set response [filter::response noise_gain $code $vctrl 1.2e6 3.8e6 27]

# Refer both outputs to the input pair
set uvrms [measure::input_noise_uvrms [dict get $noise freqs] [dict get $noise SoutI] [dict get $noise SoutQ] \
    [dict get $response freqs] [dict get $response HIplus] [dict get $response HQplus] 1.3e6 3.7e6]

# Report
filter::figure code $code
filter::figure vctrl_v $vctrl
filter::figure noise_uvrms $uvrms
