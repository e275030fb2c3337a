# Datasheet plots
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure measure.tcl]

set curves [file join $root build curves]
set records [file join $root build records]
set work [file join $root build plots]
set corners {tt slow_cold fast_hot}
set width 640
set height 420

# Read the data file of one curves run
proc run_table {run file columns} {
    set found [glob -nocomplain -directory [file join $::curves $run spec] */*/$file]
    if {[llength $found] != 1} {
        error "plots: expected one $file under build/curves/$run, found [llength $found]; run make curves first"
    }
    return [checked_table [lindex $found 0] $columns]
}

proc checked_table {path columns} {
    set table [measure::read_table $path]
    foreach column $columns {
        measure::column $table $column
    }
    puts "plots: read [llength [dict get $table scale]] rows from [relative $path]"
    return $table
}

proc relative {path} {
    return [string range $path [string length $::root]+1 end]
}

# Write columns of a table as a gnuplot data block
proc datablock {name table columns} {
    set lines [list "\$$name << EOD"]
    set count [llength [dict get $table [lindex $columns 0]]]
    for {set index 0} {$index < $count} {incr index} {
        lappend lines [join [lmap column $columns {lindex [dict get $table $column] $index}] " "]
    }
    lappend lines EOD
    return [join $lines \n]
}

# Check the width and height of a PNG file
proc png_size {path} {
    set channel [open $path rb]
    set header [read $channel 24]
    close $channel
    if {[string range $header 1 3] ne "PNG" || [binary scan $header @16II width height] != 2} {
        error "plots: [relative $path] is not a PNG file"
    }
    return [list $width $height]
}

# Find gnuplot
if {[auto_execok gnuplot] eq ""} {
    error "plots: gnuplot is missing; install it (Debian package gnuplot-nox)"
}
file mkdir $work
set script [list "set terminal pngcairo noenhanced size $width,$height font 'sans,9'" \
                "set grid" "set key box opaque"]
set drawn {}
set skipped {}

# Gain against frequency at each corner
set plot {}
foreach corner $corners dash {1 2 4} {
    set table [run_table response.$corner response.dat {freq_mhz gain_i_db gain_q_db}]
    if {[lindex [dict get $table freq_mhz] 0] > -8.0 || [lindex [dict get $table freq_mhz] end] < 8.0} {
        error "plots: response.dat at $corner does not span -8 to +8 MHz"
    }
    lappend script [datablock response_$corner $table {freq_mhz gain_i_db}]
    lappend plot "\$response_$corner using 1:2 with lines lw 1.5 dt $dash title '$corner'"
}
lappend script "set output '[file join $work response.png]'" \
    "set title \"Complex response of the I path after tuning\\n(transistors, extracted first biquad, each corner tuned to 2.5 MHz)\"" \
    "set xlabel 'Frequency (MHz), negative for the image side'" "set ylabel 'Gain (dB)'" \
    "set xrange \[-8:8\]" "set xtics 2" "set yrange \[*:*\]" "set key top left" \
    "plot [join $plot {, }]" "unset output"
lappend drawn response.png

# Centre against vctrl for each bank code
set table [run_table tuning.tt tuning.dat {code vctrl_v centre_mhz}]
set plot {}
foreach code {0 1 2 3 4 5 6 7} {
    set points {}
    foreach row_code [dict get $table code] vctrl [dict get $table vctrl_v] centre [dict get $table centre_mhz] {
        if {$row_code == $code} {
            lappend points [list $vctrl $centre]
        }
    }
    if {[llength $points] != 10} {
        error "plots: tuning.dat has [llength $points] points for code $code, not 10"
    }
    set points [lsort -real -index 0 $points]
    lappend script [join [list "\$tuning_$code << EOD" {*}[lmap point $points {join $point " "}] EOD] \n]
    lappend plot "\$tuning_$code using 1:2 with linespoints pt 7 ps 0.5 title 'code $code'"
}
lappend plot "2.5 with lines dt 2 lc rgb 'black' title 'target 2.5 MHz'"
lappend script "set output '[file join $work tuning_map.png]'" \
    "set title \"Centre frequency against vctrl for each bank code\\n(transistors, extracted first biquad, tt)\"" \
    "set xlabel 'vctrl (V)'" "set ylabel 'Centre frequency (MHz)'" \
    "set xrange \[0.3:3.0\]" "set xtics 0.3" "set yrange \[*:*\]" "set key outside right top" \
    "plot [join $plot {, }]" "unset output" "set key inside"
lappend drawn tuning_map.png

# Input-referred noise density at tt
set table [run_table noise.tt noise.dat {freq_mhz density_nv}]
lappend script [datablock noise $table {freq_mhz density_nv}] \
    "set output '[file join $work noise_density.png]'" \
    "set title \"Input-referred noise density per input pair\\n(transistors, extracted first biquad, tt)\"" \
    "set xlabel 'Frequency (MHz)'" "set ylabel 'Noise density (nV/rtHz)'" \
    "set xrange \[1.2:3.8\]" "set xtics 0.2" "set yrange \[0:*\]" "set key top center" \
    "set arrow 1 from 1.3, graph 0 to 1.3, graph 1 nohead dt 2 lc rgb 'black'" \
    "set arrow 2 from 3.7, graph 0 to 3.7, graph 1 nohead dt 2 lc rgb 'black'" \
    "plot \$noise using 1:2 with linespoints pt 7 ps 0.4 lw 1.5 title 'tt, I and Q outputs referred to the input', NaN with lines dt 2 lc rgb 'black' title 'edges of the 1.3 to 3.7 MHz noise band'" \
    "unset output" "unset arrow"
lappend drawn noise_density.png

# IM3 against tone amplitude from the model record
set missing [lmap corner $corners {
    set path [file join $records im3.$corner.dat]
    if {[file exists $path]} continue
    relative $path
}]
if {[llength $missing] > 0} {
    puts "plots: SKIPPED doc/im3.png, missing [join $missing {, }] (written by the model record)"
    lappend skipped im3.png
} else {
    set plot {}
    foreach corner $corners {
        set table [checked_table [file join $records im3.$corner.dat] {amplitude_mv im3_dbc}]
        lappend script [datablock im3_$corner $table {amplitude_mv im3_dbc}]
        lappend plot "\$im3_$corner using 1:2 with linespoints pt 7 ps 0.5 lw 1.5 title '$corner'"
    }
    lappend script "set output '[file join $work im3.png]'" \
        "set title \"Third-order intermodulation of two signal-side tones\\n(model record, build/records/im3.<corner>.dat)\"" \
        "set xlabel 'Tone amplitude (mV), log scale'" "set ylabel 'IM3 (dBc)'" \
        "set logscale x" "set xrange \[5:60\]" "set xtics (5, 10, 15, 20, 30, 40, 60)" "set yrange \[*:*\]" "set key top left" \
        "plot [join $plot {, }]" "unset output" "unset logscale x"
    lappend drawn im3.png
}

# Run gnuplot on the script
set path [file join $work plots.gp]
set channel [open $path w]
puts $channel [join $script \n]
close $channel
foreach name $drawn {
    file delete [file join $work $name]
}
puts "plots: running gnuplot on [relative $path]"
if {[catch {exec gnuplot $path >@stdout 2>@stderr} message]} {
    error "plots: gnuplot failed on [relative $path]: $message"
}

# Check each picture, then copy it into doc/
foreach name $drawn {
    set picture [file join $work $name]
    if {![file exists $picture]} {
        error "plots: gnuplot wrote no [relative $picture]"
    }
    lassign [png_size $picture] png_width png_height
    if {$png_width != $width || $png_height != $height} {
        error "plots: [relative $picture] is $png_width x $png_height, not $width x $height"
    }
    file copy -force $picture [file join $root doc $name]
    puts "plots: wrote doc/$name ($png_width x $png_height)"
}

# A skipped plot fails the run, so that a missing record is never taken for a finished set.
puts "plots: [llength $drawn] drawn, [llength $skipped] skipped"
if {[llength $skipped] > 0} {
    puts stderr "plots: FAILED, skipped [join $skipped {, }]"
    exit 1
}
