# Crossing runs

The corners of the configuration pair the slow process with the cold end and low supply, and the fast process with the hot end and high supply.
Each block's shortest bench was also run once at two crossings that the specification's ranges allow, outside CI, on the design of this revision.

| Bench | Crossing | Figures | Works |
|---|---|---|---|
| gm_unit | fast_hot at 3.135 V | trip 1.096 V, gm 7.51 uS, idd 13.8 uA, noise 71.8 nV/rtHz | yes |
| cap_unit | fast_hot at 3.135 V | cu 0.711 pF, ratio 1.60, fine_ratio_code0 1.57 | yes |
| cap_switch | fast_hot at 3.135 V | ron 59 ohm, tau 0.12 ns | yes |
| gm_unit | slow_cold at 3.465 V | trip 1.287 V, gm 10.84 uS, idd 18.9 uA | yes |
| cap_unit | slow_cold at 3.465 V | cu 0.772 pF, ratio 1.51 | yes |
| cap_switch | slow_cold at 3.465 V | ron 36 ohm, tau 0.07 ns | yes |
| noise (filter) | fast_hot at 3.135 V and 85 C | 82.0 uVrms against 80 | missed |

The commands were `signoff sim signoff/complex_filter.toml BENCH --corner CORNER --at vdd=VALUE`.
Every block works at both crossings.
The filter's noise misses its limit at the fast process, 85 C and 3.135 V, because the unit's gm falls with the supply.
That case is kept in the project row noise_hot, which now runs at 85 C and 3.135 V at every corner.

The bank driver has no block bench of its own; the function bench covers it at the three corners.

## Passives against transistors

The slow process was run with the MIM, resistor and bipolar corners at bcs, and the fast process with them at wcs, from a scratch copy of the configuration outside the repository that adds the corners ss_bcs (ss, 3.135 V) and ff_wcs (ff, 3.465 V).
These runs used the schematic of the design with the half unit at the output and before the tenth preamp unit.

| Bench | Crossing | Figures | Works |
|---|---|---|---|
| gm_unit | ss_bcs, 27 C | trip 1.162 V, gm 7.28 uS, idd 11.6 uA, noise 66.8 nV/rtHz | yes |
| gm_unit | ff_wcs, 27 C | trip 1.209 V, gm 10.52 uS, idd 20.9 uA, noise 55.5 nV/rtHz | yes |
| cap_unit | ss_bcs, 27 C | cu 0.700 pF, ratio 1.56, fine_ratio_code0 1.53 | yes |
| cap_unit | ff_wcs, 27 C | cu 0.784 pF, ratio 1.55, fine_ratio_code0 1.52 | yes |
| cap_switch | ss_bcs, 27 C | ron 60 ohm, tau 0.12 ns | yes |
| cap_switch | ff_wcs, 27 C | ron 40 ohm, tau 0.08 ns | yes |
| response (filter) | ss_bcs, -40, 27 and 85 C | codes 2, 1 and 1; centre error 0.06 % worst; gain 10.12 to 10.69 dB; rejection 51.2 dB; ripple 0.97 dB worst | yes |
| response (filter) | ff_wcs, -40, 27 and 85 C | codes 5, 3 and 2; centre error 0.06 % worst; gain 10.44 to 10.87 dB; rejection 51.1 dB; ripple 0.65 dB worst | yes |

The commands were `signoff sim CONFIG BENCH --corner CORNER --samples 0` with the scratch configuration.
These crossings are the easy ones for tuning, because the capacitor moves the same way as the transconductance.

## Start-up and common-mode steps at the slow hot end

At the slow process, 85 C and 3.135 V the filter tunes at code 0, so the one-unit trip-point reference holds the plates of every idle capacitor group.
The startup and cm_step benches were run there on the extracted first biquad with the tenth preamp unit, as `signoff sim signoff/complex_filter.toml BENCH --corner slow_cold --at temp=85`.

| Bench | Figures | Limit | Works |
|---|---|---|---|
| startup | 9.14 us | 10 us | yes, with 9 % margin |
| cm_step | settling 11.1, 29.1 and 30.0 ns for the preamp, biquad1 and biquad2; overshoot 2.8 % | 500 ns, 20 % | yes |

Start-up is close to its limit there, so the case is kept as the project row startup_hot, which runs the startup bench at 85 C and 3.135 V at every corner.
Its first sign-off run found 10.09 us at tt, 85 C and 3.135 V, and cmref got a second reference unit (doc/failure_startup_hot.md).
