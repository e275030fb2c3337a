# Filter bench fixture and runner

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] measure measure.tcl]

namespace eval filter {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable blocks {gm_unit gm_dummy cap_unit cap_half cap_dummy cap_switch switch_dummy bank_driver cap_bank bank_wiring preamp biquad1 biquad2 complex_filter squarer master_amplitude master}
    variable target 2.5e6
    variable source_ohm 1k
    variable load_farad 0.5p
    variable vctrl_ohm 10k
    variable pins {ip in qp qn}
    variable probe {outip outin}
    variable complex_drive {ip {dc 0 ac 0.5 0} in {dc 0 ac 0.5 180} qp {dc 0 ac 0.5 -90} qn {dc 0 ac 0.5 90}}
    variable tune_sweep "161 0.2e6 8.2e6"

    # The centre against vctrl at code 2, tt, 27 C, as the fraction of its rise from 0.3 to 3.0 V
    # (one tuning session of 2026-12-24; codes 0 and 7 lie within 0.01 of it). It moves with
    # temperature and process, which can cost the refinement a second step.
    variable tune_shape {
        0.30 0.000  0.45 0.014  0.60 0.034  0.75 0.060  0.90 0.098  1.05 0.152  1.20 0.227
        1.35 0.332  1.50 0.460  1.65 0.578  1.80 0.670  1.95 0.742  2.10 0.800  2.25 0.847
        2.40 0.888  2.55 0.923  2.70 0.953  2.85 0.980  3.00 1.000
    }
}

# Corner settings

proc filter::setting {name} {
    set variable SIGNOFF_$name
    if {![info exists ::env($variable)] || $::env($variable) eq ""} {
        error "filter: $variable is not set; run this bench through signoff"
    }
    return $::env($variable)
}

proc filter::vdd {} {
    return [setting VDD]
}

# Deck writing and running

# Take each block from the sign-off netlist where it is there, else from circuit/.
# The varactor fix below walks the instance given as top, the whole filter unless told otherwise.
proc filter::deck {name body {top {complex_filter xfilter}}} {
    variable root
    variable blocks
    set dir [setting DIR]
    set netlist [setting NETLIST]
    set channel [open $netlist r]
    set given [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} [read $channel]]
    close $channel
    set lines [list "Complex filter $name" ".include [setting HEADER]" ".include $netlist"]
    foreach block $blocks {
        if {[lsearch -exact -nocase $given $block] < 0} {
            lappend lines ".include [file join $root circuit $block.spice]"
        }
    }
    set fix [join [lmap model [well_diode_models {*}$top] {set model "altermod $model tlevc=1"}] \n]
    if {![regsub -line {^\.control$} $body ".control\n$fix" body]} {
        error "filter: deck $name has no .control block"
    }
    lappend lines $body .end
    set path [file join $dir $name.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Netlist reading

# Read every subcircuit a deck sees, the sign-off netlist first, as its ports and its lines of words.
proc filter::read_subcircuits {} {
    variable root
    variable blocks
    variable definitions
    if {[info exists definitions]} {
        return $definitions
    }
    set files [list [setting NETLIST]]
    foreach block $blocks {
        lappend files [file join $root circuit $block.spice]
    }
    set definitions [dict create]
    foreach path $files {
        set channel [open $path r]
        set text [string tolower [read $channel]]
        close $channel
        regsub -all {\n\+} $text " " text
        set current ""
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
                continue
            }
            switch -- [lindex $words 0] {
                .subckt {
                    set current [lindex $words 1]
                    if {[dict exists $definitions $current]} {
                        set current ""
                        continue
                    }
                    set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
                    dict set definitions $current [dict create ports $ports lines {}]
                }
                .ends {
                    set current ""
                }
                default {
                    if {$current ne ""} {
                        dict with definitions $current {
                            lappend lines $words
                        }
                    }
                }
            }
        }
    }
    return $definitions
}

# Split an instance line into its name, its nodes and its model
proc filter::instance_parts {words} {
    set nodes [lrange $words 1 end]
    set first [lsearch $nodes *=*]
    if {$first >= 0} {
        set nodes [lrange $nodes 0 $first-1]
    }
    return [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end]]
}

