# Start-up bench
source [file join [file dirname [file normalize [info script]]] lib filter.tcl]

set run_length 15e-6
set cm_band 10e-3
set dm_band 20e-3

# Time after which a trace stays within band of target, or the run length if it ends outside.
# A trace that still leaves the band in the last 5 % of the run has no trustworthy final value,
# so it counts as never settled too.
proc settled_after {times values target band run_length} {
    if {abs([lindex $values end] - $target) > $band} {
        return $run_length
    }
    for {set index [expr {[llength $times] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $target) > $band} {
            break
        }
    }
    if {$index < 0} {
        return [lindex $times 0]
    }
    set t1 [lindex $times $index]
    set t2 [lindex $times $index+1]
    set v1 [expr {[lindex $values $index] - $target}]
    set v2 [expr {[lindex $values $index+1] - $target}]
    set edge [expr {$v1 > 0 ? $band : -$band}]
    set entry [expr {$t1 + ($t2 - $t1) * ($v1 - $edge) / ($v1 - $v2)}]
    if {$entry > 0.95 * $run_length} {
        return $run_length
    }
    return $entry
}

# Tune the centre
set tuned [filter::tune startup]
set code [dict get $tuned code]
set vctrl [dict get $tuned vctrl]

# Name the outputs of each section
set sections {
    preamp_i  xfilter.pip  xfilter.pin
    preamp_q  xfilter.pqp  xfilter.pqn
    biquad1_i xfilter.b1ip xfilter.b1in
    biquad1_q xfilter.b1qp xfilter.b1qn
    biquad2_i outip        outin
    biquad2_q outqp        outqn
}
set saves {}
set lets {}
set vectors {}
foreach {name p n} $sections {
    lappend saves v($p) v($n)
    lappend lets "let cm_$name = (v($p) + v($n)) / 2" "let dm_$name = v($p) - v($n)"
    lappend vectors cm_$name dm_$name
}

# Ramp the supply with no signal
set body [filter::fixture -code $code -vctrl $vctrl -supply ramp]
append body "
.options method=gear reltol=1e-4
.save [join $saves]
.control
set wr_singlescale
set wr_vecnames
tran 50n $run_length
[join $lets \n]
wrdata startup.dat [join $vectors]
.endc"
set dir [filter::run startup_ramp $body]
set table [filter::table $dir startup.dat]
set times [dict get $table scale]

# Find the last section to settle
set settle 0.0
foreach {name p n} $sections {
    set cm [dict get $table cm_$name]
    set dm [dict get $table dm_$name]
    set cm_final [measure::final_value $times $cm]
    set cm_time [settled_after $times $cm $cm_final $cm_band $run_length]
    set dm_time [settled_after $times $dm 0.0 $dm_band $run_length]
    puts [format "startup: %-9s common mode %.4f V settled at %.3f us, differential %+.2f mV settled at %.3f us" \
              $name $cm_final [expr {$cm_time * 1e6}] [expr {[lindex $dm end] * 1e3}] [expr {$dm_time * 1e6}]]
    set settle [expr {max($settle, $cm_time, $dm_time)}]
}
if {$settle >= $run_length} {
    puts "startup: an output has not settled by the end of the run"
}

# Report
filter::figure settle_us [expr {$settle * 1e6}]
