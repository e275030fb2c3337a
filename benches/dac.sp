Resistor-string DAC taps, hold current and settling

* Hold the solution to about 0.15 mV, well inside the 0.1 % settling band.
* Give every node 1 TOhm to ground. The idle tree branches float, and at -40 C the operating
* point then fails over to a transient one, which leaves the loads unsettled.
.options reltol=1e-4 rshunt=1e12

vs vdd 0 {vdd}

* run and self-tune controls
* apply falls at 46 us and opens the vctrl switch, as during a search in hold.
vfast fast 0 dc 0
vfastb fastb 0 dc {vdd}
vself self_tune 0 {vdd}
vapply apply 0 dc {vdd} pwl(0 {vdd} 46u {vdd} 46.001u 0)

* tap bits, true and complement, a DC level for the operating points
* In the transient the trial code steps from 0 to 64 at 1 us and the applied code at 6 us,
* then the trial code goes back to 0 at 26 us and again to 64 at 31 us, onto the applied tap.
* With the switch open it does the same again at 47 and 52 us.
vt6 t6 0 dc 0 pwl(0 0 1u 0 1.001u {vdd} 26u {vdd} 26.001u 0 31u 0 31.001u {vdd}
+ 47u {vdd} 47.001u 0 52u 0 52.001u {vdd})
vtb6 tb6 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.001u 0 26u 0 26.001u {vdd} 31u {vdd} 31.001u 0
+ 47u 0 47.001u {vdd} 52u {vdd} 52.001u 0)
va6 a6 0 dc 0 pwl(0 0 6u 0 6.001u {vdd})
vab6 ab6 0 dc {vdd} pwl(0 {vdd} 6u {vdd} 6.001u 0)
vt5 t5 0 0
vtb5 tb5 0 {vdd}
va5 a5 0 0
vab5 ab5 0 {vdd}
vt4 t4 0 0
vtb4 tb4 0 {vdd}
va4 a4 0 0
vab4 ab4 0 {vdd}
vt3 t3 0 0
vtb3 tb3 0 {vdd}
va3 a3 0 0
vab3 ab3 0 {vdd}
vt2 t2 0 0
vtb2 tb2 0 {vdd}
va2 a2 0 0
vab2 ab2 0 {vdd}
vt1 t1 0 0
vtb1 tb1 0 {vdd}
va1 a1 0 0
vab1 ab1 0 {vdd}
vt0 t0 0 0
vtb0 tb0 0 {vdd}
va0 a0 0 0
vab0 ab0 0 {vdd}

xdac trial vctrl t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ a6 a5 a4 a3 a2 a1 a0 ab6 ab5 ab4 ab3 ab2 ab1 ab0 fast fastb self_tune apply vdd 0 dac

* Load the trial tap with 30 pF and vctrl with 160 pF of MIM, the wells' capacitance near
* mid-scale. The varactors themselves would make the transient four times as long.
xmaster1 trial 0 cap_cmim w=81.65u l=81.65u
xmaster2 trial 0 cap_cmim w=81.65u l=81.65u
xmaster3 trial 0 cap_cmim w=81.65u l=81.65u
xfilter1 vctrl 0 cap_cmim w=81.65u l=81.65u
xfilter2 vctrl 0 cap_cmim w=81.65u l=81.65u
xfilter3 vctrl 0 cap_cmim w=81.65u l=81.65u
xfilter4 vctrl 0 cap_cmim w=81.65u l=81.65u
xfilter5 vctrl 0 cap_cmim w=81.65u l=81.65u
xfilter6 vctrl 0 cap_cmim w=81.65u l=81.65u
xfilter7 vctrl 0 cap_cmim w=81.65u l=81.65u
xfilter8 vctrl 0 cap_cmim w=81.65u l=81.65u
xfilter9 vctrl 0 cap_cmim w=81.65u l=81.65u
xfilter10 vctrl 0 cap_cmim w=81.65u l=81.65u
xfilter11 vctrl 0 cap_cmim w=81.65u l=81.65u
xfilter12 vctrl 0 cap_cmim w=81.65u l=81.65u
xfilter13 vctrl 0 cap_cmim w=81.65u l=81.65u
xfilter14 vctrl 0 cap_cmim w=81.65u l=81.65u
xfilter15 vctrl 0 cap_cmim w=81.65u l=81.65u
xfilter16 vctrl 0 cap_cmim w=81.65u l=81.65u

.control
* read every tap on the string in hold
op
let hold_ua = -1e6*i(vs)
let vdd_now = v(vdd)
let taps = vector(128)
let k = 0
while k < 128
  let taps[k] = v(xdac.tap$&k)
  let k = k + 1
end