# The kit's varactor well diode has vj = 0.1 V, which ngspice's default temperature equations
# drive negative above about 50 C, so its capacitance and every node voltage in AC and transient
# become NaN once vctrl has a source resistance. Level 1 keeps vj at its nominal value and uses
# the model's own cta; the diode's bottom capacitance is about 1e-25 F either way.
proc filter::well_diode_models {{cell complex_filter} {instance xfilter}} {
    set models [walk_varactors [read_subcircuits] $cell $instance]
    if {[llength $models] == 0} {
        error "filter: found no varactor in the netlist"
    }
    return $models
}

proc filter::walk_varactors {definitions cell path} {
    set models {}
    foreach words [dict get $definitions $cell lines] {
        lassign [instance_parts $words] instance nodes subckt
        if {[string index $instance 0] ne "x"} {
            continue
        }
        if {$subckt eq "sg13_hv_svaricap"} {
            lappend models "$path.$instance:dsubw"
        } elseif {[dict exists $definitions $subckt]} {
            lappend models {*}[walk_varactors $definitions $subckt $path.$instance]
        }
    }
    return $models
}

# Run ngspice on one deck and stop on any error it reports.
proc filter::run {name body {top {complex_filter xfilter}}} {
    set path [deck $name $body $top]
    set dir [file dirname $path]
    set log [file join $dir $name.log]
    puts "run: $name"
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $path > $log 2>@1} message]
    cd $here
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{\merror\M} {timestep too small} {simulation interrupted} {no such vector} {singular matrix}} {
        if {[regexp -nocase -line "^.*$pattern.*$" $text line]} {
            error "filter: $name failed: [string trim $line] (log $log)"
        }
    }
    if {$status} {
        error "filter: ngspice failed on $name: $message (log $log)"
    }
    return $dir
}

proc filter::table {dir file} {
    return [measure::read_table [file join $dir $file]]
}

# Fixture

# Input sources hang on cmref, as a driving stage with a common-mode loop would.
proc filter::fixture {args} {
    variable source_ohm
    variable load_farad
    variable vctrl_ohm
    variable pins
    set options [dict create -code 2 -vctrl 1.65 -supply dc -inputs {} -tones {} -quiet_sources 0 -bank {}]
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "filter: fixture has no option '$name'"
        }
        dict set options $name $value
    }
    set vdd [vdd]
    set lines {}

    # Supply
    switch [dict get $options -supply] {
        dc {
            lappend lines "vsupply vdd 0 dc $vdd"
        }
        ramp {
            lappend lines "vsupply vdd 0 pwl(0 0 1u $vdd)"
        }
        default {
            error "filter: supply must be dc or ramp"
        }
    }

    # Signal sources, 1 kOhm per pin
    set inputs [dict get $options -inputs]
    set noisy [expr {[dict get $options -quiet_sources] ? " noisy=0" : ""}]
    foreach pin $pins {
        set spec [expr {[dict exists $inputs $pin] ? [dict get $inputs $pin] : "dc 0"}]
        set node cmref
        set index 0
        foreach phase [tone_phases $pin [dict get $options -tones]] {
            lassign $phase frequency amplitude degrees delay
            lappend lines "vtone$pin$index tone$pin$index $node dc 0 sin(0 $amplitude $frequency $delay 0 $degrees)"
            set node tone$pin$index
            incr index
        }
        lappend lines "vsrc$pin src$pin $node $spec"
        lappend lines "rsrc$pin src$pin in$pin $source_ohm$noisy"
    }

    # Control and bank pins
    lappend lines "vvctrl vctrl_src 0 dc [dict get $options -vctrl]"
    lappend lines "rvctrl vctrl_src vctrl $vctrl_ohm"
    set bank [dict get $options -bank]
    for {set bit 0} {$bit < 3} {incr bit} {
        if {[dict exists $bank $bit]} {
            lappend lines "vbank$bit bank$bit 0 [dict get $bank $bit]"
        } else {
            set level [expr {([dict get $options -code] >> $bit) & 1 ? $vdd : 0}]
            if {[dict get $options -supply] eq "ramp" && $level > 0} {
                lappend lines "vbank$bit bank$bit 0 pwl(0 0 1u $vdd)"
            } else {
                lappend lines "vbank$bit bank$bit 0 dc $level"
            }
        }
    }

    # Filter and its rated load
    lappend lines "xfilter inip inin inqp inqn outip outin outqp outqn vctrl bank0 bank1 bank2 cmref vdd 0 complex_filter"
    foreach pin $pins {
        lappend lines "cload$pin out$pin 0 $load_farad"
    }
    return [join $lines \n]
}

