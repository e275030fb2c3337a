Transconductor unit small-signal figures

vs vdd 0 {vdd}

* find the trip point from a unit with all four pins tied
xtrip trip trip trip trip vdd 0 gm_unit
ebias bias 0 trip 0 1

* drive the inputs with the outputs shorted to the trip point
* This unit has its own supply so that idd_uA counts it alone.
vsg supg 0 {vdd}
vgp gip bias dc 0 ac 0.5
vgn gin bias dc 0 ac 0.5 180
vgop gop bias 0
vgon gon bias 0
xgm gip gin gop gon supg 0 gm_unit

* drive the outputs differentially
vdop dop bias dc 0 ac 0.5
vdon don bias dc 0 ac 0.5 180
xdm bias bias dop don vdd 0 gm_unit

* drive the outputs together
vcop cop bias dc 0 ac 1
vcon con bias dc 0 ac 1
xcm bias bias cop con vdd 0 gm_unit

* load the outputs with 5 pF per pin for noise
* The differential input is the one source vnd, split by noiseless controlled sources, so .noise
* refers the noise between nop and non to the input by the gain from vnd to that output.
vnd nd 0 dc 0 ac 1
enp nip bias nd 0 0.5
enn nin bias nd 0 -0.5
xnoise nip nin nop non vdd 0 gm_unit
cnp nop 0 5p
cnn non 0 5p

.control
* solve the bias point
op
let trip_v = v(trip)
let idd_ua = -1e6*i(vsg)
set trip = "$&trip_v"
set idd = "$&idd_ua"

* measure the conductances at 1 kHz
* Take gm and gout at the differential port, as the current in a floating short between the
* outputs, so that gm over a floating differential capacitance is the integrator's unity-gain
* angular frequency. The inverter's own gm is twice gm_uS.
ac lin 1 1k 1k
let gm_us = 1e6*real(i(vgop) - i(vgon))/2
let gout_us = 1e6*real(i(vdon) - i(vdop))/2
let gcm_us = -1e6*real(i(vcop) + i(vcon))
let gm_per_i = gm_us/$idd

* measure the noise at 2.5 MHz
noise v(nop, non) vnd lin 1 2.5Meg 2.5Meg
setplot noise1
let density = 1e9*inoise_spectrum

* report
echo "trip_v = $trip"
echo "gm_uS = $&ac1.gm_us"
echo "gout_uS = $&ac1.gout_us"
echo "gcm_uS = $&ac1.gcm_us"
echo "idd_uA = $idd"
echo "gm_per_i = $&ac1.gm_per_i"
echo "noise_nv = $&density"
.endc
.end
