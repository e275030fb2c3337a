* Pre-amplifier
.subckt preamp inp inn outp outn vdd vss

* input array, nine units
xin_1 inp inn outp outn vdd vss gm_unit
xin_2 inp inn outp outn vdd vss gm_unit
xin_3 inp inn outp outn vdd vss gm_unit
xin_4 inp inn outp outn vdd vss gm_unit
xin_5 inp inn outp outn vdd vss gm_unit
xin_6 inp inn outp outn vdd vss gm_unit
xin_7 inp inn outp outn vdd vss gm_unit
xin_8 inp inn outp outn vdd vss gm_unit
xin_9 inp inn outp outn vdd vss gm_unit

* diode load, one unit: gain 9
xload_1 outp outn outn outp vdd vss gm_unit

* wire load: 8 fF of output bars in each of the ten drawn units and about 30 fF of track
cwp outp vss 110f
cwn outn vss 110f
.ends preamp
