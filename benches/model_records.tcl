# Model records
source [file join [file dirname [file normalize [info script]]] lib model.tcl]

namespace eval records {
    variable corners {tt slow_cold fast_hot}
    variable parallel 2

    # Settling time and reading window of every run but IM3 (s)
    variable settle 6e-6
    variable window 20e-6

    # IM3 against tone amplitude
    variable im3_levels_mv {5 10 15 20 30 40 50 60}
    variable im3_tones {2.2e6 2.8e6}
    variable im3_windows {early {4e-6 14e-6} late {14e-6 24e-6}}
    variable im3_run 24.1e-6
    variable slope_tolerance 0.2
    variable transistor_im3_mv 15

    # IM3 split of the model bench
    variable split_corner tt

    # Centre sensitivity: tone grid in steps of 20 kHz, as first step, last step and stride
    variable grid_hz 20e3
    variable grid_window 50e-6
    variable grid_peak 3e-4
    variable grid_regions {10 30 10  40 90 1  95 155 5  160 220 1  240 400 20}
    variable fine_spans {{0.8e6 1.8e6} {3.2e6 4.4e6}}
    variable nudge 0.02
    variable ripple 0.01
    variable ripple_hz 1e5
    variable carrier 2.5e6
    variable carrier_peak 5e-3

    # Blocker SFDR
    variable wanted 2.0e6
    variable wanted_peak 5e-3
    variable blocker_cases {image_output -2.5e6 output image_leak -2.5e6 leak plus_7.5 7.5e6 none minus_7.5 -7.5e6 none}
    variable blocker_levels_mv {5 15 50}
    variable band {1.3e6 3.7e6}
    variable line_hz 50e3

    # Image rejection
    variable rejection_corner slow_cold
    variable rejection_peak 5e-3

    # Model Monte Carlo, with the image response shown on a coarser grid, and the transistor record of 40 samples
    # Copy the record's tt figures from benches/mismatch_record.tcl whenever make mismatch is run again.
    variable monte_carlo_corner tt
    variable shown_hz {1.3e6 1.6e6 1.9e6 2.2e6 2.5e6 2.8e6 3.1e6 3.4e6 3.7e6}
    variable mismatch_record {mean 40.5 sigma 4.9 worst 32.1 samples 40}
}

# Signoff runs

proc records::read_text {path} {
    return [modelrun::read_text $path]
}

proc records::figures {path names} {
    return [modelrun::figures $path $names]
}

# Read the command and finishing time that make wrote beside a run
proc records::stamp {path} {
    set text [read_text $path]
    set result [dict create]
    foreach key {command finished} {
        if {![regexp -line "^$key = (.+)$" $text -> value]} {
            error "records: $path has no line '$key = ...'"
        }
        dict set result $key [string trim $value]
    }
    return $result
}

proc records::middle_supply {path} {
    if {![regexp -line {^supply 1 0 0 (\S+)\s*$} [read_text $path] -> value]} {
        error "records: $path has no middle supply"
    }
    return [measure::require_finite $value "supply in $path"]
}

proc records::load_runs {folder} {
    variable corners
    variable rejection_corner
    variable monte_carlo_corner
    variable split_corner
    set runs [dict create]
    foreach corner $corners {
        set dir [file join $folder model.$corner spec model $corner]
        set params [file join $dir model.params]
        if {![file readable $params]} {
            error "records: cannot read $params"
        }
        set settings [figures [file join $dir command.log] {code vctrl_v gain_db transistor_gain_db step_change_db}]
        if {![string is integer -strict [dict get $settings code]]} {
            error "records: code [dict get $settings code] at $corner is not an integer"
        }
        dict set settings params $params
        dict set settings vdd [middle_supply $params]
        dict set settings stamp [stamp [file join $folder model.$corner.done]]
        dict set settings im3 [figures [file join $folder im3.$corner spec im3 $corner command.log] {im3_dbc code vctrl_v}]
        dict set settings im3_stamp [stamp [file join $folder im3.$corner.done]]
        dict set runs $corner $settings
        puts [format "records: %s vdd %.3f V code %d vctrl %.4f V, transistor IM3 %.2f dBc" $corner \
                  [dict get $settings vdd] [dict get $settings code] [dict get $settings vctrl_v] \
                  [dict get $settings im3 im3_dbc]]
    }

    # Read the IM3 split
    set dir [file join $folder model_split.$split_corner spec model_split $split_corner]
    set split [figures [file join $dir command.log] [concat {code vctrl_v im3_dbc} [dict keys [model::im3_split_cases]]]]
    dict set split stamp [stamp [file join $folder model_split.$split_corner.done]]
    dict set runs split $split
    puts [format "records: IM3 split at %s, code %d vctrl %.4f V, all terms %.2f dBc" $split_corner \
              [dict get $split code] [dict get $split vctrl_v] [dict get $split im3_all_dbc]]

    # Take the sample with the lowest rejection
    set pattern [file join $folder imbalance.$rejection_corner spec imbalance ${rejection_corner}_sample_*]
    set samples {}
    foreach dir [lsort -dictionary [glob -nocomplain -type d $pattern]] {
        if {![regexp {_sample_([0-9]+)$} $dir -> number]} {
            error "records: cannot read the sample number of $dir"
        }
        set sample [figures [file join $dir command.log] \
                        {rejection_db iq_gain_error_pct iq_phase_deg leak_db input_gain_error_pct input_phase_deg}]
        dict set sample number $number
        lappend samples $sample
    }
    if {[llength $samples] != 8} {
        error "records: found [llength $samples] imbalance samples at $rejection_corner, not 8"
    }
    set worst [lindex $samples 0]
    foreach sample $samples {
        if {[dict get $sample rejection_db] < [dict get $worst rejection_db]} {
            set worst $sample
        }
    }
    dict set runs imbalance [dict create samples $samples worst $worst \
                                 stamp [stamp [file join $folder imbalance.$rejection_corner.done]]]
    set monte_carlo [read_text [file join $folder monte_carlo.$monte_carlo_corner.txt]]
    if {[catch {dict size $monte_carlo}] || ![dict exists $monte_carlo model]} {
        error "records: [file join $folder monte_carlo.$monte_carlo_corner.txt] holds no Monte Carlo results"
    }
    dict set runs monte_carlo $monte_carlo
    puts [format "records: worst sample %d, rejection %.2f dB, output imbalance %.3f %% %.3f deg, leak-matched %.3f %% %.3f deg" \
              [dict get $worst number] [dict get $worst rejection_db] [dict get $worst iq_gain_error_pct] \
              [dict get $worst iq_phase_deg] [dict get $worst input_gain_error_pct] [dict get $worst input_phase_deg]]
    return $runs
}

