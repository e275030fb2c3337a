# Routed timing and checks at one corner
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Worst slack in ns, stopping when nothing is timed so that a broken constraint cannot pass
foreach {name corner_side} {setup_ns max hold_ns min} {
    set slack [sta::worst_slack_cmd $corner_side]
    if {$slack > 1e-3} {
        error "report: no timed path for $name"
    }
    puts [format "%s = %.4f" $name [expr {1e9 * $slack}]]
}

# Slew, capacitance and fanout limits
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew = [sta::max_slew_violation_count]"
puts "max_capacitance = [sta::max_capacitance_violation_count]"
puts "max_fanout = [sta::max_fanout_violation_count]"

# Antennas of the final database
puts "antenna_nets = [check_antennas]"
