# Image rejection sensitivity to mismatch
source [file join [file dirname [file normalize [info script]]] lib filter.tcl]

namespace eval sensitivity {
    # Unit sigmas, from 30-sample runs of the gm_unit and cap_unit benches at tt
    variable sigma_gm 0.0035
    variable sigma_gout 0.0044
    variable sigma_c 0.0007
    # The cross pair's gm is this share of the signal inverter's, so widening it by d moves gout by share d gm.
    variable cross_share 0.56

    # Devices of the units
    variable signal_devices {xn1 xp1 xn2 xp2}
    variable cross_devices {xn4 xp4 xn6 xp6}
    variable capacitor_cell cap_unit
    # The kit's capacitor terminals that carry the integrator's plates
    variable plates {cap_cmim {0 1} sg13_hv_svaricap {0 2}}

    # Cases of the I path: label, cell, instance pattern, quantity moved
    variable cases {
        preamp_in        preamp  xin_    gm
        preamp_in        preamp  xin_    gout
        preamp_load      preamp  xload_  gm
        preamp_load      preamp  xload_  gout
        biquad1_in       biquad1 xini_   gm
        biquad1_in       biquad1 xini_   gout
        biquad1_damping  biquad1 xdampi_ gm
        biquad1_damping  biquad1 xdampi_ gout
        biquad1_forward  biquad1 xfwdi_  gm
        biquad1_forward  biquad1 xfwdi_  gout
        biquad1_feedback biquad1 xfbi_   gm
        biquad1_feedback biquad1 xfbi_   gout
        biquad1_cross1   biquad1 xx1i_   gm
        biquad1_cross1   biquad1 xx1i_   gout
        biquad1_cross2   biquad1 xx2i_   gm
        biquad1_cross2   biquad1 xx2i_   gout
        biquad1_c1       biquad1 xc1i    c
        biquad1_c2       biquad1 xc2i    c
        biquad2_in       biquad2 xini_   gm
        biquad2_in       biquad2 xini_   gout
    }
}

# Netlist text

# Split a text into lines of lower-case words, continuations joined
proc sensitivity::lines {text} {
    regsub -all {\n\+} [string tolower $text] " " text
    return [lmap line [split $text \n] {regexp -all -inline {\S+} $line}]
}

proc sensitivity::join_lines {rows} {
    return [join [lmap words $rows {join $words " "}] \n]
}

proc sensitivity::ports {text} {
    foreach words [lines $text] {
        if {[lindex $words 0] eq ".subckt"} {
            return [lsearch -all -inline -not [lrange $words 2 end] *=*]
        }
    }
    error "sensitivity: text has no .subckt line"
}

# Read a parameter in microns
proc sensitivity::microns {words name} {
    set at [lsearch -glob $words $name=*]
    if {$at < 0 || ![regexp {^[^=]+=([0-9]*\.?[0-9]+(e[-+]?[0-9]+)?)u$} [lindex $words $at] -> value]} {
        error "sensitivity: [lindex $words 0] has no readable $name in microns"
    }
    return $value
}

proc sensitivity::schematic {cell} {
    set channel [open [file join $filter::root circuit $cell.spice] r]
    set text [read $channel]
    close $channel
    return $text
}

# Instances whose names begin with a pattern, as name, nodes and model
proc sensitivity::instances {text pattern} {
    set found {}
    foreach words [lines $text] {
        if {[string match "[string tolower $pattern]*" [lindex $words 0]]} {
            lappend found [filter::instance_parts $words]
        }
    }
    return $found
}

# An array's unit count, and the nodes and model that all its instances share
proc sensitivity::find_array {text pattern} {
    set found [instances $text $pattern]
    if {[llength $found] == 0} {
        error "sensitivity: no instance matches $pattern"
    }
    lassign [lindex $found 0] first nodes model
    foreach instance $found {
        if {[lrange $instance 1 2] ne [list $nodes $model]} {
            error "sensitivity: [lindex $instance 0] is not wired as $first"
        }
    }
    return [dict create units [llength $found] nodes $nodes model $model]
}

# Device selection in a flat cell

# Take the terminal off the bulk's net as the drain, because the kit's deck writes source and drain in either order.
proc sensitivity::gate_drain {nodes} {
    lassign $nodes first gate third bulk
    if {$third eq $bulk} {
        return [list $gate $first]
    }
    if {$first eq $bulk} {
        return [list $gate $third]
    }
    return {}
}

proc sensitivity::mos_key {words map} {
    lassign [filter::instance_parts $words] name nodes model
    set pair [gate_drain $nodes]
    if {$map ne ""} {
        set pair [lmap node $pair {dict get $map $node}]
    }
    return [list $model [format %.4f [microns $words w]] {*}$pair]
}

