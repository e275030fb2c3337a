# Measurement library

namespace eval measure {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable boltzmann 1.380649e-23
}

# Number checks

proc measure::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {![catch {expr {$value * 0.0}}]}]
}

proc measure::require_finite {value what} {
    if {![finite $value]} {
        error "measure: $what is not a finite number: '$value'"
    }
    return $value
}

proc measure::require_reals {values what} {
    if {[llength $values] == 0} {
        error "measure: $what is empty"
    }
    foreach value $values {
        require_finite $value $what
    }
}

proc measure::require_complex {values what} {
    if {[llength $values] == 0} {
        error "measure: $what is empty"
    }
    foreach value $values {
        if {[llength $value] != 2} {
            error "measure: $what holds '$value', not a {re im} pair"
        }
        require_finite [lindex $value 0] $what
        require_finite [lindex $value 1] $what
    }
}

proc measure::require_same_length {xs ys what} {
    if {[llength $xs] != [llength $ys]} {
        error "measure: $what has [llength $ys] values for [llength $xs] points"
    }
}

proc measure::require_ascending {xs what} {
    require_reals $xs $what
    if {[llength $xs] < 2} {
        error "measure: $what needs at least two points"
    }
    set previous [lindex $xs 0]
    foreach x [lrange $xs 1 end] {
        if {$x <= $previous} {
            error "measure: $what is not strictly ascending at $x"
        }
        set previous $x
    }
}

# Table reading

