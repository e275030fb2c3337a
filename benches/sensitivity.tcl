# Image rejection sensitivity to mismatch
source [file join [file dirname [file normalize [info script]]] lib filter.tcl]

# Unit sigmas, from 30-sample runs of the gm_unit and cap_unit benches at tt
set sigma_gm 0.0035
set sigma_gout 0.0044
set sigma_c 0.0007
# The cross pair's gm is this share of the signal inverter's, so widening it by d moves gout by share d gm.
set cross_share 0.56

# Cases of the I path: cell, instance pattern, units, quantity moved
set cases {
    preamp_in       preamp  xin_    9 gm
    preamp_in       preamp  xin_    9 gout
    preamp_load     preamp  xload_  1 gm
    preamp_load     preamp  xload_  1 gout
    biquad1_in      biquad1 xini_   2 gm
    biquad1_in      biquad1 xini_   2 gout
    biquad1_damping biquad1 xdampi_ 5 gm
    biquad1_damping biquad1 xdampi_ 5 gout
    biquad1_forward biquad1 xfwdi_  3 gm
    biquad1_forward biquad1 xfwdi_  3 gout
    biquad1_feedback biquad1 xfbi_  3 gm
    biquad1_feedback biquad1 xfbi_  3 gout
    biquad1_cross1  biquad1 xx1i_   8 gm
    biquad1_cross1  biquad1 xx1i_   8 gout
    biquad1_cross2  biquad1 xx2i_   8 gm
    biquad1_cross2  biquad1 xx2i_   8 gout
    biquad1_c1      biquad1 xc1i    5.5 c
    biquad1_c2      biquad1 xc2i    5.5 c
    biquad2_in      biquad2 xini_   3 gm
    biquad2_in      biquad2 xini_   3 gout
}

# Gather every subcircuit text the decks see
proc subcircuit_texts {} {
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
proc scale_widths {text devices factor} {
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
proc retarget {text pattern from to} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match -nocase "$pattern*" [string trim $line]]} {
            regsub -nocase "\\m$from\\s*$" [string trimright $line] $to line
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc rename_subcircuit {text from to} {
    regsub -nocase "^\\.subckt\\s+$from\\M" $text ".subckt $to" text
    regsub -nocase "\\.ends\\s+$from\\s*$" $text ".ends $to" text
    return $text
}

# Write the netlist of one case and make the decks use it
proc use_case {name texts} {
    set path [file join [filter::setting DIR] $name.spice]
    set channel [open $path w]
    puts $channel "* Mismatch case $name\n[join [dict values $texts] \n\n]"
    close $channel
    set ::env(SIGNOFF_NETLIST) $path
    unset -nocomplain filter::definitions
}

# Image over signal at 2.5 MHz, complex, on each output
proc leakage {name code vctrl} {
    set response [filter::response $name $code $vctrl 2.4e6 2.6e6 3]
    set freqs [dict get $response freqs]
    set result {}
    foreach out {I Q} {
        set plus [lindex [dict get $response H${out}plus] 1]
        set minus [lindex [dict get $response H${out}minus] 1]
        lappend result [measure::cdiv $minus $plus]
    }
    return $result
}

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
foreach {label cell pattern units quantity} $cases {
    set case [dict create {*}$texts]
    switch $quantity {
        gm {
            set factor [expr {1.0 + $sigma_gm / sqrt($units)}]
            dict set case gm_unit_moved [rename_subcircuit [scale_widths [dict get $texts gm_unit] {xn1 xp1 xn2 xp2} $factor] gm_unit gm_unit_moved]
            set moved [retarget [dict get $texts $cell] $pattern gm_unit gm_unit_moved]
        }
        gout {
            set factor [expr {1.0 + $sigma_gout / ($cross_share * sqrt($units))}]
            dict set case gm_unit_moved [rename_subcircuit [scale_widths [dict get $texts gm_unit] {xn4 xp4 xn6 xp6} $factor] gm_unit gm_unit_moved]
            set moved [retarget [dict get $texts $cell] $pattern gm_unit gm_unit_moved]
        }
        c {
            set factor [expr {1.0 - $sigma_c / sqrt($units)}]
            set unit [scale_widths [dict get $texts cap_unit] {xv1 xv2 xv3} $factor]
            regsub -all -nocase {(cap_cmim\s+w=)([0-9.]+)u(\s+l=)([0-9.]+)u} $unit "\\1[format %.5f [expr {11.09 * sqrt($factor)}]]u\\3[format %.5f [expr {11.09 * sqrt($factor)}]]u" unit
            dict set case cap_unit_moved [rename_subcircuit $unit cap_unit cap_unit_moved]
            set bank [retarget [dict get $texts cap_bank] x cap_unit cap_unit_moved]
            dict set case cap_bank_moved [rename_subcircuit $bank cap_bank cap_bank_moved]
            set moved [retarget [dict get $texts $cell] $pattern cap_bank cap_bank_moved]
        }
    }

    # Give the I path its own copy of a cell that both paths share
    if {$cell eq "preamp"} {
        dict set case preamp_moved [rename_subcircuit $moved preamp preamp_moved]
        dict set case complex_filter [retarget [dict get $texts complex_filter] xpi preamp preamp_moved]
    } else {
        dict set case $cell $moved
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
    lappend rows [list $label $quantity $units $worst]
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
