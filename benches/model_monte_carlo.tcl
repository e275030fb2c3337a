# Model Monte Carlo against the transistor samples
source [file join [file dirname [file normalize [info script]]] lib model.tcl]

namespace eval montecarlo {
    variable samples 100
    variable seed 1
    variable parallel 2

    # Complex tones from 1.3 to 3.7 MHz on a 100 kHz grid, read over whole periods of the grid (s)
    variable first_hz 1.3e6
    variable last_hz 3.7e6
    variable grid_hz 0.1e6
    variable peak 1e-4
    variable centre 2.5e6
    variable settle 6e-6
    variable window 10e-6
}

proc montecarlo::read_text {path} {
    return [modelrun::read_text $path]
}

proc montecarlo::figures {path names} {
    return [modelrun::figures $path $names]
}

proc montecarlo::sample_folders {pattern expected} {
    set folders [lsort -dictionary [glob -nocomplain -type d $pattern]]
    if {[llength $folders] < $expected} {
        error "montecarlo: found [llength $folders] sample folders for $pattern, fewer than $expected"
    }
    return $folders
}

proc montecarlo::grid {} {
    variable first_hz
    variable last_hz
    variable grid_hz
    set frequencies {}
    for {set k [expr {round($first_hz / $grid_hz)}]} {$k <= round($last_hz / $grid_hz)} {incr k} {
        lappend frequencies [expr {$k * $grid_hz}]
    }
    return $frequencies
}

# Tone lines of the grid on one side, with Schroeder phases to keep the peak low
proc montecarlo::tones {side} {
    variable peak
    set frequencies [grid]
    set count [llength $frequencies]
    set lines {}
    set k 0
    foreach frequency $frequencies {
        lappend lines [format "%.9g %.9g %d %.6f" $frequency $peak $side [expr {fmod(180.0 * $k * $k / $count, 360.0)}]]
        incr k
    }
    return $lines
}

# Gains of the I and Q outputs at every grid frequency
proc montecarlo::measure_gains {outputs} {
    variable settle
    variable window
    variable peak
    variable last_hz
    set times [dict get $outputs times]
    set result [dict create]
    foreach path {vi vq} {
        measure::require_record $times [dict get $outputs $path] $settle [expr {$settle + $window}]
        set amplitudes [measure::window_amplitudes $times [dict get $outputs $path] $settle $window $last_hz [grid]]
        dict set result $path [lmap amplitude $amplitudes {expr {$amplitude / $peak}}]
    }
    return $result
}

# Sigmas of one unit from the block runs, at the tuned vctrl
proc montecarlo::sigmas {folder corner vctrl} {
    set values [dict create gm {} gout {} cu {} ch {}]
    set folders [sample_folders [file join $folder blocks.$corner spec model_blocks ${corner}_sample_*] 20]
    foreach dir $folders {
        set figures [figures [file join $dir command.log] {g1_us gout_us}]
        dict lappend values gm [dict get $figures g1_us]
        dict lappend values gout [expr {[dict get $figures gout_us] * 1e-6}]
        foreach curve {cu ch} {
            dict lappend values $curve [model::curve_at [model::curve_file [file join $dir $curve.txt]] $vctrl]
        }
    }
    set result [dict create samples [llength $folders]]
    foreach name {gm cu ch} {
        set statistics [measure::statistics [dict get $values $name]]
        dict set result $name [expr {[dict get $statistics sigma] / [dict get $statistics mean]}]
    }
    set statistics [measure::statistics [dict get $values gout]]
    dict set result gout [dict get $statistics sigma]
    dict set result gout_mean [dict get $statistics mean]
    puts [format "montecarlo: %d block samples: gm %.3f %%, gout %.4f uS (mean %.4f uS), cu %.3f %%, ch %.3f %% at vctrl %.3f V" \
              [llength $folders] [expr {100 * [dict get $result gm]}] [expr {1e6 * [dict get $result gout]}] \
              [expr {1e6 * [dict get $result gout_mean]}] [expr {100 * [dict get $result cu]}] [expr {100 * [dict get $result ch]}] $vctrl]
    return $result
}

# Transistor samples of the response bench, with its run without mismatch first as sample 0
proc montecarlo::transistors {folder corner} {
    variable centre
    set result {}
    set nominal [file join $folder response.$corner spec response $corner]
    foreach dir [concat [list $nominal] [sample_folders [file join $folder response.$corner spec response ${corner}_sample_*] 2]] {
        set number 0
        regexp {_sample_([0-9]+)$} $dir -> number
        set figures [figures [file join $dir command.log] {rejection_db code vctrl_v}]
        set fromI [filter::table $dir from_i.dat]
        set fromQ [filter::table $dir from_q.dat]
        set freqs [measure::column $fromI scale]
        set response [filter::combine $freqs [measure::column $fromI hii] [measure::column $fromI hqi] \
                          [measure::column $fromQ hiq] [measure::column $fromQ hqq]]
        set magnitudes [lmap side {HIplus HQplus HIminus HQminus} {
            lmap f [grid] {measure::magnitude_at $freqs [dict get $response $side] $f}
        }]
        set summary [modelrun::image_summary [grid] $centre {*}$magnitudes]
        dict set summary sample $number
        dict set summary bench_rejection_db [dict get $figures rejection_db]
        lappend result $summary
        puts [format "montecarlo: transistor sample %s rejection %.2f dB (bench %.2f dB)" $number \
                  [dict get $summary rejection_db] [dict get $figures rejection_db]]
    }
    return $result
}

