* Nauta transconductor unit
.subckt gm_unit inp inn outp outn vdd vss

* signal inverters
* nmos twice as wide as the pmos: trip near 1.19 V with both devices well in strong inversion
* A stronger n skew gains gm per current but costs about 10 dB of IM3.
* L 5u: gate area for matching
xn1 outn inp vss vss sg13_hv_nmos w=1.17u l=5u as=0.398p ad=0.398p ps=3.02u pd=3.02u
xp1 outn inp vdd vdd sg13_hv_pmos w=0.585u l=5u as=0.199p ad=0.199p ps=1.85u pd=1.85u
xn2 outp inn vss vss sg13_hv_nmos w=1.17u l=5u as=0.398p ad=0.398p ps=3.02u pd=3.02u
xp2 outp inn vdd vdd sg13_hv_pmos w=0.585u l=5u as=0.199p ad=0.199p ps=1.85u pd=1.85u

* common-mode diodes, 0.55 of the signal inverter
* Below about 0.5 the common-mode loop gain around each biquad reaches one.
xn3 outn outn vss vss sg13_hv_nmos w=0.645u l=5u as=0.219p ad=0.219p ps=1.97u pd=1.97u
xp3 outn outn vdd vdd sg13_hv_pmos w=0.32u l=5u as=0.109p ad=0.109p ps=1.32u pd=1.32u
xn5 outp outp vss vss sg13_hv_nmos w=0.645u l=5u as=0.219p ad=0.219p ps=1.97u pd=1.97u
xp5 outp outp vdd vdd sg13_hv_pmos w=0.32u l=5u as=0.109p ad=0.109p ps=1.32u pd=1.32u

* cross pair, 1.5 % stronger than the diodes to cancel the output conductance
xn4 outn outp vss vss sg13_hv_nmos w=0.655u l=5u as=0.222p ad=0.222p ps=1.99u pd=1.99u
xp4 outn outp vdd vdd sg13_hv_pmos w=0.32u l=5u as=0.109p ad=0.109p ps=1.32u pd=1.32u
xn6 outp outn vss vss sg13_hv_nmos w=0.655u l=5u as=0.222p ad=0.222p ps=1.99u pd=1.99u
xp6 outp outn vdd vdd sg13_hv_pmos w=0.32u l=5u as=0.109p ad=0.109p ps=1.32u pd=1.32u

.ends gm_unit
