Capacitor switch on-resistance and parasitics
.param vref=1.2

vs vdd 0 {vdd}
vr ref 0 {vref}
vhigh high 0 {vdd}

* on-resistance, plates forced 1 mV apart
vpr pr 0 {vref}
vnr nr 0 {vref}
vur upr 0 {vref-1m}
xron pr nr upr unr high 0 ref vdd 0 cap_switch

* parasitic at p, switch on, plates left open
von pon 0 dc {vref} ac 1
vnon non 0 {vref}
xon pon non upon unon high 0 ref vdd 0 cap_switch

* parasitic at p, switch off, plates held at ref
voff poff 0 dc {vref} ac 1
vnoff noff 0 {vref}
xoff poff noff upoff unoff 0 high ref vdd 0 cap_switch

.control
op
let ron_ohm = 1m/i(vur)
let tau_ns = ron_ohm*2e-12*1e9
echo "ron_ohm = $&ron_ohm"
echo "tau_ns = $&tau_ns"

ac lin 1 2.5Meg 2.5Meg
let con_ff = 1e15*imag(-i(von))/(2*pi*frequency)
let coff_ff = 1e15*imag(-i(voff))/(2*pi*frequency)
* Express one plate's parasitic in differential units of 1 pF, half of it per side.
let con_units = con_ff/2/1000
let coff_units = coff_ff/2/1000
echo "con_ff = $&con_ff"
echo "coff_ff = $&coff_ff"
echo "con_units = $&con_units"
echo "coff_units = $&coff_units"
.endc
.end
