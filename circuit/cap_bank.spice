* Integrator capacitor bank
.subckt cap_bank p n g0p g0n g1p g1n g2p g2n vctrl sel0 sel1 sel2 selb0 selb1 selb2 ref vdd vss

* fixed part, two units
* The biquad adds a third unit beside the bank, or a half unit at an output with the rated load.
xf1 p n vctrl vss cap_unit
xf2 p n vctrl vss cap_unit

* bit 0, one unit
xu0_1 g0p g0n vctrl vss cap_unit
xs0_1 p n g0p g0n sel0 selb0 ref vdd vss cap_switch

* bit 1, two units
xu1_1 g1p g1n vctrl vss cap_unit
xu1_2 g1p g1n vctrl vss cap_unit
xs1_1 p n g1p g1n sel1 selb1 ref vdd vss cap_switch
xs1_2 p n g1p g1n sel1 selb1 ref vdd vss cap_switch

* bit 2, four units
xu2_1 g2p g2n vctrl vss cap_unit
xu2_2 g2p g2n vctrl vss cap_unit
xu2_3 g2p g2n vctrl vss cap_unit
xu2_4 g2p g2n vctrl vss cap_unit
xs2_1 p n g2p g2n sel2 selb2 ref vdd vss cap_switch
xs2_2 p n g2p g2n sel2 selb2 ref vdd vss cap_switch
xs2_3 p n g2p g2n sel2 selb2 ref vdd vss cap_switch
xs2_4 p n g2p g2n sel2 selb2 ref vdd vss cap_switch

.ends cap_bank
