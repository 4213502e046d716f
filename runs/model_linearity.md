# GOMIN model linearity

Run of `make model-records`, started 2026-12-24 16:32 UTC. Each corner's model was fitted by the model bench (`signoff sim signoff/gomin.toml model`) in build/model_records, and these transient runs use that fit. The model holds one nonlinearity, the cubic term of the stage's transconductance, so its compression and intercept are those of the input stage alone. The cascode, tank swing and follower are linear in it.

## 1. Summary

The table below gives the 1 dB compression point and the intercept at each corner. The intercept is taken at the highest level whose products still rise 3 dB/dB (within 0.3). The last column is the spread of the one-tone gain over the levels run.

| Corner | Input P1dB (dBm) | IIP3 (dBm) | Gain spread (dB) |
|---|---|---|---|
| tt | none (gain never falls 1.0 dB up to 5.0 dBm) | 6.1 (at -15 dBm) | 1.68 |
| ss_hot | none (gain never falls 1.0 dB up to 5.0 dBm) | 6.4 (at -15 dBm) | 1.71 |
| ss_cold | none (gain never falls 1.0 dB up to 5.0 dBm) | 7.1 (at -15 dBm) | 1.56 |
| ff_hot | none (gain never falls 1.0 dB up to 5.0 dBm) | 6.8 (at -15 dBm) | 1.54 |
| ff_cold | none (gain never falls 1.0 dB up to 5.0 dBm) | 6.5 (at -15 dBm) | 1.57 |

Where g3 is positive (the stage sits in moderate inversion), the cubic term expands the gain rather than compressing it, so the model shows no 1 dB compression point over the levels run. That is a limit of a cubic model, not a measured property of the circuit.

## 2. Corners

### tt

Two tones at 2.44 and 2.441 GHz, each at the level given. The ratio is the lower tone over the higher third-order product at the output.

| Level (dBm) | Tone over product (dB) | IIP3 (dBm) |
|---|---|---|
| -45 | 98.1 | 4.0 |
| -40 | 85.3 | 2.6 |
| -35 | 77.9 | 3.9 |
| -30 | 69.8 | 4.9 |
| -25 | 60.1 | 5.0 |
| -20 | 50.6 | 5.3 |
| -15 | 42.1 | 6.1 |
| -10 | 35.6 | 7.8 |
| -5 | 31.7 | 10.9 |

The slope of the third-order products between levels is given below.

| Levels (dBm) | Slope (dB/dB) |
|---|---|
| -45 to -40 | 3.56 |
| -40 to -35 | 2.48 |
| -35 to -30 | 2.61 |
| -30 to -25 | 2.96 |
| -25 to -20 | 2.90 |
| -20 to -15 | 2.73 |
| -15 to -10 | 2.37 |
| -10 to -5 | 1.87 |

One tone at 2.44 GHz gives the gain below.

| Level (dBm) | Gain (dB) |
|---|---|
| -40.0 | 21.28 |
| -37.5 | 21.28 |
| -35.0 | 21.28 |
| -32.5 | 21.28 |
| -30.0 | 21.28 |
| -27.5 | 21.28 |
| -25.0 | 21.29 |
| -22.5 | 21.29 |
| -20.0 | 21.30 |
| -17.5 | 21.32 |
| -15.0 | 21.36 |
| -12.5 | 21.42 |
| -10.0 | 21.51 |
| -7.5 | 21.64 |
| -5.0 | 21.83 |
| -2.5 | 22.07 |
| 0.0 | 22.35 |
| 2.5 | 22.66 |
| 5.0 | 22.96 |

### ss_hot

Two tones at 2.44 and 2.441 GHz, each at the level given. The ratio is the lower tone over the higher third-order product at the output.

| Level (dBm) | Tone over product (dB) | IIP3 (dBm) |
|---|---|---|
| -45 | 92.8 | 1.4 |
| -40 | 88.6 | 4.3 |
| -35 | 80.2 | 5.1 |
| -30 | 70.6 | 5.3 |
| -25 | 60.8 | 5.4 |
| -20 | 51.3 | 5.7 |
| -15 | 42.8 | 6.4 |
| -10 | 35.9 | 8.0 |
| -5 | 31.7 | 10.8 |

The slope of the third-order products between levels is given below.

| Levels (dBm) | Slope (dB/dB) |
|---|---|
| -45 to -40 | 1.83 |
| -40 to -35 | 2.69 |
| -35 to -30 | 2.91 |
| -30 to -25 | 2.97 |
| -25 to -20 | 2.91 |
| -20 to -15 | 2.73 |
| -15 to -10 | 2.44 |
| -10 to -5 | 1.95 |

One tone at 2.44 GHz gives the gain below.

| Level (dBm) | Gain (dB) |
|---|---|
| -40.0 | 20.36 |
| -37.5 | 20.36 |
| -35.0 | 20.36 |
| -32.5 | 20.36 |
| -30.0 | 20.36 |
| -27.5 | 20.36 |
| -25.0 | 20.36 |
| -22.5 | 20.37 |
| -20.0 | 20.38 |
| -17.5 | 20.40 |
| -15.0 | 20.43 |
| -12.5 | 20.49 |
| -10.0 | 20.57 |
| -7.5 | 20.70 |
| -5.0 | 20.89 |
| -2.5 | 21.13 |
| 0.0 | 21.42 |
| 2.5 | 21.74 |
| 5.0 | 22.07 |

### ss_cold

