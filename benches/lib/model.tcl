# Model build and run helpers

source [file join [file dirname [file normalize [info script]]] filter.tcl]

namespace eval modelrun {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Unit arrays in the model's order: array, path, cell, instance prefix and the nets inp inn outp outn.
    # Crossed outputs (damping, feedback, the preamp's load) list outn before outp.
    variable arrays {
        0 0 preamp xin_ {inp inn outp outn}           0 1 preamp xin_ {inp inn outp outn}
        1 0 preamp xload_ {outp outn outn outp}       1 1 preamp xload_ {outp outn outn outp}
        2 0 biquad1 xini_ {inip inin v1ip v1in}       2 1 biquad1 xinq_ {inqp inqn v1qp v1qn}
        3 0 biquad1 xdampi_ {outip outin outin outip} 3 1 biquad1 xdampq_ {outqp outqn outqn outqp}
        4 0 biquad1 xfwdi_ {v1ip v1in outip outin}    4 1 biquad1 xfwdq_ {v1qp v1qn outqp outqn}
        5 0 biquad1 xfbi_ {outip outin v1in v1ip}     5 1 biquad1 xfbq_ {outqp outqn v1qn v1qp}
        6 0 biquad1 xx1i_ {v1qp v1qn v1in v1ip}       6 1 biquad1 xx1q_ {v1ip v1in v1qp v1qn}
        7 0 biquad1 xx2i_ {outqp outqn outin outip}   7 1 biquad1 xx2q_ {outip outin outqp outqn}
        8 0 biquad2 xini_ {inip inin v1ip v1in}       8 1 biquad2 xinq_ {inqp inqn v1qp v1qn}
        9 0 biquad2 xdampi_ {outip outin outin outip} 9 1 biquad2 xdampq_ {outqp outqn outqn outqp}
        10 0 biquad2 xfwdi_ {v1ip v1in outip outin}   10 1 biquad2 xfwdq_ {v1qp v1qn outqp outqn}
        11 0 biquad2 xfbi_ {outip outin v1in v1ip}    11 1 biquad2 xfbq_ {outqp outqn v1qn v1qp}
        12 0 biquad2 xx1i_ {v1qp v1qn v1in v1ip}      12 1 biquad2 xx1q_ {v1ip v1in v1qp v1qn}
        13 0 biquad2 xx2i_ {outqp outqn outin outip}  13 1 biquad2 xx2q_ {outip outin outqp outqn}
    }

    # Model nodes with their cell and net pair, for the capacitor census
    variable capacitor_nodes {
        0 preamp outp outn      1 preamp outp outn
        2 biquad1 v1ip v1in     3 biquad1 v1qp v1qn
        4 biquad1 outip outin   5 biquad1 outqp outqn
        6 biquad2 v1ip v1in     7 biquad2 v1qp v1qn
        8 biquad2 outip outin   9 biquad2 outqp outqn
    }
}

namespace eval model {
    variable vctrl_points 28
    variable tone 2.5e6
}

# Compile the model and its testbench at a step (ns) into an image in a folder
proc modelrun::compile {folder step} {
    variable root
    set image [file join $folder model_step$step.vvp]
    exec iverilog -g2012 -Pbench.STEP=$step -o $image \
        [file join $root model complex_filter.sv] [file join $root model bench.sv] 2>@1
    return $image
}

# Write the tone lines that the testbench reads
proc modelrun::write_tones {path tones} {
    set channel [open $path w]
    puts $channel [join $tones \n]
    close $channel
}

# Read a testbench record as times and the I and Q outputs
proc modelrun::outputs {path} {
    set table [measure::read_table $path]
    return [dict create times [measure::column $table time] vi [measure::column $table out_i] vq [measure::column $table out_q]]
}

# Netlist census

