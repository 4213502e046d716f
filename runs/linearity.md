# GOMIN linearity on the transistors

`make linearity` ran the im3 and sp benches at every corner, the model bench at tt, and the im3 bench at tt with two tones of -40.0 dBm, in the runs started 2026-12-24 at 22:54 UTC (the second two-tone level at 23:15 UTC, after a failed first try). Every figure comes from the extracted core with the wake and buffer blocks as schematics.

| Corner | IIP3 (dBm) | comp_db (dB) | small_gain_db (dB) | sp gain_db (dB) | Difference (dB) |
|---|---|---|---|---|---|
| tt | -6.20 | 0.400 | 22.354 | 22.392 | -0.038 |
| ss_hot | -6.93 | 0.469 | 20.724 | 20.789 | -0.065 |
| ss_cold | -8.90 | 0.866 | 21.741 | 21.810 | -0.069 |
| ff_hot | -5.51 | 0.371 | 22.453 | 22.460 | -0.007 |
| ff_cold | -4.91 | 0.291 | 22.909 | 22.915 | -0.006 |

At tt the lower product gives -6.15 dBm and the upper -6.20 dBm, and the table takes the lower intercept. With tones of -40.0 dBm the IIP3 reads -6.08 dBm, and the products rise 3.04 dB per dB of tone level from there to -35.0 dBm. The model reads -6.22 dBm on the same two-tone case at tt.
