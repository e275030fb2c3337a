Bank bit select, both selections and delay

vs vdd 0 {vdd}

* self_tune high to 90 ns, then low
* While it is high, applied must pass and bank holds the other level, and the other way round.
vself self_tune 0 pwl(0 {vdd} 90n {vdd} 90.2n 0)
vapplied applied 0 pwl(0 0 20n 0 20.2n {vdd} 60n {vdd} 60.2n 0 100n 0 100.2n {vdd} 120n {vdd} 120.2n 0)
vbank bank 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 120n 0 120.2n {vdd} 160n {vdd} 160.2n 0)

* select, loaded by the bank driver that it feeds
xmux bank applied self_tune out vdd 0 bank_mux
xdriver out sel selb vdd 0 bank_driver

.control
tran 10p 200n

* levels in each selection
meas tran applied_low_v find v(out) at=15n
meas tran applied_high_v find v(out) at=55n
meas tran bank_low_v find v(out) at=115n
meas tran bank_high_v find v(out) at=155n

* delays, input edge to output at half supply
let half = 0.5*v(vdd)
meas tran applied_up when v(applied)=half rise=1 from=19n
meas tran out_up_a when v(out)=half rise=1 from=19n
meas tran applied_down when v(applied)=half fall=1 from=59n
meas tran out_down_a when v(out)=half fall=1 from=59n
meas tran bank_up when v(bank)=half rise=1 from=119n
meas tran out_up_b when v(out)=half rise=1 from=119n
meas tran bank_down when v(bank)=half fall=1 from=159n
meas tran out_down_b when v(out)=half fall=1 from=159n
let applied_rise_ns = 1e9*(out_up_a - applied_up)
let applied_fall_ns = 1e9*(out_down_a - applied_down)
let bank_rise_ns = 1e9*(out_up_b - bank_up)
let bank_fall_ns = 1e9*(out_down_b - bank_down)

echo "applied_low_v = $&applied_low_v"
echo "applied_high_v = $&applied_high_v"
echo "bank_low_v = $&bank_low_v"
echo "bank_high_v = $&bank_high_v"
echo "applied_rise_ns = $&applied_rise_ns"
echo "applied_fall_ns = $&applied_fall_ns"
echo "bank_rise_ns = $&bank_rise_ns"
echo "bank_fall_ns = $&bank_fall_ns"
.endc
.end
