# Kit device cells in Magic's extraction

namespace eval ext_devices {
    # Cells that the kit's PCells write, and the device that each one stands for
    variable kinds {
        {^SVaricap(\$\d+)?$} sg13_hv_svaricap
        {^cmim(\$\d+)?$}     cap_cmim
        {^nmosHV(\$\d+)?$}   sg13_hv_nmos
        {^pmosHV(\$\d+)?$}   sg13_hv_pmos
        {^[pn]tap1(\$\d+)?$} tap
    }
}

# Name the device that a cell stands for, or "" for a cell of the project's own
proc ext_devices::kind {cell} {
    variable kinds
    foreach {pattern kind} $kinds {
        if {[regexp $pattern $cell]} { return $kind }
    }
    return ""
}

# Read the lines of one .ext file
proc ext_devices::lines {dir cell} {
    set path [file join $dir $cell.ext]
    if {![file isfile $path]} { error "missing Magic extraction $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# Count the instances of a use line, arrays included
proc ext_devices::copies {use} {
    set count 1
    foreach {- low high} [regexp -all -inline {\[(-?\d+):(-?\d+):-?\d+\]} $use] {
        set count [expr {$count * (abs($high - $low) + 1)}]
    }
    return $count
}

# Count devices by kind under a cell: one a kit varactor cell, and Magic's own devices elsewhere
proc ext_devices::count {dir cell} {
    set kind [kind $cell]
    set counts [dict create]
    if {$kind eq "sg13_hv_svaricap"} {
        dict set counts $kind 1
        return $counts
    }
    foreach line [lines $dir $cell] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            device {
                set model [lindex $words 2]
                if {$kind eq "tap"} { continue }
                dict incr counts $model
            }
            fet {
                dict incr counts [lindex $words 1]
            }
            use {
                lassign $words - child name
                set inner [count $dir $child]
                set times [copies $name]
                dict for {model number} $inner {
                    dict incr counts $model [expr {$number * $times}]
                }
            }
        }
    }
    return $counts
}

# Compare Magic's devices with the kit deck's, kind by kind
proc ext_devices::compare {magic deck} {
    set problems {}
    foreach model [lsort -unique [concat [dict keys $magic] [dict keys $deck]]] {
        set seen [expr {[dict exists $magic $model] ? [dict get $magic $model] : 0}]
        set wanted [expr {[dict exists $deck $model] ? [dict get $deck $model] : 0}]
        if {$seen != $wanted} { lappend problems "$model: Magic $seen, kit deck $wanted" }
    }
    if {[llength $problems]} { error "Magic's devices differ from the kit deck's ([join $problems {; }])" }
    return [dict size $magic]
}

# Drop the capacitance inside every kit device cell, because the device models carry it
# The MIM plates keep their capacitance to the substrate, which the kit's cap_cmim leaves to extraction.
# Returns the femtofarads taken from each cell.
proc ext_devices::strip {dir} {
    set stripped {}
    foreach path [lsort [glob -nocomplain -directory $dir *.ext]] {
        set cell [file rootname [file tail $path]]
        set kind [kind $cell]
        if {$kind eq ""} { continue }
        set plates [expr {$kind eq "cap_cmim"}]
        set kept {}
        set removed 0.0
        set scale 1
        foreach line [lines $dir $cell] {
            set words [regexp -all -inline {\S+} $line]
            switch -- [lindex $words 0] {
                scale {
                    set scale [lindex $words 2]
                }
                cap {
                    set removed [expr {$removed + [lindex $words 3]}]
                    continue
                }
                node {
                    if {$plates} {
                        lappend kept $line
                        continue
                    }
                    set removed [expr {$removed + [lindex $words 3]}]
                    set line [join [lreplace $words 3 3 0]]
                }
            }
            lappend kept $line
        }
        set channel [open $path w]
        puts -nonewline $channel [join $kept \n]
        close $channel
        dict set stripped $cell [expr {$removed * $scale / 1000.0}]
    }
    return $stripped
}
