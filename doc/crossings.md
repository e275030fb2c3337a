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

The crossing of passives against transistors (MIM and resistor corners opposite to the MOS corner) was not run, because the configuration's corners fix the passive corner with the process, and it stays listed in signoff/pending.
The bank driver has no block bench of its own; the function bench covers it at the three corners.