Two tones at 2.44 and 2.441 GHz, each at the level given. The ratio is the lower tone over the higher third-order product at the output.

| Level (dBm) | Tone over product (dB) | IIP3 (dBm) |
|---|---|---|
| -45 | 98.0 | 4.0 |
| -40 | 87.6 | 3.8 |
| -35 | 81.0 | 5.5 |
| -30 | 72.1 | 6.0 |
| -25 | 62.3 | 6.2 |
| -20 | 52.8 | 6.4 |
| -15 | 44.1 | 7.1 |
| -10 | 37.0 | 8.5 |
| -5 | 32.5 | 11.2 |

The slope of the third-order products between levels is given below.

| Levels (dBm) | Slope (dB/dB) |
|---|---|
| -45 to -40 | 3.07 |
| -40 to -35 | 2.32 |
| -35 to -30 | 2.80 |
| -30 to -25 | 2.95 |
| -25 to -20 | 2.91 |
| -20 to -15 | 2.75 |
| -15 to -10 | 2.47 |
| -10 to -5 | 2.00 |

One tone at 2.44 GHz gives the gain below.

| Level (dBm) | Gain (dB) |
|---|---|
| -40.0 | 21.38 |
| -37.5 | 21.38 |
| -35.0 | 21.38 |
| -32.5 | 21.38 |
| -30.0 | 21.38 |
| -27.5 | 21.39 |
| -25.0 | 21.39 |
| -22.5 | 21.39 |
| -20.0 | 21.40 |
| -17.5 | 21.42 |
| -15.0 | 21.45 |
| -12.5 | 21.49 |
| -10.0 | 21.57 |
| -7.5 | 21.68 |
| -5.0 | 21.84 |
| -2.5 | 22.06 |
| 0.0 | 22.33 |
| 2.5 | 22.63 |
| 5.0 | 22.94 |

### ff_hot

Two tones at 2.44 and 2.441 GHz, each at the level given. The ratio is the lower tone over the higher third-order product at the output.

| Level (dBm) | Tone over product (dB) | IIP3 (dBm) |
|---|---|---|
| -45 | 97.8 | 3.9 |
| -40 | 91.0 | 5.5 |
| -35 | 80.8 | 5.4 |
| -30 | 72.2 | 6.1 |
| -25 | 62.1 | 6.0 |
| -20 | 52.4 | 6.2 |
| -15 | 43.6 | 6.8 |
| -10 | 36.5 | 8.3 |
| -5 | 32.2 | 11.1 |

The slope of the third-order products between levels is given below.

| Levels (dBm) | Slope (dB/dB) |
|---|---|
| -45 to -40 | 2.36 |
| -40 to -35 | 3.04 |
| -35 to -30 | 2.71 |
| -30 to -25 | 3.04 |
| -25 to -20 | 2.93 |
| -20 to -15 | 2.80 |
| -15 to -10 | 2.46 |
| -10 to -5 | 1.96 |

One tone at 2.44 GHz gives the gain below.

| Level (dBm) | Gain (dB) |
|---|---|
| -40.0 | 20.53 |
| -37.5 | 20.53 |
| -35.0 | 20.53 |
| -32.5 | 20.53 |
| -30.0 | 20.53 |
| -27.5 | 20.53 |
| -25.0 | 20.53 |
| -22.5 | 20.54 |
| -20.0 | 20.55 |
| -17.5 | 20.56 |
| -15.0 | 20.59 |
| -12.5 | 20.64 |
| -10.0 | 20.71 |
| -7.5 | 20.83 |
| -5.0 | 20.99 |
| -2.5 | 21.21 |
| 0.0 | 21.47 |
| 2.5 | 21.76 |
| 5.0 | 22.06 |

### ff_cold

Two tones at 2.44 and 2.441 GHz, each at the level given. The ratio is the lower tone over the higher third-order product at the output.

| Level (dBm) | Tone over product (dB) | IIP3 (dBm) |
|---|---|---|
| -45 | 97.1 | 3.6 |
| -40 | 90.7 | 5.3 |
| -35 | 80.1 | 5.0 |
| -30 | 71.4 | 5.7 |
| -25 | 61.2 | 5.6 |
| -20 | 51.7 | 5.9 |
| -15 | 43.0 | 6.5 |
| -10 | 36.2 | 8.1 |
| -5 | 32.2 | 11.1 |

The slope of the third-order products between levels is given below.

| Levels (dBm) | Slope (dB/dB) |
|---|---|
| -45 to -40 | 2.29 |
| -40 to -35 | 3.12 |
| -35 to -30 | 2.73 |
| -30 to -25 | 3.04 |
| -25 to -20 | 2.91 |
| -20 to -15 | 2.77 |
| -15 to -10 | 2.41 |
| -10 to -5 | 1.90 |

One tone at 2.44 GHz gives the gain below.

| Level (dBm) | Gain (dB) |
|---|---|
| -40.0 | 21.04 |
| -37.5 | 21.04 |
| -35.0 | 21.04 |
| -32.5 | 21.05 |
| -30.0 | 21.05 |
| -27.5 | 21.05 |
| -25.0 | 21.05 |
| -22.5 | 21.06 |
| -20.0 | 21.07 |
| -17.5 | 21.09 |
| -15.0 | 21.12 |
| -12.5 | 21.17 |
| -10.0 | 21.25 |
| -7.5 | 21.37 |
| -5.0 | 21.54 |
| -2.5 | 21.77 |
| 0.0 | 22.03 |
| 2.5 | 22.32 |
| 5.0 | 22.61 |
