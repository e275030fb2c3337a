# Extraction device check tests

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] layout ext_devices.tcl]

namespace eval test_extract {
    variable cases [file join [file dirname [file normalize [info script]]] cases ext]
    variable deck {sg13_hv_nmos 2 cap_cmim 2 sg13_hv_svaricap 1}
}

proc test_extract::counts {name} {
    variable cases
    set counts [ext_devices::count [file join $cases $name] top]
    return [lmap model [lsort [dict keys $counts]] {list $model [dict get $counts $model]}]
}

proc test_extract::compare {name} {
    variable cases
    variable deck
    return [ext_devices::compare [ext_devices::count [file join $cases $name] top] $deck]
}

# Copy a case into a scratch folder and strip it
proc test_extract::stripped {name} {
    variable cases
    set scratch [file join [file dirname [file dirname $cases]] .. build tests ext_$name]
    file delete -force $scratch
    file mkdir $scratch
    foreach path [glob -directory [file join $cases $name] *.ext] { file copy $path $scratch }
    set removed [dict map {cell femto} [ext_devices::strip $scratch] {format %.3f $femto}]
    set kept {}
    foreach cell {nmosHV cmim SVaricap tile} {
        set text [join [ext_devices::lines $scratch $cell] \n]
        set capacitance 0.0
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[lindex $words 0] in {node cap}} { set capacitance [expr {$capacitance + [lindex $words 3]}] }
        }
        lappend kept $cell [format %.3f $capacitance]
    }
    return [list $removed $kept]
}

puts "extraction device check"

# Count kinds through the hierarchy, a varactor cell once
check extract_counts_match {test_extract::counts match} {{cap_cmim 2} {sg13_hv_nmos 2} {sg13_hv_svaricap 1}}
check extract_counts_array {test_extract::counts array} {{cap_cmim 4} {sg13_hv_nmos 4} {sg13_hv_svaricap 1}}
check extract_compare_match {test_extract::compare match} 3

# Fail on a missing device, a stray one and a missing file
check_error extract_compare_short {test_extract::compare short}
check_error extract_compare_stray {test_extract::compare stray}
check_error extract_compare_array {test_extract::compare array}
check_error extract_missing_cell {ext_devices::count $test_extract::cases nocell}

# Strip the device cells, keeping the MIM plates to the substrate and the tile's wiring
check extract_strip {test_extract::stripped match} {{SVaricap 13.629 cmim 0.590 nmosHV 1.229} {nmosHV 0.000 cmim 3873.870 SVaricap 0.000 tile 300.000}}