# Model runs

# Tone line for the bench: a negative frequency is an image-side tone
proc records::tone {frequency peak {degrees 0.0}} {
    set side [expr {$frequency < 0 ? -1 : 1}]
    return [format "%.9g %.9g %d %.6f" [expr {abs($frequency)}] $peak $side $degrees]
}

# One model run: tone lines, record span (s), extra plusargs, and the command that measures its outputs
proc records::job {name corner tones start stop measure args} {
    return [dict create name $name corner $corner tones $tones start $start stop $stop measure $measure plusargs $args]
}

# Run the jobs with the plusargs of their corner, which a job's own plusargs replace
proc records::simulate {jobs} {
    variable parallel
    variable folder
    variable image
    variable runs
    set prepared {}
    foreach job $jobs {
        set settings [dict get $runs [dict get $job corner]]
        set plusargs [dict create params [dict get $settings params] code [dict get $settings code] \
                          vctrl [dict get $settings vctrl_v] vdd [dict get $settings vdd] \
                          start_us [expr {[dict get $job start] * 1e6}] stop_us [expr {[dict get $job stop] * 1e6}]]
        foreach argument [dict get $job plusargs] {
            if {![regexp {^\+([a-z_]+)=(.+)$} $argument -> key value]} {
                error "records: cannot read the plusarg '$argument'"
            }
            dict set plusargs $key $value
        }
        lappend prepared [dict create name [dict get $job name] tones [dict get $job tones] plusargs $plusargs \
                              measure [dict get $job measure]]
    }
    return [modelrun::simulate $folder $image $parallel $prepared]
}

# Measurements

proc records::amplitude {outputs frequency start stop} {
    return [measure::cabs [measure::complex_amplitude [dict get $outputs times] [dict get $outputs vi] \
                               [dict get $outputs vq] $frequency $start $stop]]
}

proc records::measure_im3 {outputs} {
    variable im3_windows
    set result [dict create]
    dict for {reading span} $im3_windows {
        dict set result $reading [measure::im3_dbc [dict get $outputs times] [dict get $outputs vi] [dict get $outputs vq] {*}$span]
    }
    return $result
}

proc records::measure_grid {frequencies peak outputs} {
    variable settle
    variable grid_window
    set gains {}
    foreach frequency $frequencies {
        lappend gains [expr {[amplitude $outputs $frequency $settle [expr {$settle + $grid_window}]] / $peak}]
    }
    return [measure::centre $frequencies $gains]
}

# Sidebands of the carrier in dBc
proc records::measure_sidebands {outputs} {
    variable settle
    variable window
    variable carrier
    variable ripple_hz
    set stop [expr {$settle + $window}]
    set reference [amplitude $outputs $carrier $settle $stop]
    set result {}
    foreach frequency [list [expr {$carrier - $ripple_hz}] [expr {$carrier + $ripple_hz}]] {
        lappend result [measure::ratio_db [amplitude $outputs $frequency $settle $stop] $reference]
    }
    return $result
}

# Wanted tone against the largest other line on the signal side of the band, and whether that line can be a product
proc records::measure_sfdr {blocker outputs} {
    variable settle
    variable window
    variable wanted
    variable band
    variable line_hz
    set stop [expr {$settle + $window}]
    set reference [amplitude $outputs $wanted $settle $stop]
    set largest 0.0
    set where {}
    lassign $band low high
    for {set k [expr {round($low / $line_hz)}]} {$k <= round($high / $line_hz)} {incr k} {
        set frequency [expr {$k * $line_hz}]
        if {abs($frequency - $wanted) < 0.5 * $line_hz} {
            continue
        }
        set level [amplitude $outputs $frequency $settle $stop]
        if {$level > $largest} {
            set largest $level
            set where $frequency
        }
    }
    if {$where eq ""} {
        error "records: no line in the band"
    }

    # Place every product on the grid of the common divisor of the tones
    set a [expr {round(abs($wanted) / $line_hz)}]
    set b [expr {round(abs($blocker) / $line_hz)}]
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    set product [expr {round($where / $line_hz) % $a == 0}]
    return [list [measure::ratio_db $reference $largest] $where $product]
}

