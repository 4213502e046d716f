# GOMIN model linearity

Run of `make model-records`, started 2026-12-24 21:34 UTC. Each corner's model was fitted by the model bench (`signoff sim signoff/gomin.toml model`) in build/model_records, and the runs below use that fit. The model carries the follower's channel and sink curves and the stage current against its drain from DC sweeps of the buffer and stage block benches, and the cubic term of M1 from the stage bench. Every run is the case of the im3 bench: tones at 2.44 and 2.45 GHz, gear with reltol=1e-4 and a step of at most 5 ps. A one-tone run keeps the last 25 ns of 60 ns, a two-tone run the last 100 ns of 150 ns.

## 1. Summary

The table below gives the gain of one tone at -40 dBm, the gain lost at -20 dBm, the intercept of two tones at -35 dBm each and the rise of the worse product from -40 to -35 dBm. The transistors' row is the im3 bench run by the model bench at tt on the same netlist, and their intercept differs from the model's by 0.02 dB.

| Corner | Circuit | Gain (dB) | Compression at -20 dBm (dB) | IIP3 (dBm) | Product slope (dB/dB) |
|---|---|---|---|---|---|
| tt | model | 22.55 | 0.35 | -6.2 | 3.08 |
| tt | transistors | 22.33 | 0.40 | -6.2 | - |
| ss_hot | model | 21.37 | 0.32 | -6.0 | 3.07 |
| ss_cold | model | 22.22 | 0.72 | -8.4 | 3.11 |
| ff_hot | model | 22.29 | 0.19 | -4.3 | 3.06 |
| ff_cold | model | 22.80 | 0.29 | -5.7 | 3.08 |

## 2. Gain against level

One tone at 2.44 GHz at tt gives the gains below. The transistor column is the first run of the im3 bench at each level.

| Level (dBm) | Model (dB) | Transistors (dB) | Model less transistors (dB) |
|---|---|---|---|
| -40 | 22.55 | 22.35 | +0.19 |
| -35 | 22.54 | 22.35 | +0.19 |
| -30 | 22.53 | 22.33 | +0.20 |
| -25 | 22.48 | 22.26 | +0.22 |
| -20 | 22.19 | 21.95 | +0.24 |
| -15 | 20.37 | 19.85 | +0.52 |
| -10 | 16.63 | 15.70 | +0.93 |
| -5 | 12.22 | 10.81 | +1.40 |
| 0 | 8.05 | 5.43 | +2.62 |

The input 1 dB compression point, interpolated in this table, is -18.2 dBm for the model and -18.6 dBm for the transistors.

![Gain against input level](../doc/figures/gain_vs_level.png)

## 3. Model intercept against level

Two equal tones at tt give the model's intercept below, each from its own level, and the rise of the worse product from the level below.

| Level per tone (dBm) | IIP3 (dBm) | Product slope (dB/dB) |
|---|---|---|
| -45 | -6.0 | - |
| -40 | -6.0 | 3.01 |
| -35 | -6.2 | 3.08 |
| -30 | -6.9 | 3.25 |
| -25 | -9.0 | 3.80 |
| -20 | -10.5 | 3.26 |
| -15 | -8.5 | 1.54 |
