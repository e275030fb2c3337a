* First complex biquad
.subckt biquad1 inip inin inqp inqn outip outin outqp outqn vctrl sel0 sel1 sel2 selb0 selb1 selb2 ref vdd vss

* I input, n1 = 2
* Gain 2/3 here and 3/5 in biquad2 keeps the inner swing low for IM3; the preamp gives 9.
xini_1 inip inin v1ip v1in vdd vss gm_unit
xini_2 inip inin v1ip v1in vdd vss gm_unit

* I damping on the second node, n2 = 5
* A current into the second node does not reach the output at the centre, so the damping units add no noise there.
xdampi_1 outip outin outin outip vdd vss gm_unit
xdampi_2 outip outin outin outip vdd vss gm_unit
xdampi_3 outip outin outin outip vdd vss gm_unit
xdampi_4 outip outin outin outip vdd vss gm_unit
xdampi_5 outip outin outin outip vdd vss gm_unit

* I forward, n3 = 3
xfwdi_1 v1ip v1in outip outin vdd vss gm_unit
xfwdi_2 v1ip v1in outip outin vdd vss gm_unit
xfwdi_3 v1ip v1in outip outin vdd vss gm_unit

* I feedback, n4 = 3
xfbi_1 outip outin v1in v1ip vdd vss gm_unit
xfbi_2 outip outin v1in v1ip vdd vss gm_unit
xfbi_3 outip outin v1in v1ip vdd vss gm_unit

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
xc1i v1ip v1in c1i_g0p c1i_g0n c1i_g1p c1i_g1n c1i_g2p c1i_g2n vctrl sel0 sel1 sel2 selb0 selb1 selb2 ref vdd vss cap_bank
xc2i outip outin c2i_g0p c2i_g0n c2i_g1p c2i_g1n c2i_g2p c2i_g2n vctrl sel0 sel1 sel2 selb0 selb1 selb2 ref vdd vss cap_bank
xf1i v1ip v1in vctrl vss cap_unit
xf2i outip outin vctrl vss cap_unit

* Q input, n1 = 2
xinq_1 inqp inqn v1qp v1qn vdd vss gm_unit
xinq_2 inqp inqn v1qp v1qn vdd vss gm_unit

* Q damping on the second node, n2 = 5
xdampq_1 outqp outqn outqn outqp vdd vss gm_unit
xdampq_2 outqp outqn outqn outqp vdd vss gm_unit
xdampq_3 outqp outqn outqn outqp vdd vss gm_unit
xdampq_4 outqp outqn outqn outqp vdd vss gm_unit
xdampq_5 outqp outqn outqn outqp vdd vss gm_unit

* Q forward, n3 = 3
xfwdq_1 v1qp v1qn outqp outqn vdd vss gm_unit
xfwdq_2 v1qp v1qn outqp outqn vdd vss gm_unit
xfwdq_3 v1qp v1qn outqp outqn vdd vss gm_unit

* Q feedback, n4 = 3
xfbq_1 outqp outqn v1qn v1qp vdd vss gm_unit
xfbq_2 outqp outqn v1qn v1qp vdd vss gm_unit
xfbq_3 outqp outqn v1qn v1qp vdd vss gm_unit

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
xf2q outqp outqn vctrl vss cap_unit


* dummies at the ends of the drawn rows
xdgm_1 vdd vss gm_dummy
xdgm_2 vdd vss gm_dummy
xdgm_3 vdd vss gm_dummy
xdgm_4 vdd vss gm_dummy
xdsw_1 vdd vss switch_dummy
xdsw_2 vdd vss switch_dummy
xdsw_3 vdd vss switch_dummy
xdsw_4 vdd vss switch_dummy
xdcap_1 vss cap_dummy
xdcap_2 vss cap_dummy
xdcap_3 vss cap_dummy
xdcap_4 vss cap_dummy
xdcap_5 vss cap_dummy
xdcap_6 vss cap_dummy
xdcap_7 vss cap_dummy
xdcap_8 vss cap_dummy
.ends biquad1