# Tone amplitude on the I and Q outputs at one frequency
proc records::measure_paths {frequency outputs} {
    variable settle
    variable window
    set result {}
    foreach path {vi vq} {
        lappend result [measure::tone_amplitude [dict get $outputs times] [dict get $outputs $path] \
                            [expr {double($frequency)}] $settle [expr {$settle + $window}]]
    }
    return $result
}

# Records

proc records::im3_jobs {} {
    variable corners
    variable im3_levels_mv
    variable im3_tones
    variable im3_run
    set jobs {}
    foreach corner $corners {
        foreach level $im3_levels_mv {
            set tones [lmap frequency $im3_tones {tone $frequency [expr {$level * 1e-3}]}]
            lappend jobs [job im3_${corner}_${level}mv $corner $tones 3.9e-6 $im3_run \
                              [namespace current]::measure_im3]
        }
    }
    return $jobs
}

# Slope-2 part: the first run of neighbours whose IM3 rises 2 dB per dB of tone, at least three points
proc records::iip3 {levels values} {
    variable slope_tolerance
    set count [llength $levels]
    set slopes {}
    for {set k 0} {$k < $count - 1} {incr k} {
        lappend slopes [expr {([lindex $values $k+1] - [lindex $values $k]) \
                                  / (20.0 * log10(double([lindex $levels $k+1]) / [lindex $levels $k]))}]
    }
    set first -1
    set last -1
    for {set k 0} {$k < $count - 1} {incr k} {
        if {abs([lindex $slopes $k] - 2.0) <= $slope_tolerance} {
            if {$first < 0} {
                set first $k
            }
            set last [expr {$k + 1}]
        } elseif {$first >= 0} {
            break
        }
    }
    if {$first < 0 || $last - $first < 2} {
        error "records: IM3 has no slope-2 part of three points (slopes [join [lmap s $slopes {format %.2f $s}] {, }])"
    }

    # Intercept with the slope held at 2, and the fitted slope for comparison
    set sum 0.0
    set xs {}
    set ys {}
    for {set k $first} {$k <= $last} {incr k} {
        set x [expr {20.0 * log10([lindex $levels $k])}]
        set y [lindex $values $k]
        set sum [expr {$sum + $x - $y / 2.0}]
        lappend xs $x
        lappend ys $y
    }
    set used [expr {$last - $first + 1}]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $used}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $used}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    return [dict create iip3_mv [expr {10.0 ** ($sum / $used / 20.0)}] used [lrange $levels $first $last] \
                slope [expr {$sxy / $sxx}]]
}

proc records::grid {} {
    variable grid_hz
    variable grid_regions
    set frequencies {}
    foreach {first last stride} $grid_regions {
        for {set k $first} {$k <= $last} {incr k $stride} {
            lappend frequencies [expr {$k * $grid_hz}]
        }
    }
    return $frequencies
}

# Schroeder phases keep the crest factor of the grid low, so that the model stays linear.
proc records::grid_tones {} {
    variable grid_peak
    set frequencies [grid]
    set count [llength $frequencies]
    set tones {}
    set k 0
    foreach frequency $frequencies {
        lappend tones [tone $frequency $grid_peak [expr {fmod(180.0 * $k * $k / $count, 360.0)}]]
        incr k
    }
    return $tones
}

proc records::sensitivity_jobs {} {
    variable corners
    variable runs
    variable nudge
    variable settle
    variable window
    variable grid_window
    variable grid_peak
    variable carrier
    variable carrier_peak
    variable ripple
    variable ripple_hz
    set measure [list [namespace current]::measure_grid [grid] $grid_peak]
    set grid_stop [expr {$settle + $grid_window + 0.1e-6}]
    set stop [expr {$settle + $window + 0.1e-6}]
    set start [expr {$settle - 0.1e-6}]
    set jobs {}
    foreach corner $corners {
        set vctrl [dict get $runs $corner vctrl_v]
        set vdd [dict get $runs $corner vdd]
        lappend jobs [job centre_${corner}_nominal $corner [grid_tones] $start $grid_stop $measure]
        foreach sign {-1 1} label {low high} {
            lappend jobs [job centre_${corner}_vctrl_$label $corner [grid_tones] $start $grid_stop $measure \
                              +vctrl=[expr {$vctrl + $sign * $nudge}]]
            lappend jobs [job centre_${corner}_vdd_$label $corner [grid_tones] $start $grid_stop $measure \
                              +vdd=[expr {$vdd + $sign * $nudge}]]
        }
        set tones [list [tone $carrier $carrier_peak]]
        lappend jobs [job ripple_${corner}_none $corner $tones $start $stop [namespace current]::measure_sidebands]
        foreach supply {vctrl vdd} {
            lappend jobs [job ripple_${corner}_$supply $corner $tones $start $stop [namespace current]::measure_sidebands \
                              +${supply}_ripple=$ripple +ripple_hz=$ripple_hz]
        }
    }
    return $jobs
}

