# Master oscillator bench
source [file join [file dirname [file normalize [info script]]] lib filter.tcl]

# Settings {code vctrl}: where the tuning search put the filter at each tuning point, from the
# datasheet's tuning table (CI run of 2026-12-23), so that both run near 2.5 MHz. The nearest
# temperature of the corner's process serves other points. Arguments such as 0:1.65 3:1.65 replace it.
set tuned {
    tt {-40 {3 1.74} 27 {2 2.12} 85 {1 2.12}}
    ss {-40 {1 1.24} 27 {1 2.78} 85 {0 1.77}}
    ff {-40 {5 1.95} 27 {3 1.84} 85 {2 1.99}}
}
if {[llength $argv] > 0} {
    set settings [lmap word $argv {split $word :}]
} else {
    set process [filter::setting PROCESS]
    if {![dict exists $tuned $process]} {
        error "master: no tuned setting for process $process"
    }
    set temp [filter::setting TEMP]
    set nearest {}
    dict for {point setting} [dict get $tuned $process] {
        if {$nearest eq "" || abs($point - $temp) < abs($nearest - $temp)} {
            set nearest $point
            set settings [list $setting]
        }
    }
}

# Master against filter at tt and 27 C, code 2 and 2.12 V (this bench, 2026-12-24).
# A count target built on the master divides by it.
set ratio_typical 0.99753

set cycles 32
set step 4e-9
set first_enable 1.5e-6
set settle 5e-6
set off_gap 0.3e-6
set off_wait 1e-6
set off_window 0.5e-6
set amplitude_band {0.6 1.4}
set square_load 5f
set vdd [filter::vdd]
set vdd_logic [filter::setting VDD_LOGIC]

# Rising zero crossings of a trace, interpolated
proc rising_crossings {times values level tstart tstop} {
    set crossings {}
    set previous_t {}
    foreach t $times value $values {
        if {$previous_t ne "" && $t > $tstart && $previous_t < $tstop} {
            if {$previous_v < $level && $value >= $level} {
                set crossing [expr {$previous_t + ($t - $previous_t) * ($level - $previous_v) / ($value - $previous_v)}]
                if {$crossing >= $tstart && $crossing <= $tstop} {
                    lappend crossings $crossing
                }
            }
        }
        set previous_t $t
        set previous_v $value
    }
    return $crossings
}

# Largest magnitude of a trace between each pair of crossings
proc cycle_peaks {times values crossings} {
    set peaks {}
    set index 0
    set count [llength $times]
    foreach start [lrange $crossings 0 end-1] stop [lrange $crossings 1 end] {
        set peak 0.0
        while {$index < $count && [lindex $times $index] < $start} {
            incr index
        }
        while {$index < $count && [lindex $times $index] < $stop} {
            set peak [expr {max($peak, abs([lindex $values $index]))}]
            incr index
        }
        lappend peaks $peak
    }
    return $peaks
}

