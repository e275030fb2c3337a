* Pre-amplifier
.subckt preamp inp inn outp outn vdd vss

* input array, nine units
* Nine over one centres the filter's gain near 10 dB once the damping sits on the second nodes.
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

* wire load: 4.7 fF of output bars in each of the ten units, as a drawn gm tile extracts alone, and about 20 fF of track
cwp outp vss 67f
cwn outn vss 67f
.ends preamp
