# Mismatch record of image rejection and offset
source [file join [file dirname [file dirname [file normalize [info script]]]] measure measure.tcl]

if {$argc != 1} {
    error "usage: tclsh benches/mismatch_record.tcl FOLDER"
}
set folder [lindex $argv 0]

# Read one figure from every sample's log
proc samples {folder bench corner figure} {
    set values {}
    foreach log [lsort [glob -nocomplain -directory [file join $folder $bench.$corner spec $bench] ${corner}_sample_*/command.log]] {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {![regexp -line "^$figure = (\\S+)\\s*$" $text -> value]} {
            error "mismatch: $log has no $figure"
        }
        lappend values [measure::require_finite $value $figure]
    }
    if {[llength $values] == 0} {
        error "mismatch: no samples of $bench at $corner in $folder"
    }
    return $values
}

# Print mean, sigma and worst of each
puts "| Corner | Figure | Samples | Mean | Sigma | Worst |"
puts "|---|---|---|---|---|---|"
foreach corner {tt slow_cold fast_hot} {
    foreach {bench figure worst} {response rejection_db min offset offset_mv max} {
        set values [samples $folder $bench $corner $figure]
        set statistics [measure::statistics $values]
        puts [format "| %s | %s | %d | %.2f | %.2f | %.2f |" $corner $figure [llength $values] \
                  [dict get $statistics mean] [dict get $statistics sigma] [tcl::mathfunc::$worst {*}$values]]
    }
}
