* Capacitor group switch
.subckt cap_switch p n up un sel selb ref vdd vss

* main gates, 87 ohm at slow_cold for 2 pF per plate; the pmos adds little at 1.6 V, so it stays small
xnp p sel up vss sg13_hv_nmos w=48u l=0.45u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
xqp p selb up vdd sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xnn n sel un vss sg13_hv_nmos w=48u l=0.45u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
xqn n selb un vdd sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* plate hold, minimum size, only keeps the idle plates at ref
xnhp up selb ref vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqhp up sel ref vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnhn un selb ref vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqhn un sel ref vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cap_switch
