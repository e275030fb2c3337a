# Input-referred noise bench
source [file join [file dirname [file normalize [info script]]] lib filter.tcl]

# Tune the centre
set tuned [filter::tune noise]
set code [dict get $tuned code]
set vctrl [dict get $tuned vctrl]

# Output noise of each path, source resistors noiseless
set body [filter::fixture -code $code -vctrl $vctrl -quiet_sources 1 -inputs {ip {dc 0 ac 1}}]
append body {
.control
set wr_singlescale
set wr_vecnames
noise v(outip,outin) vsrcip lin 25 1.2Meg 3.8Meg
setplot noise1
let s_out = onoise_spectrum
wrdata noise_i.dat s_out
noise v(outqp,outqn) vsrcip lin 25 1.2Meg 3.8Meg
setplot noise3
let s_out = onoise_spectrum
wrdata noise_q.dat s_out
.endc}
set dir [filter::run noise_out $body]
set noiseI [filter::table $dir noise_i.dat]
set noiseQ [filter::table $dir noise_q.dat]

# Signal-side gain of each path
set response [filter::response noise_gain $code $vctrl 1.2e6 3.8e6 27]

# Refer both outputs to the input pair
set uvrms [measure::input_noise_uvrms [measure::column $noiseI scale] [measure::column $noiseI s_out] \
    [measure::column $noiseQ s_out] [dict get $response freqs] [dict get $response HIplus] \
    [dict get $response HQplus] 1.3e6 3.7e6]

# Report
filter::figure code $code
filter::figure vctrl_v $vctrl
filter::figure noise_uvrms $uvrms
