# Extracted netlist of a drawn IHP block

source [file join [file dirname [file normalize [info script]]] ext_devices.tcl]

proc fail {message} {
    puts stderr "extract: FAIL: $message"
    exit 1
}

proc say {message} {
    puts "extract: $message"
    flush stdout
}

# Read SPICE cards, with continuations joined and comments dropped
proc cards {path} {
    if {![file isfile $path]} { fail "missing file $path" }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    foreach line $lines {
        regsub {\s\$\s.*$} $line {} line
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $result]} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ni {* ;}} {
            lappend result $line
        }
    }
    return $result
}

proc words {card} {
    return [regexp -all -inline {\S+} [string map {\\ {}} $card]]
}

# Run a tool into a log, because exec stops on any text on stderr
proc run {what log args} {
    say "$what, log in $log"
    if {[catch {exec {*}$args < /dev/null >& $log} message]} { fail "[lindex $args 0] stopped: $message (see $log)" }
}

# Copy the deck's devices into the flat list, with a path prefix on inner nets
proc flatten {name prefix map} {
    global subckts bodies devices
    foreach card [dict get $bodies $name] {
        set all [words $card]
        set params [lsearch -all -inline -glob $all *=*]
        set plain [lsearch -all -inline -not -glob $all *=*]
        set model [lindex $plain end]
        set nodes {}
        foreach node [lrange $plain 1 end-1] {
            lappend nodes [expr {[dict exists $map $node] ? [dict get $map $node] : "$prefix$node"}]
        }
        set letter [string toupper [string index $card 0]]
        if {$letter eq "X" && [dict exists $subckts $model]} {
            flatten $model "$prefix[lindex $plain 0]/" [concat {*}[lmap pin [dict get $subckts $model] node $nodes {list $pin $node}]]
        } elseif {$letter eq "X"} {
            fail "unparsed line in the deck's netlist: $card"
        } else {
            lappend devices [list $letter $nodes $model $params]
        }
    }
}

proc find {net} {
    global parent
    while {[dict exists $parent $net]} { set net [dict get $parent $net] }
    return $net
}

# Strip the $1, $2 that the deck adds to a label found on several pieces
proc label {net} {
    if {[string index $net 0] eq "\$" || [string first / $net] >= 0} { return "" }
    regsub {\$\d+$} $net {} net
    return $net
}

if {[llength $argv] != 5} { fail "usage: tclsh extract.tcl GDS TOPCELL SCHEMATIC OUT RUNDIR" }
lassign $argv gds top schematic out rundir
set flat ${top}_wiring
set started [clock milliseconds]
foreach path [list $gds $schematic] {
    if {![file isfile $path]} { fail "missing file $path" }
}
set gds [file normalize $gds]
set schematic [file normalize $schematic]
set out [file normalize $out]
set rundir [file normalize $rundir]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set tech $pdk/ihp-sg13g2/libs.tech
set deck $tech/klayout/tech/lvs/run_lvs.py
file mkdir $rundir/klayout $rundir/magic

# Find the ports in the schematic
set ports {}
foreach card [cards $schematic] {
    set all [words $card]
    if {[string tolower [lindex $all 0]] eq ".subckt" && [string equal -nocase [lindex $all 1] $top]} {
        set ports [lsearch -all -inline -not -glob [lrange $all 2 end] *=*]
    }
}
if {![llength $ports]} { fail "$schematic has no .subckt $top" }

# Extract the devices with the kit's deck
file delete -force $rundir/klayout/extract
run "extracting $top from [file tail $gds] with the kit's KLayout deck" $rundir/klayout/extract.log python3 $deck --layout=$gds --topcell=$top --run_mode=deep \
    --run_dir=$rundir/klayout/extract --net_only --no_simplify
set netlist $rundir/klayout/extract/[file rootname [file tail $gds]]_extracted.cir
set subckts {}
set bodies {}
foreach card [cards $netlist] {
    set all [words $card]
    switch -- [string tolower [lindex $all 0]] {
        .subckt { set name [lindex $all 1]; dict set subckts $name [lrange $all 2 end]; dict set bodies $name {} }
        .ends   { set name "" }
        default {
            if {![info exists name] || $name eq ""} { fail "unparsed line in $netlist: $card" }
            dict lappend bodies $name $card
        }
    }
}
if {![dict exists $subckts $top]} { fail "$netlist has no .SUBCKT $top" }
set devices {}
flatten $top "" [concat {*}[lmap pin [dict get $subckts $top] {list $pin $pin}]]

