* Pre-amplifier
.subckt preamp inp inn outp outn vdd vss

* input array, ten units
* The tenth unit buys back the gain and noise that the drawn core's wiring takes from the output pole.
xin_1 inp inn outp outn vdd vss gm_unit
xin_2 inp inn outp outn vdd vss gm_unit
xin_3 inp inn outp outn vdd vss gm_unit
xin_4 inp inn outp outn vdd vss gm_unit
xin_5 inp inn outp outn vdd vss gm_unit
xin_6 inp inn outp outn vdd vss gm_unit
xin_7 inp inn outp outn vdd vss gm_unit
xin_8 inp inn outp outn vdd vss gm_unit
xin_9 inp inn outp outn vdd vss gm_unit
xin_10 inp inn outp outn vdd vss gm_unit

* diode load, one unit: gain 10
xload_1 outp outn outn outp vdd vss gm_unit

* wire load: 4.7 fF of output bars in each of the eleven units, as a drawn gm tile extracts alone, and about 20 fF of track
cwp outp vss 72f
cwn outn vss 72f
.ends preamp
