# Sensitivity device selection tests

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches sensitivity.tcl]

namespace eval test_sensitivity {
    variable unit {
.subckt gm_unit inp inn outp outn vdd vss
xn1 outn inp vss vss sg13_hv_nmos w=1.17u l=5u
xp1 outn inp vdd vdd sg13_hv_pmos w=0.585u l=5u
xn2 outp inn vss vss sg13_hv_nmos w=1.17u l=5u
xp2 outp inn vdd vdd sg13_hv_pmos w=0.585u l=5u
xn3 outn outn vss vss sg13_hv_nmos w=0.645u l=5u
xp3 outn outn vdd vdd sg13_hv_pmos w=0.32u l=5u
xn4 outn outp vss vss sg13_hv_nmos w=0.655u l=5u
xp4 outn outp vdd vdd sg13_hv_pmos w=0.32u l=5u
xn6 outp outn vss vss sg13_hv_nmos w=0.655u l=5u
xp6 outp outn vdd vdd sg13_hv_pmos w=0.32u l=5u
.ends gm_unit}

    # Two input units and one damping unit on node a
    variable schematic {
.subckt cell ip in ap an vdd vss
xin_1 ip in ap an vdd vss gm_unit
xin_2 ip in ap an vdd vss gm_unit
xdamp_1 ap an an ap vdd vss gm_unit
.ends cell}

    # The same cell flat, source and drain in either order, as the kit's deck writes it
    variable flat {
.subckt cell ip in ap an vdd vss
xm1 vss ip an vss sg13_hv_nmos w=1.17u l=5u ng=1
xm2 an ip vdd vdd sg13_hv_pmos w=0.585u l=5u ng=1
xm3 ap in vss vss sg13_hv_nmos w=1.17u l=5u ng=1
xm4 vdd in ap vdd sg13_hv_pmos w=0.585u l=5u ng=1
xm5 vss ip an vss sg13_hv_nmos w=1.17u l=5u ng=1
xm6 vdd ip an vdd sg13_hv_pmos w=0.585u l=5u ng=1
xm7 vss in ap vss sg13_hv_nmos w=1.17u l=5u ng=1
xm8 vdd in ap vdd sg13_hv_pmos w=0.585u l=5u ng=1
xm9 vss ap ap vss sg13_hv_nmos w=1.17u l=5u ng=1
xm10 vdd ap ap vdd sg13_hv_pmos w=0.585u l=5u ng=1
xm11 vss an an vss sg13_hv_nmos w=1.17u l=5u ng=1
xm12 vdd an an vdd sg13_hv_pmos w=0.585u l=5u ng=1
xm13 an ap vss vss sg13_hv_nmos w=0.655u l=5u ng=1
xm14 vss an ap vss sg13_hv_nmos w=0.655u l=5u ng=1
xm15 an ap vdd vdd sg13_hv_pmos w=0.32u l=5u ng=1
xm16 vdd an ap vdd sg13_hv_pmos w=0.32u l=5u ng=1
xm17 vss ap an vss sg13_hv_nmos w=0.655u l=5u ng=1
xm18 ap an vss vss sg13_hv_nmos w=0.655u l=5u ng=1
xm19 vdd ap an vdd sg13_hv_pmos w=0.32u l=5u ng=1
xm20 vdd an ap vdd sg13_hv_pmos w=0.32u l=5u ng=1
xm21 an ap vss vss sg13_hv_nmos w=0.655u l=5u ng=1
xm22 ap an vss vss sg13_hv_nmos w=0.655u l=5u ng=1
xm23 vdd ap an vdd sg13_hv_pmos w=0.32u l=5u ng=1
xm24 ap an vdd vdd sg13_hv_pmos w=0.32u l=5u ng=1
xm25 vss an an vss sg13_hv_nmos w=0.645u l=5u ng=1
cw1 an vss 3f
.ends cell}

    variable bank {
.subckt cap_bank p n g0p g0n g1p g1n vctrl sel0 sel1 vss
xf1 p n vctrl vss cap_unit
xu0_1 g0p g0n vctrl vss cap_unit
xs0_1 p n g0p g0n sel0 vss cap_switch
xu1_1 g1p g1n vctrl vss cap_unit
xu1_2 g1p g1n vctrl vss cap_unit
xs1_1 p n g1p g1n sel1 vss cap_switch
.ends cap_bank}

    variable capacitor_schematic {
.subckt stage ap an vctrl sel0 sel1 vss
xc1 ap an a_g0p a_g0n a_g1p a_g1n vctrl sel0 sel1 vss cap_bank
xf1 ap an vctrl vss cap_unit
.ends stage}
}

# Names of the devices an array case picks from the flat cell
proc test_sensitivity::picked {pattern devices expected take {flat ""}} {
    variable unit
    variable schematic
    if {$flat eq ""} {
        set flat $test_sensitivity::flat
    }
    set rows [sensitivity::lines $flat]
    set array [sensitivity::find_array $schematic $pattern]
    set keys [sensitivity::unit_keys $unit $devices [dict get $array nodes]]
    set numbers [sensitivity::pick [sensitivity::mos_index $rows] $keys $expected $take]
    return [lsort -dictionary [lmap number $numbers {lindex $rows $number 0}]]
}

