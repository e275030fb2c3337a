# Tuning controller through the stock OpenROAD flow
set root [file dirname [file dirname [file normalize [info script]]]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build]}]
set script [file join $root logic flow.tcl]

# Run the flow script in this run's folder and echo it
set pipe [open |[list tclsh $script [file join $folder flow] 2>@1] r]
set text ""
while {[gets $pipe line] >= 0} {
    puts $line
    append text $line\n
}
if {[catch {close $pipe} message]} {
    puts stderr "flow: the flow script failed: $message"
    exit 1
}

# Every figure of the rows must be there
foreach name {violations slack_slow_ns slack_fast_ns} {
    if {![regexp -line "^$name = \\S+\$" $text]} {
        puts stderr "flow: no $name"
        exit 1
    }
}
