* Master oscillator
.subckt master vctrl sel0 sel1 sel2 selb0 selb1 selb2 master_en_b square vdd vdd_logic vss

* enable buffer on the main rail
xnen1 enable master_en_b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpen1 enable master_en_b vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnen2 header_gate enable vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpen2 header_gate enable vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2 as=5.1p ad=3.4p ps=31.36u pd=20.68u

* varactor wells, grounded while the master is off
* With the nodes at 0 V and the wells high, the varactors invert, and the model keeps that charge for
* 0.1 s: 2.8 % more capacitance at 2.0 V and 12 % at 3.0 V once the master runs.
xwn wells enable vctrl vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwp wells header_gate vctrl vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwg wells header_gate vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* header: the master's own rail
* 1000 um drops about 3.3 mV at 0.63 mA, and each mV slows the master by about 0.05 %.
xhead vm header_gate vdd vdd sg13_hv_pmos w=1000u l=0.45u ng=100 as=173.4p ad=170p ps=1222.7u pd=1003.4u

* trip-point reference for idle plates, loads and bias
xref mref mref mref mref vm vss gm_unit

* crossing A to B, nx = 8
xab_1 ap an bp bn vm vss gm_unit
xab_2 ap an bp bn vm vss gm_unit
xab_3 ap an bp bn vm vss gm_unit
xab_4 ap an bp bn vm vss gm_unit
xab_5 ap an bp bn vm vss gm_unit
xab_6 ap an bp bn vm vss gm_unit
xab_7 ap an bp bn vm vss gm_unit
xab_8 ap an bp bn vm vss gm_unit

* crossing B to A, inverted, nx = 8
xba_1 bp bn an ap vm vss gm_unit
xba_2 bp bn an ap vm vss gm_unit
xba_3 bp bn an ap vm vss gm_unit
xba_4 bp bn an ap vm vss gm_unit
xba_5 bp bn an ap vm vss gm_unit
xba_6 bp bn an ap vm vss gm_unit
xba_7 bp bn an ap vm vss gm_unit
xba_8 bp bn an ap vm vss gm_unit

* amplitude units, polarity set by the amplitude control
xampa ap an uap uan vm vss gm_unit
xampb bp bn ubp ubn vm vss gm_unit
xamp ap an bp bn uap uan ubp ubn mref vm vss master_amplitude

* squarer on A, its twin on B for an equal load
xsq ap an square vm vdd_logic vss squarer
xsqb bp bn sqb_p sqb_n vm vss gm_unit

* loads as a filter node carries: 16 unit outputs and 12 unit inputs
* Each pair of opposite polarity adds two inputs and two outputs and no conductance.
xpaira_1 ap an ap an vm vss gm_unit
xpaira_2 ap an an ap vm vss gm_unit
xpairb_1 bp bn bp bn vm vss gm_unit
xpairb_2 bp bn bn bp vm vss gm_unit
* Five units with their inputs on the reference add outputs alone.
xouta_1 mref mref ap an vm vss gm_unit
xouta_2 mref mref ap an vm vss gm_unit
xouta_3 mref mref ap an vm vss gm_unit
xouta_4 mref mref ap an vm vss gm_unit
xouta_5 mref mref ap an vm vss gm_unit
xoutb_1 mref mref bp bn vm vss gm_unit
xoutb_2 mref mref bp bn vm vss gm_unit
xoutb_3 mref mref bp bn vm vss gm_unit
xoutb_4 mref mref bp bn vm vss gm_unit
xoutb_5 mref mref bp bn vm vss gm_unit

* integrating capacitors, as a filter's first node
xca ap an ca_g0p ca_g0n ca_g1p ca_g1n ca_g2p ca_g2n wells sel0 sel1 sel2 selb0 selb1 selb2 mref vm vss cap_bank
xfa ap an wells vss cap_unit
xcb bp bn cb_g0p cb_g0n cb_g1p cb_g1n cb_g2p cb_g2n wells sel0 sel1 sel2 selb0 selb1 selb2 mref vm vss cap_bank
xfb bp bn wells vss cap_unit

* start-up kick: the rail's rise reaches one pin of each node, and both pins see the same capacitance
xka ap vm cap_cmim w=3u l=3u
xkan an vss cap_cmim w=3u l=3u
xkb bp vm cap_cmim w=3u l=3u
xkbn bn vss cap_cmim w=3u l=3u

* wire load, as the second biquad's first node estimates it
cw_ap ap vss 293f
cw_an an vss 293f
cw_a ap an 224f
cw_bp bp vss 293f
cw_bn bn vss 293f
cw_b bp bn 224f
xwa ca_g0p ca_g0n ca_g1p ca_g1n ca_g2p ca_g2n vss bank_wiring
xwb cb_g0p cb_g0n cb_g1p cb_g1n cb_g2p cb_g2n vss bank_wiring
.ends master
