# Tuning controller flow

set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh logic/flow.tcl ?folder?"
    exit 2
}
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build flow]}]]
if {![info exists env(FLOW_HOME)]} {
    puts stderr "flow: FLOW_HOME is not set"
    exit 1
}

set design tune_ctrl
set platform ihp-sg13g2
set results [file join $work results $platform $design base]
set reports [file join $work reports $platform $design base]
set logs [file join $work logs $platform $design base]
set libraries [file join $env(FLOW_HOME) platforms $platform lib]
set corners [dict create \
    slow [file join $libraries sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $libraries sg13g2_stdcell_fast_1p32V_m40C.lib]]
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root logic flow config.mk] \
    WORK_HOME=$work NUM_CORES=2]

# Run one command into a log, and stop with its last lines when it fails
proc step {label command log} {
    puts "flow: $label"
    flush stdout
    set start [clock seconds]
    if {[catch {exec {*}$command >& $log} message]} {
        set channel [open $log r]
        set lines [split [read $channel] \n]
        close $channel
        puts stderr [join [lrange $lines end-30 end] \n]
        puts stderr "flow: $label failed ($message), log in $log"
        exit 1
    }
    puts "flow: $label took [expr {[clock seconds] - $start}] s"
}

proc read_file {path} {
    if {![file exists $path]} {
        puts stderr "flow: $path is missing"
        exit 1
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read one 'name = value' line of a report
proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        puts stderr "flow: no $name in the report"
        exit 1
    }
    return $value
}

# Start clean, because make keeps the results of an earlier run
file delete -force $work
file mkdir $work

# Synthesis to the final GDS, then the kit's DRC deck on it
step "synthesis, placement, clock tree and routing" [concat $make finish] [file join $work finish.log]
step "DRC of the final GDS" [concat $make drc] [file join $work drc.log]

# Router violations after its last iteration
set route [read_file [file join $logs 5_2_route.json]]
if {![regexp {"detailedroute__route__drc_errors": (\d+)} $route -> route_drc]} {
    puts stderr "flow: the router's violation count is missing"
    exit 1
}

# Count DRC items by rule, leaving out the global and windowed density rules, which the whole chip meets after fill
set drc_text [read_file [file join $reports 6_drc.lyrdb]]
if {![string match "*<report-database>*" $drc_text]} {
    puts stderr "flow: the DRC report cannot be read"
    exit 1
}
set density_rules {}
foreach {- name description} [regexp -all -inline {<category>\s*<name>([^<]*)</name>\s*<description>([^<]*)</description>} $drc_text] {
    if {[regexp -nocase {density|coverage ratio} $description]} {
        lappend density_rules [string trim $name ']
    }
}
set drc 0
set density 0
foreach {- rule} [regexp -all -inline {<item>\s*<tags/>\s*<category>([^<]*)</category>} $drc_text] {
    if {[string trim $rule '] in $density_rules} {
        incr density
    } else {
        incr drc
        puts "flow: DRC $rule"
    }
}

# Timing, limits and antennas of the routed design at each corner
set electrical 0
set antenna -1
dict for {corner liberty} $corners {
    set env(FLOW_RESULTS) $results
    set env(FLOW_LIBERTY) $liberty
    set env(FLOW_SDC) [file join $root logic flow constraint.sdc]
    set log [file join $work report_$corner.log]
    step "timing at the $corner corner" [list openroad -no_init -exit [file join $root logic flow report.tcl]] $log
    set text [read_file $log]
    dict set slack $corner setup [figure $text setup_ns]
    dict set slack $corner hold [figure $text hold_ns]
    foreach limit {max_slew max_capacitance max_fanout} {
        incr electrical [figure $text $limit]
    }
    set antenna [figure $text antenna_nets]
}

# Figures
set violations [expr {$route_drc + $drc + $electrical + $antenna}]
puts "route_drc = $route_drc"
puts "drc = $drc"
puts "antenna = $antenna"
puts "electrical = $electrical"
puts "density_items = $density"
puts "violations = $violations"
foreach corner {slow fast} {
    set setup [dict get $slack $corner setup]
    set hold [dict get $slack $corner hold]
    puts "setup_${corner}_ns = $setup"
    puts "hold_${corner}_ns = $hold"
    puts "slack_${corner}_ns = [expr {min($setup, $hold)}]"
}
