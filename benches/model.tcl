# Real-number model against the transistors
source [file join [file dirname [file normalize [info script]]] lib model.tcl]

# Split IM3 only when asked. The split adds 11 model runs of about 10 s each, so CI runs the bench
# without it and the records run it with -split.
if {$argv ni {{} -split}} {
    error "usage: tclsh benches/model.tcl ?-split?"
}
set split [expr {$argv eq "-split"}]

namespace eval model {
    variable supply_offsets {-0.05 0.0 0.05}
    variable tone_peak 1e-3
    variable settle_us 6.0
    variable stop_us 10.0

    # Stop band tone, and the IM3 case of the im3 bench with its reading window (us)
    variable stop_tone 7.5e6
    variable stop_window_us 2.0
    variable im3_tones {2.2e6 2.8e6}
    variable im3_peak 15e-3
    variable im3_window_us {4.0 14.0}

    # Model nodes: stage, path and the net pair of the flattened filter
    variable nodes {
        0 i pip pin            1 q pqp pqn
        2 i xb1.v1ip xb1.v1in  3 q xb1.v1qp xb1.v1qn
        4 i b1ip b1in          5 q b1qp b1qn
        6 i xb2.v1ip xb2.v1in  7 q xb2.v1qp xb2.v1qn
        8 i outip outin        9 q outqp outqn
    }
    variable bank_groups {
        2 xb1.c1i 3 xb1.c1q 4 xb1.c2i 5 xb1.c2q
        6 xb2.c1i 7 xb2.c1q 8 xb2.c2i 9 xb2.c2q
    }
}

# Wiring census

