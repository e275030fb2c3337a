* Switch dummy
.subckt switch_dummy vdd vss

* the switch's devices, each off on its own rail, for the ends of the drawn rows
xnp vss vss vss vss sg13_hv_nmos w=48u l=0.45u ng=4
xqp vdd vdd vdd vdd sg13_hv_pmos w=12u l=0.45u ng=2
xnn vss vss vss vss sg13_hv_nmos w=48u l=0.45u ng=4
xqn vdd vdd vdd vdd sg13_hv_pmos w=12u l=0.45u ng=2
xnhp vss vss vss vss sg13_hv_nmos w=1u l=0.45u
xqhp vdd vdd vdd vdd sg13_hv_pmos w=1u l=0.45u
xnhn vss vss vss vss sg13_hv_nmos w=1u l=0.45u
xqhn vdd vdd vdd vdd sg13_hv_pmos w=1u l=0.45u
.ends switch_dummy