# Parse SPICE text into subcircuits, each as its ports and its lines of words
proc modelrun::parse_netlist {text} {
    set text [string tolower $text]
    regsub -all {\n\+} $text " " text
    set definitions [dict create]
    set current ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        switch -- [lindex $words 0] {
            .subckt {
                if {$current ne ""} {
                    error "model: subcircuit [lindex $words 1] starts inside $current"
                }
                set current [lindex $words 1]
                set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
                dict set definitions $current [dict create ports $ports lines {}]
            }
            .ends {
                if {$current eq ""} {
                    error "model: .ends outside a subcircuit"
                }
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
    if {$current ne ""} {
        error "model: subcircuit $current has no .ends"
    }
    return $definitions
}

proc modelrun::read_cells {paths} {
    set definitions [dict create]
    foreach path $paths {
        set channel [open $path r]
        set definitions [dict merge $definitions [parse_netlist [read $channel]]]
        close $channel
    }
    return $definitions
}

# Instances of a subcircuit in a cell, as name and nets
proc modelrun::instances {definitions cell subckt} {
    if {![dict exists $definitions $cell]} {
        error "model: the netlists hold no subcircuit $cell"
    }
    set result {}
    foreach words [dict get $definitions $cell lines] {
        if {[string index [lindex $words 0] 0] ne "x"} {
            continue
        }
        lassign [filter::instance_parts $words] instance nets model
        if {$model eq $subckt} {
            lappend result $instance $nets
        }
    }
    return $result
}

# Count the gm units of every array by name prefix, and stop on a unit whose nets or name fit no array.
proc modelrun::count_units {definitions} {
    variable arrays
    set counts [dict create]
    set claimed [dict create]
    foreach {array path cell prefix nets} $arrays {
        set count 0
        foreach {instance unit_nets} [instances $definitions $cell gm_unit] {
            if {![regexp "^${prefix}\[0-9\]+\$" $instance]} {
                continue
            }
            if {[lrange $unit_nets 0 3] ne $nets} {
                error "model: $cell $instance has inputs and outputs [lrange $unit_nets 0 3], not $nets"
            }
            incr count
            dict set claimed $cell.$instance 1
        }
        if {$count == 0} {
            error "model: $cell has no gm units named $prefix*"
        }
        dict set counts $array $path $count
    }
    foreach cell [lsort -unique [lmap {array path cell prefix nets} $arrays {set cell}]] {
        foreach {instance unit_nets} [instances $definitions $cell gm_unit] {
            if {![dict exists $claimed $cell.$instance]} {
                error "model: $cell $instance belongs to no array of the model"
            }
        }
    }
    return $counts
}

# Count the capacitor units of every node and bank group, and stop on a unit on no node.
proc modelrun::count_capacitors {definitions} {
    variable capacitor_nodes
    set result [dict create]

    # Bank: fixed units across p n, then the units and switches of each group
    set fixed_in_bank 0
    set groups {0 0 0}
    set switches {0 0 0}
    foreach {instance nets} [instances $definitions cap_bank cap_unit] {
        set pair [lrange $nets 0 1]
        if {$pair eq {p n}} {
            incr fixed_in_bank
        } elseif {[regexp {^g([0-2])p g([0-2])n$} $pair -> k other] && $k == $other} {
            lset groups $k [expr {[lindex $groups $k] + 1}]
        } else {
            error "model: cap_bank $instance sits on $pair, on no plate or group"
        }
    }
    foreach {instance nets} [instances $definitions cap_bank cap_switch] {
        if {[lrange $nets 0 1] ne {p n} || ![regexp {^g([0-2])p g([0-2])n$} [lrange $nets 2 3] -> k other] || $k != $other} {
            error "model: cap_bank $instance switches [lrange $nets 0 3], not p n to a group"
        }
        lset switches $k [expr {[lindex $switches $k] + 1}]
    }
    for {set k 0} {$k < 3} {incr k} {
        if {[lindex $groups $k] == 0 || [lindex $switches $k] == 0} {
            error "model: cap_bank group $k has [lindex $groups $k] units and [lindex $switches $k] switches"
        }
    }
    dict set result group_units $groups
    dict set result group_switches $switches

    # Nodes: banks, whole units and half units across each net pair
    set claimed [dict create]
    foreach {node cell p n} $capacitor_nodes {
        set counts [dict create cap_bank 0 cap_unit 0 cap_half 0]
        foreach subckt {cap_bank cap_unit cap_half} {
            foreach {instance nets} [instances $definitions $cell $subckt] {
                if {[lsort [lrange $nets 0 1]] eq [lsort [list $p $n]]} {
                    dict incr counts $subckt
                    dict set claimed $cell.$instance 1
                }
            }
        }
        dict set result node $node banks [dict get $counts cap_bank]
        dict set result node $node fixed_units [expr {[dict get $counts cap_unit] + $fixed_in_bank * [dict get $counts cap_bank]}]
        dict set result node $node half_units [dict get $counts cap_half]
    }
    foreach cell [lsort -unique [lmap {node cell p n} $capacitor_nodes {set cell}]] {
        foreach subckt {cap_bank cap_unit cap_half} {
            foreach {instance nets} [instances $definitions $cell $subckt] {
                if {![dict exists $claimed $cell.$instance]} {
                    error "model: $cell $instance sits on [lrange $nets 0 1], on no node of the model"
                }
            }
        }
    }
    return $result
}

# Parameter lines of the unit and capacitor counts
proc modelrun::count_lines {units capacitors} {
    set lines {}
    dict for {array paths} $units {
        dict for {path count} $paths {
            lappend lines "units $array $path 0 $count"
        }
    }
    dict for {node counts} [dict get $capacitors node] {
        foreach name {fixed_units half_units banks} {
            lappend lines "$name $node 0 0 [dict get $counts $name]"
        }
    }
    foreach name {group_units group_switches} {
        set k 0
        foreach count [dict get $capacitors $name] {
            lappend lines "$name $k 0 0 $count"
            incr k
        }
    }
    return $lines
}

# Monte Carlo draws

# Standard normal draw by Box-Muller, from Tcl's seeded rand()
proc modelrun::normal {} {
    set u [expr {rand()}]
    while {$u <= 0.0} {
        set u [expr {rand()}]
    }
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1.0) * rand())}]
}

