Capacitor unit differential capacitance
.param vcm=1.2

* differential drive at the output common mode
vp p 0 dc {vcm} ac 0.5
vn n 0 dc {vcm} ac 0.5 180
vc vctrl 0 dc {vdd/2}

xdut p n vctrl 0 cap_unit

.control
* measure the unit at half supply
ac lin 1 2.5Meg 2.5Meg
let c = 1e12*imag(-vp#branch)/(2*pi*frequency)
set chalf = "$&c"
* Keep the loop counters in the const plot, which every new analysis leaves in place.
setplot const

* sweep vctrl at both ends of the band
echo "vctrl_V  c_100k_pF  c_2p5M_pF"
let k = 0
while k < 28
  let v = 0.3 + 0.1*k
  alter vc dc = v
  ac lin 1 100k 100k
  let c = 1e12*imag(-vp#branch)/(2*pi*frequency)
  set low = "$&c"
  ac lin 1 2.5Meg 2.5Meg
  let c = 1e12*imag(-vp#branch)/(2*pi*frequency)
  echo "$&v  $low  $&c"
  if k = 0
    set cmax = "$&c"
  end
  if k = 27
    set cmin = "$&c"
  end
  let k = k + 1
end

* measure the unit and the varactor share at mid range
alter vc dc = 1.65
ac lin 1 2.5Meg 2.5Meg
let c = 1e12*imag(-vp#branch)/(2*pi*frequency)
set cu = "$&c"
* Read the MIM current from the drop on its 55 mOhm series resistor, since AC capacitor currents are not saved.
let imim = (v(p) - v(xdut.xm1.1) - v(n) + v(xdut.xm2.1))/0.055
let share = 1 - imag(imim)/imag(-vp#branch)

* report
let cu_pf = $cu
let cu_half_supply_pf = $chalf
let cmax_pf = $cmax
let cmin_pf = $cmin
let ratio = cmax_pf/cmin_pf
let varactor_share = share
* Count 0.15 unit of untuned node parasitics beside the 3.5 units at code 0.
let parasitic = 0.15
let fine_ratio_code0 = (3.5*cmax_pf + parasitic*cu_pf)/(3.5*cmin_pf + parasitic*cu_pf)
echo "cu_pf = $&cu_pf"
echo "cu_half_supply_pf = $&cu_half_supply_pf"
echo "cmax_pf = $&cmax_pf"
echo "cmin_pf = $&cmin_pf"
echo "ratio = $&ratio"
echo "varactor_share = $&varactor_share"
echo "fine_ratio_code0 = $&fine_ratio_code0"
.endc
.end
