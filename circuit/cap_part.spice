* Two-thirds capacitor unit
.subckt cap_part p n vctrl vss

* MIM halves, two thirds of the unit's area
xm1 p n cap_cmim w=9.06u l=9.06u
xm2 n p cap_cmim w=9.06u l=9.06u

* varactors, 19 of the unit's 29 fingers
xv1 p vctrl n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10
xv2 p vctrl n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=9
.ends cap_part