# Mismatch lines of one sample: every array of every path draws sigma / sqrt(n) for its n units.
# sigmas holds gm and the capacitors as relative sigmas of one unit, gout in S.
proc modelrun::mismatch_lines {units capacitors sigmas} {
    foreach name {gm gout cu ch} {
        if {![dict exists $sigmas $name]} {
            error "model: no sigma of $name for the Monte Carlo"
        }
        measure::require_finite [dict get $sigmas $name] "sigma of $name"
    }
    set lines {}
    dict for {array paths} $units {
        dict for {path count} $paths {
            set root_count [expr {sqrt(double($count))}]
            lappend lines [format "gm_error %d %d 0 %.9g" $array $path [expr {[normal] * [dict get $sigmas gm] / $root_count}]]
            lappend lines [format "gout_error %d %d 0 %.9g" $array $path [expr {[normal] * [dict get $sigmas gout] / $root_count}]]
        }
    }

    # Capacitor arrays: the bank groups 0 to 2, the fixed units (3) and the half units (4)
    dict for {node counts} [dict get $capacitors node] {
        set banks [dict get $counts banks]
        set arrays {}
        for {set k 0} {$k < 3} {incr k} {
            lappend arrays $k [expr {$banks * [lindex [dict get $capacitors group_units] $k]}] cu
        }
        lappend arrays 3 [dict get $counts fixed_units] cu 4 [dict get $counts half_units] ch
        foreach {index count sigma} $arrays {
            if {$count > 0} {
                lappend lines [format "cap_error %d %d 0 %.9g" $node $index \
                                   [expr {[normal] * [dict get $sigmas $sigma] / sqrt(double($count))}]]
            }
        }
    }
    return $lines
}

# Read the count lines of a parameter file back as the census that made them
proc modelrun::read_counts {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set units [dict create]
    set capacitors [dict create group_units {} group_switches {} node [dict create]]
    foreach line [split $text \n] {
        lassign $line name i j k value
        switch -- $name {
            units {
                dict set units $i $j [expr {int($value)}]
            }
            fixed_units - half_units - banks {
                dict set capacitors node $i $name $value
            }
            group_units - group_switches {
                dict set capacitors $name [linsert [dict get $capacitors $name] $i [expr {int($value)}]]
            }
        }
    }
    if {[dict size $units] == 0 || [dict size [dict get $capacitors node]] == 0} {
        error "model: $path holds no unit or capacitor counts"
    }
    return [list $units $capacitors]
}