# Plusargs of the worst sample's output or leak-matched imbalance, or of none.
# The model's +iq_phase_deg delays Q, which turns the ratio Q / (-j I) by minus that angle, so the angle goes in negated.
proc records::imbalance_plusargs {kind} {
    variable runs
    set worst [dict get $runs imbalance worst]
    switch $kind {
        none {
            return {}
        }
        output {
            set gain iq_gain_error_pct
            set phase iq_phase_deg
        }
        leak {
            set gain input_gain_error_pct
            set phase input_phase_deg
        }
        default {
            error "records: unknown imbalance '$kind'"
        }
    }
    return [list +iq_gain_error=[expr {[dict get $worst $gain] / 100.0}] +iq_phase_deg=[expr {-[dict get $worst $phase]}]]
}

proc records::sfdr_jobs {} {
    variable corners
    variable wanted
    variable wanted_peak
    variable blocker_cases
    variable blocker_levels_mv
    variable settle
    variable window
    set jobs {}
    foreach corner $corners {
        foreach {case blocker imbalance} $blocker_cases {
            foreach level $blocker_levels_mv {
                set tones [list [tone $wanted $wanted_peak] [tone $blocker [expr {$level * 1e-3}]]]
                lappend jobs [job sfdr_${corner}_${case}_${level}mv $corner $tones \
                                  [expr {$settle - 0.1e-6}] [expr {$settle + $window + 0.1e-6}] \
                                  [list [namespace current]::measure_sfdr $blocker] {*}[imbalance_plusargs $imbalance]]
            }
        }
    }
    return $jobs
}

proc records::rejection_jobs {} {
    variable rejection_corner
    variable rejection_peak
    variable carrier
    variable settle
    variable window
    set jobs {}
    foreach case {none output leak} {
        set plusargs [imbalance_plusargs $case]
        foreach side {signal image} frequency [list $carrier [expr {-$carrier}]] {
            lappend jobs [job rejection_${case}_$side $rejection_corner [list [tone $frequency $rejection_peak]] \
                              [expr {$settle - 0.1e-6}] [expr {$settle + $window + 0.1e-6}] \
                              [list [namespace current]::measure_paths $carrier] {*}$plusargs]
        }
    }
    return $jobs
}

# Worse of the I and Q rejections
proc records::rejection {results case} {
    set values {}
    foreach signal [dict get $results rejection_${case}_signal] image [dict get $results rejection_${case}_image] {
        lappend values [measure::ratio_db $signal $image]
    }
    return [measure::worse_of $values]
}

# Tables

proc records::number {format value} {
    measure::require_finite $value "figure for a table"
    return [format $format $value]
}

proc records::mhz {frequency} {
    return [number %.2f [expr {$frequency / 1e6}]]
}

proc records::us {seconds} {
    return [format %g [expr {$seconds * 1e6}]]
}

# One table as its name, header and rows, kept in the order of the calls
proc records::add {name header rows} {
    variable tables
    if {[dict exists $tables $name]} {
        error "records: two tables are named $name"
    }
    foreach cells $rows {
        if {[llength $cells] != [llength $header]} {
            error "records: a row of table $name has [llength $cells] cells, not [llength $header]"
        }
    }
    dict set tables $name [dict create header $header rows $rows]
}

proc records::row {cells} {
    return "| [join $cells { | }] |"
}

proc records::format_table {name} {
    variable tables
    set lines [list "## $name" "" [row [dict get $tables $name header]] [row [lrepeat [llength [dict get $tables $name header]] ---]]]
    foreach cells [dict get $tables $name rows] {
        lappend lines [row $cells]
    }
    return [join $lines \n]
}

# Runs behind the records
proc records::runs_table {started finished script} {
    variable corners
    variable runs
    set rows {}
    foreach corner $corners {
        foreach key {stamp im3_stamp} {
            set stamp [dict get $runs $corner $key]
            lappend rows [list "`[dict get $stamp command]`" [dict get $stamp finished]]
        }
    }
    foreach run {imbalance split} {
        set stamp [dict get $runs $run stamp]
        lappend rows [list "`[dict get $stamp command]`" [dict get $stamp finished]]
    }
    set monte_carlo [dict get $runs monte_carlo]
    foreach run {blocks response} {
        set stamp [dict get $monte_carlo stamps $run]
        if {![regexp -line {^command = (.+)$} $stamp -> command] || ![regexp -line {^finished = (.+)$} $stamp -> done]} {
            error "records: the Monte Carlo results hold no stamp of the $run run"
        }
        lappend rows [list "`$command`" $done]
    }
    lappend rows [list "`[dict get $monte_carlo command]`, the Monte Carlo model runs" \
                      "[dict get $monte_carlo started] to [dict get $monte_carlo finished]"]
    lappend rows [list "`$script`, the model runs" "$started to $finished"]
    add runs {Command Finished} $rows

    set rows {}
    foreach corner $corners {
        set settings [dict get $runs $corner]
        lappend rows [list $corner [number %.3f [dict get $settings vdd]] [dict get $settings code] \
                          [number %.4f [dict get $settings vctrl_v]] [number %.2f [dict get $settings gain_db]] \
                          [number %.2f [dict get $settings transistor_gain_db]] \
                          [number %.6f [dict get $settings step_change_db]] \
                          [number %.0f [dict get $settings im3 code]] [number %.4f [dict get $settings im3 vctrl_v]]]
    }
    add settings {Corner "vdd (V)" Code "vctrl (V)" "Model gain (dB)" "Transistor gain (dB)" "Largest change at half step (dB)" "Code, im3 run" "vctrl, im3 run (V)"} $rows
}

