
## Runs

`signoff sim` in a copy of the project (the design of record with the change above), 2026-12-24, one run a point.
The runs were stopped after the IM3, noise and first transient runs, for the reasons under Result; power, gain_temps and image rejection were not run.

| Figure | Before | Attempt 1 |
|---|---|---|
| IM3 at tt, -40 C, 3.465 V | -34.40 dBc | no figure: operating point failed |
| IM3 at ss, -40 C, 3.465 V | -34.56 dBc | no figure: operating point failed |
| IM3 at ff, -40 C, 3.465 V | -34.64 dBc | -36.60 dBc (code 4, vctrl 1.48 V) |
| IM3 at tt | | -36.43 dBc (code 2, vctrl 2.17 V) |
| IM3 at slow_cold | -35.1 dBc | no figure: operating point failed |
| IM3 at fast_hot | | -39.54 dBc |
| noise at ss, 85 C, 3.135 V | 79.6 uVrms | 79.69 uVrms |
| noise at tt and ff, 85 C, 3.135 V | | 74.86 and 70.91 uVrms |

At -40 C the operating point reported a singular matrix at the plate of a pole_cap cell (six runs, cm_step and the cold response among them), and the benches stop on that warning.
Between two switches and a MIM the plate has no path to any supply that the simulator counts while both switches are off, so the first Newton step at -40 C, where the junction leakage is smallest, finds it floating.

## Result

Rejected.
The preamp's gain at 2.5 MHz fell by only 0.2 to 0.35 dB at the cold high-supply points, while the run at ff, -40 C, 3.465 V showed that most of the gain in IM3 came from elsewhere: the tuning search had stopped at code 4 with vctrl at 1.48 V there, against code 5 and 1.95 V on the design before.
Diagnostic runs with the code held then showed that the code and vctrl at which the filter is tuned move IM3 by about 2 dB (attempt 2), far more than the preamp's pole, so the floating plate was not mended and the cell was dropped.
