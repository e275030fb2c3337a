* Nauta transconductor unit
.subckt gm_unit inp inn outp outn vdd vss

* signal inverters
xn1 outn inp vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xp1 outn inp vdd vdd sg13_hv_pmos w=3u l=4u as=1.02p ad=1.02p ps=6.7u pd=6.7u
xn2 outp inn vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xp2 outp inn vdd vdd sg13_hv_pmos w=3u l=4u as=1.02p ad=1.02p ps=6.7u pd=6.7u

* common-mode inverters, diode and cross pairs
xn3 outn outn vss vss sg13_hv_nmos w=0.65u l=4u as=0.22p ad=0.22p ps=2u pd=2u
xp3 outn outn vdd vdd sg13_hv_pmos w=1.95u l=4u as=0.66p ad=0.66p ps=4.6u pd=4.6u
xn4 outn outp vss vss sg13_hv_nmos w=0.65u l=4u as=0.22p ad=0.22p ps=2u pd=2u
xp4 outn outp vdd vdd sg13_hv_pmos w=1.95u l=4u as=0.66p ad=0.66p ps=4.6u pd=4.6u
xn5 outp outp vss vss sg13_hv_nmos w=0.65u l=4u as=0.22p ad=0.22p ps=2u pd=2u
xp5 outp outp vdd vdd sg13_hv_pmos w=1.95u l=4u as=0.66p ad=0.66p ps=4.6u pd=4.6u
xn6 outp outn vss vss sg13_hv_nmos w=0.65u l=4u as=0.22p ad=0.22p ps=2u pd=2u
xp6 outp outn vdd vdd sg13_hv_pmos w=1.95u l=4u as=0.66p ad=0.66p ps=4.6u pd=4.6u
.ends gm_unit
