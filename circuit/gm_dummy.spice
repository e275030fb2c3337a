* Transconductor dummy unit
.subckt gm_dummy vdd vss

* the unit's devices, each off on its own rail, for the ends of the drawn rows
xn1 vss vss vss vss sg13_hv_nmos w=1.195u l=5u
xp1 vdd vdd vdd vdd sg13_hv_pmos w=0.595u l=5u
xn2 vss vss vss vss sg13_hv_nmos w=1.195u l=5u
xp2 vdd vdd vdd vdd sg13_hv_pmos w=0.595u l=5u
xn3 vss vss vss vss sg13_hv_nmos w=0.66u l=5u
xp3 vdd vdd vdd vdd sg13_hv_pmos w=0.325u l=5u
xn5 vss vss vss vss sg13_hv_nmos w=0.66u l=5u
xp5 vdd vdd vdd vdd sg13_hv_pmos w=0.325u l=5u
xn4 vss vss vss vss sg13_hv_nmos w=0.67u l=5u
xp4 vdd vdd vdd vdd sg13_hv_pmos w=0.325u l=5u
xn6 vss vss vss vss sg13_hv_nmos w=0.67u l=5u
xp6 vdd vdd vdd vdd sg13_hv_pmos w=0.325u l=5u
.ends gm_dummy