# Rejection at the centre and image response over a grid, from the magnitudes of the four responses there.
# The image response is the image-side gain at each frequency against the same output's signal-side gain
# at the centre, the larger of I and Q, in dB.
proc modelrun::image_summary {frequencies centre HIplus HQplus HIminus HQminus} {
    set rejections {}
    set references {}
    foreach plus [list $HIplus $HQplus] minus [list $HIminus $HQminus] {
        set reference [measure::interp $frequencies $plus $centre]
        lappend rejections [measure::ratio_db $reference [measure::interp $frequencies $minus $centre]]
        lappend references $reference
    }
    set image {}
    foreach frequency $frequencies {
        set levels {}
        foreach minus [list $HIminus $HQminus] reference $references {
            lappend levels [measure::ratio_db [measure::interp $frequencies $minus $frequency] $reference]
        }
        lappend image [tcl::mathfunc::max {*}$levels]
    }
    return [dict create rejection_db [measure::worse_of $rejections] image_db $image]
}

# IM3 split

# Distortion terms as the model's plusargs name them, sections as plusarg masks, and the node pair
# at each section's output, each with its label in the split's table
namespace eval model {
    variable im3_terms {
        g3 "g3 (unit's cubic)"
        alpha "alpha (gm against input common mode)"
        k2 "k2 (common mode from the unit inputs)"
        k2o "k2o (common mode from the unit outputs)"
        gout3 "gout3 (output conductance cubic)"
        cap_cm "Ccm (capacitance against plate common mode)"
        cap_v2 "Cv2 (capacitance against differential)"
    }
    variable im3_sections {preamp 1 biquad1 2 biquad2 4}
    variable section_nodes {
        preamp {0 1} "the preamp output"
        biquad1_v1 {2 3} "biquad1's first node"
        biquad1 {4 5} "biquad1's output"
        biquad2_v1 {6 7} "biquad2's first node"
        biquad2 {8 9} "the filter output"
    }
}

# Figure name and label of every case of the split, in the order of its table
proc model::im3_split_cases {} {
    variable im3_terms
    variable im3_sections
    variable section_nodes
    set cases [list im3_all_dbc "all terms"]
    foreach {term label} $im3_terms {
        lappend cases im3_without_${term}_dbc "without $label"
    }
    foreach {section mask} $im3_sections {
        lappend cases im3_only_${section}_dbc "$section terms alone"
    }
    foreach {section pair label} $section_nodes {
        lappend cases im3_at_${section}_dbc "at $label"
    }
    return $cases
}

# Block simulations

# Plate bias points of the capacitor distortion: name, common-mode shift and differential (V)
namespace eval model {
    variable plate_points {
        cm_down -0.05 0   cm_up 0.05 0
        d0 0 -0.3   d1 0 -0.2   d2 0 -0.1   d4 0 0.1   d5 0 0.2   d6 0 0.3
    }
    variable plate_differentials {-0.3 -0.2 -0.1 0.0 0.1 0.2 0.3}
}

# Capacitance of the unit and of the half unit at each plate bias point, into the const plot at index const.k
proc model::plate_lines {} {
    return [join [bias_point_lines {cu vcp vcn ch vhp vhn} "" const.k "  "] \n]
}

# Capacitance of the switches at each plate bias point
proc model::switch_lines {} {
    variable plate_points
    set lines [list "setplot const"]
    foreach {name shift diff} $plate_points {
        lappend lines "let switch_on_$name = 0" "let switch_off_$name = 0"
    }
    lappend lines "let switch_on_common = 0" "let switch_off_common = 0"
    lappend lines {*}[bias_point_lines {on vsp vsn off vfp vfn} switch_ 0 ""]
    return [join $lines \n]
}

# Read each {kind plus minus} pair's differential capacitance at every plate bias point, then its
# common-mode capacitance with both plates driven together, into const.PREFIXKIND_POINT[INDEX]
proc model::bias_point_lines {kinds prefix index indent} {
    variable plate_points
    variable tone
    set lines {}
    foreach {name shift diff} $plate_points {
        lappend lines "${indent}alter vcc dc = $shift" "${indent}alter vcd dc = $diff" "${indent}ac lin 1 $tone $tone"
        foreach {kind plus minus} $kinds {
            lappend lines "${indent}let const.$prefix${kind}_$name\[$index\] = real(imag(-(i($plus) - i($minus))/2)/(2*pi*$tone))"
        }
    }
    lappend lines "${indent}alter vcc dc = 0" "${indent}alter vcd dc = 0"

    # both plates driven together for the common-mode capacitance
    lappend lines {*}[common_drive 1 0] "${indent}ac lin 1 $tone $tone"
    foreach {kind plus minus} $kinds {
        lappend lines "${indent}let const.$prefix${kind}_common\[$index\] = real(imag(-(i($plus) + i($minus)))/(2*pi*$tone))"
    }
    lappend lines {*}[common_drive 0.5 180]
    return $lines
}

