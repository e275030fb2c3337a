* Bank bit driver
.subckt bank_driver bank sel selb vdd vss

* input stage, light load on the pin
xn1 bankb bank vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp1 bankb bank vdd vdd sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* true output, 64 main nmos gates of 48 um
xn2 sel bankb vss vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xp2 sel bankb vdd vdd sg13_hv_pmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* complement output, 64 main pmos gates of 12 um
xn3 selb sel vss vss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xp3 selb sel vdd vdd sg13_hv_pmos w=50u l=0.45u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u
.ends bank_driver