# Complex tones: {frequency differential_peak side ?delay?}, side +1 for Q lagging I, -1 for Q leading.
proc filter::tone_phases {pin tones} {
    set result {}
    foreach tone $tones {
        lassign $tone frequency peak side delay
        if {$delay eq ""} {
            set delay 0
        }
        if {$side ni {1 -1 +1}} {
            error "filter: tone side must be +1 or -1, not '$side'"
        }
        set degrees [dict get {ip 90 in 270 qp 0 qn 180} $pin]
        if {[string index $pin 0] eq "q" && $side < 0} {
            set degrees [expr {($degrees + 180) % 360}]
        }
        lappend result [list $frequency [expr {$peak / 2.0}] $degrees $delay]
    }
    return $result
}

# Differential AC drive of one path: I alone or Q alone.
proc filter::ac_inputs {path} {
    set inputs {}
    foreach pin {ip in qp qn} {
        set phase [expr {[string index $pin 1] eq "p" ? 0 : 180}]
        set magnitude [expr {[string index $pin 0] eq $path ? 0.5 : 0}]
        dict set inputs $pin "dc 0 ac $magnitude $phase"
    }
    return $inputs
}

# Complex response

# The AC decks use KLU, which solves this netlist about a third faster than the default; the noise decks must not, because KLU breaks .noise.

# Two AC runs, I alone and Q alone, give the response to any complex input by superposition.
proc filter::response {name code vctrl fstart fstop points args} {
    set body [fixture -code $code -vctrl $vctrl -inputs [ac_inputs i] {*}$args]
    append body "\n" [string map [list @FSTART $fstart @FSTOP $fstop @POINTS $points] {
.options klu
.control
set wr_singlescale
set wr_vecnames
ac lin @POINTS @FSTART @FSTOP
let hii = v(outip) - v(outin)
let hqi = v(outqp) - v(outqn)
wrdata from_i.dat hii hqi
alter vsrcip acmag = 0
alter vsrcin acmag = 0
alter vsrcqp acmag = 0.5
alter vsrcqn acmag = 0.5
ac lin @POINTS @FSTART @FSTOP
let hiq = v(outip) - v(outin)
let hqq = v(outqp) - v(outqn)
wrdata from_q.dat hiq hqq
.endc}]
    set dir [run $name $body]
    set fromI [table $dir from_i.dat]
    set fromQ [table $dir from_q.dat]
    set freqs [measure::column $fromI scale]
    if {$freqs ne [measure::column $fromQ scale]} {
        error "filter: the two AC runs of $name have different frequencies"
    }
    return [combine $freqs [measure::column $fromI hii] [measure::column $fromI hqi] \
                [measure::column $fromQ hiq] [measure::column $fromQ hqq]]
}

# Signal side: Q lags I by 90 degrees (phasor -j); image side: Q leads.
proc filter::combine {freqs hii hqi hiq hqq} {
    set result [dict create freqs $freqs]
    foreach side {plus minus} sign {-1.0 1.0} {
        set rotate [list 0.0 $sign]
        foreach out {I Q} fromI [list $hii $hqi] fromQ [list $hiq $hqq] {
            set values {}
            foreach a $fromI b $fromQ {
                lassign [measure::cmul $b $rotate] re im
                lappend values [list [expr {[lindex $a 0] + $re}] [expr {[lindex $a 1] + $im}]]
            }
            dict set result H$out$side $values
        }
    }
    return $result
}

