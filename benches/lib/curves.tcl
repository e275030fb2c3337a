# Datasheet curve helpers
source [file join [file dirname [file normalize [info script]]] filter.tcl]

namespace eval curves {}

# Write a table of numbers with a header line into the run folder.
proc curves::write_table {file columns rows} {
    set path [file join [filter::setting DIR] $file]
    set channel [open $path w]
    puts $channel [join $columns " "]
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            close $channel
            error "curves: row '$row' of $file has [llength $row] values for [llength $columns] columns"
        }
        set fields {}
        foreach value $row {
            lappend fields [format %.6g [measure::require_finite $value "$file value"]]
        }
        puts $channel [join $fields " "]
    }
    close $channel
    puts "curves: wrote [llength $rows] rows to $path"
    return $path
}

# Gain in dB of each point of a complex response
proc curves::gains_db {values} {
    return [lmap magnitude [measure::magnitudes $values] {measure::db $magnitude}]
}
