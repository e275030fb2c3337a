* Second complex biquad
.subckt biquad2 inip inin inqp inqn outip outin outqp outqn vctrl sel0 sel1 sel2 selb0 selb1 selb2 ref vdd vss

* I input, n1 = 3, gain 3/5
xini_1 inip inin v1ip v1in vdd vss gm_unit
xini_2 inip inin v1ip v1in vdd vss gm_unit
xini_3 inip inin v1ip v1in vdd vss gm_unit

* I damping on the second node, n2 = 2
xdampi_1 outip outin outin outip vdd vss gm_unit
xdampi_2 outip outin outin outip vdd vss gm_unit

* I forward, n3 = 4
xfwdi_1 v1ip v1in outip outin vdd vss gm_unit
xfwdi_2 v1ip v1in outip outin vdd vss gm_unit
xfwdi_3 v1ip v1in outip outin vdd vss gm_unit
xfwdi_4 v1ip v1in outip outin vdd vss gm_unit

* I feedback, n4 = 5
xfbi_1 outip outin v1in v1ip vdd vss gm_unit
xfbi_2 outip outin v1in v1ip vdd vss gm_unit
xfbi_3 outip outin v1in v1ip vdd vss gm_unit
xfbi_4 outip outin v1in v1ip vdd vss gm_unit
xfbi_5 outip outin v1in v1ip vdd vss gm_unit

* I crossing from Q, inverted, nx1 = 8 and nx2 = 8
xx1i_1 v1qp v1qn v1in v1ip vdd vss gm_unit
xx1i_2 v1qp v1qn v1in v1ip vdd vss gm_unit
xx1i_3 v1qp v1qn v1in v1ip vdd vss gm_unit
xx1i_4 v1qp v1qn v1in v1ip vdd vss gm_unit
xx1i_5 v1qp v1qn v1in v1ip vdd vss gm_unit
xx1i_6 v1qp v1qn v1in v1ip vdd vss gm_unit
xx1i_7 v1qp v1qn v1in v1ip vdd vss gm_unit
xx1i_8 v1qp v1qn v1in v1ip vdd vss gm_unit
xx2i_1 outqp outqn outin outip vdd vss gm_unit
xx2i_2 outqp outqn outin outip vdd vss gm_unit
xx2i_3 outqp outqn outin outip vdd vss gm_unit
xx2i_4 outqp outqn outin outip vdd vss gm_unit
xx2i_5 outqp outqn outin outip vdd vss gm_unit
xx2i_6 outqp outqn outin outip vdd vss gm_unit
xx2i_7 outqp outqn outin outip vdd vss gm_unit
xx2i_8 outqp outqn outin outip vdd vss gm_unit

* I integrating capacitors
* The output's third fixed unit is a half unit, because the rated 0.5 pF per pin adds a third of a unit.
* Its larger MIM leaves the output integrator a little slow, which tilts the passband against the preamp's pole.
xc1i v1ip v1in c1i_g0p c1i_g0n c1i_g1p c1i_g1n c1i_g2p c1i_g2n vctrl sel0 sel1 sel2 selb0 selb1 selb2 ref vdd vss cap_bank
xc2i outip outin c2i_g0p c2i_g0n c2i_g1p c2i_g1n c2i_g2p c2i_g2n vctrl sel0 sel1 sel2 selb0 selb1 selb2 ref vdd vss cap_bank
xf1i v1ip v1in vctrl vss cap_unit
xf2i outip outin vctrl vss cap_half

* Q input, n1 = 3
xinq_1 inqp inqn v1qp v1qn vdd vss gm_unit
xinq_2 inqp inqn v1qp v1qn vdd vss gm_unit
xinq_3 inqp inqn v1qp v1qn vdd vss gm_unit

* Q damping on the second node, n2 = 2
xdampq_1 outqp outqn outqn outqp vdd vss gm_unit
xdampq_2 outqp outqn outqn outqp vdd vss gm_unit

