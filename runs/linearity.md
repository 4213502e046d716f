# GOMIN linearity on the transistors

`make linearity` ran the im3 and sp benches at every corner, the model bench at tt, and the im3 bench at tt with two tones of -40.0 dBm, in the runs started 2026-12-25 02:41 UTC. Every figure comes from the extracted core with the wake, buffer and bypass blocks as schematics, with byp low.

| Corner | IIP3 (dBm) | comp_db (dB) | small_gain_db (dB) | sp gain_db (dB) | Difference (dB) |
|---|---|---|---|---|---|
| tt | -6.02 | 0.380 | 22.080 | 22.107 | -0.027 |
| ss_hot | -7.16 | 0.490 | 20.824 | 20.882 | -0.059 |
| ss_cold | -9.02 | 0.882 | 21.838 | 21.899 | -0.061 |
| ff_hot | -5.37 | 0.488 | 21.880 | 21.880 | +0.000 |
| ff_cold | -4.27 | 0.257 | 22.286 | 22.283 | +0.003 |

At tt the lower product gives -5.95 dBm and the upper -6.02 dBm, and the table takes the lower intercept. With tones of -40.0 dBm the IIP3 reads -5.90 dBm, and the products rise 3.05 dB per dB of tone level from there to -35.0 dBm. The model reads -5.91 dBm on the same two-tone case at tt.
