* Half capacitor unit
.subckt cap_half p n vctrl vss

* MIM halves, half the unit's area
xm1 p n cap_cmim w=7.84u l=7.84u
xm2 n p cap_cmim w=7.84u l=7.84u

* varactors, 15 of the unit's 29 fingers
xv1 p vctrl n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10
xv2 p vctrl n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=5
.ends cap_half
