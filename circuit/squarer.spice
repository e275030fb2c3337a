* Master squarer
.subckt squarer inp inn square vdd vdd_logic vss

* gain stage, one unit
xgain inp inn outp outn vdd vss gm_unit

* rail-to-rail inverters, one on each output for equal loads
* They copy the unit's signal inverter, so that their trip point is the unit's output common mode
* at every corner.
xn1 sq1 outp vss vss sg13_hv_nmos w=1.195u l=5u as=0.406p ad=0.406p ps=3.07u pd=3.07u
xp1 sq1 outp vdd vdd sg13_hv_pmos w=0.595u l=5u as=0.202p ad=0.202p ps=1.87u pd=1.87u
xn1d sq1d outn vss vss sg13_hv_nmos w=1.195u l=5u as=0.406p ad=0.406p ps=3.07u pd=3.07u
xp1d sq1d outn vdd vdd sg13_hv_pmos w=0.595u l=5u as=0.202p ad=0.202p ps=1.87u pd=1.87u

* down-shift on the logic rail
* A thick-oxide inverter takes the 3.3 V swing, so no thin gate sees more than vdd_logic.
xn3 sq3 sq1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3 sq3 sq1 vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* logic buffer
xn4 square sq3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp4 square sq3 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends squarer
