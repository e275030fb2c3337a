* Capacitor dummy unit
.subckt cap_dummy vss

* the unit's devices with every terminal on vss, for the ends of the drawn rows
xm1 vss vss cap_cmim w=11.09u l=11.09u
xm2 vss vss cap_cmim w=11.09u l=11.09u
xv1 vss vss vss vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10
xv2 vss vss vss vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10
xv3 vss vss vss vss sg13_hv_svaricap w=9.74u l=0.8u Nx=9
.ends cap_dummy