# Treat ptap1 and ntap1 as wires, as the project's LVS does
set parent {}
set kept {}
set ties {}
foreach device $devices {
    lassign $device letter nodes model
    if {$letter eq "R" && [regexp {^[pn]tap1$} $model]} {
        lassign [lmap node $nodes {find $node}] tie well
        if {$tie ne $well} { dict set parent $well $tie }
        if {$model eq "ptap1"} { lappend ties [lindex $nodes 0] }
    } elseif {$letter in {M C} && [regexp {^(sg13_(lv|hv)_[np]mos|cap_cmim|sg13_hv_svaricap)$} $model]} {
        lappend kept $device
    } else {
        fail "no ngspice form for the deck's $letter device $model"
    }
}

# Name each net after its label, or int1, int2 and so on
set groups {}
foreach device $kept {
    foreach node [lindex $device 1] { dict lappend groups [find $node] $node }
}
foreach pin [dict get $subckts $top] { dict lappend groups [find $pin] $pin }
set names {}
set count 0
foreach root [lsort [dict keys $groups]] {
    set labels [lsort -unique [lmap net [concat [dict get $groups $root] $root] {label $net}]]
    set labels [lsearch -all -inline -not -exact $labels ""]
    if {[llength $labels] > 1} { fail "the taps join the labelled nets [join $labels {, }]" }
    set name [expr {[llength $labels] ? [lindex $labels 0] : "int[incr count]"}]
    if {$name in [dict values $names]} { fail "the label $name lies on pieces that are not connected" }
    dict set names $root $name
}
proc net {node} {
    global names
    return [dict get $names [find $node]]
}
foreach port $ports {
    if {$port ni [dict values $names]} { fail "the port $port has no label in the layout" }
}
set ground ""
set grounds [lsort -unique [lmap node $ties {net $node}]]
if {[llength $grounds] == 1} { set ground [lindex $grounds 0] }
say "[llength $kept] devices, [llength [lsort -unique [dict values $names]]] nets, [llength $ties] substrate ties to [join $grounds {, }]"

# Extract the core with Magic, each cell on its own
# One step of 1000 um covers the whole core. The kit's 7 um steps approximate the coupling across
# each step edge, which gave the I and Q tracks a few fF of difference that a flat extraction does not show.
set script [open $rundir/magic/extract.tcl w]
puts $script "drc off
gds readonly true
gds read $gds
load $top
extract stepsize 1000
extract no resistance
extract all
quit -noprompt"
close $script
cd $rundir/magic
file delete -force {*}[glob -nocomplain *.ext *.spice]
run "extracting $top with Magic" $rundir/magic/extract.log magic -dnull -noconsole -rcfile $tech/magic/ihp-sg13g2.magicrc extract.tcl

# Check Magic's devices against the deck's, a kit varactor cell counting as one varactor
set deckCounts [dict create]
foreach device $kept { dict incr deckCounts [lindex $device 2] }
if {[catch {ext_devices::count $rundir/magic $top} magicCounts]} { fail $magicCounts }
if {[catch {ext_devices::compare $magicCounts $deckCounts} message]} { fail $message }
say "Magic finds the deck's devices: [join [lmap {model number} $magicCounts {list $number $model}] {, }]"

# Keep only the wiring: the device models carry what lies inside the kit's device cells
set stripped [ext_devices::strip $rundir/magic]
dict for {cell femto} $stripped {
    if {$femto > 0} { say [format "  left out inside %-12s %8.3f fF a cell" $cell $femto] }
}
set script [open $rundir/magic/spice.tcl w]
puts $script "drc off
gds readonly true
gds read $gds
load $top
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o $flat.spice
quit -noprompt"
close $script
run "writing the wiring capacitance of $top with Magic" $rundir/magic/spice.log magic -dnull -noconsole -rcfile $tech/magic/ihp-sg13g2.magicrc spice.tcl

set substrate ""
foreach card [cards $top.ext] {
    regexp {^substrate "([^"]+)"} $card -> substrate
}

