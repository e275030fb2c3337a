# Supply power bench
source [file join [file dirname [file normalize [info script]]] lib filter.tcl]

set window_start 4e-6
set window_stop 6e-6

# Tune the centre
set tuned [filter::tune power]
set code [dict get $tuned code]
set vctrl [dict get $tuned vctrl]

# Ramp the supply and run past start-up
set body [filter::fixture -code $code -vctrl $vctrl -supply ramp]
append body "
.options method=gear reltol=1e-4
.save v(vdd) i(vsupply)
.control
set wr_singlescale
set wr_vecnames
tran 50n $window_stop
let supply_power = -v(vdd) * i(vsupply)
wrdata power.dat supply_power
.endc"
set dir [filter::run power_ramp $body]
set table [filter::table $dir power.dat]
set times [dict get $table scale]
set power [dict get $table supply_power]

# Average over the window
set average [filter::window_average $times $power $window_start $window_stop]
puts [format "power: supply current %.1f uA at %.3f V" [expr {1e6 * $average / [filter::vdd]}] [filter::vdd]]

# Report
filter::figure power_mw [expr {$average * 1e3}]
