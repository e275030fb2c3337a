# Complex band-pass filter for a low-IF IEEE 802.15.4 receiver

This IP is the channel and image-rejection filter that follows the quadrature mixers of a low-IF IEEE 802.15.4 receiver on IHP SG13G2.
It is a fully differential, fourth-order complex band-pass gm-C filter with eight integrators.
It passes a 2.4 MHz channel centred on +2.5 MHz with 10 dB of gain and rejects the image at -2.5 MHz.
Every transconductor is an array of one Nauta six-inverter unit of sg13_hv devices on a fixed 3.3 V rail.
The centre frequency is tuned by the capacitors only, a 3-bit bank for coarse steps and MOS varactors on one control voltage (vctrl) for the fine range.

## Block diagram

```
 inI --> preamp I --> biquad1 I --> biquad2 I --> outI
                        | cross gm |   | cross gm |
 inQ --> preamp Q --> biquad1 Q --> biquad2 Q --> outQ

 bank[2:0] --> bank_driver --> cap_switch of every cap_bank
 vctrl -----> varactor wells of all eight integrators
```

## Status

The filter is being built. Only the transconductor unit exists as a first cut, and no row of the specification has a figure yet.
Every open row and part is listed in signoff/pending, which CI prints.

## Required tools

You need ngspice, Tcl 8.6, GNU make, the IHP SG13G2 PDK under PDK_ROOT and the sign-off command `signoff`.
Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending.

## Running

| Command | What it does |
|---|---|
| `make test` | all of CI: the measurement tests, then `signoff run signoff/complex_filter.toml` |
| `make test-measure` | the measurement tests alone |
| `make sim BENCH=name CORNER=tt` | one bench at one corner |

The test command of this project is `make test`, and .ci/run calls it.
