# DAC netlist writer test

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval test_dac {
    puts "dac: the committed netlist is the writer's output"
    set root [file dirname [file dirname [file normalize [info script]]]]
    set written [exec tclsh [file join $root circuit dac.tcl]]
    set channel [open [file join $root circuit dac.spice] r]
    set committed [read $channel]
    close $channel
    check dac_netlist_current {expr {[string trim $written] eq [string trim $committed]}} 1
    check dac_string_resistors {llength [regexp -all -inline -line {^xr\d+ tap} $written]} 127
}