# Set the n plate sources to a magnitude and phase, with the p plates at the same magnitude
proc model::common_drive {magnitude phase} {
    set lines {}
    foreach {plus minus} {vcp vcn vhp vhn vsp vsn vfp vfn} {
        lappend lines "  alter $plus acmag = $magnitude" "  alter $minus acmag = $magnitude" "  alter $minus acphase = $phase"
    }
    return $lines
}

proc model::plate_vectors {} {
    variable plate_points
    variable vctrl_points
    set lines {}
    foreach kind {cu ch} {
        foreach {name shift diff} $plate_points {
            lappend lines "let ${kind}_$name = vector($vctrl_points)"
        }
        lappend lines "let ${kind}_common = vector($vctrl_points)"
    }
    return [join $lines \n]
}

proc model::plate_echoes {} {
    variable plate_points
    set lines {}
    foreach kind {cu ch} {
        foreach {name shift diff} $plate_points {
            lappend lines "echo \$&${kind}_$name > ${kind}_$name.txt"
        }
        lappend lines "echo \$&${kind}_common > ${kind}_common.txt"
    }
    return [join $lines \n]
}

# Change of a capacitance per volt of plate common mode, and per square volt of differential from an even fit
proc model::plate_terms {at_zero values} {
    variable plate_points
    variable plate_differentials
    set by_name [dict create d3 $at_zero]
    foreach {name shift diff} $plate_points value $values {
        dict set by_name $name $value
    }
    set cm [expr {([dict get $by_name cm_up] - [dict get $by_name cm_down]) / 0.1}]
    set curve [lmap name {d0 d1 d2 d3 d4 d5 d6} {dict get $by_name $name}]
    set v2 [lindex [measure::even_quartic_fit $plate_differentials $curve] 0]
    return [list $cm $v2]
}

# Switches, capacitor unit and half unit at the plate bias points, in a deck of their own, because the
# units' operating point takes gmin stepping at almost every analysis and would slow the 250 points tenfold
proc model::plates {index supply trip} {
    variable vctrl_points
    variable tone
    set fix [join [lmap name [filter::well_diode_models cap_half xch] {set name "altermod $name tlevc=1"}] \n]
    set body [string map [list @SUPPLY $supply @TRIP $trip @POINTS $vctrl_points @F $tone @WELLS $fix \
                              @PLATES [plate_lines] @SWITCHES [switch_lines] @VECTORS [plate_vectors] @ECHOES [plate_echoes]] {
vs vdd 0 dc @SUPPLY
vbias bias 0 dc @TRIP

* plates about the trip point, with a differential and a common-mode shift
vcc cshift bias dc 0
vcd cdiff 0 dc 0
ecp cpx cshift cdiff 0 0.5
ecn cnx cshift cdiff 0 -0.5

* group switch, on with its group side open, and off with the group side held
vsp sp cpx dc 0 ac 0.5
vsn sn cnx dc 0 ac 0.5 180
xson sp sn sup sun vdd 0 bias vdd 0 cap_switch
vfp fp cpx dc 0 ac 0.5
vfn fn cnx dc 0 ac 0.5 180
xsoff fp fn fup fun 0 vdd bias vdd 0 cap_switch

* capacitor unit and half unit
vcp cp cpx dc 0 ac 0.5
vcn cn cnx dc 0 ac 0.5 180
vc vctrl 0 dc 1.65
xcu cp cn vctrl 0 cap_unit
vhp hp cpx dc 0 ac 0.5
vhn hn cnx dc 0 ac 0.5 180
xch hp hn vctrl 0 cap_half

.control
@WELLS
* switches at each point, kept in the const plot that every analysis leaves in place
@SWITCHES
setplot const
echo $&switch_on_cm_down $&switch_on_cm_up $&switch_on_d0 $&switch_on_d1 $&switch_on_d2 $&switch_on_d4 $&switch_on_d5 $&switch_on_d6 > switch_on.txt
echo $&switch_off_cm_down $&switch_off_cm_up $&switch_off_d0 $&switch_off_d1 $&switch_off_d2 $&switch_off_d4 $&switch_off_d5 $&switch_off_d6 > switch_off.txt
echo $&switch_on_common $&switch_off_common > switch_common.txt

* sweep vctrl with every point at each step
setplot const
@VECTORS
let k = 0
while const.k < @POINTS
  alter vc dc = 0.3 + 0.1*const.k
@PLATES
  let const.k = const.k + 1
end
setplot const
@ECHOES
.endc}]
    return [filter::run model_plates$index $body {cap_unit xcu}]
}

