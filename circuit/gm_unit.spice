* Nauta transconductor unit
.subckt gm_unit inp inn outp outn vdd vss

* signal inverters
* n twice as wide as p: trip near 1.3 V, nmos near moderate inversion for gm per current
* L 5u: gate area for matching, gate load under 10% of the integrator
xn1 outn inp vss vss sg13_hv_nmos w=1.0u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 outn inp vdd vdd sg13_hv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2 outp inn vss vss sg13_hv_nmos w=1.0u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 outp inn vdd vdd sg13_hv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* common-mode diodes, 0.65 of the signal inverter
xn3 outn outn vss vss sg13_hv_nmos w=0.65u l=5u as=0.22p ad=0.22p ps=1.98u pd=1.98u
xp3 outn outn vdd vdd sg13_hv_pmos w=0.33u l=5u as=0.11p ad=0.11p ps=1.34u pd=1.34u
xn5 outp outp vss vss sg13_hv_nmos w=0.65u l=5u as=0.22p ad=0.22p ps=1.98u pd=1.98u
xp5 outp outp vdd vdd sg13_hv_pmos w=0.33u l=5u as=0.11p ad=0.11p ps=1.34u pd=1.34u

* cross pair, a little stronger than the diodes to cancel the output conductance
xn4 outn outp vss vss sg13_hv_nmos w=0.66u l=5u as=0.22p ad=0.22p ps=2.0u pd=2.0u
xp4 outn outp vdd vdd sg13_hv_pmos w=0.33u l=5u as=0.11p ad=0.11p ps=1.34u pd=1.34u
xn6 outp outn vss vss sg13_hv_nmos w=0.66u l=5u as=0.22p ad=0.22p ps=2.0u pd=2.0u
xp6 outp outn vdd vdd sg13_hv_pmos w=0.33u l=5u as=0.11p ad=0.11p ps=1.34u pd=1.34u

* wire load
cwp outp vss 2f
cwn outn vss 2f
.ends gm_unit
