# Whole-filter function bench
source [file join [file dirname [file normalize [info script]]] lib filter.tcl]

# List the MOS devices of the given cells with their nets in the flat deck
proc collect_devices {definitions cell path nets cells} {
    set devices {}
    foreach words [dict get $definitions $cell lines] {
        lassign [filter::instance_parts $words] name nodes model
        if {[string index $name 0] ni {x m}} {
            continue
        }
        set resolved {}
        foreach node $nodes {
            if {[dict exists $nets $node]} {
                lappend resolved [dict get $nets $node]
            } elseif {$node eq "0"} {
                lappend resolved 0
            } else {
                lappend resolved $path.$node
            }
        }
        if {[dict exists $definitions $model]} {
            set ports [dict get $definitions $model ports]
            if {[llength $ports] != [llength $resolved]} {
                error "function: $path.$name has [llength $resolved] nodes, $model has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports net $resolved {
                dict set inner $port $net
            }
            lappend devices {*}[collect_devices $definitions $model $path.$name $inner $cells]
        } elseif {$cell in $cells && [regexp {^sg13_hv_[np]mos$} $model]} {
            lassign $resolved drain gate source
            lappend devices [list $path.$name $cell $gate $source $drain]
        }
    }
    return $devices
}

# Tune the centre
set tuned [filter::tune function]
set code [dict get $tuned code]
set vctrl [dict get $tuned vctrl]

# Set the time plan on whole 400 ns periods of the tone
set amplitude 15e-3
set tone 2.5e6
set change 3e-6
set edge 2e-9
set plus_window {5.6e-6 9.6e-6}
set image_start 9.6e-6
set image_window {12.4e-6 16.4e-6}
set stop 16.4e-6

# Start at the complement code and change to the tuned code under power
set vdd [filter::vdd]
set start_code [expr {7 - $code}]
set bank {}
for {set bit 0} {$bit < 3} {incr bit} {
    set before [expr {($start_code >> $bit) & 1 ? $vdd : 0}]
    set after [expr {($code >> $bit) & 1 ? $vdd : 0}]
    dict set bank $bit "pwl(0 0 1u $before $change $before [expr {$change + $edge}] $after)"
}
puts "function: code $start_code from the supply ramp, code $code from [expr {$change * 1e6}] us"

# Turn the tone to the image side by adding twice its Q part in antiphase
# The added tone starts on a whole period of the first, so the two Q parts cancel exactly.
set inputs [list qp "dc 0 sin(0 $amplitude $tone $image_start 0 180)" qn "dc 0 sin(0 $amplitude $tone $image_start 0 0)"]
set fixture [filter::fixture -code $code -vctrl $vctrl -supply ramp -bank $bank \
                 -tones [list [list $tone $amplitude 1]] -inputs $inputs]

# Find the bank switch and driver devices
set definitions [filter::read_subcircuits]
if {![regexp -line {^xfilter\s+(.*)\s+complex_filter\s*$} $fixture -> pins]} {
    error "function: the fixture has no complex_filter instance"
}
set nets [dict create]
foreach port [dict get $definitions complex_filter ports] net [regexp -all -inline {\S+} $pins] {
    dict set nets $port $net
}
set devices [collect_devices $definitions complex_filter xfilter $nets {cap_switch bank_driver}]
set groups [dict create]
set owners [dict create]
foreach device $devices {
    lassign $device name cell gate source drain
    dict lappend groups [list $gate $source $drain] $name
    dict set owners [list $gate $source $drain] $cell
}
set keys [dict keys $groups]
puts "function: [llength $devices] bank devices on [llength $keys] distinct net sets"