# Main

if {$argc != 3 && $argc != 4} {
    error "usage: tclsh benches/model_monte_carlo.tcl RUNS_FOLDER CORNER RESULTS ?SAMPLES?"
}
lassign $argv runs_folder corner results_path count
if {$count ne ""} {
    if {![string is integer -strict $count] || $count < 2} {
        error "montecarlo: give at least two samples, not '$count'"
    }
    set montecarlo::samples $count
}
set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

# Corner's model parameters and tuning
set model_dir [file join $runs_folder model.$corner spec model $corner]
set params [file join $model_dir model.params]
set settings [montecarlo::figures [file join $model_dir command.log] {code vctrl_v}]
if {![regexp -line {^supply 1 0 0 (\S+)\s*$} [montecarlo::read_text $params] -> vdd]} {
    error "montecarlo: $params has no middle supply"
}
lassign [modelrun::read_counts $params] units capacitors
set vctrl [dict get $settings vctrl_v]

# Spreads of the blocks and the transistor samples
set sigmas [montecarlo::sigmas $runs_folder $corner $vctrl]
set transistors [montecarlo::transistors $runs_folder $corner]
set transistor_nominal [lindex $transistors 0]
set transistors [lrange $transistors 1 end]

# Draw every sample's mismatch from a fixed seed; sample 0 has none
set folder [file join $runs_folder monte_carlo.$corner]
file delete -force $folder
file mkdir $folder
expr {srand($montecarlo::seed)}
set jobs {}
for {set sample 0} {$sample <= $montecarlo::samples} {incr sample} {
    set plusargs [dict create params $params code [dict get $settings code] vctrl $vctrl vdd $vdd \
                      start_us [expr {($montecarlo::settle - 0.1e-6) * 1e6}] \
                      stop_us [expr {($montecarlo::settle + $montecarlo::window + 0.1e-6) * 1e6}]]
    if {$sample > 0} {
        set path [file join $folder sample$sample.mismatch]
        set channel [open $path w]
        puts $channel [join [modelrun::mismatch_lines $units $capacitors $sigmas] \n]
        close $channel
        dict set plusargs mismatch $path
    }
    foreach side {1 -1} name {signal image} {
        lappend jobs [dict create name sample${sample}_$name tones [montecarlo::tones $side] plusargs $plusargs \
                          measure montecarlo::measure_gains]
    }
}

# Run the model
puts "montecarlo: compiling the model"
set image [modelrun::compile $folder 1.0]
puts "montecarlo: [llength $jobs] model runs, $montecarlo::parallel at a time"
set gains [modelrun::simulate $folder $image $montecarlo::parallel $jobs]

# Summarise each sample
set model {}
for {set sample 0} {$sample <= $montecarlo::samples} {incr sample} {
    set signal [dict get $gains sample${sample}_signal]
    set image_side [dict get $gains sample${sample}_image]
    set summary [modelrun::image_summary [montecarlo::grid] $montecarlo::centre [dict get $signal vi] [dict get $signal vq] \
                     [dict get $image_side vi] [dict get $image_side vq]]
    dict set summary sample $sample
    lappend model $summary
}
set finished [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

# Write the results for the records
set stamps [dict create]
foreach run {model blocks response} {
    dict set stamps $run [montecarlo::read_text [file join $runs_folder $run.$corner.done]]
}
set results [dict create corner $corner code [dict get $settings code] vctrl $vctrl vdd $vdd \
                 samples $montecarlo::samples seed $montecarlo::seed frequencies [montecarlo::grid] \
                 peak $montecarlo::peak settle $montecarlo::settle window $montecarlo::window \
                 sigmas $sigmas transistors $transistors transistor_nominal $transistor_nominal nominal [lindex $model 0] model [lrange $model 1 end] \
                 stamps $stamps started $started finished $finished \
                 command "tclsh benches/model_monte_carlo.tcl $runs_folder $corner $results_path"]
set channel [open $results_path w]
puts $channel $results
close $channel
set rejections [lmap summary [lrange $model 1 end] {dict get $summary rejection_db}]
set statistics [measure::statistics $rejections]
puts [format "montecarlo: model rejection mean %.2f sigma %.2f worst %.2f dB over %d samples, %.2f dB without mismatch" \
          [dict get $statistics mean] [dict get $statistics sigma] [tcl::mathfunc::min {*}$rejections] \
          [llength $rejections] [dict get [lindex $model 0] rejection_db]]
puts "montecarlo: wrote $results_path"