* report the taps and steps
let tap_bottom_v = taps[0]
let tap_top_v = taps[127]
let upper = taps[1,127]
let steps = upper - taps[0,126]
let step_min_mv = 1000*vecmin(steps)
let step_below_mv = 1000*vecmax(steps*(upper le 1.65))
let step_above_mv = 1000*vecmax(steps*(upper gt 1.65))
* Steps 18 to 87 are the dense part of the string, 0.89 to 1.91 V at 3.3 V.
let step_dense_mv = 1000*vecmax(steps[18,87])
echo "tap_bottom_v = $&tap_bottom_v"
echo "tap_top_v = $&tap_top_v"
echo "step_min_mv = $&step_min_mv"
echo "step_below_mv = $&step_below_mv"
echo "step_above_mv = $&step_above_mv"
echo "step_dense_mv = $&step_dense_mv"
echo "hold_ua = $&hold_ua"

* Keep the loop vectors in the const plot, which every new analysis leaves in place.
setplot const
let vddv = op1.vdd_now
let hold_taps = op1.taps
let check_codes = vector(7)
let check_codes[1] = 127
let check_codes[2] = 85
let check_codes[3] = 42
let check_codes[5] = 64
let check_codes[6] = 127
let errors = vector(7)
let run_ua = 0
let final_v = 0

* set both trees to codes that drive every bit both ways, in hold and then with the fast string on
let n = 0
while n < 7
  let code = check_codes[n]
  if n = 4
    alter vfast dc = $&vddv
    alter vfastb dc = 0
  end
  let b = 0
  while b < 7
    let bit = floor(code/2^b) - 2*floor(code/2^(b+1))
    let high = bit*vddv
    let low = vddv - high
    alter vt$&b dc = $&high
    alter vtb$&b dc = $&low
    alter va$&b dc = $&high
    alter vab$&b dc = $&low
    let b = b + 1
  end
  op
  let expected = hold_taps[code]
  let trial_error = abs(v(trial) - expected)
  let vctrl_error = abs(v(vctrl) - expected)
  let errors[n] = trial_error*(trial_error ge vctrl_error) + vctrl_error*(vctrl_error gt trial_error)
  if n = 4
    let run_ua = -1e6*i(vs)
  end
  if n = 5
    let final_v = v(trial)
  end
  let n = n + 1
end
let tree_error_uv = 1e6*vecmax(errors[0,3])
let fast_offset_mv = 1000*vecmax(errors[4,6])
echo "tree_error_uv = $&tree_error_uv"
echo "fast_offset_mv = $&fast_offset_mv"
echo "run_ua = $&run_ua"

* run the steps with the fast string on
let b = 0
while b < 7
  alter vt$&b dc = 0
  alter vtb$&b dc = $&vddv
  alter va$&b dc = 0
  alter vab$&b dc = $&vddv
  let b = b + 1
end
tran 10n 58u

* settle to 0.1 % of each step, against the operating point at code 64
* A step that has not settled by the end of its window reads as the whole window.
meas tran shared_start find v(trial) at=31u
let trial_tolerance = 1e-3*abs(final_v - v(trial)[0])
let vctrl_tolerance = 1e-3*abs(final_v - v(vctrl)[0])
let shared_tolerance = 1e-3*abs(final_v - shared_start)
let trial_error = abs(v(trial) - final_v)
let trial_late = time*(trial_error gt trial_tolerance)*(time lt 6u)
let vctrl_late = time*(abs(v(vctrl) - final_v) gt vctrl_tolerance)*(time lt 26u)
let shared_late = time*(trial_error gt shared_tolerance)*(time lt 46u)
let trial_settle_us = 1e6*(vecmax(trial_late) - 1u)
let applied_settle_us = 1e6*(vecmax(vctrl_late) - 6u)
let shared_settle_us = 1e6*(vecmax(shared_late) - 31u)

* disturbance on vctrl while the trial tree steps, first with the applied tree at code 0, then on its tap
let vctrl_start = v(vctrl)[0]
let first_dip = abs(v(vctrl) - vctrl_start)*(time lt 6u)
let shared_dip = abs(v(vctrl) - final_v)*(time gt 31u)*(time lt 46u)
let vctrl_dip_mv = 1000*vecmax(first_dip + shared_dip)
echo "trial_settle_us = $&trial_settle_us"
echo "applied_settle_us = $&applied_settle_us"
echo "shared_settle_us = $&shared_settle_us"
echo "vctrl_dip_mv = $&vctrl_dip_mv"

* switch open: vctrl against its level before the switch opened, and the trial step onto its tap
meas tran open_start find v(vctrl) at=45.9u
meas tran open_step_start find v(trial) at=52u
let open_dip = abs(v(vctrl) - open_start)*(time gt 46u)
let hold_dip_mv = 1000*vecmax(open_dip)
let open_tolerance = 1e-3*abs(final_v - open_step_start)
let open_late = time*(trial_error gt open_tolerance)*(time gt 52u)
let open_settle_us = 1e6*(vecmax(open_late) - 52u)
echo "hold_dip_mv = $&hold_dip_mv"
echo "open_settle_us = $&open_settle_us"
.endc
.end
