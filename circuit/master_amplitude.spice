* Master amplitude control
.subckt master_amplitude ap an bp bn uap uan ubp ubn ref vdd vss

* bias: a long nmos on the trip point feeds the mirror
xbn bias ref vss vss sg13_hv_nmos w=1.2u l=10u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xbd bias bias vdd vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* swing detector, four followers on the node pins
* In weak inversion the four quadrature phases draw a nearly steady sum, so the shared source falls
* with the swing and ripples little. The followers share one well on that source, so the body
* effect does not move the threshold.
xfap peak ap vss peak sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfan peak an vss peak sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfbp peak bp vss peak sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfbn peak bn vss peak sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The detector's capacitor hangs on the rail, which lifts it above the threshold while the rail rises, so the oscillator starts growing.
xsp peak bias vdd vdd sg13_hv_pmos w=3.6u l=10u as=1.22p ad=1.22p ps=7.88u pd=7.88u
xcp peak vdd cap_cmim w=5u l=5u

* threshold followers on the trip point
* Two thirds of the detector's current puts them about 15 mV below it at rest, and the swing at which the detector falls to them is the regulated amplitude.
xfr1 thresh ref vss thresh sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfr2 thresh ref vss thresh sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfr3 thresh ref vss thresh sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfr4 thresh ref vss thresh sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsr thresh bias vdd vdd sg13_hv_pmos w=2.4u l=10u as=0.82p ad=0.82p ps=5.48u pd=5.48u
xcr thresh vss cap_cmim w=4u l=4u

* comparator, first stage
* Cascodes on the mirror's gate voltage keep the output swing off the threshold node, which carries
* under 100 nA and would otherwise take the kickback as a hysteresis of about 20 mV.
xtail tail ref vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp drainp peak tail vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinn drainn thresh tail vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcasp mirror bias drainp vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcasn stage1 bias drainn vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xld1 mirror mirror vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xld2 stage1 mirror vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator, second stage: high above the regulated swing
xst2 stage2 stage1 vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsk2 stage2 ref vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch drive
xni1 damp_b stage2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpi1 damp_b stage2 vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni2 damp damp_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpi2 damp damp_b vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* polarity switches of node A's unit: straight below the swing (negative conductance), crossed above it
xgsa1 uap damp_b ap vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqsa1 uap damp ap vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgsa2 uan damp_b an vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqsa2 uan damp an vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgca1 uap damp an vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqca1 uap damp_b an vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgca2 uan damp ap vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqca2 uan damp_b ap vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* polarity switches of node B's unit
xgsb1 ubp damp_b bp vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqsb1 ubp damp bp vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgsb2 ubn damp_b bn vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqsb2 ubn damp bn vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgcb1 ubp damp bn vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqcb1 ubp damp_b bn vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgcb2 ubn damp bp vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqcb2 ubn damp_b bp vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends master_amplitude
