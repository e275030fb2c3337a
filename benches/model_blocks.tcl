# Block spread for the model's Monte Carlo
source [file join [file dirname [file normalize [info script]]] lib model.tcl]

# Run the model's block deck once at the corner's supply
set block [model::blocks 0 [filter::vdd]]

# Report the unit's figures, and the capacitors at mid range
filter::figure g1_us [expr {[dict get $block g1] * 1e6}]
filter::figure gout_us [expr {[dict get $block gout] * 1e6}]
filter::figure cu_ff [expr {[model::curve_at [dict get $block cu] 1.65] * 1e15}]
filter::figure ch_ff [expr {[model::curve_at [dict get $block ch] 1.65] * 1e15}]
