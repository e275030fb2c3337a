# noise_hot, attempt 4: damping arrays on the second nodes

## Change

Every damping array moved from the first node of its biquad to the second (five units on biquad1's output, two on biquad2's output), in the schematic and in the drawn core.
With equal capacitors on both nodes the transfer is the same, and a current injected at the second node no longer reaches the output at the centre, because the first integrator holds the output at g1 Vin / g4 there.
The first nodes lose the damping units' noise, so biquad1's first node carries 13 units instead of 18 and biquad2's 16 instead of 18.
The price is swing: at the centre the first node now carries n2 / n3 of the section's output (5/3 in biquad1, 1/2 in biquad2) where it carried almost nothing.

## Runs

`signoff sim` in a copy of the project at the corrected extraction (commit e01b3a4 with this change, the core redrawn and extracted): the noise bench at slow_cold 85 C 3.135 V, the im3 bench at slow_cold, the power bench at tt, the cm_step bench at fast_hot, and the response bench at every corner at -40, 27 and 85 C without mismatch.
The before column comes from the same benches on commit e01b3a4 in another copy.

| Figure | Before (corrected extraction) | Attempt 4 | Limit |
|---|---|---|---|
| noise at slow_cold, 85 C, 3.135 V | 91.9 uVrms | 74.3 uVrms | 80 max |
| IM3 at slow_cold | -42.7 dBc | -34.2 dBc | -35 max |
| power at tt | 7.40 mW | 7.40 mW | 7.5 max |
| common-mode settling at fast_hot, slowest section | 32.8 ns | 28.2 ns | 500 max |
| common-mode overshoot at fast_hot | 2.4 % | 2.9 % | 20 max |
| gain over the nine tuning points | 10.42 to 11.58 dB | 10.28 to 11.55 dB | 8.5 to 11.5 |
| passband ripple, worst | 1.84 dB | 2.54 dB | goal 1 dB |

## Result

Rejected as it stands: IM3 misses by 0.8 dB and the fast die at -40 C still reads above 11.5 dB.
The noise gain is the largest of any attempt, 17.6 uVrms, so the next attempt keeps the move and buys IM3 back.
