* Nauta transconductor unit
.subckt gm_unit inp inn outp outn vdd vss

* signal inverters
* nmos twice as wide as the pmos: trip near 1.19 V with both devices well in strong inversion
* Every width is 2 % above the first cut, which spends the power row's margin on noise.
* A stronger n skew gains gm per current but costs about 10 dB of IM3.
* L 5u: gate area for matching
xn1 outn inp vss vss sg13_hv_nmos w=1.195u l=5u as=0.406p ad=0.406p ps=3.07u pd=3.07u
xp1 outn inp vdd vdd sg13_hv_pmos w=0.595u l=5u as=0.202p ad=0.202p ps=1.87u pd=1.87u
xn2 outp inn vss vss sg13_hv_nmos w=1.195u l=5u as=0.406p ad=0.406p ps=3.07u pd=3.07u
xp2 outp inn vdd vdd sg13_hv_pmos w=0.595u l=5u as=0.202p ad=0.202p ps=1.87u pd=1.87u

* common-mode diodes, 0.55 of the signal inverter
* Below about 0.5 the common-mode loop gain around each biquad reaches one.
xn3 outn outn vss vss sg13_hv_nmos w=0.66u l=5u as=0.224p ad=0.224p ps=2.00u pd=2.00u
xp3 outn outn vdd vdd sg13_hv_pmos w=0.325u l=5u as=0.111p ad=0.111p ps=1.33u pd=1.33u
xn5 outp outp vss vss sg13_hv_nmos w=0.66u l=5u as=0.224p ad=0.224p ps=2.00u pd=2.00u
xp5 outp outp vdd vdd sg13_hv_pmos w=0.325u l=5u as=0.111p ad=0.111p ps=1.33u pd=1.33u

* cross pair, 1.5 % stronger than the diodes to cancel the output conductance
xn4 outn outp vss vss sg13_hv_nmos w=0.67u l=5u as=0.228p ad=0.228p ps=2.02u pd=2.02u
xp4 outn outp vdd vdd sg13_hv_pmos w=0.325u l=5u as=0.111p ad=0.111p ps=1.33u pd=1.33u
xn6 outp outn vss vss sg13_hv_nmos w=0.67u l=5u as=0.228p ad=0.228p ps=2.02u pd=2.02u
xp6 outp outn vdd vdd sg13_hv_pmos w=0.325u l=5u as=0.111p ad=0.111p ps=1.33u pd=1.33u

.ends gm_unit
