# Model build and run helpers

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] measure measure.tcl]

namespace eval modelrun {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Compile the model and its testbench at a step (ns) into an image in a folder
proc modelrun::compile {folder step} {
    variable root
    set image [file join $folder model_step$step.vvp]
    exec iverilog -g2012 -Pbench.STEP=$step -o $image \
        [file join $root model complex_filter.sv] [file join $root model bench.sv] 2>@1
    return $image
}

# Write the tone lines that the testbench reads
proc modelrun::write_tones {path tones} {
    set channel [open $path w]
    puts $channel [join $tones \n]
    close $channel
}

# Read a testbench record as times and the I and Q outputs
proc modelrun::outputs {path} {
    set table [measure::read_table $path]
    return [dict create times [measure::column $table time] vi [measure::column $table out_i] vq [measure::column $table out_q]]
}
