# Resistor-string DAC netlist
# Writes circuit/dac.spice: tclsh circuit/dac.tcl > circuit/dac.spice

# Set the fast string's ratio and the join width
# A twentieth of the slow string settles a trial step in about 2 us; a tenth takes 3.2 to 4.3 us.
set fdiv 20
set jw 8

# Format device geometry
proc um {x} { return [format %.4g $x] }
proc geom {w ng} {
    set wf [expr {double($w)/$ng}]
    if {$ng == 1} {
        set as [expr {$wf*0.34}]; set ad $as
        set ps [expr {2*($wf+0.34)}]; set pd $ps
    } else {
        set h [expr {$ng/2}]
        set as [expr {$wf*(0.68 + 0.38*($h-1))}]
        set ad [expr {$wf*0.38*$h}]
        set ps [expr {4*($wf+0.34) + ($h-1)*(2*$wf+0.76)}]
        set pd [expr {$h*(2*$wf+0.76)}]
    }
    set s "w=[um $w]u l=0.45u"
    if {$ng > 1} { append s " ng=$ng" }
    append s " as=[um $as]p ad=[um $ad]p ps=[um $ps]u pd=[um $pd]u"
    return $s
}
proc nmos {name d g s w {ng 1}} { return "$name $d $g $s vss sg13_hv_nmos [geom $w $ng]" }
proc pmos {name d g s w {ng 1}} { return "$name $d $g $s vdd sg13_hv_pmos [geom $w $ng]" }
proc ng_for {w} { if {$w <= 10} {return 1} elseif {$w <= 20} {return 2} else {return 4} }

# Size rppd by length, w = 1 um slow and 2 um fast: R = a + b L
proc rlen {r w} {
    if {$w == 1} { set a 70.1; set b 256.9 } else { set a 35.2; set b 129.2 }
    return [expr {($r - $a)/$b}]
}

# Plan the string: regions of equal steps, ohms
set regions {{8 4800} {10 2600} {70 1650} {27 2000} {12 4400}}
set xbot 0.0985
set xtop 0.862
set span 0
foreach reg $regions { lassign $reg n r; set span [expr {$span + $n*$r}] }
set rtot [expr {$span/($xtop-$xbot)}]
set rbot [expr {$xbot*$rtot}]
set rtopv [expr {(1-$xtop)*$rtot}]
set seg {}
foreach reg $regions { lassign $reg n r; for {set i 0} {$i < $n} {incr i} { lappend seg $r } }

# With -taps, print each tap's fraction of vdd from tap 0 instead, for the logic bench
if {$argv eq "-taps"} {
    set below $rbot
    puts [format %.6f [expr {$below/$rtot}]]
    foreach r $seg {
        set below [expr {$below + $r}]
        puts [format %.6f [expr {$below/$rtot}]]
    }
    exit 0
}

set out {}
proc emit {s} {
    global out
    if {[string length $s] <= 100 || [string index $s 0] eq "*"} { append out $s "\n"; return }
    set line ""
    foreach word [split $s " "] {
        if {[string length $line] + [string length $word] > 98} { append out $line "\n"; set line "+" }
        if {$line eq ""} { set line $word } else { append line " " $word }
    }
    append out $line "\n"
}

# Set tree widths, nmos per level from the leaves, pmos twice as wide
set lw {2 3 4 6 8 12 16}

emit "* Resistor-string DAC, 128 taps"
emit "* Written by circuit/dac.tcl; edit the script and run it again, not this file."
emit ""
emit "* tap trees, one binary level of transmission gates per bit, least significant bit at the string"
emit "* The gates widen toward the output, where there are fewer of them, so the path from any tap"
emit "* stays near 3.5 kOhm at mid-rail. The pmos is twice the nmos, because the hv pmos is the weaker."
for {set lev 1} {$lev <= 7} {incr lev} {
    set n [expr {1 << $lev}]
    set half [expr {$n/2}]
    set taps {}
    for {set i 0} {$i < $n} {incr i} { lappend taps "t$i" }
    set sel {}
    for {set b [expr {$lev-1}]} {$b >= 0} {incr b -1} { lappend sel "s$b" "sb$b" }
    emit ".subckt dac_tree$n [join $taps] out [join $sel] vdd vss"
    if {$lev == 1} { emit "* leaf pair, 64 a tree on the string" } elseif {$lev == 7} { emit "* halves, then the output pair" } else { emit "* halves, then this level's pair" }
    set wn [lindex $lw [expr {$lev-1}]]
    set wp [expr {2*$wn}]
    if {$lev == 1} {
        emit "[nmos xn0 t0 sb0 out $wn]"
        emit "[pmos xp0 t0 s0 out $wp]"
        emit "[nmos xn1 t1 s0 out $wn]"
        emit "[pmos xp1 t1 sb0 out $wp]"
    } else {
        set b [expr {$lev-1}]
        set lsel {}
        for {set k [expr {$lev-2}]} {$k >= 0} {incr k -1} { lappend lsel "s$k" "sb$k" }
        emit "xlow [join [lrange $taps 0 [expr {$half-1}]]] low [join $lsel] vdd vss dac_tree$half"
        emit "xhigh [join [lrange $taps $half end]] high [join $lsel] vdd vss dac_tree$half"
        emit "[nmos xn0 low sb$b out $wn [ng_for $wn]]"
        emit "[pmos xp0 low s$b out $wp [ng_for $wp]]"
        emit "[nmos xn1 high s$b out $wn [ng_for $wn]]"
        emit "[pmos xp1 high sb$b out $wp [ng_for $wp]]"
    }
    emit ".ends dac_tree$n"
    emit ""
}

