* Power-good detector
.subckt power_good pg vdd vdd_logic vss

* divider, 5 MOhm of rhigh for 0.66 uA, whose ratio alone sets the trip
xrtop vdd top vss rhigh w=0.5u l=904u
xrhys top d vss rhigh w=0.5u l=68u
xrbot d vss vss rhigh w=0.5u l=718u

* detector, a long nmos against 2.5 MOhm of rppd
* At this overdrive the nmos current hardly moves with temperature, and rppd keeps the load
* current within 10 % over process, so the rising trip stays between 2.44 and 3.03 V where process,
* temperature and resistor corner cross. An rhigh load, at -2300 ppm/K, would lift it at hot.
xrload vdd det vss rppd w=0.5u l=4860u
xndet det d vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* inverter, long channel to keep the crowbar current small near the trip
xninv good det vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpinv good det vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hysteresis, shorts 4 % of the divider once the rail is good, about 0.17 V
xnhys top good d vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* down-shift: hv inverter on the logic rail, whose gate takes the 3.3 V level
xndown goodb good vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdown goodb good vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output inverter, its pull-up fed through an hv nmos on good
* While vdd is at 0 V, good is at 0 V and the hv nmos holds pg off, even while vdd_logic is still
* too low for the hv inverter above to pull goodb up. The lv pmos sits between it and pg, so the
* edge of good does not couple onto pg while vdd_logic is at 0 V.
xnfeed feed good vdd_logic vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpout pg goodb feed vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnout pg goodb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends power_good