# Index the MOS devices of a flat cell by model, width, gate and drain
proc sensitivity::mos_index {rows} {
    set index [dict create]
    set number 0
    foreach words $rows {
        lassign [filter::instance_parts $words] name nodes model
        if {[string match x* $name] && [string match sg13_*mos $model] && [llength [gate_drain $nodes]] == 2} {
            dict lappend index [mos_key $words ""] $number
        }
        incr number
    }
    return $index
}

# Keys of the named unit devices as an instance on these nodes sees them
proc sensitivity::unit_keys {unit_text names nodes} {
    set ports [ports $unit_text]
    if {[llength $ports] != [llength $nodes]} {
        error "sensitivity: [llength $nodes] nodes for a unit of [llength $ports] ports"
    }
    set map [dict create]
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    set keys {}
    foreach words [lines $unit_text] {
        if {[lindex $words 0] in $names} {
            lappend keys [mos_key $words $map]
        }
    }
    if {[llength $keys] != [llength $names] || [llength [lsort -unique $keys]] != [llength $keys]} {
        error "sensitivity: the unit's devices $names give the keys {$keys}"
    }
    return $keys
}

# Count the instances whose named devices fall on the same keys, that is in parallel with them
proc sensitivity::parallel_units {schematic unit_text model names keys} {
    set count 0
    foreach instance [instances $schematic x] {
        lassign $instance name nodes instance_model
        if {$instance_model eq $model && [lsort [unit_keys $unit_text $names $nodes]] eq [lsort $keys]} {
            incr count
        }
    }
    return $count
}

# Every key must find exactly expected devices, and the first take of each are moved.
proc sensitivity::pick {index keys expected take} {
    set picked {}
    foreach key $keys {
        set found [expr {[dict exists $index $key] ? [dict get $index $key] : {}}]
        if {[llength $found] != $expected} {
            error "sensitivity: [llength $found] devices are {$key}, expected $expected"
        }
        lappend picked {*}[lrange $found 0 $take-1]
    }
    return $picked
}

# Capacitor units on a bank's plates, on its groups' plates and beside it, as plate pair to {units bit}
proc sensitivity::capacitor_groups {schematic bank bank_text unit_model} {
    if {[dict get $bank units] != 1} {
        error "sensitivity: [dict get $bank units] banks where one was expected"
    }
    set map [dict create]
    foreach port [ports $bank_text] node [dict get $bank nodes] {
        dict set map $port $node
    }
    set main [lsort [list [dict get $map p] [dict get $map n]]]
    set counts [dict create $main 0]
    set bits [dict create $main {}]

    # Units inside the bank, a group's bit read from its port names
    foreach instance [instances $bank_text x] {
        lassign $instance name nodes model
        if {$model ne $unit_model} {
            continue
        }
        set pair [lsort [lmap port [lrange $nodes 0 1] {dict get $map $port}]]
        set bit {}
        regexp {^g([0-9]+)[pn]$} [lindex $nodes 0] -> bit
        dict set bits $pair $bit
        dict incr counts $pair
    }

    # Units beside the bank
    foreach instance [instances $schematic x] {
        lassign $instance name nodes model
        if {$model eq $unit_model && [lsort [lrange $nodes 0 1]] eq $main} {
            dict incr counts $main
        }
    }
    return [dict map {pair count} $counts {list $count [dict get $bits $pair]}]
}

# Capacitor devices by the pair of nets on their plates
proc sensitivity::capacitor_devices {rows} {
    variable plates
    set found [dict create]
    set number 0
    foreach words $rows {
        lassign [filter::instance_parts $words] name nodes model
        if {[string match x* $name] && [dict exists $plates $model]} {
            dict lappend found [lsort [lmap at [dict get $plates $model] {lindex $nodes $at}]] $number
        }
        incr number
    }
    return $found
}

# Pick the capacitor devices on every group's plates, each group holding exactly its units' devices
proc sensitivity::pick_capacitors {rows groups per_unit} {
    set found [capacitor_devices $rows]
    set picked {}
    dict for {pair group} $groups {
        set numbers [expr {[dict exists $found $pair] ? [dict get $found $pair] : {}}]
        set expected [expr {[lindex $group 0] * $per_unit}]
        if {[llength $numbers] != $expected} {
            error "sensitivity: [llength $numbers] capacitor devices on {$pair}, expected $expected"
        }
        lappend picked {*}$numbers
    }
    return $picked
}

proc sensitivity::active_units {groups code} {
    set units 0
    dict for {pair group} $groups {
        lassign $group count bit
        if {$bit eq "" || ($code >> $bit) & 1} {
            incr units $count
        }
    }
    return $units
}