proc test_sensitivity::parallel {pattern} {
    variable unit
    variable schematic
    set array [sensitivity::find_array $schematic $pattern]
    set keys [sensitivity::unit_keys $unit $sensitivity::cross_devices [dict get $array nodes]]
    return [sensitivity::parallel_units $schematic $unit gm_unit $sensitivity::cross_devices $keys]
}

# A flat stage holding units of five devices: two MIM and three varactors each
proc test_sensitivity::capacitor_rows {units_by_pair} {
    set lines {}
    set index 0
    foreach {pair units} $units_by_pair {
        lassign $pair p n
        for {set unit 0} {$unit < $units} {incr unit} {
            lappend lines "xc[incr index] $p $n cap_cmim w=11.09u l=11.09u" "xc[incr index] $n $p cap_cmim w=11.09u l=11.09u"
            foreach fingers {10 10 9} {
                lappend lines "xv[incr index] $p vctrl $n vss sg13_hv_svaricap w=9.74u l=0.8u nx=$fingers"
            }
        }
    }
    return [sensitivity::lines [join $lines \n]]
}

proc test_sensitivity::groups {} {
    variable capacitor_schematic
    variable bank
    set array [sensitivity::find_array $capacitor_schematic xc1]
    return [sensitivity::capacitor_groups $capacitor_schematic $array $bank cap_unit]
}

puts "sensitivity device selection"

# Count an array and read its shared nodes
check sensitivity_units {dict get [sensitivity::find_array $test_sensitivity::schematic xin_] units} 2
check sensitivity_units_damping {dict get [sensitivity::find_array $test_sensitivity::schematic xdamp_] nodes} {ap an an ap vdd vss}

# Find the signal inverters of an array by gate, drain and width
check sensitivity_gm_input {test_sensitivity::picked xin_ $sensitivity::signal_devices 2 2} {xm1 xm2 xm3 xm4 xm5 xm6 xm7 xm8}
check sensitivity_gm_damping {test_sensitivity::picked xdamp_ $sensitivity::signal_devices 1 1} {xm9 xm10 xm11 xm12}

# Take n of the cross pairs that every unit on the node holds in parallel
check sensitivity_gout_parallel {test_sensitivity::parallel xdamp_} 3
check sensitivity_gout_input {test_sensitivity::picked xin_ $sensitivity::cross_devices 3 2} {xm13 xm14 xm15 xm16 xm17 xm18 xm19 xm20}

# Scale the widths of the picked lines only
check sensitivity_scale {
    set rows [sensitivity::lines $test_sensitivity::flat]
    set rows [sensitivity::scale $rows {4 15} {sg13_hv_nmos {w 1.01} sg13_hv_pmos {w 1.01}}]
    list [lindex $rows 4] [lindex $rows 15] [lindex $rows 5]
} {{xm3 ap in vss vss sg13_hv_nmos w=1.18170u l=5u ng=1} {xm14 vss an ap vss sg13_hv_nmos w=0.66155u l=5u ng=1} {xm4 vdd in ap vdd sg13_hv_pmos w=0.585u l=5u ng=1}}

# Count capacitor units on the bank's plates, its groups and beside it, and those on at a code
check sensitivity_capacitor_groups {test_sensitivity::groups} {{an ap} {2 {}} {a_g0n a_g0p} {1 0} {a_g1n a_g1p} {2 1}}
check sensitivity_active_units {lmap code {0 1 2 3} {sensitivity::active_units [test_sensitivity::groups] $code}} {2 3 4 5}
check sensitivity_capacitor_pick {
    llength [sensitivity::pick_capacitors [test_sensitivity::capacitor_rows {{ap an} 2 {a_g0p a_g0n} 1 {a_g1p a_g1n} 2 {bp bn} 3}] [test_sensitivity::groups] 5]
} 25

# Fail on a missing device, a garbled width, a missing array and a missing capacitor unit
check_error sensitivity_missing_device {
    test_sensitivity::picked xin_ $sensitivity::signal_devices 2 2 [string map {"xm8 vdd in ap" "xm8 vdd in an"} $test_sensitivity::flat]
}
check_error sensitivity_garbled_width {
    test_sensitivity::picked xin_ $sensitivity::signal_devices 2 2 [string map {w=1.17u w=1,17u} $test_sensitivity::flat]
}
check_error sensitivity_missing_array {sensitivity::find_array $test_sensitivity::schematic xfwd_}
check_error sensitivity_missing_capacitor {
    sensitivity::pick_capacitors [test_sensitivity::capacitor_rows {{ap an} 2 {a_g0p a_g0n} 1 {a_g1p a_g1n} 1}] [test_sensitivity::groups] 5
}
check_error sensitivity_empty_unit {sensitivity::unit_keys "" $sensitivity::signal_devices {ip in ap an vdd vss}}