# IM3 against tone level, IIP3 and the transistor figure at 15 mV
proc records::im3_tables {results} {
    variable corners
    variable runs
    variable im3_levels_mv
    variable im3_windows
    variable transistor_im3_mv
    set rows {}
    foreach level $im3_levels_mv {
        set cells [list $level]
        foreach corner $corners {
            foreach reading {early late} {
                lappend cells [number %.2f [dict get $results im3_${corner}_${level}mv $reading]]
            }
        }
        lappend rows $cells
    }
    set header [list "Tone (mV)"]
    foreach corner $corners {
        foreach reading {early late} {
            lassign [dict get $im3_windows $reading] start stop
            lappend header "IM3 $corner, [us $start] to [us $stop] us (dBc)"
        }
    }
    add im3 $header $rows

    set rows {}
    foreach corner $corners {
        set cells [list $corner]
        foreach reading {early late} {
            set values [lmap level $im3_levels_mv {dict get $results im3_${corner}_${level}mv $reading}]
            set fit [iip3 $im3_levels_mv $values]
            lappend cells [number %.1f [dict get $fit iip3_mv]] [join [dict get $fit used] ", "] [number %.2f [dict get $fit slope]]
        }
        set model [dict get $results im3_${corner}_${transistor_im3_mv}mv early]
        set transistor [dict get $runs $corner im3 im3_dbc]
        lappend cells [number %.2f $model] [number %.2f $transistor] [number %+.2f [expr {$model - $transistor}]]
        lappend rows $cells
    }
    set header [list Corner]
    foreach reading {early late} {
        lassign [dict get $im3_windows $reading] start stop
        set span "[us $start] to [us $stop] us"
        lappend header "IIP3, $span (mV)" "Points used, $span (mV)" "Fitted slope, $span"
    }
    lappend header "Model IM3 at $transistor_im3_mv mV (dBc)" "Transistor IM3 at $transistor_im3_mv mV (dBc)" "Difference (dB)"
    add iip3 $header $rows
}

# The model's IM3 at 15 mV split by distortion term and by section, beside the transistors
proc records::split_table {} {
    variable runs
    variable split_corner
    set split [dict get $runs split]
    set rows {}
    foreach {name label} [model::im3_split_cases] {
        lappend rows [list $label [number %.2f [dict get $split $name]]]
    }
    lappend rows [list "transistors, im3 bench" [number %.2f [dict get $runs $split_corner im3 im3_dbc]]]
    add im3_split [list Case [format "IM3 at 15 mV, %s, code %d, vctrl %.4f V (dBc)" $split_corner \
                                  [dict get $split code] [dict get $split vctrl_v]]] $rows
}

# Centre against vctrl and vdd, and the sidebands of ripple on them
proc records::sensitivity_tables {results} {
    variable corners
    variable nudge
    variable carrier
    variable ripple_hz
    set rows {}
    foreach corner $corners {
        set nominal [dict get $results centre_${corner}_nominal]
        set cells [list $corner [number %.4f [expr {[dict get $nominal centre] / 1e6}]] \
                       [number %.4f [expr {[dict get $nominal flow] / 1e6}]] [number %.4f [expr {[dict get $nominal fhigh] / 1e6}]]]
        foreach supply {vctrl vdd} {
            set low [dict get $results centre_${corner}_${supply}_low centre]
            set high [dict get $results centre_${corner}_${supply}_high centre]
            lappend cells [number %.4f [expr {$low / 1e6}]] [number %.4f [expr {$high / 1e6}]] \
                [number %+.1f [expr {($high - $low) / (2e3 * $nudge)}]]
        }
        lappend rows $cells
    }
    set offset [expr {round($nudge * 1e3)}]
    add centre [list Corner "Centre (MHz)" "Lower -3 dB (MHz)" "Upper -3 dB (MHz)" \
                    "Centre, vctrl -$offset mV (MHz)" "Centre, vctrl +$offset mV (MHz)" "Shift per mV of vctrl (Hz/mV)" \
                    "Centre, vdd -$offset mV (MHz)" "Centre, vdd +$offset mV (MHz)" "Shift per mV of vdd (Hz/mV)"] $rows

    set rows {}
    foreach corner $corners {
        foreach supply {none vctrl vdd} {
            lassign [dict get $results ripple_${corner}_$supply] lower upper
            lappend rows [list $corner $supply [number %.1f $lower] [number %.1f $upper]]
        }
    }
    add ripple [list Corner "Ripple on" "Sideband at [mhz [expr {$carrier - $ripple_hz}]] MHz (dBc)" \
                    "Sideband at [mhz [expr {$carrier + $ripple_hz}]] MHz (dBc)"] $rows
}