# Scale parameters of the numbered lines, by model: {model {parameter factor ...}}
proc sensitivity::scale {rows numbers scales} {
    foreach number $numbers {
        set words [lindex $rows $number]
        set model [lindex [filter::instance_parts $words] 2]
        if {![dict exists $scales $model]} {
            error "sensitivity: no scaling given for [lindex $words 0] of $model"
        }
        foreach {name factor} [dict get $scales $model] {
            set value [microns $words $name]
            lset words [lsearch -glob $words $name=*] [format "%s=%.5fu" $name [expr {$value * $factor}]]
        }
        lset rows $number $words
    }
    return $rows
}

# Subcircuit texts

# Gather every subcircuit text the decks see
proc sensitivity::subcircuit_texts {} {
    set files [list [filter::setting NETLIST]]
    foreach block $filter::blocks {
        lappend files [file join $filter::root circuit $block.spice]
    }
    set texts [dict create]
    foreach path $files {
        set channel [open $path r]
        set lines [split [read $channel] \n]
        close $channel
        set name ""
        foreach line $lines {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
                set name [string tolower $name]
                set body {}
            }
            if {$name eq ""} {
                continue
            }
            lappend body $line
            if {[regexp -nocase {^\s*\.ends} $line]} {
                if {![dict exists $texts $name]} {
                    dict set texts $name [join $body \n]
                }
                set name ""
            }
        }
    }
    return $texts
}

