# Tuned response bench
source [file join [file dirname [file normalize [info script]]] lib filter.tcl]

# Tune the centre
set tuned [filter::tune response]
set code [dict get $tuned code]
set vctrl [dict get $tuned vctrl]

# Sweep the tuned filter
set response [filter::response response_final $code $vctrl 0.4e6 8e6 153]
set freqs [dict get $response freqs]
set edges [measure::centre $freqs [measure::magnitudes [dict get $response HIplus]]]
set centre [dict get $edges centre]

# Report
filter::figure code $code
filter::figure vctrl_v $vctrl
filter::figure centre_mhz [expr {$centre / 1e6}]
filter::figure flow_mhz [expr {[dict get $edges flow] / 1e6}]
filter::figure fhigh_mhz [expr {[dict get $edges fhigh] / 1e6}]
filter::figure centre_error_pct [measure::centre_error_pct $centre $filter::target]
filter::figure gain_db [measure::worse_of [list \
    [measure::gain_db $freqs [dict get $response HIplus] 2.5e6] \
    [measure::gain_db $freqs [dict get $response HQplus] 2.5e6]]]
filter::figure rejection_db [measure::rejection_db $freqs [dict get $response HIplus] [dict get $response HQplus] \
    [dict get $response HIminus] [dict get $response HQminus] 2.5e6]
filter::figure attenuation_db [measure::attenuation_db $freqs [dict get $response HIplus] [dict get $response HQplus] 2.5e6 7.5e6]
filter::figure ripple_db [measure::worst_ripple_db $freqs [dict get $response HIplus] [dict get $response HQplus] 1.3e6 3.7e6]
