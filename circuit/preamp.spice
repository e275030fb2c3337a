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

* wire load, with 2 fF for each unit's own output wiring
cwp outp vss 30f
cwn outn vss 30f
.ends preamp
