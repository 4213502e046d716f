# GOMIN model linearity

Run of `make model-records`, started 2026-12-25 02:41 UTC. Each corner's model was fitted by the model bench (`signoff sim signoff/gomin.toml model`) in build/model_records, and the runs below use that fit. The model carries the follower's channel and sink curves and the stage current against its drain from DC sweeps of the buffer and stage block benches, and the cubic term of M1 from the stage bench. Every run is the case of the im3 bench: tones at 2.44 and 2.45 GHz, gear with reltol=1e-4 and a step of at most 4 ps. A one-tone run keeps the last 25 ns of 50 ns, a two-tone run the last 100 ns of 150 ns.

## 1. Summary

The table below gives the gain of one tone at -40 dBm, the gain lost at -20 dBm, the intercept of two tones at -35 dBm each and the rise of the worse product from -40 to -35 dBm. The transistors' gain and compression come from their one-tone runs of section 2, and their intercept from the im3 bench's two-tone run in the model bench at tt on the same netlist, which differs from the model's by 0.11 dB.

| Corner | Circuit | Gain (dB) | Compression at -20 dBm (dB) | IIP3 (dBm) | Product slope (dB/dB) |
|---|---|---|---|---|---|
| tt | model | 22.25 | 0.31 | -5.9 | 3.07 |
| tt | transistors | 22.08 | 0.38 | -6.0 | - |
| ss_hot | model | 21.05 | 0.58 | -7.9 | 3.08 |
| ss_cold | model | 22.09 | 1.29 | -10.5 | 3.14 |
| ff_hot | model | 22.04 | 0.11 | -2.9 | 3.04 |
| ff_cold | model | 22.45 | 0.13 | -3.7 | 3.05 |

## 2. Gain against level

One tone at 2.44 GHz at tt gives the gains below. The transistor column is the first run of the im3 bench at each level.

| Level (dBm) | Model (dB) | Transistors (dB) | Model less transistors (dB) |
|---|---|---|---|
| -40 | 22.25 | 22.08 | +0.17 |
| -35 | 22.25 | 22.07 | +0.17 |
| -30 | 22.23 | 22.06 | +0.18 |
| -25 | 22.19 | 22.00 | +0.19 |
| -20 | 21.94 | 21.70 | +0.24 |
| -15 | 20.26 | 19.66 | +0.60 |
| -10 | 16.62 | 15.46 | +1.16 |
| -5 | 12.21 | 10.58 | +1.63 |
| 0 | 8.03 | 5.17 | +2.86 |

The input 1 dB compression point, interpolated in this table, is -17.9 dBm for the model and -18.5 dBm for the transistors.

![Gain against input level](../doc/figures/gain_vs_level.png)

## 3. Model intercept against level

Two equal tones at tt give the model's intercept below, each from its own level, and the rise of the worse product from the level below.

| Level per tone (dBm) | IIP3 (dBm) | Product slope (dB/dB) |
|---|---|---|
| -45 | -5.7 | - |
| -40 | -5.7 | 3.02 |
| -35 | -5.9 | 3.07 |
| -30 | -6.5 | 3.24 |
| -25 | -8.6 | 3.76 |
| -20 | -10.3 | 3.38 |
| -15 | -8.5 | 1.64 |
