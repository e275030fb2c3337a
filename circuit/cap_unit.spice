* Integrator capacitor unit
.subckt cap_unit p n vctrl vss

* MIM halves, 160 fF each, plates swapped for equal parasitics
xm1 p n cap_cmim w=10.25u l=10.25u
xm2 n p cap_cmim w=10.25u l=10.25u

* varactors, 0.32 pF differential in all at vctrl 1.65 V and a 1.2 V trip point
* longest gate for the widest C(V)
xv1 p vctrl n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=8
xv2 p vctrl n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=8
xv3 p vctrl n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=9
.ends cap_unit
