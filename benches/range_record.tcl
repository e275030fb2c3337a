# Operating range record of the binding rows
source [file join [file dirname [file dirname [file normalize [info script]]]] measure measure.tcl]
package require csv

namespace eval range_record {
    # Corners as the limits give them: process, temperature, supply
    variable corners {
        tt {tt 27 3.3}
        slow_cold {ss -40 3.135}
        fast_hot {ff 85 3.465}
    }
    variable temperatures {-40 85}
    variable supplies {3.135 3.465}

    # Runs of each bench: a corner name holds its process over the range, nominal the tt corner alone
    variable runs {
        response {nominal tt slow_cold fast_hot}
        noise {nominal tt slow_cold fast_hot}
        im3 {nominal tt slow_cold fast_hot}
        cm_step {nominal slow_cold fast_hot}
        startup {nominal slow_cold fast_hot}
    }

    # Figures: heading, bench, where it is read (a row of values.csv, or the bench's log), the rows that judge it,
    # min, max, unit. The response bench's rejection without mismatch and its ripple have no row in a run
    # without samples, so they are read from its log. The ripple limit is the passband goal, not a row.
    variable figures {
        {"Centre error" response row tuning tuning {} 3 %}
        {Gain response row gain "gain, gain_temps" 8.5 11.5 dB}
        {"Image rejection" response log rejection_db "image_rejection, no mismatch" 30 {} dB}
        {Attenuation response row attenuation attenuation 30 {} dB}
        {Ripple response log ripple_db "passband goal" {} 1 dB}
        {Noise noise row noise "noise, noise_hot" {} 80 uVrms}
        {IM3 im3 row im3 im3 {} -35 dBc}
        {"CM settling, preamp" cm_step row cm_settle_preamp cm_settle_preamp {} 500 ns}
        {"CM settling, biquad1" cm_step row cm_settle_biquad1 cm_settle_biquad1 {} 500 ns}
        {"CM settling, biquad2" cm_step row cm_settle_biquad2 cm_settle_biquad2 {} 500 ns}
        {"CM overshoot" cm_step row cm_overshoot cm_overshoot {} 20 %}
        {Start-up startup row startup "startup, startup_hot" {} 10 us}
    }
}

# Key a point by process, temperature and supply
proc range_record::key {process temperature supply} {
    return [format "%s %g %g" $process [measure::require_finite $temperature temperature] [measure::require_finite $supply supply]]
}

proc range_record::label {key} {
    variable corners
    lassign $key process temperature supply
    set text "$process, $temperature C, $supply V"
    dict for {corner point} $corners {
        if {[key {*}$point] eq $key} {
            append text " ($corner)"
        }
    }
    return $text
}

# Turn a corner name and its changes (temp=85 vdd=3.135, or a folder name) into a point key
proc range_record::point {corner temperature supply} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "range: unknown corner '$corner'"
    }
    lassign [dict get $corners $corner] process nominal_temperature nominal_supply
    if {$temperature eq ""} {
        set temperature $nominal_temperature
    }
    if {$supply eq ""} {
        set supply $nominal_supply
    }
    return [key $process $temperature $supply]
}

proc range_record::where_point {where} {
    set words [split [string trim $where]]
    set corner [lindex $words 0]
    set changes {temp {} vdd {}}
    foreach word [lrange $words 1 end] {
        if {![regexp {^(temp|vdd)=(\S+)$} $word -> name value]} {
            error "range: cannot read the point '$where'"
        }
        dict set changes $name $value
    }
    return [point $corner [dict get $changes temp] [dict get $changes vdd]]
}

proc range_record::folder_point {name} {
    if {![regexp {^(.+?)(?:_temp_([^_]+))?(?:_vdd_([^_]+))?$} $name -> corner temperature supply]} {
        error "range: cannot read the point folder '$name'"
    }
    return [point $corner $temperature $supply]
}

# Points that a run must cover
proc range_record::run_points {run} {
    variable temperatures
    variable supplies
    if {$run eq "nominal"} {
        return [list [point tt {} {}]]
    }
    set points {}
    foreach temperature $temperatures {
        foreach supply $supplies {
            lappend points [point $run $temperature $supply]
        }
    }
    return $points
}

# Every point of the record in run order, the tt corner first
proc range_record::all_points {} {
    variable runs
    set points {}
    foreach run {nominal tt slow_cold fast_hot} {
        if {[lsearch -exact [concat {*}[dict values $runs]] $run] >= 0} {
            lappend points {*}[run_points $run]
        }
    }
    return $points
}

# Read a run's values.csv into a dict of row and point to value
proc range_record::read_values {folder bench run} {
    set file [file join $folder $bench.$run spec values.csv]
    if {![file exists $file]} {
        error "range: run $bench.$run is missing: no $file"
    }
    set channel [open $file r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [csv::split [string trimright [lindex $lines 0] \r]]
    set columns {}
    foreach name {row where value} {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "range: $file has no column $name"
        }
        lappend columns $index
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split [string trimright $line \r]]
        lassign [lmap index $columns {lindex $fields $index}] row where value
        set point [where_point $where]
        if {![measure::finite $value]} {
            error "range: $file gives $row at [label $point] as '$value', not a number"
        }
        if {[dict exists $values [list $row $point]] && [dict get $values [list $row $point]] != $value} {
            error "range: $file gives $row at [label $point] twice, as [dict get $values [list $row $point]] and $value"
        }
        dict set values [list $row $point] $value
    }
    return $values
}

