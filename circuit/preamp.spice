* Pre-amplifier
.subckt preamp inp inn outp outn sel1 sel2 selb1 selb2 ref vdd vss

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

* output pole on the upper bank bits
* The pole is one load unit's gm against the units' own capacitance, so it rises with gm while the bank does not follow it.
* Fast and cold dice tune at code 2 and above, where 120 fF steps per side bring the pole and the gain back down.
* Code 0 and 1 hold the hot and typical dice, whose pole stays where the noise needs it.
xc1p_1 outp sel1 selb1 ref vss pole_cap
xc1p_2 outp sel1 selb1 ref vss pole_cap
xc1n_1 outn sel1 selb1 ref vss pole_cap
xc1n_2 outn sel1 selb1 ref vss pole_cap
xc2p_1 outp sel2 selb2 ref vss pole_cap
xc2p_2 outp sel2 selb2 ref vss pole_cap
xc2p_3 outp sel2 selb2 ref vss pole_cap
xc2p_4 outp sel2 selb2 ref vss pole_cap
xc2n_1 outn sel2 selb2 ref vss pole_cap
xc2n_2 outn sel2 selb2 ref vss pole_cap
xc2n_3 outn sel2 selb2 ref vss pole_cap
xc2n_4 outn sel2 selb2 ref vss pole_cap
.ends preamp
