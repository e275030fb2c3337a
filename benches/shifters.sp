Level shifter and power-good at power-up, trip and delay

* Each case has its own blocks and rails.
* A: vdd_logic at 0 V while vdd rises from 1 to 2 us
* B: vdd at 0 V while vdd_logic rises from 1 to 2 us
* C: vdd_logic up, vdd rises from 20 to 120 us for the rising trip, the input pulses at 130 us,
* then vdd falls from 150 to 250 us for the falling trip
vdd_a vdd_a 0 pwl(0 0 1u 0 2u {vdd})
vlogic_a logic_a 0 0
vdd_b vdd_b 0 0
vlogic_b logic_b 0 pwl(0 0 1u 0 2u {vdd_logic})
vshift vdd_shift 0 pwl(0 0 20u 0 120u {vdd} 150u {vdd} 250u 0)
vpg vdd_pg 0 pwl(0 0 20u 0 120u {vdd} 150u {vdd} 250u 0)
vlogic vdd_logic 0 {vdd_logic}

* input from two logic inverters on vdd_logic, high from 130 to 135 us
vsource source 0 pwl(0 0 130u 0 130.0001u {vdd_logic} 135u {vdd_logic} 135.0001u 0)
xn1 sourceb source 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1 sourceb source vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 in sourceb 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2 in sourceb vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* blocks, each shifter output loaded by 1 pF, the gates of a tap tree level, and pg by 50 fF
xshift_a 0 out_a outb_a vdd_a logic_a 0 level_up
xload_a1 out_a 0 cap_cmim w=25.8u l=25.8u
xload_a2 outb_a 0 cap_cmim w=25.8u l=25.8u
xpg_a pg_a vdd_a logic_a 0 power_good
xload_a3 pg_a 0 cap_cmim w=5.8u l=5.8u

xshift_b 0 out_b outb_b vdd_b logic_b 0 level_up
xload_b1 out_b 0 cap_cmim w=25.8u l=25.8u
xload_b2 outb_b 0 cap_cmim w=25.8u l=25.8u
xpg_b pg_b vdd_b logic_b 0 power_good
xload_b3 pg_b 0 cap_cmim w=5.8u l=5.8u

xshift in out outb vdd_shift vdd_logic 0 level_up
xload1 out 0 cap_cmim w=25.8u l=25.8u
xload2 outb 0 cap_cmim w=25.8u l=25.8u
xpg pg vdd_pg vdd_logic 0 power_good
xload3 pg 0 cap_cmim w=5.8u l=5.8u

.control
tran 10n 250u 0 20n

* case A: every output off, outb high once vdd is up
meas tran out_a_max_v max v(out_a) from=0 to=20u
meas tran outb_a_min_v min v(outb_a) from=2.2u to=20u
meas tran pg_a_max_v max v(pg_a) from=0 to=20u

* case B: with vdd at 0 V every output stays at 0 V
meas tran out_b_max_v max v(out_b) from=0 to=20u
meas tran outb_b_max_v max v(outb_b) from=0 to=20u
meas tran pg_b_max_v max v(pg_b) from=0 to=20u

* case C: trip points, idle currents and delays
let half_logic = 0.5*v(vdd_logic)
let half_vdd = 0.5*v(vdd_shift)
meas tran rise_time when v(pg)=half_logic rise=1 from=20u
meas tran fall_time when v(pg)=half_logic fall=1 from=150u
meas tran pg_rise_v find v(vdd_pg) at=rise_time
meas tran pg_fall_v find v(vdd_pg) at=fall_time
meas tran out_c_max_v max v(out) from=20u to=129u
meas tran pg_current avg i(vpg) from=124u to=126u
meas tran shift_current avg i(vshift) from=124u to=126u
let pg_ua = -1e6*pg_current
let shift_pa = -1e12*shift_current
meas tran in_rise when v(in)=half_logic rise=1 from=129u
meas tran out_rise when v(out)=half_vdd rise=1 from=129u
meas tran in_fall when v(in)=half_logic fall=1 from=134u
meas tran out_fall when v(out)=half_vdd fall=1 from=134u
let delay_rise_ns = 1e9*(out_rise - in_rise)
let delay_fall_ns = 1e9*(out_fall - in_fall)

echo "out_a_max_v = $&out_a_max_v"
echo "outb_a_min_v = $&outb_a_min_v"
echo "pg_a_max_v = $&pg_a_max_v"
echo "out_b_max_v = $&out_b_max_v"
echo "outb_b_max_v = $&outb_b_max_v"
echo "pg_b_max_v = $&pg_b_max_v"
echo "out_c_max_v = $&out_c_max_v"
echo "pg_rise_v = $&pg_rise_v"
echo "pg_fall_v = $&pg_fall_v"
echo "pg_ua = $&pg_ua"
echo "shift_pa = $&shift_pa"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
.endc
.end