# Unit, group switch, capacitor unit and half unit at one supply: transfer and output sweeps, port figures
# at 2.5 MHz, capacitance and loss over vctrl, and the change of each capacitance with its plate voltages
proc model::blocks {index supply} {
    variable vctrl_points
    variable tone
    variable plate_points
    set fix [join [lmap name [filter::well_diode_models cap_half xch] {set name "altermod $name tlevc=1"}] \n]
    set body [string map [list @SUPPLY $supply @POINTS $vctrl_points @F $tone @WELLS $fix] {
vs vdd 0 dc @SUPPLY

* trip point from a unit with all four pins tied
xtrip trip trip trip trip vdd 0 gm_unit
ebias bias 0 trip 0 1

* transfer: differential input about the trip point or a shifted common mode, outputs held at the trip point
vshift shift bias dc 0 ac 1
vdiff diff 0 dc 0 ac 1
ep gip shift diff 0 0.5
en gin shift diff 0 -0.5
vop gop bias 0
von gon bias 0
xgm gip gin gop gon vdd 0 gm_unit

* output port driven differentially, inputs held at the trip point
vdop dop bias dc 0 ac 0.5
vdon don bias dc 0 ac 0.5 180
vdip dip bias 0
vdin din bias 0
xdm dip din dop don vdd 0 gm_unit

* outputs driven together, inputs at the trip point
vcmo cmo bias dc 0 ac 1
xcm bias bias cmo cmo vdd 0 gm_unit

* differential output swept about the trip point, inputs at the trip point
vodiff odiff 0 dc 0
eoutp oupx bias odiff 0 0.5
eoutn ounx bias odiff 0 -0.5
voutp oup oupx 0
voutn oun ounx 0
xout bias bias oup oun vdd 0 gm_unit

* group switch, on with its group side open, and off with the group side held
vsp sp bias dc 0 ac 0.5
vsn sn bias dc 0 ac 0.5 180
xson sp sn sup sun vdd 0 bias vdd 0 cap_switch
vfp fp bias dc 0 ac 0.5
vfn fn bias dc 0 ac 0.5 180
xsoff fp fn fup fun 0 vdd bias vdd 0 cap_switch

* capacitor unit and half unit with their plates at the trip point
vcp cp bias dc 0 ac 0.5
vcn cn bias dc 0 ac 0.5 180
vc vctrl 0 dc 1.65
xcu cp cn vctrl 0 cap_unit
vhp hp bias dc 0 ac 0.5
vhn hn bias dc 0 ac 0.5 180
xch hp hn vctrl 0 cap_half

.control
@WELLS
set wr_singlescale
set wr_vecnames
op
let trip_v = v(trip)
wrdata trip.dat trip_v

* sweep the differential input at three input common modes
dc vdiff -0.3 0.3 0.01
let current = (i(vop) - i(von))/2
let common = i(vop) + i(von)
wrdata transfer.dat current common
alter vshift dc = 0.05
dc vdiff -0.3 0.3 0.01
let current = (i(vop) - i(von))/2
let common = i(vop) + i(von)
wrdata transfer_up.dat current common
alter vshift dc = -0.05
dc vdiff -0.3 0.3 0.01
let current = (i(vop) - i(von))/2
let common = i(vop) + i(von)
wrdata transfer_down.dat current common
alter vshift dc = 0

* sweep the differential output
dc vodiff -0.3 0.3 0.01
let current = (i(voutp) - i(voutn))/2
let common = i(voutp) + i(voutn)
wrdata output.dat current common

* take the port figures at the signal frequency
ac lin 1 @F @F
let gm = real(i(vop) - i(von))/2
let cm = real(-imag(i(vop) - i(von))/(4*pi*@F))
let cin = real(imag(i(en) - i(ep))/(4*pi*@F))
let gout = real(i(vdon) - i(vdop))/2
let cout = real(imag(i(vdon) - i(vdop))/(4*pi*@F))
let cr = real(imag(i(vdip) - i(vdin))/(4*pi*@F))
let switch_on = real(imag(-i(vsp))/(2*pi*@F))
let switch_off = real(imag(-i(vfp))/(2*pi*@F))
let gcm = real(-i(vcmo))
let cin_common = real(imag(-(i(ep) + i(en)))/(2*pi*@F))
let cout_common = real(imag(-i(vcmo))/(2*pi*@F))
wrdata ports.dat gm cm cin gout cout cr switch_on switch_off gcm cin_common cout_common

* sweep vctrl, keeping the values in the const plot that every analysis leaves in place
setplot const
let cu = vector(@POINTS)
let gu = vector(@POINTS)
let ch = vector(@POINTS)
let gh = vector(@POINTS)
let k = 0
while const.k < @POINTS
  alter vc dc = 0.3 + 0.1*const.k
  ac lin 1 @F @F
  let const.cu[const.k] = real(imag(-i(vcp))/(2*pi*@F))
  let const.gu[const.k] = real(-i(vcp))
  let const.ch[const.k] = real(imag(-i(vhp))/(2*pi*@F))
  let const.gh[const.k] = real(-i(vhp))
  let const.k = const.k + 1
end
setplot const
echo $&cu > cu.txt
echo $&gu > gu.txt
echo $&ch > ch.txt
echo $&gh > gh.txt
.endc}]
    set dir [filter::run model_blocks$index $body {cap_unit xcu}]

    set result [dict create supply $supply]
    dict set result trip [lindex [measure::column [filter::table $dir trip.dat] trip_v] 0]

    # Fit the transfer, and its change with the input common mode
    foreach file {transfer transfer_up transfer_down} {
        set table [filter::table $dir $file.dat]
        set volts [measure::column $table scale]
        dict set fits $file [measure::odd_cubic_fit $volts [measure::column $table current]]
        set middle [expr {[llength $volts] / 2}]
        if {abs([lindex $volts $middle]) > 1e-9} {
            error "model: $file.dat has no point at zero in its middle"
        }
        dict set fits $file.common [lindex [measure::column $table common] $middle]
        dict set fits $file.k2 [lindex [measure::even_quartic_fit $volts [measure::column $table common]] 0]
    }
    lassign [dict get $fits transfer] g1 g3
    dict set result g1 $g1
    dict set result g3 $g3
    dict set result k2 [dict get $fits transfer.k2]
    dict set result alpha [expr {([lindex [dict get $fits transfer_up] 0] - [lindex [dict get $fits transfer_down] 0]) / 0.1}]
    dict set result gcmi [expr {([dict get $fits transfer_up.common] - [dict get $fits transfer_down.common]) / 0.1}]
    set ports [filter::table $dir ports.dat]
    foreach name {gm cm cin gout cout cr switch_on switch_off gcm cin_common cout_common} {
        dict set result $name [lindex [measure::column $ports $name] 0]
    }
    foreach name {cu gu ch gh} {
        dict set result $name [curve_file [file join $dir $name.txt]]
    }

    # Output conductance cubic and common-mode current from the output sweep
    set table [filter::table $dir output.dat]
    set volts [measure::column $table scale]
    dict set result gout3 [expr {-[lindex [measure::odd_cubic_fit $volts [measure::column $table current]] 1]}]
    dict set result k2o [lindex [measure::even_quartic_fit $volts [measure::column $table common]] 0]

    # Distortion of the switches and of the capacitor curves
    set dir [plates $index $supply [dict get $result trip]]
    foreach kind {on off} {
        set values [string trim [modelrun::read_text [file join $dir switch_$kind.txt]]]
        if {[llength $values] != [llength $plate_points] / 3} {
            error "model: switch_$kind.txt holds [llength $values] values, not [expr {[llength $plate_points] / 3}]"
        }
        measure::require_reals $values "switch_$kind.txt"
        lassign [plate_terms [dict get $result switch_$kind] $values] cm v2
        dict set result switch_${kind}_cm $cm
        dict set result switch_${kind}_v2 $v2
    }
    set values [string trim [modelrun::read_text [file join $dir switch_common.txt]]]
    if {[llength $values] != 2} {
        error "model: switch_common.txt holds [llength $values] values, not 2"
    }
    measure::require_reals $values "switch_common.txt"
    lassign $values on off
    dict set result switch_on_common $on
    dict set result switch_off_common $off
    foreach kind {cu ch} {
        set points [lmap {name shift diff} $plate_points {curve_file [file join $dir ${kind}_$name.txt]}]
        set cm_curve {}
        set v2_curve {}
        for {set k 0} {$k < $vctrl_points} {incr k} {
            lassign [plate_terms [lindex [dict get $result $kind] $k] [lmap curve $points {lindex $curve $k}]] cm v2
            lappend cm_curve $cm
            lappend v2_curve $v2
        }
        dict set result ${kind}_cm $cm_curve
        dict set result ${kind}_v2 $v2_curve
        dict set result ${kind}_common [curve_file [file join $dir ${kind}_common.txt]]
    }
    return $result
}