proc mean {values} {
    if {[llength $values] == 0} {
        error "master: no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Read the filter's centres
puts "master: filter centres at [llength $settings] settings"
set centres [filter::centres_plus master_filter $settings 0.2e6 8.2e6 321]

# Plan each setting: change the bank and vctrl while the master is off, enable, settle, count
set windows {}
set switch_at 0.0
foreach setting $settings centre $centres {
    set enable_at [expr {$switch_at == 0.0 ? $first_enable : $switch_at + $off_gap}]
    set start [expr {$enable_at + $settle}]
    set stop [expr {$start + ($cycles + 1.5) / (0.95 * $ratio_typical * $centre)}]
    lappend windows [list $switch_at $enable_at $start $stop]
    set switch_at [expr {$stop + $off_gap}]
}
set disable_at [lindex $windows end end]
set stop [expr {$disable_at + $off_wait + $off_window + 0.1e-6}]

# Write the enable, the bank pins and vctrl as steps, vctrl rising with the supply as the DAC does
set enable_points [list 0 0 1e-6 $vdd]
set bank_points [lrepeat 3 {}]
set vctrl_points {}
foreach setting $settings window $windows {
    lassign $setting code vctrl
    lassign $window at enable_at start off_at
    lappend enable_points $enable_at $vdd [expr {$enable_at + 2e-9}] 0 $off_at 0 [expr {$off_at + 2e-9}] $vdd
    for {set bit 0} {$bit < 3} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
        if {$at == 0.0} {
            lset bank_points $bit [list 0 0 1e-6 $level]
        } else {
            lset bank_points $bit [concat [lindex $bank_points $bit] [list $at [lindex $bank_points $bit end] [expr {$at + 2e-9}] $level]]
        }
    }
    if {$at == 0.0} {
        set vctrl_points [list 0 0 1e-6 $vctrl]
    } else {
        lappend vctrl_points $at [lindex $vctrl_points end] [expr {$at + 10e-9}] $vctrl
    }
}

# Master alone from a supply ramp, enabled through its pin
set lines [list \
    "vsupply vdd 0 pwl(0 0 1u $vdd)" \
    "vlogic vdd_logic 0 pwl(0 0 1u $vdd_logic)" \
    "venable enable_src 0 pwl($enable_points)" \
    "renable enable_src master_en_b 1k"]
lappend lines "vdrivers vdd_drivers 0 pwl(0 0 1u $vdd)"
for {set bit 0} {$bit < 3} {incr bit} {
    lappend lines "vbank$bit bank$bit 0 pwl([lindex $bank_points $bit])"
    lappend lines "xdriver$bit bank$bit sel$bit selb$bit vdd_drivers 0 bank_driver"
}
lappend lines "vvctrl vctrl_src 0 pwl($vctrl_points)" "rvctrl vctrl_src vctrl 10k"
lappend lines "xmaster vctrl sel0 sel1 sel2 selb0 selb1 selb2 master_en_b square vdd vdd_logic 0 master"
lappend lines "csquare square 0 $square_load"
set body [join $lines \n]
# Raise gmin tenfold: at the kit's default the step collapsed on master_en_b at tt and -40 C.
append body "\n" [string map [list @STEP $step @STOP $stop] {
.options method=gear reltol=1e-4 abstol=1e-10 klu gmin=1e-11
.save v(xmaster.ap) v(xmaster.an) v(xmaster.vm) v(square) i(vsupply) i(vlogic)
.control
set wr_singlescale
set wr_vecnames
tran @STEP @STOP 0 @STEP
let node_a = v(xmaster.ap) - v(xmaster.an)
let rail = v(xmaster.vm)
let square_out = v(square)
let supply_current = -i(vsupply)
let logic_current = -i(vlogic)
wrdata master.dat node_a rail square_out supply_current logic_current
.endc}]
puts [format "master: transient of %.1f us" [expr {$stop * 1e6}]]
set begin [clock milliseconds]
set dir [filter::run master_run $body {master xmaster}]
puts [format "master: transient took %.0f s" [expr {([clock milliseconds] - $begin) / 1000.0}]]
set table [filter::table $dir master.dat]
set times [dict get $table scale]
set node_a [dict get $table node_a]
set square [dict get $table square_out]

# Count each window
set ratios {}
set peaks_all {}
set settle_times {}
set square_error 0
foreach setting $settings centre $centres window $windows {
    lassign $setting code vctrl
    lassign $window switch_at enable_at tstart tstop
    set crossings [rising_crossings $times $node_a 0.0 $tstart $tstop]
    if {[llength $crossings] < $cycles + 1} {
        error "master: code $code, vctrl $vctrl V gave [expr {[llength $crossings] - 1}] cycles in its window, not $cycles"
    }
    set crossings [lrange $crossings 0 $cycles]
    set frequency [expr {$cycles / ([lindex $crossings end] - [lindex $crossings 0])}]

    # Find when the swing entered its band for good, which must be before the count
    set peaks [cycle_peaks $times $node_a $crossings]
    set level [mean $peaks]
    set low [expr {[lindex $amplitude_band 0] * $level}]
    set high [expr {[lindex $amplitude_band 1] * $level}]
    set since [rising_crossings $times $node_a 0.0 $enable_at [lindex $crossings end]]
    set settled $enable_at
    foreach peak [cycle_peaks $times $node_a $since] crossing [lrange $since 1 end] {
        if {$peak < $low || $peak > $high} {
            set settled $crossing
        }
    }
    if {$settled > [lindex $crossings 0]} {
        error "master: code $code, vctrl $vctrl V had not settled when its count began"
    }
    lappend settle_times [expr {$settled - $enable_at}]
    lappend peaks_all {*}$peaks

    # Squarer: one edge a cycle
    set edges [rising_crossings $times $square [expr {$vdd_logic / 2.0}] [lindex $crossings 0] [lindex $crossings end]]
    set square_error [expr {max($square_error, abs([llength $edges] - $cycles))}]

    set ratio [expr {$frequency / $centre}]
    lappend ratios $ratio
    puts [format "master: code %d vctrl %.2f V: master %.4f MHz, filter %.4f MHz, ratio %.5f, amplitude %.1f mV, settled in %.2f us" \
              $code $vctrl [expr {$frequency / 1e6}] [expr {$centre / 1e6}] $ratio [expr {$level * 1e3}] [expr {1e6 * [lindex $settle_times end]}]]
    filter::figure master_mhz_code$code [expr {$frequency / 1e6}]
    filter::figure filter_mhz_code$code [expr {$centre / 1e6}]
    filter::figure ratio_code$code $ratio
}

# Power in the first window, and off after the last
lassign [lindex $windows 0] switch_at enable_at tstart tstop
set supply [dict get $table supply_current]
set logic [dict get $table logic_current]
set rail [dict get $table rail]
set power [expr {$vdd * [filter::window_average $times $supply $tstart $tstop]}]
set logic_power [expr {$vdd_logic * [filter::window_average $times $logic $tstart $tstop]}]
set drop [expr {$vdd - [filter::window_average $times $rail $tstart $tstop]}]
set off_start [expr {$disable_at + $off_wait}]
set off_current [filter::window_average $times $supply $off_start [expr {$off_start + $off_window}]]

# Report
set ratio_mean [mean $ratios]
set spread [expr {100.0 * ([tcl::mathfunc::max {*}$ratios] - [tcl::mathfunc::min {*}$ratios]) / $ratio_mean}]
set tracking 0.0
foreach ratio $ratios {
    set tracking [expr {max($tracking, 100.0 * abs($ratio / $ratio_typical - 1.0))}]
}
filter::figure ratio $ratio_mean
if {[llength $ratios] > 1} {
    filter::figure ratio_spread_pct $spread
}
filter::figure tracking_error_pct $tracking
filter::figure amplitude_mv [expr {1e3 * [mean $peaks_all]}]
filter::figure amplitude_min_mv [expr {1e3 * [tcl::mathfunc::min {*}$peaks_all]}]
filter::figure amplitude_max_mv [expr {1e3 * [tcl::mathfunc::max {*}$peaks_all]}]
filter::figure settle_us [expr {1e6 * [tcl::mathfunc::max {*}$settle_times]}]
filter::figure square_edge_error $square_error
filter::figure master_power_uw [expr {1e6 * $power}]
filter::figure logic_power_uw [expr {1e6 * $logic_power}]
filter::figure header_drop_mv [expr {1e3 * $drop}]
filter::figure off_current_ua [expr {1e6 * $off_current}]
