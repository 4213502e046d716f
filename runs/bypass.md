# GOMIN bypass gain step on the transistors

`make bypass` ran the sp, noise and tone benches at every corner, power at tt, pd at ff_hot and im3 at tt with two tones of -20 dBm, all with byp high, the byp_switch bench at every corner, which switches byp itself, and the sp bench at tt with byp low, in the runs started 2026-12-25 at 01:21 UTC. The core is its extraction, and the wake, buffer and bypass blocks are schematics.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Run |
|---|---|---|---|---|---|---|---|
| byp_gain | at least -6 and at most -2 dB | -3.785 | -3.761 | -3.499 | -4.435 | -4.176 | sp bypass=1 |
| byp_s11 | at most -8 dB | -18.85 | -14.08 | -14.71 | -25.55 | -26.17 | sp bypass=1 |
| byp_k | at least 1 | 63.5 | 66.87 | 60.57 | 68.45 | 62.13 | sp bypass=1 |
| byp_nf | at most 18 dB | 13.34 | 14.69 | 12.62 | 14.15 | 12.09 | noise bypass=1 |
| byp_comp | at least -1 and at most 1 dB | -0.1806 | -0.1766 | 0.07371 | 0.506 | -0.1381 | tone bypass=1 strong_dbm=-5 |
| byp_iip3 | at least 5 dBm | 14.25 |  |  |  |  | im3 bypass=1 pair_dbm=-20 |
| byp_power | at most 4 mW | 2.897 |  |  |  |  | power bypass=1 |
| pd_byp | at most 1 uA |  |  |  | 0.6752 |  | pd bypass=1 |
| byp_switch | at most 1 dB | 0.01733 | 0.01721 | 0.01343 | 0.01312 | 0.01611 | byp_switch |

The wide sweep of the sp bench at tt (2.0 to 3.0 GHz, 5 MHz steps) gives the two modes side by side.

| Figure at tt | byp low | byp high |
|---|---|---|
| Gain at 2.44 GHz (dB) | 22.11 | -3.78 |
| S11 at 2.44 GHz (dB) | -21.61 | -20.36 |
| Highest S11, 2.40 to 2.48 GHz (dB) | -21.06 | -18.85 |
| Frequency of S11's null (GHz) | 2.440 | 2.395 |

The gain step at 2.44 GHz is 25.89 dB.