proc model::spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} [string tolower $text] -> number suffix]} {
        error "model: cannot read the value '$text'"
    }
    if {$suffix eq ""} {
        return $number
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# Collect every capacitor of the filter, flattened, as pair -> farads.
proc model::capacitors {definitions cell path map {census {}}} {
    foreach words [dict get $definitions $cell lines] {
        set first [string index [lindex $words 0] 0]
        if {$first eq "c" && [llength $words] >= 4} {
            set pair {}
            foreach net [lrange $words 1 2] {
                lappend pair [expr {[dict exists $map $net] ? [dict get $map $net] : "$path$net"}]
            }
            set key [lsort $pair]
            set value [spice_value [lindex $words 3]]
            dict set census $key [expr {([dict exists $census $key] ? [dict get $census $key] : 0.0) + $value}]
        } elseif {$first eq "x"} {
            lassign [filter::instance_parts $words] instance nets subckt
            if {![dict exists $definitions $subckt]} {
                continue
            }
            set inner [dict create]
            foreach port [dict get $definitions $subckt ports] net $nets {
                dict set inner $port [expr {[dict exists $map $net] ? [dict get $map $net] : "$path$net"}]
            }
            set census [capacitors $definitions $subckt "$path$instance." $inner $census]
        }
    }
    return $census
}

# Differential capacitance of a net pair: the floating part plus a quarter of each side's load,
# or with common set, its common-mode capacitance: the load of both sides
proc model::pair_capacitance {census p n {common 0}} {
    set floating 0.0
    set sides 0.0
    dict for {pair value} $census {
        set touches [expr {($p in $pair) + ($n in $pair)}]
        if {$touches == 2} {
            set floating [expr {$floating + $value}]
        } elseif {$touches == 1} {
            set sides [expr {$sides + $value}]
        }
    }
    if {$common} {
        return $sides
    }
    return [expr {$floating + $sides / 4.0}]
}

# Parameter file

proc model::write_parameters {path blocks census counts} {
    variable nodes
    variable bank_groups
    set lines {}
    set index 0
    foreach block $blocks {
        foreach name {supply trip g1 g3 gout gout3 cin cout cm cr alpha k2 k2o gcmi gcm switch_on switch_off
                      switch_on_cm switch_on_v2 switch_off_cm switch_off_v2 cin_common cout_common switch_on_common switch_off_common} {
            lappend lines "$name $index 0 0 [dict get $block $name]"
        }
        foreach curve {cu gu ch gh cu_cm cu_v2 ch_cm ch_v2 cu_common ch_common} {
            set k 0
            foreach value [dict get $block $curve] {
                lappend lines "$curve $index $k 0 $value"
                incr k
            }
        }
        incr index
    }
    lappend lines {*}$counts

    # Wiring, and the rated load on the last integrator, differential and common mode
    set pin_load [spice_value $filter::load_farad]
    foreach {node side p n} $nodes {
        set c [pair_capacitance $census $p $n]
        set common [pair_capacitance $census $p $n 1]
        if {$node >= 8} {
            set c [expr {$c + $pin_load / 2.0}]
            set common [expr {$common + 2.0 * $pin_load}]
        }
        lappend lines "wiring $node 0 0 $c" "common_wiring $node 0 0 $common"
        puts [format "model: node %d (%s) wiring %.1f fF, common mode %.1f fF" $node $side [expr {$c * 1e15}] [expr {$common * 1e15}]]
    }
    foreach {node prefix} $bank_groups {
        for {set k 0} {$k < 3} {incr k} {
            lappend lines "group_wiring $node $k 0 [pair_capacitance $census ${prefix}_g${k}p ${prefix}_g${k}n]" \
                "group_common_wiring $node $k 0 [pair_capacitance $census ${prefix}_g${k}p ${prefix}_g${k}n 1]"
        }
    }

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Model runs

proc model::run {image name parameters code vctrl tones stop_us} {
    set dir [filter::setting DIR]
    set tone_file [file join $dir $name.tones]
    modelrun::write_tones $tone_file $tones
    set out [file join $dir $name.dat]
    puts "run: model $name"
    exec vvp -n $image +params=$parameters +tones=$tone_file +out=$out +code=$code +vctrl=$vctrl \
        +vdd=[filter::vdd] +start_us=0 +stop_us=[expr {$stop_us + 0.1}] > [file join $dir $name.log] 2>@1
    return [modelrun::outputs $out]
}

# Gain at a tone over a window (us), the worse of I and Q
proc model::gain_db {outputs frequency peak start_us stop_us} {
    set gains {}
    foreach path {vi vq} {
        set amplitude [measure::tone_amplitude [dict get $outputs times] [dict get $outputs $path] $frequency \
                           [expr {$start_us * 1e-6}] [expr {$stop_us * 1e-6}]]
        lappend gains [measure::db [expr {$amplitude / $peak}]]
    }
    return [measure::worse_of $gains]
}

# Gain at 2.5 and 7.5 MHz and IM3 at 15 mV, each from its own run at one step (ns)
proc model::cases {parameters code vctrl step} {
    variable tone
    variable tone_peak
    variable settle_us
    variable stop_us
    variable stop_tone
    variable stop_window_us
    variable im3_tones
    variable im3_peak
    variable im3_window_us
    set image [modelrun::compile [filter::setting DIR] $step]
    set result [dict create]
    set outputs [run $image model_step$step $parameters $code $vctrl [list "$tone $tone_peak 1 0"] $stop_us]
    dict set result gain [gain_db $outputs $tone $tone_peak $settle_us $stop_us]
    set stop_end [expr {$settle_us + $stop_window_us}]
    set outputs [run $image model_stop_step$step $parameters $code $vctrl [list "$stop_tone $tone_peak 1 0"] $stop_end]
    dict set result stop_gain [gain_db $outputs $stop_tone $tone_peak $settle_us $stop_end]
    lassign $im3_window_us start end
    set outputs [run $image model_im3_step$step $parameters $code $vctrl \
                     [lmap frequency $im3_tones {set line "$frequency $im3_peak 1 0"}] $end]
    dict set result im3 [measure::im3_dbc [dict get $outputs times] [dict get $outputs vi] [dict get $outputs vq] \
                             [expr {$start * 1e-6}] [expr {$end * 1e-6}]]
    puts [format "model: step %s ns gain %.4f dB, at 7.5 MHz %.4f dB, IM3 %.3f dBc" $step \
              [dict get $result gain] [dict get $result stop_gain] [dict get $result im3]]
    return $result
}

# IM3 at 15 mV with each distortion term turned off in turn, with the terms of one section alone,
# and at the output of each section, printed as figures
proc model::im3_split {parameters code vctrl} {
    variable im3_tones
    variable im3_peak
    variable im3_window_us
    variable im3_terms
    variable im3_sections
    variable section_nodes
    set dir [filter::setting DIR]
    set image [modelrun::compile $dir 1.0]
    lassign $im3_window_us start end
    set tones [lmap frequency $im3_tones {set line "$frequency $im3_peak 1 0"}]
    set plusargs [dict create params $parameters code $code vctrl $vctrl vdd [filter::vdd] start_us 0 stop_us [expr {$end + 0.1}]]
    set reading [list apply {{start end outputs} {
        measure::im3_dbc [dict get $outputs times] [dict get $outputs vi] [dict get $outputs vq] [expr {$start * 1e-6}] [expr {$end * 1e-6}]
    }} $start $end]

    # Build the runs
    set nodes [file join $dir im3_split_nodes.dat]
    set jobs [list [dict create name im3_all tones $tones plusargs [dict merge $plusargs [dict create nodes $nodes]] measure $reading]]
    foreach {term label} $im3_terms {
        lappend jobs [dict create name im3_without_$term tones $tones plusargs [dict merge $plusargs [dict create without_$term 1]] measure $reading]
    }
    foreach {section mask} $im3_sections {
        lappend jobs [dict create name im3_only_$section tones $tones plusargs [dict merge $plusargs [dict create sections $mask]] measure $reading]
    }
    puts "model: IM3 split, [llength $jobs] model runs"
    set results [modelrun::simulate $dir $image 1 $jobs]

    # Read every section's output from the run with all terms
    set table [measure::read_table $nodes]
    set times [measure::column $table time]
    foreach {section pair label} $section_nodes {
        lassign $pair i q
        dict set results im3_at_$section [measure::im3_dbc $times [measure::column $table v$i] [measure::column $table v$q] \
                                              [expr {$start * 1e-6}] [expr {$end * 1e-6}]]
    }

    # Report
    foreach {name label} [im3_split_cases] {
        set value [dict get $results [string range $name 0 end-4]]
        puts [format "model: IM3 split, %s %.2f dBc" $label $value]
        filter::figure $name $value
    }
}

# Block parameters at three supplies
set vdd [filter::vdd]
set blocks {}
set index 0
foreach offset $model::supply_offsets {
    set block [model::blocks $index [expr {$vdd + $offset}]]
    puts [format "model: vdd %.3f V trip %.3f V g1 %.3f uS (ac %.3f) g3 %.3f uA/V3 gout %.4f uS" \
              [dict get $block supply] [dict get $block trip] [expr {[dict get $block g1] * 1e6}] \
              [expr {[dict get $block gm] * 1e6}] [expr {[dict get $block g3] * 1e6}] [expr {[dict get $block gout] * 1e6}]]
    puts [format "model: alpha %.2f uS/V k2 %.3f uA/V2 gcmi %.2f uS gcm %.2f uS" \
              {*}[lmap name {alpha k2 gcmi gcm} {expr {[dict get $block $name] * 1e6}}]]
    puts [format "model: k2o %.3f uA/V2 gout3 %.2f nS/V2" [expr {[dict get $block k2o] * 1e6}] [expr {[dict get $block gout3] * 1e9}]]
    puts [format "model: common-mode capacitance of the unit's inputs %.2f and outputs %.2f fF, switch on %.1f off %.1f fF" \
              {*}[lmap name {cin_common cout_common switch_on_common switch_off_common} {expr {[dict get $block $name] * 1e15}}]]
    puts [format "model: cin %.2f cout %.2f cm %.2f cr %.2f switch on %.1f off %.1f fF" \
              {*}[lmap name {cin cout cm cr switch_on switch_off} {expr {[dict get $block $name] * 1e15}}]]
    puts [format "model: switch on %.2f fF/V %.2f fF/V2, off %.2f fF/V %.2f fF/V2 of plate common mode and differential" \
              {*}[lmap name {switch_on_cm switch_on_v2 switch_off_cm switch_off_v2} {expr {[dict get $block $name] * 1e15}}]]
    puts [format "model: at vctrl 2.1 V unit %.2f fF/V %.2f fF/V2, half unit %.2f fF/V %.2f fF/V2 of plate common mode and differential" \
              {*}[lmap name {cu_cm cu_v2 ch_cm ch_v2} {expr {[model::curve_at [dict get $block $name] 2.1] * 1e15}}]]
    puts [format "model: at vctrl 2.1 V common-mode capacitance of the unit %.1f fF, half unit %.1f fF" \
              {*}[lmap name {cu_common ch_common} {expr {[model::curve_at [dict get $block $name] 2.1] * 1e15}}]]
    puts [format "model: unit %.1f to %.1f fF, loss %.1f to %.1f pS; half unit %.1f to %.1f fF, loss %.1f to %.1f pS" \
              {*}[concat {*}[lmap {name scale} {cu 1e15 gu 1e12 ch 1e15 gh 1e12} {
                  list [expr {[lindex [dict get $block $name] 0] * $scale}] [expr {[lindex [dict get $block $name] end] * $scale}]
              }]]]
    lappend blocks $block
    incr index
}

# Unit counts from the schematics, wiring of every node from the netlists
set cells [modelrun::read_cells [lmap cell {preamp biquad1 biquad2 cap_bank} {file join $modelrun::root circuit $cell.spice}]]
set units [modelrun::count_units $cells]
set capacitors [modelrun::count_capacitors $cells]
puts "model: units [join [lmap {array paths} $units {join [dict values $paths] /}] { }]"
puts "model: capacitor units per node [join [lmap {node counts} [dict get $capacitors node] {
    format %s+%s+%sbank [dict get $counts fixed_units] [dict get $counts half_units] [dict get $counts banks]
}] { }], groups [dict get $capacitors group_units]"
set census [model::capacitors [filter::read_subcircuits] complex_filter "" [dict create]]
set parameters [file join [filter::setting DIR] model.params]
model::write_parameters $parameters $blocks $census [modelrun::count_lines $units $capacitors]

