# Complex response curves
source [file join [file dirname [file normalize [info script]]] lib curves.tcl]

# Tune the centre
set tuned [filter::tune curves_response]
set code [dict get $tuned code]
set vctrl [dict get $tuned vctrl]

# Sweep both sides of the tuned filter in 50 kHz steps
set response [filter::response curves_response_final $code $vctrl 0.05e6 8e6 160]
set freqs [dict get $response freqs]
set HIplus [dict get $response HIplus]
set HQplus [dict get $response HQplus]
set HIminus [dict get $response HIminus]
set HQminus [dict get $response HQminus]
set edges [measure::centre $freqs [measure::magnitudes $HIplus]]

# Image side first, read at negative frequencies
set rows {}
foreach f [lreverse $freqs] gainI [lreverse [curves::gains_db $HIminus]] gainQ [lreverse [curves::gains_db $HQminus]] {
    lappend rows [list [expr {-$f / 1e6}] $gainI $gainQ]
}
foreach f $freqs gainI [curves::gains_db $HIplus] gainQ [curves::gains_db $HQplus] {
    lappend rows [list [expr {$f / 1e6}] $gainI $gainQ]
}

# Report
filter::figure code $code
filter::figure vctrl_v $vctrl
filter::figure centre_mhz [expr {[dict get $edges centre] / 1e6}]
filter::figure flow_mhz [expr {[dict get $edges flow] / 1e6}]
filter::figure fhigh_mhz [expr {[dict get $edges fhigh] / 1e6}]
filter::figure ripple_db [measure::worst_ripple_db $freqs $HIplus $HQplus 1.3e6 3.7e6]
filter::figure gain_db [measure::worse_of [list [measure::gain_db $freqs $HIplus 2.5e6] [measure::gain_db $freqs $HQplus 2.5e6]]]
filter::figure rejection_db [measure::rejection_db $freqs $HIplus $HQplus $HIminus $HQminus 2.5e6]

# Write the curve
curves::write_table response.dat {freq_mhz gain_i_db gain_q_db} $rows