# One curve over vctrl as ngspice echoed it
proc model::curve_file {path} {
    variable vctrl_points
    set channel [open $path r]
    set values [string trim [read $channel]]
    close $channel
    if {[llength $values] != $vctrl_points} {
        error "model: $path holds [llength $values] values, not $vctrl_points"
    }
    measure::require_reals $values "curve in $path"
    return $values
}

# Value of a curve at a vctrl, between the points of the sweep
proc model::curve_at {values vctrl} {
    variable vctrl_points
    set volts {}
    for {set k 0} {$k < $vctrl_points} {incr k} {
        lappend volts [expr {0.3 + 0.1 * $k}]
    }
    return [measure::interp $volts $values $vctrl]
}

# Parallel model runs

# Run jobs a few at a time and return each job's measurement by name. A job is a dict of name, tones
# (tone lines), plusargs (a dict without tones and out) and measure (a command that takes the outputs).
proc modelrun::simulate {folder image parallel jobs} {
    variable running 0
    variable results [dict create]
    variable failures {}
    set queue $jobs
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $parallel && [llength $queue] > 0 && [llength $failures] == 0} {
            launch $folder $image [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        if {$running == 0} {
            break
        }
        vwait [namespace current]::running
    }
    if {[llength $failures] > 0} {
        error "model: [llength $failures] model runs failed:\n[join $failures \n]"
    }
    if {[dict size $results] != [llength $jobs]} {
        error "model: [dict size $results] of [llength $jobs] model runs gave a result"
    }
    return $results
}