# Read the figures that a run's logs print, as a dict of figure and point to value
proc range_record::read_logs {folder bench run} {
    set logs [glob -nocomplain -directory [file join $folder $bench.$run spec $bench] */command.log]
    if {[llength $logs] == 0} {
        error "range: run $bench.$run has no logs in [file join $folder $bench.$run spec $bench]"
    }
    set values {}
    foreach log $logs {
        set point [folder_point [file tail [file dirname $log]]]
        set channel [open $log r]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp {^(\w+) = (.*?)\s*$} $line -> name value]} {
                dict set values [list $name $point] $value
            }
        }
    }
    return $values
}

# One figure of one run at one point, which must be there and be a number
proc range_record::value {table what run point} {
    if {![dict exists $table [list $what $point]]} {
        error "range: run $run has no $what at [label $point]"
    }
    set value [dict get $table [list $what $point]]
    if {![measure::finite $value]} {
        error "range: run $run gives $what at [label $point] as '$value', not a number"
    }
    return $value
}

# Margin to the limit, in dB for dB figures and in percent of the limit for the others
proc range_record::margin {value low high unit} {
    set margins {}
    foreach limit [list $low $high] sign {1 -1} {
        if {$limit eq ""} {
            continue
        }
        set distance [expr {$sign * ($value - $limit)}]
        if {![string match dB* $unit]} {
            set distance [expr {100.0 * $distance / abs($limit)}]
        }
        lappend margins $distance
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Call a margin near within 1 dB, or within 5 % of the limit
proc range_record::status {distance margin_unit} {
    if {$distance < 0} {
        return missed
    } elseif {$distance < ($margin_unit eq "dB" ? 1.0 : 5.0)} {
        return near
    }
    return met
}

proc range_record::limit_text {low high unit} {
    if {$low ne "" && $high ne ""} {
        return "$low to $high $unit"
    } elseif {$low ne ""} {
        return "min $low $unit"
    }
    return "max $high $unit"
}

# Collect every figure at every point it was run, and the tuned code of each point
proc range_record::collect {folder} {
    variable runs
    variable figures
    set record [dict create values {} codes {}]
    dict for {bench names} $runs {
        set tuned [expr {$bench in {response noise im3}}]
        set logged $tuned
        foreach figure $figures {
            if {[lindex $figure 1] eq $bench && [lindex $figure 2] eq "log"} {
                set logged 1
            }
        }
        foreach run $names {
            puts stderr "range: reading $bench.$run"
            set rows [read_values $folder $bench $run]
            set logs [expr {$logged ? [read_logs $folder $bench $run] : {}}]
            foreach point [run_points $run] {
                foreach figure $figures {
                    lassign $figure heading source kind what
                    if {$source ne $bench} {
                        continue
                    }
                    set table [expr {$kind eq "row" ? $rows : $logs}]
                    dict set record values [list $heading $point] [value $table $what $bench.$run $point]
                }
                if {$tuned} {
                    set codes [dict get $record codes]
                    dict lappend codes $point [value $logs code $bench.$run $point]
                    dict set record codes $codes
                }
            }
        }
    }
    return $record
}

# Each point with its tuned code and every figure, a code per tuned bench where they differ
proc range_record::point_table {record} {
    variable figures
    set lines {}
    lappend lines "| Point | Code | [join [lmap figure $figures {format "%s (%s)" [lindex $figure 0] [lindex $figure 7]}] { | }] |"
    lappend lines "|---|---|[string repeat ---| [llength $figures]]"
    foreach point [all_points] {
        set code "not run"
        if {[dict exists $record codes $point]} {
            set codes [dict get $record codes $point]
            set code [expr {[llength [lsort -unique $codes]] == 1 ? [lindex $codes 0] : [join $codes /]}]
        }
        set cells [list [label $point] $code]
        foreach figure $figures {
            set key [list [lindex $figure 0] $point]
            lappend cells [expr {[dict exists $record values $key] ? [format %.4g [dict get $record values $key]] : "not run"}]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# Worst point of each figure: the least margin, the first such point on a tie
proc range_record::worst {record figure} {
    lassign $figure heading bench kind what rows low high unit
    set worst {}
    foreach point [all_points] {
        if {![dict exists $record values [list $heading $point]]} {
            continue
        }
        set value [dict get $record values [list $heading $point]]
        set distance [margin $value $low $high $unit]
        if {$worst eq {} || $distance < [lindex $worst 2]} {
            set worst [list $point $value $distance]
        }
    }
    if {$worst eq {}} {
        error "range: no point holds $heading"
    }
    return $worst
}

proc range_record::worst_table {record} {
    variable figures
    set lines {}
    lappend lines "| Figure | Rows | Worst | Point | Limit | Margin | Status |" "|---|---|---|---|---|---|---|"
    foreach figure $figures {
        lassign $figure heading bench kind what rows low high unit
        lassign [worst $record $figure] point value distance
        set margin_unit [expr {[string match dB* $unit] ? "dB" : "%"}]
        set status [status $distance $margin_unit]
        lappend lines [format "| %s | %s | %.4g %s | %s | %s | %+.2f %s | %s |" $heading $rows $value $unit [label $point] \
                           [limit_text $low $high $unit] $distance $margin_unit $status]
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {$argc != 1} {
        error "usage: tclsh benches/range_record.tcl FOLDER"
    }
    set record [range_record::collect [lindex $argv 0]]
    puts [range_record::point_table $record]
    puts ""
    puts [range_record::worst_table $record]
}