set bits {}; set bitsb {}; set abits {}; set abitsb {}
for {set b 6} {$b >= 0} {incr b -1} { lappend bits t$b; lappend bitsb tb$b; lappend abits a$b; lappend abitsb ab$b }
set tsel {}; set asel {}
for {set b 6} {$b >= 0} {incr b -1} { lappend tsel t$b tb$b; lappend asel a$b ab$b }

emit ".subckt dac trial vctrl [join $bits] [join $bitsb] [join $abits] [join $abitsb] fast fastb self_tune apply vdd vss"
emit ""
emit "* slow string, 376 kOhm, 9.2 uA at 3.465 V"
emit "* The end resistors put the taps at 0.0985 and 0.862 of vdd, so they stay inside 0.3 to 3.0 V"
emit "* from 3.135 to 3.465 V. The steps follow the varactors' slope: 14.5 mV (at 3.3 V) from 0.89"
emit "* to 1.91 V, where the centre moves up to about 780 Hz/mV, and coarser toward the ends."
emit "xrbot tap0 vss vss rppd w=1u l=[um [rlen $rbot 1]]u"
set k 0
set notes {"8 steps of 42 mV" "10 steps of 23 mV" "70 steps of 14.5 mV" "27 steps of 17.6 mV" "12 steps of 38.7 mV"}
set ri 0
foreach reg $regions {
    lassign $reg n r
    emit "* [lindex $notes $ri]"
    incr ri
    for {set i 0} {$i < $n} {incr i} {
        emit "xr[expr {$k+1}] tap[expr {$k+1}] tap$k vss rppd w=1u l=[um [rlen $r 1]]u"
        incr k
    }
}
emit "xrtop vdd tap127 vss rppd w=1u l=[um [rlen $rtopv 1]]u"
emit ""

# Join the fast string at every fourth tap and at the top tap
set joins {}
for {set j 0} {$j <= 124} {incr j 4} { lappend joins $j }
lappend joins 127
emit "* fast string, a twentieth of the slow one, joined at every fourth tap while fast is high"
emit "* A tenth leaves a trial step 3.2 to 4.3 us to settle, because the trees and joins add about"
emit "* 4 kOhm to the string's own 9.4 kOhm at mid-scale. A twentieth settles it in about 2 us."
emit "* Its top stays on vdd, so with the foot open it floats at vdd and draws nothing."
emit "* foot switch, 35 ohm, taken off the bottom resistor below"
set ron 35.0
emit "[nmos xnfast fbot fast vss 40 4]"
emit "xfbot fj0 fbot vss rppd w=2u l=[um [rlen [expr {$rbot/$fdiv - $ron}] 2]]u"
for {set i 1} {$i < [llength $joins]} {incr i} {
    set j0 [lindex $joins [expr {$i-1}]]; set j1 [lindex $joins $i]
    set r 0
    for {set s $j0} {$s < $j1} {incr s} { set r [expr {$r + [lindex $seg $s]}] }
    emit "xf$j1 fj$j1 fj$j0 vss rppd w=2u l=[um [rlen [expr {$r/double($fdiv)}] 2]]u"
}
emit "xftop vdd fj127 vss rppd w=2u l=[um [rlen [expr {$rtopv/$fdiv}] 2]]u"
emit ""
emit "* joins, 0.35 kOhm at mid-rail against the string's 4.7 kOhm"
foreach j $joins {
    emit "[nmos xnj$j fj$j fast tap$j $jw [ng_for $jw]]"
    emit "[pmos xpj$j fj$j fastb tap$j [expr {2*$jw}] [ng_for [expr {2*$jw}]]]"
}
emit ""
set taplist {}
for {set i 0} {$i < 128} {incr i} { lappend taplist tap$i }
emit "* trial tree"
emit "xtrial [join $taplist] trial [join $tsel] vdd vss dac_tree128"
emit ""
emit "* applied tree"
emit "xapplied [join $taplist] applied [join $asel] vdd vss dac_tree128"
emit ""
emit "* vctrl switch, 0.2 kOhm, small beside the tree in series with 160 pF"
emit "* It closes while self_tune and apply are both high. The controller drops apply while a search"
emit "* runs, so vctrl holds on the filter's own wells and stays off the string that the trial tree steps."
emit "[nmos xnst applied close vctrl 16 2]"
emit "[pmos xpst applied close_b vctrl 32 4]"
emit "* switch drive, a minimum nand of self_tune and apply and an inverter"
emit "[nmos xnnand close_b self_tune nand_mid 1]"
emit "[nmos xnnand_apply nand_mid apply vss 1]"
emit "[pmos xpnand close_b self_tune vdd 2]"
emit "[pmos xpnand_apply close_b apply vdd 2]"
emit "[nmos xninv close close_b vss 1]"
emit "[pmos xpinv close close_b vdd 2]"
emit ".ends dac"
puts -nonewline $out