proc modelrun::launch {folder image job} {
    variable running
    set name [dict get $job name]
    set tone_file [file join $folder $name.tones]
    write_tones $tone_file [dict get $job tones]
    set out [file join $folder $name.dat]
    set command [list vvp -n $image +tones=$tone_file +out=$out]
    dict for {key value} [dict get $job plusargs] {
        lappend command +$key=$value
    }
    set pipe [open |[concat $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list [namespace current]::collect $folder $pipe $job $out ""]
    incr running
}

proc modelrun::collect {folder pipe job out text} {
    variable running
    variable results
    variable failures
    append text [read $pipe]
    if {![eof $pipe]} {
        fileevent $pipe readable [list [namespace current]::collect $folder $pipe $job $out $text]
        return
    }
    set name [dict get $job name]
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    set channel [open [file join $folder $name.log] w]
    puts -nonewline $channel $text
    close $channel

    # Measure, keeping any failure for the end
    if {$status} {
        lappend failures "$name: vvp failed: $message"
    } elseif {[regexp -nocase -line {^.*(fatal|error).*$} $text line]} {
        lappend failures "$name: $line"
    } elseif {[catch {
        dict set results $name [{*}[dict get $job measure] [outputs $out]]
    } message]} {
        lappend failures "$name: $message"
    } else {
        puts "model: $name done"
    }
    incr running -1
}

# Bench logs

proc modelrun::read_text {path} {
    if {![file readable $path]} {
        error "model: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read "name = value" figures from a bench log
proc modelrun::figures {path names} {
    set text [read_text $path]
    set result [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value]} {
            error "model: $path has no line '$name = ...'"
        }
        dict set result $name [measure::require_finite $value "$name in $path"]
    }
    return $result
}
