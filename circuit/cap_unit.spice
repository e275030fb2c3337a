* Integrator capacitor unit
.subckt cap_unit p n vctrl vss

* MIM halves, 250 fF each, plates swapped for equal parasitics
xm1 p n cap_cmim w=12.85u l=12.85u
xm2 n p cap_cmim w=12.85u l=12.85u

* varactors, 166 fF differential each at vctrl 1.65 V, longest gate for widest C(V)
xv1 p vctrl n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10
xv2 p vctrl n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10
xv3 p vctrl n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10
.ends cap_unit
