* Complex band-pass filter
.subckt complex_filter inip inin inqp inqn outip outin outqp outqn vctrl bank0 bank1 bank2 cmref vdd vss

* pre-amplifiers
xpi inip inin pip pin vdd vss preamp
xpq inqp inqn pqp pqn vdd vss preamp

* biquads
xb1 pip pin pqp pqn b1ip b1in b1qp b1qn vctrl sel0 sel1 sel2 selb0 selb1 selb2 cmref vdd vss biquad1
xb2 b1ip b1in b1qp b1qn outip outin outqp outqn vctrl sel0 sel1 sel2 selb0 selb1 selb2 cmref vdd vss biquad2

* bank drivers
xd0 bank0 sel0 selb0 vdd vss bank_driver
xd1 bank1 sel1 selb1 vdd vss bank_driver
xd2 bank2 sel2 selb2 vdd vss bank_driver

* trip-point reference for off groups and the input common mode
* Two units charge the idle plates at start-up twice as fast as one: at code 0 they hold 56 capacitor units.
xref_1 cmref cmref cmref cmref vdd vss gm_unit
xref_2 cmref cmref cmref cmref vdd vss gm_unit

* wire load of the route from the first biquad to the second; the first biquad's own wiring is in its extraction
cw_b1ip b1ip vss 20f
cw_b1in b1in vss 20f
cw_b1qp b1qp vss 20f
cw_b1qn b1qn vss 20f
cw_cmref cmref vss 8f
.ends complex_filter
