# Common-mode step bench
source [file join [file dirname [file normalize [info script]]] lib filter.tcl]

set window 0.7e-6
set edge 5e-9
set band 1e-3
set shift 20e-3

set sections {
    preamp  {xfilter.pip  xfilter.pin  xfilter.pqp  xfilter.pqn}
    biquad1 {xfilter.b1ip xfilter.b1in xfilter.b1qp xfilter.b1qn}
    biquad2 {outip        outin        outqp        outqn}
}

# Tune the centre
set tuned [filter::tune cm_step]
set code [dict get $tuned code]
set vctrl [dict get $tuned vctrl]

# Add a unit step source and four injection resistors per section
# Each resistor's far end holds its own node's operating point, so no current flows before the step.
# A shared fixed level or a copy of cmref stalls the operating point search.
set body [filter::fixture -code $code -vctrl $vctrl]
append body "\n.options method=gear reltol=1e-4"
set saves {}
set lets {}
set vectors {}
set sizing {}
set starts {}
set start 0.1e-6
foreach {name nodes} $sections {
    append body "\nvinject_$name inject_$name 0 dc 0 ac 1 pwl(0 0 $start 0 [expr {$start + $edge}] 1)"
    lassign $nodes ip in qp qn
    lappend sizing "let gain_$name = $shift / abs((v($ip) + v($in) + v($qp) + v($qn)) / 4)"
    foreach node $nodes pin {ip in qp qn} {
        set tag ${name}_$pin
        append body "\nesense_$tag sense_$tag 0 $node 0 1"
        append body "\nrhold_$tag sense_$tag hold_$tag 1g"
        append body "\nchold_$tag hold_$tag 0 1"
        append body "\neinject_$tag top_$tag hold_$tag inject_$name 0 1"
        append body "\nxrinject_$tag $node top_$tag 0 rhigh w=0.5u l=61.7u"
        lappend saves v($node)
        lappend sizing "alter @einject_$tag\[gain\] = \$&gain_$name"
    }
    lappend lets "let cm_${name}_i = (v($ip) + v($in)) / 2" "let cm_${name}_q = (v($qp) + v($qn)) / 2"
    lappend vectors cm_${name}_i cm_${name}_q
    dict set starts $name $start
    set start [expr {$start + $window}]
}

# Size each step from the low-frequency common-mode response, then step one section at a time
# The sizing run drives all three sections at once, so each step carries about 1 % of coupling from the others.
append body "
.save [join $saves]
.control
set wr_singlescale
set wr_vecnames
ac lin 1 1k 1k
[join $sizing \n]
tran 1n $start 0 20n
[join $lets \n]
wrdata cm_step.dat [join $vectors]
.endc"
set dir [filter::run cm_step_tran $body]
set table [filter::table $dir cm_step.dat]
set times [dict get $table scale]

# Measure the stepped section, I and Q paths
set overshoot 0.0
foreach {name nodes} $sections {
    set t0 [dict get $starts $name]
    set tstop [expr {$t0 + $window}]
    set settle 0.0
    foreach path {i q} {
        set window_times {}
        set window_values {}
        foreach time $times value [dict get $table cm_${name}_$path] {
            if {$time >= $t0 - 20e-9 && $time <= $tstop} {
                lappend window_times $time
                lappend window_values $value
            }
        }
        set final [measure::final_value $window_times $window_values]
        set moved [expr {$final - [measure::interp $window_times $window_values $t0]}]
        if {[catch {measure::settle_time $window_times $window_values $t0 $band} settled]} {
            if {![string match "*has not settled*" $settled]} {
                error $settled
            }
            puts "cm_step: $name $path path has not settled by the end of its window"
            set settled $window
        }
        set percent [measure::overshoot_pct $window_times $window_values $t0]
        puts [format "cm_step: %-7s %s path shift %+.2f mV settled after %.1f ns overshoot %.1f %%" \
                  $name $path [expr {$moved * 1e3}] [expr {$settled * 1e9}] $percent]
        set settle [expr {max($settle, $settled)}]
        set overshoot [expr {max($overshoot, $percent)}]
    }
    dict set settles $name $settle
}

# Report
foreach name {preamp biquad1 biquad2} {
    filter::figure ${name}_settle_ns [expr {[dict get $settles $name] * 1e9}]
}
filter::figure overshoot_pct $overshoot
