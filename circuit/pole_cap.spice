* Preamp pole capacitor
.subckt pole_cap out sel selb ref vss

* switch in series at the output, smallest hv device: off, the output sees only its drain
* 120 fF through about 8 kOhm is a 1 ns time constant, far above the band
xn1 out sel plate vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.27u pd=1.27u

* plate hold at the trip point, so that joining the plate moves no charge
xn2 plate selb ref vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.27u pd=1.27u

* smallest kit varactor, both gates on the plate and its well on cmref, about 3 fF
* Give the plate a device whose model has a DC path, because between two off switches and a MIM it has none that the simulator counts, and the first operating-point step at -40 C finds it floating.
xv1 plate ref plate vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1

* MIM to ground, 120 fF: one step of the preamp's output pole
xm1 plate vss cap_cmim w=8.94u l=8.94u
.ends pole_cap