# Map Magic's capacitors onto the deck's nets
set scale {a 1e-3 f 1 p 1e3 n 1e6 u 1e9 m 1e12 {} 1e15}
set capacitors {}
set zero 0
set total 0.0
set perNet {}
foreach card [cards $flat.spice] {
    set all [words $card]
    set first [string tolower [string index $card 0]]
    if {$first in {x m d q r . v i}} { continue }
    if {$first ne "c" || [llength $all] != 4 || ![regexp {^([-+0-9.eE]+)([afpnum]?)$} [lindex $all 3] -> number unit]} {
        fail "unparsed line in Magic's netlist: $card"
    }
    set femto [expr {$number * [dict get $scale $unit]}]
    if {$femto == 0} { incr zero; continue }
    set ends {}
    foreach node [lrange $all 1 2] {
        if {$node eq $substrate && $node ni [dict values $names]} {
            if {$ground eq ""} { fail "Magic's substrate $node has no ground net to go to" }
            set node $ground
        }
        if {$node ni [dict values $names]} { fail "Magic's capacitor $card is on $node, which is no net of the deck's netlist" }
        lappend ends $node
    }
    if {[lindex $ends 0] eq [lindex $ends 1]} { incr zero; continue }
    lappend capacitors [list {*}$ends $femto]
    set total [expr {$total + $femto}]
    foreach node $ends {
        dict set perNet $node [expr {([dict exists $perNet $node] ? [dict get $perNet $node] : 0) + $femto}]
    }
}
say "Magic: [llength $capacitors] capacitors kept, $zero of zero value or on one net dropped, substrate node '$substrate' onto '$ground'"

# Write the netlist
# Each finger is a device of its own here, so ng is 1 and as, ad, ps and pd are the finger's.
set file [open $out w]
puts $file "* $top, devices by the kit's KLayout deck, wiring capacitance by Magic"
puts $file ".subckt $top [join $ports]"
array set serial {m 0 c 0 v 0}
foreach device $kept {
    lassign $device letter nodes model params
    set values {}
    foreach param $params {
        lassign [split $param =] key value
        dict set values [string tolower $key] $value
    }
    set nets [join [lmap node $nodes {net $node}]]
    if {$letter eq "M"} {
        set sizes "w=[dict get $values w] l=[dict get $values l] ng=1"
        foreach key {as ad ps pd} { append sizes " $key=[dict get $values $key]" }
        puts $file "xm[incr serial(m)] $nets $model $sizes"
    } elseif {$model eq "cap_cmim"} {
        set multiple [expr {[dict exists $values m] && [dict get $values m] != 1 ? " m=[dict get $values m]" : ""}]
        puts $file "xc[incr serial(c)] $nets $model w=[dict get $values w] l=[dict get $values l]$multiple"
    } else {
        puts $file "xv[incr serial(v)] $nets $model w=[dict get $values w] l=[dict get $values l] Nx=[dict get $values nx]"
    }
}
set index 0
foreach capacitor $capacitors {
    lassign $capacitor first second femto
    puts $file "cw[incr index] $first $second [format %.6g $femto]f"
}
puts $file ".ends $top"
close $file

# Report the wiring of every differential net pair: each side in all, between the sides, and the p to n difference,
# then the I to Q difference of each side
set between {}
foreach capacitor $capacitors {
    lassign $capacitor first second femto
    set pair [lsort [list $first $second]]
    dict set between $pair [expr {([dict exists $between $pair] ? [dict get $between $pair] : 0) + $femto}]
}
proc wiring {net} {
    global perNet
    return [expr {[dict exists $perNet $net] ? [dict get $perNet $net] : 0.0}]
}
say [format "  %-10s %10s %10s %10s %10s" pair p n "p to n" "p - n"]
foreach net [lsort [dict keys $perNet]] {
    if {![regexp {^(.+)p$} $net -> base] || ![dict exists $perNet ${base}n]} continue
    set pair [lsort [list $net ${base}n]]
    set mutual [expr {[dict exists $between $pair] ? [dict get $between $pair] : 0.0}]
    say [format "  %-10s %10.1f %10.1f %10.1f %10.1f fF" $base [wiring $net] [wiring ${base}n] $mutual [expr {[wiring $net] - [wiring ${base}n]}]]
}
say [format "  %-10s %10s %10s" "I - Q" "p" "n"]
foreach net [lsort [dict keys $perNet]] {
    if {![regexp {^(.+)i(_g\d+)?p$} $net -> head tail] || ![dict exists $perNet ${head}q${tail}p]} continue
    set differences [lmap side {p n} {expr {[wiring ${head}i$tail$side] - [wiring ${head}q$tail$side]}}]
    say [format "  %-10s %10.1f %10.1f fF" $head$tail {*}$differences]
}
foreach net {vctrl ref sel0 sel1 sel2 selb0 selb1 selb2 vdd vss} {
    say [format "  %-10s %10.1f fF" $net [wiring $net]]
}
say [format "done in %.1f s: %s with %d devices, %d capacitors, %.3f fF of wiring" \
    [expr {([clock milliseconds] - $started) / 1000.0}] $out [llength $kept] [llength $capacitors] $total]
