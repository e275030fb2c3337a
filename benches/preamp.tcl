# Pre-amplifier section bench
source [file join [file dirname [file normalize [info script]]] lib filter.tcl]

# Drive each path alone and read both preamp outputs in place, loaded by the first biquad
set body [filter::fixture -code 2 -vctrl 1.65 -inputs [filter::ac_inputs i]]
append body "\n" {
.options klu
.control
set wr_singlescale
set wr_vecnames
ac dec 40 10k 100Meg
let hi = v(xfilter.pip) - v(xfilter.pin)
wrdata preamp_i.dat hi
alter vsrcip acmag = 0
alter vsrcin acmag = 0
alter vsrcqp acmag = 0.5
alter vsrcqn acmag = 0.5
ac dec 40 10k 100Meg
let hq = v(xfilter.pqp) - v(xfilter.pqn)
wrdata preamp_q.dat hq
.endc}
set dir [filter::run preamp $body]

# Take the worse path at each figure
set figures {}
foreach path {i q} {
    set table [filter::table $dir preamp_$path.dat]
    set freqs [measure::column $table scale]
    set values [measure::column $table h$path]
    dict lappend figures gain_low_db [measure::gain_db $freqs $values 10e3]
    foreach f {1.3e6 2.5e6 3.7e6} name {gain_1m3_db gain_2m5_db gain_3m7_db} {
        dict lappend figures $name [measure::gain_db $freqs $values $f]
    }
    dict lappend figures corner_mhz [expr {[measure::lowpass_corner $freqs [measure::magnitudes $values]] / 1e6}]
    dict lappend figures droop_db [expr {[measure::gain_db $freqs $values 1.3e6] - [measure::gain_db $freqs $values 3.7e6]}]
}

# Report
foreach name {gain_low_db gain_1m3_db gain_2m5_db gain_3m7_db corner_mhz} {
    filter::figure $name [measure::worse_of [dict get $figures $name]]
}
filter::figure droop_db [tcl::mathfunc::max {*}[dict get $figures droop_db]]