# Imbalance of the transistor samples, the model's rejection with the worst one, and the blocker SFDR
proc records::blocker_tables {results} {
    variable corners
    variable runs
    variable blocker_cases
    variable blocker_levels_mv
    variable rejection_corner
    set worst [dict get $runs imbalance worst]
    set rows {}
    foreach sample [dict get $runs imbalance samples] {
        lappend rows [list [dict get $sample number] [number %.2f [dict get $sample rejection_db]] \
                          [number %+.3f [dict get $sample iq_gain_error_pct]] [number %+.3f [dict get $sample iq_phase_deg]] \
                          [number %.2f [dict get $sample leak_db]] \
                          [number %+.3f [dict get $sample input_gain_error_pct]] [number %+.3f [dict get $sample input_phase_deg]]]
    }
    add imbalance [list "Sample" "Rejection (dB)" "Output gain error (%)" "Output phase (deg)" "Leak (dB)" \
                       "Leak-matched gain error (%)" "Leak-matched phase (deg)"] $rows

    add rejection [list "At $rejection_corner" "Rejection (dB)"] [list \
        [list "transistors, sample [dict get $worst number] (lowest rejection)" [number %.2f [dict get $worst rejection_db]]] \
        [list "model with the output imbalance" [number %.2f [rejection $results output]]] \
        [list "model with the leak-matched imbalance (calibrated to this sample, no check)" [number %.2f [rejection $results leak]]] \
        [list "model without imbalance" [number %.2f [rejection $results none]]]]

    set rows {}
    foreach {case blocker imbalance} $blocker_cases {
        foreach level $blocker_levels_mv {
            set cells [list [format "%+.1f" [expr {$blocker / 1e6}]] [dict get {none none output output leak {leak-matched, calibrated}} $imbalance] $level]
            foreach corner $corners {
                lassign [dict get $results sfdr_${corner}_${case}_${level}mv] sfdr where product
                lappend cells [number %.1f $sfdr] "[mhz $where][expr {$product ? {} : { (floor)}}]"
            }
            lappend rows $cells
        }
    }
    set header [list "Blocker (MHz)" "Imbalance" "Blocker (mV)"]
    foreach corner $corners {
        lappend header "SFDR $corner (dB)" "Largest line $corner (MHz)"
    }
    add sfdr $header $rows
}

# Statistics of a list of figures as mean, sigma and the worst one, the smallest or the largest
proc records::spread {values worst} {
    set statistics [measure::statistics $values]
    dict set statistics worst [tcl::mathfunc::$worst {*}$values]
    return $statistics
}

proc records::count_below {values limit} {
    set count 0
    foreach value $values {
        if {$value < $limit} {
            incr count
        }
    }
    return $count
}

# Monte Carlo of the model against the transistor samples
proc records::monte_carlo_tables {} {
    variable runs
    variable shown_hz
    variable mismatch_record
    set results [dict get $runs monte_carlo]
    set corner [dict get $results corner]
    set sigmas [dict get $results sigmas]
    set frequencies [dict get $results frequencies]
    set model [dict get $results model]
    set transistors [dict get $results transistors]
    set count [llength $model]

    add monte_carlo_sigmas {"Spread of one unit" "Sigma"} [list \
        [list "gm (g1)" "[number %.3f [expr {100 * [dict get $sigmas gm]}]] %"] \
        [list "output conductance gout" "[number %.3f [expr {1e9 * [dict get $sigmas gout]}]] nS (mean [number %.3f [expr {1e9 * [dict get $sigmas gout_mean]}]] nS)"] \
        [list "capacitor unit" "[number %.3f [expr {100 * [dict get $sigmas cu]}]] %"] \
        [list "half unit" "[number %.3f [expr {100 * [dict get $sigmas ch]}]] %"] \
        [list "block samples" [dict get $sigmas samples]] \
        [list "model samples, seed" "$count, [dict get $results seed]"] \
        [list "code and vctrl of the model samples" "[dict get $results code], [number %.4f [dict get $results vctrl]] V"]]

    # Rejection
    set model_values [lmap sample $model {dict get $sample rejection_db}]
    set transistor_values [lmap sample $transistors {dict get $sample rejection_db}]
    set model_rejection [spread $model_values min]
    set transistor_rejection [spread $transistor_values min]
    dict set transistor_rejection count [llength $transistor_values]
    set rows {}
    lappend rows [list "model, $count samples" [number %.1f [dict get $model_rejection mean]] [number %.1f [dict get $model_rejection sigma]] \
                      [number %.1f [dict get $model_rejection worst]] "[count_below $model_values 30.0] of $count"]
    lappend rows [list "model without mismatch" [number %.1f [dict get $results nominal rejection_db]] "" "" ""]
    lappend rows [list "transistors without mismatch" [number %.1f [dict get $results transistor_nominal rejection_db]] "" "" ""]
    lappend rows [list "transistors, [llength $transistors] samples of the response bench" [number %.1f [dict get $transistor_rejection mean]] \
                      [number %.1f [dict get $transistor_rejection sigma]] [number %.1f [dict get $transistor_rejection worst]] \
                      "[count_below $transistor_values 30.0] of [llength $transistors]"]
    lappend rows [list "transistors, [dict get $mismatch_record samples] samples of the mismatch record" [dict get $mismatch_record mean] \
                      [dict get $mismatch_record sigma] [dict get $mismatch_record worst] ""]
    add monte_carlo_rejection [list "Rejection at $corner" "Mean (dB)" "Sigma (dB)" "Worst (dB)" "Below 30 dB"] $rows

    set rows {}
    foreach sample $transistors {
        lappend rows [list [dict get $sample sample] [number %.2f [dict get $sample rejection_db]] [number %.2f [dict get $sample bench_rejection_db]]]
    }
    add monte_carlo_samples {"Transistor sample" "Rejection read here (dB)" "rejection_db of the bench (dB)"} $rows

    # Image response
    set rows {}
    foreach frequency $shown_hz {
        set index -1
        for {set k 0} {$k < [llength $frequencies]} {incr k} {
            if {abs([lindex $frequencies $k] - $frequency) < 1.0} {
                set index $k
            }
        }
        if {$index < 0} {
            error "records: the Monte Carlo grid has no point at $frequency Hz"
        }
        set model_image [spread [lmap sample $model {lindex [dict get $sample image_db] $index}] max]
        set transistor_image [spread [lmap sample $transistors {lindex [dict get $sample image_db] $index}] max]
        lappend rows [list [format "%+.1f" [expr {-$frequency / 1e6}]] \
                          [number %.1f [dict get $model_image mean]] [number %.1f [dict get $model_image sigma]] [number %.1f [dict get $model_image worst]] \
                          [number %.1f [lindex [dict get $results nominal image_db] $index]] \
                          [number %.1f [lindex [dict get $results transistor_nominal image_db] $index]] \
                          [number %.1f [dict get $transistor_image mean]] [number %.1f [dict get $transistor_image sigma]] [number %.1f [dict get $transistor_image worst]]]
    }
    add monte_carlo_image [list "Image tone (MHz)" "Model mean (dB)" "Model sigma (dB)" "Model largest (dB)" "Model without mismatch (dB)" \
                               "Transistors without mismatch (dB)" "Transistor mean (dB)" "Transistor sigma (dB)" "Transistor largest (dB)"] $rows
    monte_carlo_checks $results $model_rejection $transistor_rejection
}

