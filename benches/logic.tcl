# Tuning controller bench in Icarus
set root [file dirname [file dirname [file normalize [info script]]]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $folder

# Take the DAC's taps from the writer of its netlist, so that the model follows the string's plan
set taps [file join $folder dac_taps.txt]
if {[catch {exec tclsh [file join $root circuit dac.tcl] -taps > $taps} message]} {
    puts stderr "logic: the DAC's taps could not be written: $message"
    exit 1
}

# Compile the controller with the master model and the testbench
set image [file join $folder tune_ctrl_tb]
set sources [lmap name {tune_ctrl_tb.sv master_model.sv tune_ctrl.sv} {file join $root logic $name}]
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    puts stderr "logic: iverilog failed: $message"
    exit 1
}

# Run, echo its progress, and keep the figures for the end
set log [open [file join $folder tune_ctrl_tb.log] w]
set pipe [open |[list vvp -n $image +dac_taps=$taps 2>@1] r]
set figures [dict create]
while {[gets $pipe line] >= 0} {
    puts $log $line
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict set figures $name $value
    } else {
        puts $line
    }
}
close $log
if {[catch {close $pipe} message]} {
    puts stderr "logic: vvp failed: $message"
    exit 1
}

# Figures
foreach name {checks time_to_done_us worst_error_pct worst_excess_pct step_residual_pct vctrl_error_mv failures} {
    if {![dict exists $figures $name]} {
        puts stderr "logic: the testbench printed no $name"
        exit 1
    }
    puts "$name = [dict get $figures $name]"
}
