* Half capacitor unit
.subckt cap_half p n vctrl vss

* MIM halves, 170 fF each: half the unit's MIM and 76 fF more
* The extra 152 fF across the output tilts the biquads' passband up by about what the preamp's output pole takes off it.
xm1 p n cap_cmim w=10.58u l=10.58u
xm2 n p cap_cmim w=10.58u l=10.58u

* varactors, 15 of the unit's 29 fingers
xv1 p vctrl n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10
xv2 p vctrl n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=5
.ends cap_half
