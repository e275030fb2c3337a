# Input-referred noise curve
source [file join [file dirname [file normalize [info script]]] lib curves.tcl]

# Tune the centre
set tuned [filter::tune curves_noise]
set code [dict get $tuned code]
set vctrl [dict get $tuned vctrl]

# Output noise of each path in 50 kHz steps, source resistors noiseless
set noise [filter::output_noise curves_noise_out $code $vctrl 1.2e6 3.8e6 53]
set nfreqs [dict get $noise freqs]
set SoutI [dict get $noise SoutI]
set SoutQ [dict get $noise SoutQ]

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