# One AC run with the complex drive gives the signal-side response alone.
proc filter::centre_plus {name code vctrl fstart fstop points args} {
    variable probe
    variable complex_drive
    set body [fixture -code $code -vctrl $vctrl -inputs $complex_drive {*}$args]
    append body "\n" [string map [list @FSTART $fstart @FSTOP $fstop @POINTS $points @P [lindex $probe 0] @N [lindex $probe 1]] {
.options klu
.control
set wr_singlescale
set wr_vecnames
ac lin @POINTS @FSTART @FSTOP
let hiplus = v(@P) - v(@N)
wrdata plus.dat hiplus
.endc}]
    set dir [run $name $body]
    set plus [table $dir plus.dat]
    set edges [measure::centre [measure::column $plus scale] [measure::magnitudes [measure::column $plus hiplus]]]
    return [dict get $edges centre]
}


# Centres at many settings {code vctrl} in one ngspice run
proc filter::centres_plus {name settings fstart fstop points} {
    variable complex_drive
    lassign [lindex $settings 0] code vctrl
    set body [fixture -code $code -vctrl $vctrl -inputs $complex_drive]
    set lines [list ".options klu" .control "set wr_singlescale" "set wr_vecnames"]
    set index 0
    foreach setting $settings {
        lappend lines {*}[setting_commands {*}$setting "$points $fstart $fstop" setting$index.dat]
        incr index
    }
    lappend lines .endc
    set dir [run $name "$body\n[join $lines \n]"]
    set centres {}
    for {set index 0} {$index < [llength $settings]} {incr index} {
        set plus [table $dir setting$index.dat]
        set edges [measure::centre [measure::column $plus scale] [measure::magnitudes [measure::column $plus hiplus]]]
        lappend centres [dict get $edges centre]
    }
    return $centres
}


# Output noise of each path from the I input source, source resistors noiseless
proc filter::output_noise {name code vctrl fstart fstop points} {
    set body [fixture -code $code -vctrl $vctrl -quiet_sources 1 -inputs {ip {dc 0 ac 1}}]
    append body "\n" [string map [list @FSTART $fstart @FSTOP $fstop @POINTS $points] {
.control
set wr_singlescale
set wr_vecnames
noise v(outip,outin) vsrcip lin @POINTS @FSTART @FSTOP
setplot noise1
let s_out = onoise_spectrum
wrdata noise_i.dat s_out
noise v(outqp,outqn) vsrcip lin @POINTS @FSTART @FSTOP
setplot noise3
let s_out = onoise_spectrum
wrdata noise_q.dat s_out
.endc}]
    set dir [run $name $body]
    set noiseI [table $dir noise_i.dat]
    set noiseQ [table $dir noise_q.dat]
    set freqs [measure::column $noiseI scale]
    if {$freqs ne [measure::column $noiseQ scale]} {
        error "filter: the two noise runs of $name have different frequencies"
    }
    return [dict create freqs $freqs SoutI [measure::column $noiseI s_out] SoutQ [measure::column $noiseQ s_out]]
}


# Tuning

# The search runs in one ngspice session: the netlist and models are read once, and each setting
# is an alter of the bank pins and vctrl before an AC run. Skip the direct Newton try that fails
# on this netlist before gmin stepping (noopiter), which saves about a second a setting.
proc filter::tune {name args} {
    variable target
    set session [session_open ${name}_tune $args]
    try {
        set result [measure::tune [list [namespace current]::session_centre $session] $target {*}[tune_options]]
    } finally {
        session_close $session
    }
    puts [format "tune: chosen code %d vctrl %.3f V centre %.4f MHz" [dict get $result code] \
              [dict get $result vctrl] [expr {[dict get $result centre] / 1e6}]]
    return $result
}

proc filter::tune_options {} {
    variable tune_shape
    return [list -max_runs 14 -shape $tune_shape]
}

proc filter::session_open {name fixture_args} {
    variable sessions
    variable complex_drive
    set body [fixture -inputs $complex_drive {*}$fixture_args]
    append body "\n.options klu noopiter\n.control\nset wr_singlescale\nset wr_vecnames\n.endc"
    set path [deck $name $body]
    set dir [file dirname $path]
    set here [pwd]
    cd $dir
    set channel [open [list |ngspice -p $path 2>@1] r+]
    cd $here
    fconfigure $channel -buffering line
    set session [file join $dir $name]
    dict set sessions $session [dict create channel $channel log [open $session.log w] count 0]
    puts "run: $name (one ngspice session)"
    session_send $session {}
    return $session
}

