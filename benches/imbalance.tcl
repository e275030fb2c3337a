# I to Q imbalance bench
source [file join [file dirname [file normalize [info script]]] lib filter.tcl]

# Tune the centre
set tuned [filter::tune imbalance]
set code [dict get $tuned code]
set vctrl [dict get $tuned vctrl]

# Sweep the tuned filter as the response bench does
set response [filter::response imbalance_final $code $vctrl 0.4e6 8e6 153]
set freqs [dict get $response freqs]

# Interpolate a complex response at one frequency
proc complex_at {freqs values f} {
    measure::require_complex $values "complex response"
    set re [measure::interp $freqs [lmap value $values {lindex $value 0}] $f]
    set im [measure::interp $freqs [lmap value $values {lindex $value 1}] $f]
    return [list $re $im]
}

# Compare Q with I turned back by 90 degrees
set ratio [measure::cdiv [complex_at $freqs [dict get $response HQplus] 2.5e6] \
               [measure::cmul {0.0 -1.0} [complex_at $freqs [dict get $response HIplus] 2.5e6]]]
lassign $ratio re im
set pi [expr {acos(-1.0)}]

# Find the input imbalance k = 1 + d that puts the same share r of an image tone onto the signal side.
# An imbalance at the Q input gives r = (1 - conj(k)) / (1 + k), which solves to d = 2 (|r|^2 - conj(r)) / (1 - |r|^2).
# The result is fitted to this sample's own leak, so a model run with it reproduces the sample's rejection by
# construction. Use it as a calibrated impairment, never as a check of the model.
proc signal_side {responseI responseQ f} {
    lassign [complex_at $::freqs $responseI $f] iRe iIm
    lassign [complex_at $::freqs $responseQ $f] qRe qIm
    return [list [expr {$iRe - $qIm}] [expr {$iIm + $qRe}]]
}
lassign [measure::cdiv [signal_side [dict get $response HIminus] [dict get $response HQminus] 2.5e6] \
             [signal_side [dict get $response HIplus] [dict get $response HQplus] 2.5e6]] leakRe leakIm
set share [expr {$leakRe * $leakRe + $leakIm * $leakIm}]
set inputRe [expr {1.0 + 2.0 * ($share - $leakRe) / (1.0 - $share)}]
set inputIm [expr {2.0 * $leakIm / (1.0 - $share)}]

# Report
filter::figure code $code
filter::figure vctrl_v $vctrl
filter::figure rejection_db [measure::rejection_db $freqs [dict get $response HIplus] [dict get $response HQplus] \
    [dict get $response HIminus] [dict get $response HQminus] 2.5e6]
filter::figure iq_gain_error_pct [expr {100.0 * (hypot($re, $im) - 1.0)}]
filter::figure iq_phase_deg [expr {atan2($im, $re) * 180.0 / $pi}]
filter::figure leak_db [expr {10.0 * log10($share)}]
filter::figure input_gain_error_pct [expr {100.0 * (hypot($inputRe, $inputIm) - 1.0)}]
filter::figure input_phase_deg [expr {atan2($inputIm, $inputRe) * 180.0 / $pi}]
