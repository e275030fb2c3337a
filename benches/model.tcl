# Real-number model against the transistors
source [file join [file dirname [file normalize [info script]]] lib filter.tcl]
source [file join [file dirname [file normalize [info script]]] lib model.tcl]

namespace eval model {
    variable supply_offsets {-0.05 0.0 0.05}
    variable vctrl_points 28
    variable tone 2.5e6
    variable tone_peak 1e-3
    variable settle_us 6.0
    variable stop_us 10.0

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

# Block simulations

# Unit, group switch and capacitor unit at one supply: transfer sweep, port figures at 2.5 MHz, C over vctrl
proc model::blocks {index supply} {
    variable vctrl_points
    variable tone
    set body [string map [list @SUPPLY $supply @POINTS $vctrl_points @F $tone] {
vs vdd 0 dc @SUPPLY

* trip point from a unit with all four pins tied
xtrip trip trip trip trip vdd 0 gm_unit
ebias bias 0 trip 0 1

* transfer: differential input about the trip point or a shifted common mode, outputs held at the trip point
vshift shift bias dc 0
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

* group switch, on with its group side open, and off with the group side held
vsp sp bias dc 0 ac 0.5
vsn sn bias dc 0 ac 0.5 180
xson sp sn sup sun vdd 0 bias vdd 0 cap_switch
vfp fp bias dc 0 ac 0.5
vfn fn bias dc 0 ac 0.5 180
xsoff fp fn fup fun 0 vdd bias vdd 0 cap_switch

* capacitor unit with its plates at the trip point
vcp cp bias dc 0 ac 0.5
vcn cn bias dc 0 ac 0.5 180
vc vctrl 0 dc 1.65
xcu cp cn vctrl 0 cap_unit

.control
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
wrdata ports.dat gm cm cin gout cout cr switch_on switch_off gcm

* sweep vctrl, keeping the values in the const plot that every analysis leaves in place
setplot const
let cu = vector(@POINTS)
let k = 0
while const.k < @POINTS
  alter vc dc = 0.3 + 0.1*const.k
  ac lin 1 @F @F
  let const.cu[const.k] = real(imag(-i(vcp))/(2*pi*@F))
  let const.k = const.k + 1
end
setplot const
echo $&cu > cu.txt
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
    foreach name {gm cm cin gout cout cr switch_on switch_off gcm} {
        dict set result $name [lindex [measure::column $ports $name] 0]
    }
    set channel [open [file join $dir cu.txt] r]
    set cu [string trim [read $channel]]
    close $channel
    if {[llength $cu] != $vctrl_points} {
        error "model: cu.txt holds [llength $cu] values, not $vctrl_points"
    }
    measure::require_reals $cu "capacitor unit sweep"
    dict set result cu $cu
    return $result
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

# Differential capacitance of a net pair: the floating part plus a quarter of each side's load
proc model::pair_capacitance {census p n} {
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
    return [expr {$floating + $sides / 4.0}]
}

# Parameter file

proc model::write_parameters {path blocks census} {
    variable nodes
    variable bank_groups
    set lines {}
    set index 0
    foreach block $blocks {
        foreach name {supply trip g1 g3 gout cin cout cm cr alpha k2 gcmi gcm switch_on switch_off} {
            lappend lines "$name $index 0 0 [dict get $block $name]"
        }
        set k 0
        foreach c [dict get $block cu] {
            lappend lines "cu $index $k 0 $c"
            incr k
        }
        incr index
    }

    # Wiring, and the rated load on the last integrator
    set load [expr {[spice_value $filter::load_farad] / 2.0}]
    foreach {node side p n} $nodes {
        set c [pair_capacitance $census $p $n]
        if {$node >= 8} {
            set c [expr {$c + $load}]
        }
        lappend lines "wiring $node 0 0 $c"
        puts [format "model: node %d (%s) wiring %.1f fF" $node $side [expr {$c * 1e15}]]
    }
    foreach {node prefix} $bank_groups {
        for {set k 0} {$k < 3} {incr k} {
            set c [pair_capacitance $census ${prefix}_g${k}p ${prefix}_g${k}n]
            lappend lines "group_wiring $node $k 0 $c"
        }
    }

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Model runs

proc model::run {image name parameters code vctrl tones args} {
    variable settle_us
    variable stop_us
    set dir [filter::setting DIR]
    set tone_file [file join $dir $name.tones]
    modelrun::write_tones $tone_file $tones
    set out [file join $dir $name.dat]
    puts "run: model $name"
    exec vvp -n $image +params=$parameters +tones=$tone_file +out=$out +code=$code +vctrl=$vctrl \
        +vdd=[filter::vdd] +start_us=0 +stop_us=[expr {$stop_us + 0.1}] {*}$args > [file join $dir $name.log] 2>@1
    return [modelrun::outputs $out]
}

# Gain at the tone, the worse of I and Q
proc model::gain_db {outputs} {
    variable tone
    variable tone_peak
    variable settle_us
    variable stop_us
    set gains {}
    foreach path {vi vq} {
        set amplitude [measure::tone_amplitude [dict get $outputs times] [dict get $outputs $path] $tone \
                           [expr {$settle_us * 1e-6}] [expr {$stop_us * 1e-6}]]
        lappend gains [measure::db [expr {$amplitude / $tone_peak}]]
    }
    return [measure::worse_of $gains]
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
    puts [format "model: cin %.2f cout %.2f cm %.2f cr %.2f switch on %.1f off %.1f cu %.1f to %.1f fF" \
              {*}[lmap name {cin cout cm cr switch_on switch_off} {expr {[dict get $block $name] * 1e15}}] \
              [expr {[lindex [dict get $block cu] 0] * 1e15}] [expr {[lindex [dict get $block cu] end] * 1e15}]]
    lappend blocks $block
    incr index
}

# Wiring of every node from the netlists
set census [model::capacitors [filter::read_subcircuits] complex_filter "" [dict create]]
set parameters [file join [filter::setting DIR] model.params]
model::write_parameters $parameters $blocks $census

# Transistors: tune, then the gain at 2.5 MHz
set tuned [filter::tune model]
set code [dict get $tuned code]
set vctrl [dict get $tuned vctrl]
set response [filter::response model_final $code $vctrl 2.3e6 2.7e6 5]
set transistor_db [measure::worse_of [list \
    [measure::gain_db [dict get $response freqs] [dict get $response HIplus] $model::tone] \
    [measure::gain_db [dict get $response freqs] [dict get $response HQplus] $model::tone]]]

# Model at the same code and vctrl, and at half the step
set tone [list "$model::tone $model::tone_peak 1 0"]
set dir [filter::setting DIR]
set model_db [model::gain_db [model::run [modelrun::compile $dir 1.0] model_step1 $parameters $code $vctrl $tone]]
set half_db [model::gain_db [model::run [modelrun::compile $dir 0.5] model_step0.5 $parameters $code $vctrl $tone]]

# Report
filter::figure code $code
filter::figure vctrl_v $vctrl
filter::figure transistor_gain_db $transistor_db
filter::figure gain_db $model_db
filter::figure gain_error_db [expr {abs($model_db - $transistor_db)}]
filter::figure step_change_db [expr {abs($half_db - $model_db)}]