# Scale the w of the named devices in a subcircuit text
proc sensitivity::scale_widths {text devices factor} {
    set lines {}
    foreach line [split $text \n] {
        set name [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$name in $devices && [regexp -nocase {\mw=([0-9.]+)u} $line -> width]} {
            regsub -nocase {\mw=[0-9.]+u} $line [format "w=%.5fu" [expr {$width * $factor}]] line
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Point the instances that match a pattern to another subcircuit
proc sensitivity::retarget {text pattern from to} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match -nocase "$pattern*" [string trim $line]]} {
            regsub -nocase "\\m$from\\s*$" [string trimright $line] $to line
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc sensitivity::rename_subcircuit {text from to} {
    regsub -nocase "^\\.subckt\\s+$from\\M" $text ".subckt $to" text
    regsub -nocase "\\.ends\\s+$from\\s*$" $text ".ends $to" text
    return $text
}

# Cases

# Move one array of a cell and return its unit count and the cell's new text.
# A cell that holds the array's instances is edited through a moved copy of the unit; a flat cell, as the
# kit's deck extracts it, has the array's devices moved in place, found by their nets through the schematic.
proc sensitivity::move {texts cell pattern quantity code} {
    variable sigma_gm
    variable sigma_gout
    variable sigma_c
    variable cross_share
    variable signal_devices
    variable cross_devices
    variable capacitor_cell
    set schematic [schematic $cell]
    set text [dict get $texts $cell]
    set flat [expr {[llength [instances $text $pattern]] == 0}]
    if {$quantity ne "c"} {
        set array [find_array $schematic $pattern]
        set units [dict get $array units]
        set unit [dict get $array model]
        if {$quantity eq "gm"} {
            set devices $signal_devices
            set factor [expr {1.0 + $sigma_gm / sqrt($units)}]
        } else {
            set devices $cross_devices
            set factor [expr {1.0 + $sigma_gout / ($cross_share * sqrt($units))}]
        }
    }

    # Moved copy of the unit
    if {!$flat} {
        if {$quantity eq "c"} {
            error "sensitivity: capacitor cases need $cell flat, as extracted"
        }
        set moved [rename_subcircuit [scale_widths [dict get $texts $unit] $devices $factor] $unit ${unit}_moved]
        set extra [dict create ${unit}_moved $moved]
        puts [format "sensitivity: %s %s moves %d units of %s by %+.3f %%" $cell $pattern $units $unit [expr {100.0 * ($factor - 1.0)}]]
        return [dict create units $units text [retarget $text $pattern $unit ${unit}_moved] extra $extra]
    }

    # Devices moved in place
    set rows [lines $text]
    switch $quantity {
        gm {
            set keys [unit_keys [dict get $texts $unit] $devices [dict get $array nodes]]
            set picked [pick [mos_index $rows] $keys $units $units]
            set found [llength $picked]
            set scales [dict create sg13_hv_nmos [list w $factor] sg13_hv_pmos [list w $factor]]
        }
        gout {
            # The cross pairs of every unit on the node are in parallel, so any units of them stand for this array's.
            set keys [unit_keys [dict get $texts $unit] $devices [dict get $array nodes]]
            set parallel [parallel_units $schematic [dict get $texts $unit] $unit $devices $keys]
            set picked [pick [mos_index $rows] $keys $parallel $units]
            set found [expr {[llength $keys] * $parallel}]
            set scales [dict create sg13_hv_nmos [list w $factor] sg13_hv_pmos [list w $factor]]
        }
        c {
            set unit_text [dict get $texts $capacitor_cell]
            set per_unit [llength [dict get [capacitor_devices [lines $unit_text]] [lsort [lrange [ports $unit_text] 0 1]]]]
            set bank [find_array $schematic $pattern]
            set groups [capacitor_groups $schematic $bank [dict get $texts [dict get $bank model]] $capacitor_cell]
            set picked [pick_capacitors $rows $groups $per_unit]
            set found [llength $picked]
            set units [active_units $groups $code]
            set factor [expr {1.0 - $sigma_c / sqrt($units)}]
            set side [expr {sqrt($factor)}]
            set scales [dict create cap_cmim [list w $side l $side] sg13_hv_svaricap [list w $factor]]
        }
    }
    puts [format "sensitivity: %s %s moves %d of %d devices found by %+.3f %%" $cell $pattern [llength $picked] $found [expr {100.0 * ($factor - 1.0)}]]
    return [dict create units $units text [join_lines [scale $rows $picked $scales]] extra {}]
}

# Write the netlist of one case and make the decks use it
proc sensitivity::use_case {name texts} {
    set path [file join [filter::setting DIR] $name.spice]
    set channel [open $path w]
    puts $channel "* Mismatch case $name\n[join [dict values $texts] \n\n]"
    close $channel
    set ::env(SIGNOFF_NETLIST) $path
    unset -nocomplain filter::definitions
}

# Image over signal at 2.5 MHz, complex, on each output
proc sensitivity::leakage {name code vctrl} {
    set response [filter::response $name $code $vctrl 2.4e6 2.6e6 3]
    set result {}
    foreach out {I Q} {
        set plus [lindex [dict get $response H${out}plus] 1]
        set minus [lindex [dict get $response H${out}minus] 1]
        lappend result [measure::cdiv $minus $plus]
    }
    return $result
}

proc sensitivity::main {} {
    variable cases

    # Tune the nominal filter
    set tuned [filter::tune sensitivity]
    set code [dict get $tuned code]
    set vctrl [dict get $tuned vctrl]
    set nominal_netlist [filter::setting NETLIST]
    set texts [subcircuit_texts]
    set nominal [leakage nominal $code $vctrl]
    puts [format "sensitivity: nominal rejection %.1f dB" [expr {-[measure::db [measure::cabs [lindex $nominal 0]]]}]]

    # Move one array of the I path by its own sigma
    set sum 0.0
    set rows {}
    foreach {label cell pattern quantity} $cases {
        set moved [move $texts $cell $pattern $quantity $code]
        set case [dict merge $texts [dict get $moved extra]]

        # Give the I path its own copy of a cell that both paths share
        if {$cell eq "preamp"} {
            dict set case preamp_moved [rename_subcircuit [dict get $moved text] preamp preamp_moved]
            dict set case complex_filter [retarget [dict get $texts complex_filter] xpi preamp preamp_moved]
        } else {
            dict set case $cell [dict get $moved text]
        }

        use_case ${label}_$quantity $case
        set leaks [leakage ${label}_$quantity $code $vctrl]
        set worst 0.0
        foreach leak $leaks base $nominal {
            lassign $leak re im
            lassign $base re0 im0
            set worst [expr {max($worst, hypot($re - $re0, $im - $im0))}]
        }
        set sum [expr {$sum + $worst * $worst}]
        lappend rows [list $label $quantity [dict get $moved units] $worst]
        set ::env(SIGNOFF_NETLIST) $nominal_netlist
        unset -nocomplain filter::definitions
    }

    # Report each contributor and the total over both paths
    puts "sensitivity: array, quantity, units, image at one sigma (dB below the signal), share of the total power"
    foreach row $rows {
        lassign $row label quantity units worst
        puts [format "sensitivity: %-17s %-4s %4s %7.1f dB %5.1f %%" $label $quantity $units \
                  [expr {-[measure::db $worst]}] [expr {100.0 * $worst * $worst / $sum}]]
    }
    set total [expr {sqrt(2.0 * $sum)}]
    filter::figure code $code
    filter::figure vctrl_v $vctrl
    filter::figure rejection_sigma_db [expr {-[measure::db $total]}]
}

# Run only as a bench, so that the tests can source the procedures
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    sensitivity::main
}