# Send commands, then read until the marker that the last one echoes, and stop on any error.
# In pipe mode ngspice echoes each command after its prompt, so only a line that is exactly
# the marker ends the reply.
proc filter::session_send {session commands} {
    variable sessions
    set channel [dict get $sessions $session channel]
    set log [dict get $sessions $session log]
    set marker "@@ready@@"
    foreach command [concat $commands [list "echo $marker"]] {
        puts $channel $command
    }
    flush $channel
    set reply {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "filter: ngspice session $session ended before it answered (log $session.log)"
        }
        if {[string trim $line] eq $marker} {
            break
        }
        puts $log $line
        lappend reply $line
    }
    flush $log
    foreach pattern {{\merror\M} {timestep too small} {simulation interrupted} {no such vector} {singular matrix}} {
        set line [lsearch -inline -regexp -nocase $reply $pattern]
        if {$line ne ""} {
            error "filter: ngspice session $session failed: [string trim $line] (log $session.log)"
        }
    }
    return $reply
}

proc filter::session_close {session} {
    variable sessions
    set channel [dict get $sessions $session channel]
    catch {puts $channel quit; flush $channel}
    catch {close $channel}
    close [dict get $sessions $session log]
    dict unset sessions $session
}

# Centre of the signal-side response at one setting
proc filter::session_centre {session code vctrl} {
    variable sessions
    variable tune_sweep
    set count [dict get $sessions $session count]
    dict set sessions $session count [incr count]
    set file [format "%s_%02d.dat" [file tail $session] $count]
    session_send $session [setting_commands $code $vctrl $tune_sweep $file]
    set plus [table [file dirname $session] $file]
    set edges [measure::centre [measure::column $plus scale] [measure::magnitudes [measure::column $plus hiplus]]]
    return [dict get $edges centre]
}

# Alter the bank pins and vctrl, sweep, write the signal-side output, and drop the analysis,
# because ngspice keeps every node of every analysis, about 330 MB a setting on this netlist.
proc filter::setting_commands {code vctrl sweep file} {
    variable probe
    set vdd [vdd]
    set lines {}
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines "alter vbank$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    lappend lines "alter vvctrl dc = $vctrl" "ac lin $sweep" \
        "let hiplus = v([lindex $probe 0]) - v([lindex $probe 1])" "wrdata $file hiplus" "destroy all"
    return $lines
}

# Differential I and Q outputs over a transient, with the time as the scale.
# Loosen abstol to 100 pA, because at the default 1 pA the Newton loop takes about 14 iterations a step on this netlist instead of 2 or 3.
proc filter::output_transient {name fixture step stop} {
    set body $fixture
    append body "\n" [string map [list @STEP $step @STOP $stop] {
.options method=gear reltol=1e-4 abstol=1e-10 klu
.save v(outip) v(outin) v(outqp) v(outqn)
.control
set wr_singlescale
set wr_vecnames
tran @STEP @STOP 0 @STEP
let vi = v(outip) - v(outin)
let vq = v(outqp) - v(outqn)
wrdata outputs.dat vi vq
.endc}]
    set start [clock milliseconds]
    set dir [run $name $body]
    puts [format "%s: transient took %.0f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    set outputs [table $dir outputs.dat]
    return [dict create times [measure::column $outputs scale] vi [measure::column $outputs vi] vq [measure::column $outputs vq]]
}

# Average a waveform over a window by trapezoids
proc filter::window_average {times values tstart tstop} {
    measure::require_record $times $values $tstart $tstop
    set area 0.0
    set previous_t $tstart
    set previous_v [measure::interp $times $values $tstart]
    foreach t $times value $values {
        if {$t <= $tstart} {
            continue
        }
        if {$t >= $tstop} {
            break
        }
        set area [expr {$area + 0.5 * ($t - $previous_t) * ($value + $previous_v)}]
        set previous_t $t
        set previous_v $value
    }
    set last [measure::interp $times $values $tstop]
    set area [expr {$area + 0.5 * ($tstop - $previous_t) * ($last + $previous_v)}]
    return [expr {$area / ($tstop - $tstart)}]
}

# Figures

proc filter::figure {name value} {
    if {![measure::finite $value]} {
        error "filter: figure $name is not a finite number: $value"
    }
    puts "$name = $value"
}