# What agrees and what does not: the response without mismatch, the rejection under mismatch, then the image response
proc records::monte_carlo_checks {results model transistors} {
    variable mismatch_record
    set frequencies [dict get $results frequencies]
    set rows {}

    # Without mismatch: the band where the two stay within 1 dB from its low end, then the largest gap beyond
    set gaps [lmap model_level [dict get $results nominal image_db] transistor_level [dict get $results transistor_nominal image_db] {
        expr {$model_level - $transistor_level}
    }]
    set last 0
    while {$last + 1 < [llength $gaps] && abs([lindex $gaps $last+1]) <= 1.0} {
        incr last
    }
    set close [tcl::mathfunc::max {*}[lmap gap [lrange $gaps 0 $last] {expr {abs($gap)}}]]
    lappend rows [list "image response without mismatch, largest gap from -[mhz [lindex $frequencies 0]] to -[mhz [lindex $frequencies $last]] MHz" \
                      "[number %.1f $close] dB"]
    if {$last + 1 < [llength $gaps]} {
        set beyond [lrange $gaps $last+1 end]
        set widest [lindex [lsort -real -decreasing [lmap gap $beyond {expr {abs($gap)}}]] 0]
        set deeper [expr {[tcl::mathfunc::min {*}$beyond] < 0.0}]
        set highest [tcl::mathfunc::max {*}[lrange [dict get $results transistor_nominal image_db] $last+1 end]]
        lappend rows [list "image response without mismatch, largest gap beyond -[mhz [lindex $frequencies $last]] MHz" \
                          "[number %.1f $widest] dB, model [expr {$deeper ? "lower" : "higher"}]"]
        lappend rows [list "transistors' image beyond -[mhz [lindex $frequencies $last]] MHz, highest" "[number %.1f $highest] dB"]
    }

    # Rejection under mismatch
    set record_mean [dict get $mismatch_record mean]
    set record_sigma [dict get $mismatch_record sigma]
    set mean_gap [expr {[dict get $model mean] - $record_mean}]
    set agrees [expr {abs($mean_gap) <= 1.0 && [dict get $model sigma] >= 0.7 * $record_sigma && [dict get $model sigma] <= 1.4 * $record_sigma}]
    lappend rows [list "mean rejection, model less the [dict get $mismatch_record samples]-sample record" "[number %+.1f $mean_gap] dB"]
    lappend rows [list "mean rejection, model less the [dict get $transistors count] response samples" \
                      "[number %+.1f [expr {[dict get $model mean] - [dict get $transistors mean]}]] dB"]
    lappend rows [list "sigma of the rejection, model against the record" "[number %.1f [dict get $model sigma]] against $record_sigma dB"]
    lappend rows [list "rejection agrees within 1 dB in mean and 30 % in sigma" [expr {$agrees ? "yes" : "no"}]]

    # Image response under mismatch, against the response samples
    set mean_gaps {}
    set narrower 0
    set widest_gap 0.0
    set model_samples [dict get $results model]
    set transistor_samples [dict get $results transistors]
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        set model_image [measure::statistics [lmap sample $model_samples {lindex [dict get $sample image_db] $index}]]
        set transistor_image [measure::statistics [lmap sample $transistor_samples {lindex [dict get $sample image_db] $index}]]
        lappend mean_gaps [expr {abs([dict get $model_image mean] - [dict get $transistor_image mean])}]
        set sigma_gap [expr {[dict get $transistor_image sigma] - [dict get $model_image sigma]}]
        if {$sigma_gap > 0.0} {
            incr narrower
            set widest_gap [expr {max($widest_gap, $sigma_gap)}]
        }
    }
    set samples [llength $transistor_samples]
    lappend rows [list "image band, largest gap of the mean image response to the $samples response samples" \
                      "[number %.1f [tcl::mathfunc::max {*}$mean_gaps]] dB"]
    lappend rows [list "image band, frequencies where the model's sigma is narrower" "$narrower of [llength $frequencies], by up to [number %.1f $widest_gap] dB"]
    lappend rows [list "uncertainty of a sigma from $samples samples" "[number %.0f [expr {100.0 / sqrt(2.0 * ($samples - 1))}]] %"]
    set centre [lsearch -exact [lmap frequency $frequencies {expr {round($frequency / 1e5)}}] 25]
    set eight [measure::statistics [lmap sample $transistor_samples {lindex [dict get $sample image_db] $centre}]]
    lappend rows [list "sigma at -2.5 MHz of the $samples response samples" "[number %.1f [dict get $eight sigma]] dB, record $record_sigma dB"]
    add monte_carlo_checks {Check Value} $rows
}