* Q forward, n3 = 4
xfwdq_1 v1qp v1qn outqp outqn vdd vss gm_unit
xfwdq_2 v1qp v1qn outqp outqn vdd vss gm_unit
xfwdq_3 v1qp v1qn outqp outqn vdd vss gm_unit
xfwdq_4 v1qp v1qn outqp outqn vdd vss gm_unit

* Q feedback, n4 = 5
xfbq_1 outqp outqn v1qn v1qp vdd vss gm_unit
xfbq_2 outqp outqn v1qn v1qp vdd vss gm_unit
xfbq_3 outqp outqn v1qn v1qp vdd vss gm_unit
xfbq_4 outqp outqn v1qn v1qp vdd vss gm_unit
xfbq_5 outqp outqn v1qn v1qp vdd vss gm_unit

* Q crossing from I, nx1 = 8 and nx2 = 8
xx1q_1 v1ip v1in v1qp v1qn vdd vss gm_unit
xx1q_2 v1ip v1in v1qp v1qn vdd vss gm_unit
xx1q_3 v1ip v1in v1qp v1qn vdd vss gm_unit
xx1q_4 v1ip v1in v1qp v1qn vdd vss gm_unit
xx1q_5 v1ip v1in v1qp v1qn vdd vss gm_unit
xx1q_6 v1ip v1in v1qp v1qn vdd vss gm_unit
xx1q_7 v1ip v1in v1qp v1qn vdd vss gm_unit
xx1q_8 v1ip v1in v1qp v1qn vdd vss gm_unit
xx2q_1 outip outin outqp outqn vdd vss gm_unit
xx2q_2 outip outin outqp outqn vdd vss gm_unit
xx2q_3 outip outin outqp outqn vdd vss gm_unit
xx2q_4 outip outin outqp outqn vdd vss gm_unit
xx2q_5 outip outin outqp outqn vdd vss gm_unit
xx2q_6 outip outin outqp outqn vdd vss gm_unit
xx2q_7 outip outin outqp outqn vdd vss gm_unit
xx2q_8 outip outin outqp outqn vdd vss gm_unit

* Q integrating capacitors
xc1q v1qp v1qn c1q_g0p c1q_g0n c1q_g1p c1q_g1n c1q_g2p c1q_g2n vctrl sel0 sel1 sel2 selb0 selb1 selb2 ref vdd vss cap_bank
xc2q outqp outqn c2q_g0p c2q_g0n c2q_g1p c2q_g1n c2q_g2p c2q_g2n vctrl sel0 sel1 sel2 selb0 selb1 selb2 ref vdd vss cap_bank
xf1q v1qp v1qn vctrl vss cap_unit
xf2q outqp outqn vctrl vss cap_half

* wire load as the drawn first biquad extracts it, device cells left out: nodes with their fixed tiles, then the bank groups
* The output node carries half a capacitor tile less (18 fF to ground, 17 fF between p and n), for its half unit.
cw_v1ip v1ip vss 293f
cw_v1in v1in vss 293f
cw_v1i v1ip v1in 224f
cw_v1qp v1qp vss 293f
cw_v1qn v1qn vss 293f
cw_v1q v1qp v1qn 224f
cw_outip outip vss 277f
cw_outin outin vss 277f
cw_outi outip outin 229f
cw_outqp outqp vss 277f
cw_outqn outqn vss 277f
cw_outq outqp outqn 229f
xw1i c1i_g0p c1i_g0n c1i_g1p c1i_g1n c1i_g2p c1i_g2n vss bank_wiring
xw2i c2i_g0p c2i_g0n c2i_g1p c2i_g1n c2i_g2p c2i_g2n vss bank_wiring
xw1q c1q_g0p c1q_g0n c1q_g1p c1q_g1n c1q_g2p c1q_g2n vss bank_wiring
xw2q c2q_g0p c2q_g0n c2q_g1p c2q_g1n c2q_g2p c2q_g2n vss bank_wiring
.ends biquad2
