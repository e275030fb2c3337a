* Integrator capacitor unit
.subckt cap_unit p n vctrl vss

* MIM halves, 185 fF each, plates swapped for equal parasitics
xm1 p n cap_cmim w=11.09u l=11.09u
xm2 n p cap_cmim w=11.09u l=11.09u

* varactors, 0.37 pF differential in all at vctrl 1.65 V and a 1.19 V trip point
* longest gate for the widest C(V)
xv1 p vctrl n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10
xv2 p vctrl n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10
xv3 p vctrl n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=9
.ends cap_unit