# The model's figures against the rows of the specification that bear on them
proc records::specification_table {results} {
    variable corners
    variable transistor_im3_mv
    variable rejection_corner
    set rows {}
    foreach corner $corners {
        set model [dict get $results im3_${corner}_${transistor_im3_mv}mv early]
        lappend rows [list "model IM3 at $transistor_im3_mv mV, $corner" "-35 dBc max" [number %.2f $model] [expr {$model <= -35 ? "met" : "unmet"}]]
    }
    set model [rejection $results output]
    lappend rows [list "model rejection with the output imbalance, $rejection_corner" "30 dB min" \
                      [number %.2f $model] [expr {$model >= 30 ? "met" : "unmet"}]]
    add specification {Figure Limit Value Result} $rows
}

proc records::write_im3_data {folder results} {
    variable corners
    variable im3_levels_mv
    foreach corner $corners {
        set path [file join $folder im3.$corner.dat]
        set channel [open $path w]
        puts $channel "amplitude_mv im3_dbc"
        foreach level $im3_levels_mv {
            puts $channel [format "%d %.4f" $level [dict get $results im3_${corner}_${level}mv early]]
        }
        close $channel
        puts "records: wrote $path"
    }
}

# Check every -3 dB frequency against the fine grid
proc records::check_edges {results} {
    variable fine_spans
    dict for {name result} $results {
        if {![string match centre_* $name]} {
            continue
        }
        foreach edge {flow fhigh} span $fine_spans {
            set frequency [dict get $result $edge]
            lassign $span low high
            if {$frequency <= $low || $frequency >= $high} {
                error "records: $name has its $edge at [mhz $frequency] MHz, outside the fine grid [mhz $low] to [mhz $high] MHz"
            }
        }
    }
}

# Main

if {$argc < 2 || $argc > 3 || ($argc == 3 && [lindex $argv 2] ne "-reuse")} {
    error "usage: tclsh benches/model_records.tcl RUNS_FOLDER TABLE_FILE ?-reuse?"
}
lassign $argv runs_folder table_file reuse
set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

# Read the signoff runs
set records::runs [records::load_runs $runs_folder]
set records::folder [file join $runs_folder model_runs]
set saved [file join $records::folder results.txt]

# Run every record, or take the results and times of the last model runs
if {$reuse eq ""} {
    file mkdir $records::folder
    puts "records: compiling the model"
    set records::image [modelrun::compile $records::folder 1.0]
    set jobs [concat [records::im3_jobs] [records::sensitivity_jobs] [records::sfdr_jobs] [records::rejection_jobs]]
    puts "records: [llength $jobs] model runs, $records::parallel at a time"
    set results [records::simulate $jobs]
    set finished [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set channel [open $saved w]
    puts $channel [dict create started $started finished $finished results $results]
    close $channel
} else {
    set last [records::read_text $saved]
    foreach key {started finished results} {
        if {[catch {dict get $last $key} value]} {
            error "records: $saved holds no $key"
        }
        set $key $value
    }
    puts "records: taking the model runs of $started to $finished from $saved"
}
records::check_edges $results

# Build the tables
set records::tables [dict create]
records::runs_table $started $finished "tclsh benches/model_records.tcl $runs_folder $table_file"
records::im3_tables $results
records::split_table
records::sensitivity_tables $results
records::blocker_tables $results
records::monte_carlo_tables
records::specification_table $results

# Print them, and write them with the IM3 data for plotting
records::write_im3_data $runs_folder $results
set text [join [lmap name [dict keys $records::tables] {records::format_table $name}] \n\n]
puts $text
set channel [open $table_file w]
puts $channel "# Model record tables\n\nGenerated by benches/model_records.tcl from the runs in $runs_folder; copy a table into doc/records.md by hand.\n"
puts $channel $text
close $channel
puts "records: wrote $table_file"
