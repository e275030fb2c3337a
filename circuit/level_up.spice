* Level shifter, 1.2 V to 3.3 V
.subckt level_up in out outb vdd vdd_logic vss

* input complement on the logic rail
xnin inb in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpin inb in vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pull-downs, wide because their gates reach only 1.08 V at slow_cold
xnb b in vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xna a inb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross-coupled loads, long and narrow so that the pull-downs win
xpa a b vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb b a vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* keeper on a alone
* It pulls a low as soon as b rises, so the latch comes up off (out low, outb high) while the
* pull-downs are dead with vdd_logic at 0 V. It never fights an input edge, because b is already
* low whenever a must rise.
xnk a b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverters, for about 1 pF of tree gates
xnout out b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpout out b vdd vdd sg13_hv_pmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xnoutb outb a vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpoutb outb a vdd vdd sg13_hv_pmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends level_up