# Save the outputs and every net of those devices
set saved [dict create outip 1 outin 1 outqp 1 outqn 1]
foreach key $keys {
    foreach net $key {
        if {$net ne "0"} {
            dict set saved $net 1
        }
    }
}
set lines {
* Loosen abstol to 100 pA, because at the default 1 pA the Newton loop takes about 14 iterations a step on this netlist instead of 2 or 3.
.options method=gear reltol=1e-4 abstol=1e-10 klu
}
foreach net [dict keys $saved] {
    append lines ".save v($net)\n"
}
append lines ".control\nset wr_singlescale\nset wr_vecnames\n"
append lines "tran 5n $stop 0 5n\n"
append lines "let vi = v(outip) - v(outin)\nlet vq = v(outqp) - v(outqn)\nwrdata outputs.dat vi vq\n"

# Take the largest gate voltages in ngspice
set index 0
foreach key $keys {
    lassign [lmap net $key {expr {$net eq "0" ? "0" : "v($net)"}}] gate source drain
    append lines "let gs$index = vecmax(abs($gate - $source))\n"
    append lines "let gd$index = vecmax(abs($gate - $drain))\n"
    append lines "echo oxide $index \$&gs$index \$&gd$index\n"
    incr index
}
append lines ".endc"

# Run
set start [clock milliseconds]
set dir [filter::run function_tones "$fixture\n$lines"]
puts [format "function: transient took %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

# Measure the tone on both sides
set outputs [filter::table $dir outputs.dat]
set times [measure::column $outputs scale]
set gains {}
set rejections {}
foreach path {I Q} name {vi vq} {
    set values [measure::column $outputs $name]
    set plus [measure::tone_amplitude $times $values $tone {*}$plus_window]
    set image [measure::tone_amplitude $times $values $tone {*}$image_window]
    lassign $plus_window from to
    set middle [expr {($from + $to) / 2.0}]
    set early [measure::tone_amplitude $times $values $tone $from $middle]
    set late [measure::tone_amplitude $times $values $tone $middle $to]
    puts [format "function: %s output %.3f mV at +2.5 MHz (halves %.3f and %.3f), %.4f mV at -2.5 MHz" \
              $path [expr {1e3 * $plus}] [expr {1e3 * $early}] [expr {1e3 * $late}] [expr {1e3 * $image}]]
    lappend gains [measure::ratio_db $plus $amplitude]
    lappend rejections [measure::ratio_db $plus $image]
}

# Read the gate voltages back from the log
set channel [open [file join $dir function_tones.log] r]
set log [read $channel]
close $channel
set found [regexp -all -inline -line {^oxide (\d+) (\S+) (\S+)\s*$} $log]
if {[llength $found] != 4 * [dict size $groups]} {
    error "function: the log holds [expr {[llength $found] / 4}] gate voltage lines for [dict size $groups] net sets"
}
set worst [dict create]
set holders [dict create]
foreach {line index gs gd} $found {
    set key [lindex $keys $index]
    set names [dict get $groups $key]
    foreach kind {gs gd} value [list $gs $gd] {
        if {![measure::finite $value]} {
            error "function: gate voltage $kind of net set $index is '$value'"
        }
        foreach scope [list all [dict get $owners $key]] {
            set previous [expr {[dict exists $worst $scope$kind] ? [dict get $worst $scope$kind] : -1.0}]
            if {$value > $previous + 1e-3} {
                dict set worst $scope$kind $value
                dict set holders $scope$kind $names
            } elseif {$value > $previous - 1e-3} {
                dict set worst $scope$kind [expr {max($value, $previous)}]
                dict lappend holders $scope$kind {*}$names
            }
        }
    }
}
foreach scope {bank_driver cap_switch} {
    foreach kind {gs gd} {
        set names [dict get $holders $scope$kind]
        set more [expr {[llength $names] > 4 ? " and [expr {[llength $names] - 4}] more" : ""}]
        puts [format "function: largest |V%s| in %s %.3f V on %s%s" [string toupper $kind] $scope \
                  [dict get $worst $scope$kind] [join [lrange $names 0 3] {, }] $more]
    }
}

# Report
filter::figure code $code
filter::figure vctrl_v $vctrl
filter::figure gain_db [measure::worse_of $gains]
filter::figure rejection_db [measure::worse_of $rejections]
filter::figure vgs_max_v [dict get $worst allgs]
filter::figure vgd_max_v [dict get $worst allgd]