proc measure::read_table {file} {
    variable number_pattern
    if {![file readable $file]} {
        error "measure: cannot read table '$file'"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    # Split header and rows
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "measure: table '$file' is empty"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width == 0} {
        error "measure: table '$file' has no header"
    }
    if {[regexp $number_pattern [lindex $names 0]]} {
        error "measure: table '$file' starts with a number, not a header of column names"
    }
    if {[llength $lines] < 2} {
        error "measure: table '$file' has no data rows"
    }

    # Parse rows into columns
    set columns [lrepeat $width {}]
    set row_number 1
    foreach line [lrange $lines 1 end] {
        incr row_number
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] != $width} {
            error "measure: table '$file' line $row_number has [llength $tokens] columns, header has $width"
        }
        set index 0
        foreach token $tokens {
            if {![regexp $number_pattern $token]} {
                error "measure: table '$file' line $row_number column [expr {$index + 1}] is not a number: '$token'"
            }
            lset columns $index end+1 [expr {double($token)}]
            incr index
        }
    }

    # Pair repeated names into complex values
    set positions [dict create]
    set index 0
    foreach name $names {
        dict lappend positions $name $index
        incr index
    }
    set table [dict create scale [lindex $columns 0]]
    dict for {name indices} $positions {
        switch [llength $indices] {
            1 {
                dict set table $name [lindex $columns [lindex $indices 0]]
            }
            2 {
                set pairs {}
                foreach re [lindex $columns [lindex $indices 0]] im [lindex $columns [lindex $indices 1]] {
                    lappend pairs [list $re $im]
                }
                dict set table $name $pairs
            }
            default {
                error "measure: table '$file' repeats column '$name' [llength $indices] times"
            }
        }
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: table has no column '$name' (has [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# Interpolation

proc measure::bracket {xs x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    if {$x < [lindex $xs $low] || $x > [lindex $xs $high]} {
        error "measure: $x lies outside the data range [lindex $xs $low] to [lindex $xs $high]"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::interp {xs ys x} {
    require_ascending $xs "interpolation abscissa"
    require_reals $ys "interpolation ordinate"
    require_same_length $xs $ys "interpolation ordinate"
    require_finite $x "interpolation point"
    set index [bracket $xs $x]
    set x0 [lindex $xs $index]
    set x1 [lindex $xs $index+1]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys $index+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Complex helpers

proc measure::cabs {value} {
    require_complex [list $value] "complex value"
    lassign $value re im
    return [expr {hypot($re, $im)}]
}

proc measure::cabs2 {value} {
    set magnitude [cabs $value]
    return [expr {$magnitude * $magnitude}]
}

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0.0} {
        error "measure: complex division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] \
                 [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc measure::magnitudes {values} {
    require_complex $values "complex response"
    set result {}
    foreach value $values {
        lassign $value re im
        lappend result [expr {hypot($re, $im)}]
    }
    return $result
}

proc measure::db {magnitude} {
    require_finite $magnitude "magnitude"
    if {$magnitude <= 0.0} {
        error "measure: cannot take dB of $magnitude"
    }
    return [expr {20.0 * log10($magnitude)}]
}

proc measure::magnitude_at {freqs hvals f} {
    require_complex $hvals "complex response"
    require_same_length $freqs $hvals "complex response"
    return [interp $freqs [magnitudes $hvals] $f]
}

proc measure::ratio_db {numerator denominator} {
    if {$denominator <= 0.0} {
        error "measure: cannot take a ratio against zero magnitude"
    }
    return [db [expr {$numerator / $denominator}]]
}

# Response measurements

proc measure::centre {freqs mags} {
    require_ascending $freqs "centre frequencies"
    require_reals $mags "centre magnitudes"
    require_same_length $freqs $mags "centre magnitudes"

    # Find the peak
    set peak_index 0
    set peak [lindex $mags 0]
    set index 0
    foreach magnitude $mags {
        if {$magnitude > $peak} {
            set peak $magnitude
            set peak_index $index
        }
        incr index
    }
    if {$peak <= 0.0} {
        error "measure: response has no positive peak"
    }
    set level [expr {[db $peak] - 20.0 * log10(sqrt(2.0))}]

    # Walk down each side to the -3 dB crossing
    set edges {}
    foreach step {-1 1} side {lower upper} {
        set crossing {}
        set inner $peak_index
        set outer [expr {$peak_index + $step}]
        while {$outer >= 0 && $outer < [llength $mags]} {
            set outer_magnitude [lindex $mags $outer]
            if {$outer_magnitude <= 0.0 || [db $outer_magnitude] < $level} {
                set inner_db [db [lindex $mags $inner]]
                set f_inner [lindex $freqs $inner]
                set f_outer [lindex $freqs $outer]
                if {$outer_magnitude <= 0.0} {
                    set crossing $f_outer
                } else {
                    set outer_db [db $outer_magnitude]
                    set crossing [expr {$f_inner + ($f_outer - $f_inner) * ($inner_db - $level) / ($inner_db - $outer_db)}]
                }
                break
            }
            set inner $outer
            incr outer $step
        }
        if {$crossing eq ""} {
            error "measure: no $side -3 dB crossing in the sweep"
        }
        lappend edges $crossing
    }
    lassign $edges low high
    return [dict create centre [expr {($low + $high) / 2.0}] flow $low fhigh $high]
}

proc measure::centre_error_pct {centre target} {
    require_finite $centre "centre"
    require_finite $target "target"
    if {$target <= 0.0} {
        error "measure: target frequency must be positive, not $target"
    }
    return [expr {100.0 * abs($centre - $target) / $target}]
}

proc measure::gain_db {freqs hvals f0} {
    return [db [magnitude_at $freqs $hvals $f0]]
}

proc measure::worse_of {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc measure::rejection_db {freqs HIplus HQplus HIminus HQminus f0} {
    set results {}
    foreach plus [list $HIplus $HQplus] minus [list $HIminus $HQminus] {
        lappend results [ratio_db [magnitude_at $freqs $plus $f0] [magnitude_at $freqs $minus $f0]]
    }
    return [worse_of $results]
}

proc measure::attenuation_db {freqs HIplus HQplus f0 f1} {
    set results {}
    foreach response [list $HIplus $HQplus] {
        lappend results [ratio_db [magnitude_at $freqs $response $f0] [magnitude_at $freqs $response $f1]]
    }
    return [worse_of $results]
}

# Passband ripple: largest minus smallest gain in dB over f1 to f2, the band ends interpolated
proc measure::ripple_db {freqs hvals f1 f2} {
    require_complex $hvals "complex response"
    require_same_length $freqs $hvals "complex response"
    if {$f2 <= $f1} {
        error "measure: ripple band $f1 to $f2 is empty"
    }
    set gains [list [gain_db $freqs $hvals $f1] [gain_db $freqs $hvals $f2]]
    foreach f $freqs value $hvals {
        if {$f > $f1 && $f < $f2} {
            lappend gains [db [cabs $value]]
        }
    }
    return [expr {[tcl::mathfunc::max {*}$gains] - [tcl::mathfunc::min {*}$gains]}]
}

proc measure::worst_ripple_db {freqs HIplus HQplus f1 f2} {
    return [tcl::mathfunc::max [ripple_db $freqs $HIplus $f1 $f2] [ripple_db $freqs $HQplus $f1 $f2]]
}

# Low-pass corner: the first frequency where the gain falls 3 dB below its value at the first point,
# interpolated in log frequency and dB
proc measure::lowpass_corner {freqs mags} {
    require_ascending $freqs "corner frequencies"
    require_reals $mags "corner magnitudes"
    require_same_length $freqs $mags "corner magnitudes"
    if {[lindex $freqs 0] <= 0.0} {
        error "measure: corner frequencies must be positive"
    }
    set limit [expr {[db [lindex $mags 0]] - 10.0 * log10(2.0)}]
    set previous_f [lindex $freqs 0]
    set previous_g [db [lindex $mags 0]]
    foreach f [lrange $freqs 1 end] magnitude [lrange $mags 1 end] {
        set gain [db $magnitude]
        if {$gain <= $limit} {
            set share [expr {($previous_g - $limit) / ($previous_g - $gain)}]
            return [expr {exp(log($previous_f) + $share * (log($f) - log($previous_f)))}]
        }
        set previous_f $f
        set previous_g $gain
    }
    error "measure: the response stays within 3 dB of its first point up to $previous_f Hz"
}

# Mean and sample standard deviation of a list of figures
proc measure::statistics {values} {
    require_reals $values "statistics values"
    set count [llength $values]
    if {$count < 2} {
        error "measure: statistics need at least two values, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    return [dict create mean $mean sigma [expr {sqrt($square / ($count - 1))}]]
}

# Input-referred noise

proc measure::input_noise_uvrms {nfreqs SoutI SoutQ hfreqs HI HQ f1 f2} {
    require_ascending $nfreqs "noise frequencies"
    require_reals $SoutI "I output noise"
    require_reals $SoutQ "Q output noise"
    require_same_length $nfreqs $SoutI "I output noise"
    require_same_length $nfreqs $SoutQ "Q output noise"
    require_ascending $hfreqs "response frequencies"
    require_same_length $hfreqs $HI "I response"
    require_same_length $hfreqs $HQ "Q response"
    require_finite $f1 "lower noise limit"
    require_finite $f2 "upper noise limit"
    if {$f2 <= $f1} {
        error "measure: noise band $f1 to $f2 is empty"
    }

    # Square the response magnitudes
    set gainI {}
    foreach magnitude [magnitudes $HI] {
        lappend gainI [expr {$magnitude * $magnitude}]
    }
    set gainQ {}
    foreach magnitude [magnitudes $HQ] {
        lappend gainQ [expr {$magnitude * $magnitude}]
    }

    # Refer each output to the input
    set points {}
    set densities {}
    foreach f $nfreqs noiseI $SoutI noiseQ $SoutQ {
        if {$f < $f1 || $f > $f2} {
            continue
        }
        lappend points $f
        lappend densities [referred_density $f $noiseI $noiseQ $hfreqs $gainI $gainQ]
    }

    # Add interpolated end points
    foreach edge [list $f1 $f2] {
        if {$edge in $points} {
            continue
        }
        set noiseI [interp $nfreqs $SoutI $edge]
        set noiseQ [interp $nfreqs $SoutQ $edge]
        set density [referred_density $edge $noiseI $noiseQ $hfreqs $gainI $gainQ]
        if {$edge == $f1} {
            set points [linsert $points 0 $edge]
            set densities [linsert $densities 0 $density]
        } else {
            lappend points $edge
            lappend densities $density
        }
    }

    # Integrate by trapezoids
    set total 0.0
    for {set index 1} {$index < [llength $points]} {incr index} {
        set width [expr {[lindex $points $index] - [lindex $points $index-1]}]
        set total [expr {$total + 0.5 * $width * ([lindex $densities $index] + [lindex $densities $index-1])}]
    }
    return [expr {1e6 * sqrt($total)}]
}

proc measure::referred_density {f noiseI noiseQ hfreqs gainI gainQ} {
    set powerI [interp $hfreqs $gainI $f]
    set powerQ [interp $hfreqs $gainQ $f]
    if {$powerI <= 0.0 || $powerQ <= 0.0} {
        error "measure: response is zero at $f Hz, noise cannot be referred to the input"
    }
    return [expr {$noiseI * $noiseI / $powerI + $noiseQ * $noiseQ / $powerQ}]
}

# Tone amplitudes

proc measure::require_record {times values tstart tstop} {
    require_ascending $times "times"
    require_reals $values "waveform"
    require_same_length $times $values "waveform"
    require_finite $tstart "window start"
    require_finite $tstop "window stop"
    if {$tstart < [lindex $times 0] || $tstop > [lindex $times end]} {
        error "measure: window $tstart to $tstop lies outside the record [lindex $times 0] to [lindex $times end]"
    }
    if {$tstop <= $tstart} {
        error "measure: window $tstart to $tstop is empty"
    }
}

proc measure::resample {times values tstart step count} {
    set result {}
    set index 0
    set last [expr {[llength $times] - 2}]
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$tstart + $k * $step}]
        while {$index < $last && [lindex $times $index+1] <= $t} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $result
}

proc measure::window_amplitudes {times values tstart length fmax freqs} {
    set count [expr {int(ceil(20.0 * $fmax * $length))}]
    set step [expr {$length / $count}]
    set samples [resample $times $values $tstart $step $count]
    set amplitudes {}
    set pi [expr {acos(-1.0)}]
    foreach f $freqs {
        set re 0.0
        set im 0.0
        set k 0
        foreach sample $samples {
            set phase [expr {2.0 * $pi * $f * $k * $step}]
            set re [expr {$re + $sample * cos($phase)}]
            set im [expr {$im - $sample * sin($phase)}]
            incr k
        }
        lappend amplitudes [expr {2.0 * hypot($re, $im) / $count}]
    }
    return $amplitudes
}

proc measure::tone_amplitude {times values f tstart tstop} {
    require_record $times $values $tstart $tstop
    require_finite $f "tone frequency"
    if {$f <= 0.0} {
        error "measure: tone frequency must be positive, not $f"
    }

    # Fit whole periods in the window
    set periods [expr {int(floor(($tstop - $tstart) * $f * (1.0 + 1e-12)))}]
    if {$periods < 5} {
        error "measure: window $tstart to $tstop holds $periods periods of $f Hz, fewer than 5"
    }
    set length [expr {$periods / double($f)}]
    return [lindex [window_amplitudes $times $values $tstart $length $f [list $f]] 0]
}

proc measure::im3_dbc {times vI vQ tstart tstop} {
    set tones {2.2e6 2.8e6}
    set products {1.6e6 3.4e6}
    set freqs [concat $products $tones]
    require_record $times $vI $tstart $tstop
    require_record $times $vQ $tstart $tstop

    # Fit whole periods of 200 kHz, common to all four frequencies
    set common 2e5
    set periods [expr {int(floor(($tstop - $tstart) * $common * (1.0 + 1e-12)))}]
    if {$periods < 1} {
        error "measure: window $tstart to $tstop is shorter than one 5 us common period"
    }
    set length [expr {$periods / $common}]

    # Compare each product with its neighbouring tone
    set results {}
    foreach values [list $vI $vQ] {
        lassign [window_amplitudes $times $values $tstart $length 3.4e6 $freqs] low high tone_low tone_high
        lappend results [ratio_db $low $tone_low] [ratio_db $high $tone_high]
    }
    return [tcl::mathfunc::max {*}$results]
}

# Complex tones

# Amplitude of the complex tone exp(j 2 pi f t) in I + jQ over whole periods; f < 0 is the image side.
proc measure::complex_amplitude {times vI vQ f tstart tstop} {
    require_record $times $vI $tstart $tstop
    require_record $times $vQ $tstart $tstop
    require_finite $f "tone frequency"
    if {$f == 0.0} {
        error "measure: a complex tone needs a frequency other than zero"
    }

    # Fit whole periods in the window
    set periods [expr {int(floor(($tstop - $tstart) * abs($f) * (1.0 + 1e-12)))}]
    if {$periods < 5} {
        error "measure: window $tstart to $tstop holds $periods periods of $f Hz, fewer than 5"
    }
    set length [expr {$periods / abs(double($f))}]
    set count [expr {int(ceil(20.0 * abs($f) * $length))}]
    set step [expr {$length / $count}]
    set samplesI [resample $times $vI $tstart $step $count]
    set samplesQ [resample $times $vQ $tstart $step $count]

    # Correlate with exp(-j 2 pi f t)
    set pi [expr {acos(-1.0)}]
    set re 0.0
    set im 0.0
    set k 0
    foreach sampleI $samplesI sampleQ $samplesQ {
        set phase [expr {2.0 * $pi * $f * $k * $step}]
        set c [expr {cos($phase)}]
        set s [expr {sin($phase)}]
        set re [expr {$re + $sampleI * $c + $sampleQ * $s}]
        set im [expr {$im + $sampleQ * $c - $sampleI * $s}]
        incr k
    }
    return [list [expr {$re / $count}] [expr {$im / $count}]]
}

# Transfer fits

# Fit i = g1 v + g3 v^3 to the odd part of a transfer curve sampled symmetrically about zero.
proc measure::odd_cubic_fit {xs ys} {
    return [symmetric_fit $xs $ys 1]
}

# Fit i - i(0) = k2 v^2 + k4 v^4 to the even part, which needs a point at zero.
proc measure::even_quartic_fit {xs ys} {
    return [symmetric_fit $xs $ys 2]
}

# Least squares of the odd or even part against the powers first and first + 2
proc measure::symmetric_fit {xs ys first} {
    require_ascending $xs "fit abscissa"
    require_reals $ys "fit ordinate"
    require_same_length $xs $ys "fit ordinate"
    set count [llength $xs]
    if {$count < 5} {
        error "measure: a fit needs at least 5 points, not $count"
    }
    set span [expr {max(abs([lindex $xs 0]), abs([lindex $xs end]))}]
    set sign [expr {$first % 2 ? -1.0 : 1.0}]

    # Odd or even part from the mirrored points
    set parts {}
    set zero ""
    for {set k 0} {$k < $count} {incr k} {
        set x [lindex $xs $k]
        set mirror [lindex $xs end-$k]
        if {abs($x + $mirror) > 1e-9 * $span} {
            error "measure: fit points are not symmetric about zero ($x against $mirror)"
        }
        lappend parts [expr {0.5 * ([lindex $ys $k] + $sign * [lindex $ys end-$k])}]
        if {abs($x) <= 1e-9 * $span} {
            set zero [lindex $ys $k]
        }
    }
    if {$first % 2 == 0} {
        if {$zero eq ""} {
            error "measure: an even fit needs a point at zero"
        }
        set parts [lmap part $parts {expr {$part - $zero}}]
    }

    # Normal equations
    set second [expr {$first + 2}]
    set saa 0.0
    set sab 0.0
    set sbb 0.0
    set sya 0.0
    set syb 0.0
    foreach x $xs y $parts {
        set a [expr {$x ** $first}]
        set b [expr {$x ** $second}]
        set saa [expr {$saa + $a * $a}]
        set sab [expr {$sab + $a * $b}]
        set sbb [expr {$sbb + $b * $b}]
        set sya [expr {$sya + $y * $a}]
        set syb [expr {$syb + $y * $b}]
    }
    set determinant [expr {$saa * $sbb - $sab * $sab}]
    if {$determinant <= 0.0} {
        error "measure: fit points do not fix the two terms"
    }
    return [list [expr {($sya * $sbb - $syb * $sab) / $determinant}] [expr {($saa * $syb - $sab * $sya) / $determinant}]]
}

# Step response

proc measure::final_value {times values} {
    require_ascending $times "times"
    require_reals $values "waveform"
    require_same_length $times $values "waveform"
    if {[llength $times] < 20} {
        error "measure: record of [llength $times] samples is too short"
    }
    set begin [expr {[lindex $times end] - 0.05 * ([lindex $times end] - [lindex $times 0])}]
    set sum 0.0
    set count 0
    foreach t $times value $values {
        if {$t >= $begin} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count < 2} {
        error "measure: last 5% of the record holds $count samples, too few for a final value"
    }
    return [expr {$sum / $count}]
}

proc measure::settle_time {times values t0 band} {
    set final [final_value $times $values]
    require_finite $t0 "step time"
    require_finite $band "settling band"
    if {$band <= 0.0} {
        error "measure: settling band must be positive, not $band"
    }
    if {$t0 < [lindex $times 0] || $t0 >= [lindex $times end]} {
        error "measure: step time $t0 lies outside the record"
    }
    if {abs([lindex $values end] - $final) > $band} {
        error "measure: waveform has not settled within $band by the end of the record"
    }

    # Find the last sample outside the band
    set outside -1
    for {set index [expr {[llength $times] - 1}]} {$index >= 0} {incr index -1} {
        if {[lindex $times $index] <= $t0} {
            break
        }
        if {abs([lindex $values $index] - $final) > $band} {
            set outside $index
            break
        }
    }
    if {$outside < 0} {
        return 0.0
    }

    # Interpolate where it enters the band
    set t1 [lindex $times $outside]
    set t2 [lindex $times $outside+1]
    set v1 [expr {[lindex $values $outside] - $final}]
    set v2 [expr {[lindex $values $outside+1] - $final}]
    set edge [expr {$v1 > 0 ? $band : -$band}]
    set entry [expr {$t1 + ($t2 - $t1) * ($v1 - $edge) / ($v1 - $v2)}]
    return [expr {$entry - $t0}]
}

proc measure::overshoot_pct {times values t0} {
    set final [final_value $times $values]
    set initial [interp $times $values $t0]
    set shift [expr {$final - $initial}]
    if {abs($shift) < 1e-9} {
        error "measure: step of $shift is too small for an overshoot"
    }
    set sign [expr {$shift > 0 ? 1.0 : -1.0}]
    set excess 0.0
    foreach t $times value $values {
        if {$t > $t0} {
            set excess [expr {max($excess, ($value - $final) * $sign)}]
        }
    }
    return [expr {100.0 * $excess / abs($shift)}]
}

# Tuning search

proc measure::tune {centre_cmd target args} {
    set options [dict create -codes {0 1 2 3 4 5 6 7} -vmin 0.3 -vmax 3.0 -start_code 2 \
                     -start_v {} -tolerance 0.002 -max_runs 14 -shape {}]
    if {[llength $args] % 2} {
        error "measure: tune option '[lindex $args end]' has no value"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "measure: tune has no option '$name' (has [join [dict keys $options] {, }])"
        }
        dict set options $name $value
    }
    dict with options {}
    set codes [lsort -integer -unique ${-codes}]
    set vmin ${-vmin}
    set vmax ${-vmax}
    require_finite $target "tuning target"
    require_finite $vmin "-vmin"
    require_finite $vmax "-vmax"
    if {$vmax <= $vmin} {
        error "measure: tune range $vmin to $vmax is empty"
    }
    set start_v ${-start_v}
    if {$start_v eq ""} {
        set start_v $vmin
    }
    if {${-start_code} ni $codes} {
        error "measure: start code ${-start_code} is not among $codes"
    }
    require_finite $start_v "-start_v"
    require_finite ${-tolerance} "-tolerance"
    if {![string is integer -strict ${-max_runs}] || ${-max_runs} < 1} {
        error "measure: -max_runs must be a positive count, not '${-max_runs}'"
    }
    if {$start_v < $vmin || $start_v > $vmax} {
        error "measure: start vctrl $start_v lies outside $vmin to $vmax"
    }
    set shape [tune_shape ${-shape} $vmin $vmax]

    set state [dict create command $centre_cmd target $target tolerance ${-tolerance} \
                   max_runs ${-max_runs} runs 0 evaluations {} points {} best {} code {} shape $shape]

    # Evaluate the start point
    set centre [tune_evaluate state ${-start_code} $start_v]
    if {$centre eq ""} {
        return [tune_result $state]
    }

    # Estimate the lowest code that reaches the target from the capacitance ratio
    set estimate [expr {int(ceil((3.5 + ${-start_code}) * $centre / $target - 3.5 - 1e-9))}]
    set position [tune_nearest $codes $estimate]

    # Take the lowest code whose slowest setting (vmin) is at or below the target. Where two codes
    # reach it, the lower one holds vctrl lower. The code below is probed first, so that the usual
    # walk, upward from an estimate that fixed wiring makes low, never returns to a code it left.
    while {$position > 0} {
        set below [tune_evaluate state [lindex $codes $position-1] $vmin]
        if {$below eq ""} {
            return [tune_result $state]
        }
        if {$below > $target} {
            break
        }
        incr position -1
    }
    while {1} {
        set low [tune_evaluate state [lindex $codes $position] $vmin]
        if {$low eq ""} {
            return [tune_result $state]
        }
        if {$low <= $target} {
            break
        }
        if {$position == [llength $codes] - 1} {
            puts "tune: target [format %.3f [expr {$target / 1e6}]] MHz is below the tuning range"
            return [tune_result $state]
        }
        incr position
    }

    # Bracket the target with the varactor range, then refine
    set code [lindex $codes $position]
    set high [tune_evaluate state $code $vmax]
    if {$high eq ""} {
        return [tune_result $state]
    }
    if {$high < $target} {
        set where [expr {$position == 0 ? "above the tuning range" : "in a gap between codes"}]
        puts "tune: target [format %.3f [expr {$target / 1e6}]] MHz is $where"
        if {$position == 0} {
            tune_settle_code state $code
        }
        return [tune_result $state]
    }
    tune_settle_code state $code
    tune_refine state $code $vmin $low $vmax $high
    return [tune_result $state]
}

# The shape is the centre's usual course over vctrl at one code, as pairs of vctrl and a fraction
# rising from 0 at vmin to 1 at vmax. The refinement interpolates on that fraction, where the centre
# is nearly linear; with no shape it interpolates on vctrl itself.
proc measure::tune_shape {shape vmin vmax} {
    if {$shape eq ""} {
        return [list $vmin 0.0 $vmax 1.0]
    }
    if {[llength $shape] < 4 || [llength $shape] % 2} {
        error "measure: tune shape needs pairs of vctrl and fraction, not '$shape'"
    }
    set previous_v ""
    set previous_u ""
    foreach {v u} $shape {
        require_finite $v "tune shape vctrl"
        require_finite $u "tune shape fraction"
        if {$previous_v ne "" && ($v <= $previous_v || $u <= $previous_u)} {
            error "measure: tune shape must rise in vctrl and fraction, not '$shape'"
        }
        set previous_v $v
        set previous_u $u
    }
    if {abs([lindex $shape 0] - $vmin) > 1e-6 || abs([lindex $shape end-1] - $vmax) > 1e-6} {
        error "measure: tune shape spans [lindex $shape 0] to [lindex $shape end-1] V, not $vmin to $vmax V"
    }
    return $shape
}

# Map between vctrl and the shape's fraction by straight lines between its points
proc measure::tune_map {shape value from} {
    set pairs [lmap {v u} $shape {expr {$from eq "v" ? [list $v $u] : [list $u $v]}}]
    lassign [lindex $pairs 0] x0 y0
    foreach pair [lrange $pairs 1 end] {
        lassign $pair x1 y1
        if {$value <= $x1} {
            break
        }
        set x0 $x1
        set y0 $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($value - $x0) / ($x1 - $x0)}]
}

proc measure::tune_nearest {codes code} {
    set best 0
    set index 0
    foreach candidate $codes {
        if {abs($candidate - $code) < abs([lindex $codes $best] - $code)} {
            set best $index
        }
        incr index
    }
    return $best
}

proc measure::tune_evaluate {stateName code vctrl} {
    upvar 1 $stateName state
    set key [list $code [format %.6f $vctrl]]
    if {[dict exists $state evaluations $key]} {
        return [dict get $state evaluations $key]
    }
    if {[dict get $state runs] >= [dict get $state max_runs]} {
        puts "tune: run limit [dict get $state max_runs] reached"
        return ""
    }

    # Run the simulation
    set centre [{*}[dict get $state command] $code $vctrl]
    require_finite $centre "centre from '[dict get $state command]'"
    dict incr state runs
    dict set state evaluations $key $centre
    dict lappend state points [list $code $vctrl $centre]
    puts [format "tune: code %d vctrl %.3f centre %.3f MHz" $code $vctrl [expr {$centre / 1e6}]]

    # Keep the closest point, at the chosen code once there is one
    if {[dict get $state code] eq "" || $code == [dict get $state code]} {
        tune_keep_best state $code $vctrl $centre
    }
    return $centre
}

proc measure::tune_keep_best {stateName code vctrl centre} {
    upvar 1 $stateName state
    set error_pct [centre_error_pct $centre [dict get $state target]]
    set best [dict get $state best]
    if {$best eq "" || $error_pct < [dict get $best error_pct]} {
        dict set state best [dict create code $code vctrl $vctrl centre $centre error_pct $error_pct]
    }
}

# Keep only the chosen code's evaluations as the result, so that a close point at another code cannot win.
proc measure::tune_settle_code {stateName code} {
    upvar 1 $stateName state
    dict set state code $code
    dict set state best {}
    foreach point [dict get $state points] {
        lassign $point evaluated vctrl centre
        if {$evaluated == $code} {
            tune_keep_best state $code $vctrl $centre
        }
    }
}

proc measure::tune_done {state} {
    set best [dict get $state best]
    return [expr {$best ne "" && [dict get $best error_pct] <= 100.0 * [dict get $state tolerance]}]
}

proc measure::tune_refine {stateName code vlow flow vhigh fhigh} {
    upvar 1 $stateName state
    set target [dict get $state target]
    set shape [dict get $state shape]
    set side 0

    # Step by Illinois regula falsi inside the bracket, on the shape's fraction
    set steps 0
    while {![tune_done $state] && [incr steps] <= 4 * [dict get $state max_runs]} {
        set ulow [tune_map $shape $vlow v]
        set uhigh [tune_map $shape $vhigh v]
        if {$fhigh == $flow} {
            set u [expr {($ulow + $uhigh) / 2.0}]
        } else {
            set u [expr {$ulow + ($uhigh - $ulow) * ($target - $flow) / ($fhigh - $flow)}]
        }
        set vctrl [tune_map $shape [expr {min(max($u, $ulow), $uhigh)}] u]
        set vctrl [expr {min(max($vctrl, $vlow), $vhigh)}]
        set centre [tune_evaluate state $code $vctrl]
        if {$centre eq ""} {
            return
        }
        if {$centre < $target} {
            set vlow $vctrl
            set flow $centre
            if {$side < 0} {
                set fhigh [expr {$target + ($fhigh - $target) / 2.0}]
            }
            set side -1
        } else {
            set vhigh $vctrl
            set fhigh $centre
            if {$side > 0} {
                set flow [expr {$target - ($target - $flow) / 2.0}]
            }
            set side 1
        }
    }
}

proc measure::tune_result {state} {
    set best [dict get $state best]
    if {$best eq ""} {
        error "measure: tune made no evaluation"
    }
    set reached [tune_done $state]
    puts [format "tune: best code %d vctrl %.3f centre %.3f MHz error %.3f %% after %d runs%s" \
              [dict get $best code] [dict get $best vctrl] [expr {[dict get $best centre] / 1e6}] \
              [dict get $best error_pct] [dict get $state runs] [expr {$reached ? "" : ", target not reached"}]]
    return [dict create code [dict get $best code] vctrl [dict get $best vctrl] \
                centre [dict get $best centre] error_pct [dict get $best error_pct] \
                runs [dict get $state runs] reached $reached]
}
