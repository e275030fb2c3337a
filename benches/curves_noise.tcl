# Input-referred noise curve
source [file join [file dirname [file normalize [info script]]] lib curves.tcl]

# Tune the centre
set tuned [filter::tune curves_noise]
set code [dict get $tuned code]
set vctrl [dict get $tuned vctrl]

# Output noise of each path in 50 kHz steps, source resistors noiseless
set body [filter::fixture -code $code -vctrl $vctrl -quiet_sources 1 -inputs {ip {dc 0 ac 1}}]
append body {
.control
set wr_singlescale
set wr_vecnames
noise v(outip,outin) vsrcip lin 53 1.2Meg 3.8Meg
setplot noise1
let s_out = onoise_spectrum
wrdata noise_i.dat s_out
noise v(outqp,outqn) vsrcip lin 53 1.2Meg 3.8Meg
setplot noise3
let s_out = onoise_spectrum
wrdata noise_q.dat s_out
.endc}
set dir [filter::run curves_noise_out $body]
set noiseI [filter::table $dir noise_i.dat]
set noiseQ [filter::table $dir noise_q.dat]
set nfreqs [measure::column $noiseI scale]
set SoutI [measure::column $noiseI s_out]
set SoutQ [measure::column $noiseQ s_out]
if {$nfreqs ne [measure::column $noiseQ scale]} {
    error "curves: the two noise runs have different frequencies"
}

# Signal-side gain of each path, swept a step wider on each side so that every noise point interpolates
set response [filter::response curves_noise_gain $code $vctrl 1.15e6 3.85e6 55]
set hfreqs [dict get $response freqs]
set HIplus [dict get $response HIplus]
set HQplus [dict get $response HQplus]
set powerI [lmap magnitude [measure::magnitudes $HIplus] {expr {$magnitude * $magnitude}}]
set powerQ [lmap magnitude [measure::magnitudes $HQplus] {expr {$magnitude * $magnitude}}]

# Refer both outputs to the input pair
set rows {}
foreach f $nfreqs noise_i $SoutI noise_q $SoutQ {
    set density [measure::referred_density $f $noise_i $noise_q $hfreqs $powerI $powerQ]
    lappend rows [list [expr {$f / 1e6}] [expr {1e9 * sqrt($density)}]]
}
set densities [lmap row $rows {lindex $row 1}]
set uvrms [measure::input_noise_uvrms $nfreqs $SoutI $SoutQ $hfreqs $HIplus $HQplus 1.3e6 3.7e6]

# Report
filter::figure code $code
filter::figure vctrl_v $vctrl
filter::figure noise_uvrms $uvrms
filter::figure density_centre_nv [measure::interp [lmap row $rows {lindex $row 0}] $densities 2.5]
filter::figure density_lowest_nv [tcl::mathfunc::min {*}$densities]
filter::figure density_highest_nv [tcl::mathfunc::max {*}$densities]

# Write the curve
curves::write_table noise.dat {freq_mhz density_nv} $rows