# Transistors: tune, then the gain at 2.5 MHz
set tuned [filter::tune model]
set code [dict get $tuned code]
set vctrl [dict get $tuned vctrl]
set response [filter::response model_final $code $vctrl 2.3e6 2.7e6 5]
set transistor_db [measure::worse_of [list \
    [measure::gain_db [dict get $response freqs] [dict get $response HIplus] $model::tone] \
    [measure::gain_db [dict get $response freqs] [dict get $response HQplus] $model::tone]]]

# Model at the same code and vctrl, and at half the step
set full [model::cases $parameters $code $vctrl 1.0]
set half [model::cases $parameters $code $vctrl 0.5]
set changes [lmap name {gain stop_gain im3} {expr {abs([dict get $half $name] - [dict get $full $name])}}]
puts [format "model: change at half step: gain %.5f dB, at 7.5 MHz %.5f dB, IM3 %.5f dB" {*}$changes]
if {$split} {
    model::im3_split $parameters $code $vctrl
}

# Report
filter::figure code $code
filter::figure vctrl_v $vctrl
filter::figure transistor_gain_db $transistor_db
filter::figure gain_db [dict get $full gain]
filter::figure gain_error_db [expr {abs([dict get $full gain] - $transistor_db)}]
filter::figure attenuation_db [expr {[dict get $full gain] - [dict get $full stop_gain]}]
filter::figure im3_dbc [dict get $full im3]
filter::figure step_change_db [tcl::mathfunc::max {*}$changes]
