# GOMIN

GOMIN is a duty-cycled 2.44 GHz low-noise amplifier hard macro for the receive
path of an IoT radio on IHP SG13G2. An inductively degenerated cascode stage,
matched to 50 ohm, drives a Q-15 load coil, and a source follower carries the
tuned output to the mixer's 200 fF input. A replica mirror sets the bias from a
100 uA reference current. At each rising enable a one-shot closes fast-charge
switches across the bias filter, so the stage reaches full gain well inside
250 ns and the radio can sleep between packets. The macro runs from one 1.2 V
supply (1.08 to 1.32 V, -40 to 85 C).

## 1. Block diagram

The macro holds four analog leaf blocks and three lumped coils (Lg, Ls and Ld,
Q 15 at 2.44 GHz). The coils stay outside the core that is drawn later.

```
 vdd ─────────────────────────┬──────────────────────────────┐
                              Ld 5 nH                         │
 rfin ── Lg 4.5 nH ── gin ────┤                               │
              ┌───────────────┴──────┐ drn  ┌───────────┐     │
              │ gomin_lna            ├─────►│ gomin_buf ├─────┼──► rfout (200 fF)
              │ M1 60 x 8 um, M2     │      └──▲─────▲──┘     │
              └──┬─────────▲─────▲───┘         │vbn  │casc    │
             src │     gate│     │casc         │     │        │
             Ls 1.45 nH    │     │             │     │        │
 iref ─────────────► gomin_bias: replica, Rf, Cf, Rb          │
                           │     │             │     │        │
 en ───────────────► gomin_wake: one-shot, fast-charge switches, casc driver,
                                 vbn switch, power-down pulls
```

## 2. Results

The table below gives the worst figure of each row of the specification over
the corners that the row names, from the run of `signoff run
signoff/gomin.toml` started on 2026-12-24 at 06:06 UTC on the schematic
netlists of the commit that added this table. It ended in `SIGNOFF OPEN`, with
the model row pending, and the run started at 07:13 UTC on the same netlists
read the same figures. `make signoff` repeats it into `build/signoff/gomin/`.
Every figure comes from transistors in ngspice, with the kit's devices and
estimated wire loads, and none from a layout yet.

| Row | Limit | Worst | Where |
|-----|-------|-------|-------|
| Voltage gain into 200 fF at 2.44 GHz | at least 12 dB | 18.69 dB | ss_hot |
| Noise figure at 2.44 GHz | at most 4 dB | 2.72 dB | ss_hot |
| Highest input reflection, 2.40 to 2.48 GHz | at most -8 dB | -19.42 dB | ff_hot |
| Active supply power | at most 10 mW | 5.37 mW | tt |
| Power-down current, reference off | at most 1 uA | 0.336 uA | ff_hot |
| Envelope error from 250 ns after enable | at most 1 dB | 0.056 dB | ss_cold |
| Least Rollett K, 0.1 to 10 GHz | at least 1 | 66.4 | ff_hot |
| Settled transient gain of a -40 dBm tone, whole circuit | at least 12 dB | 18.44 dB (19.64 dB at tt) | ss_hot |
| Model gain against the transistors' | at most 0.5 dB | not measured: the model is not written yet | |
| Gain under mismatch, 20 samples | at least 12 dB | 19.45 dB | tt sample 15 |
| Input reflection under mismatch | at most -8 dB | -22.05 dB | tt sample 15 |
| Noise figure under mismatch | at most 4 dB | 2.23 dB | tt sample 15 |
| Active power under mismatch | at most 10 mW | 5.77 mW | tt sample 18 |
| IIP3, stretch | at least -10 dBm | not measured: it comes from the model | |
| Noise figure at tt, stretch | at most 3 dB | 2.17 dB | tt |

The project's own rows hold the bias nets at the end of the first enabled
interval (350 ns) within 2 mV of their final values: the worst reads
-0.74 mV on M1's gate and -0.45 mV on the bias filter node, both at ss_cold.

Rows not met, parts of the specification not built yet and the plan's budgets
that are still missed or not measured (switch injection, switch R_on, the
mirror ratio and the fc pulse under mismatch) are listed in `signoff/pending`,
which CI prints.

## 3. Set-up

The project needs these tools on the PATH: `signoff` (the sign-off command),
ngspice 45 with the IHP SG13G2 OSDI models, xschem, GNU make, patch and
Python 3.11 with its venv module. `$PDK_ROOT` must hold `ihp-sg13g2`. The two
commands are:

| Command       | What it does |
|---------------|--------------|
| `make signoff` | Netlists the schematics and runs `signoff run` whole on each configuration in `signoff/`, the main job |
| `make test`    | Runs the pytest suite of the noise tool, the IC sweep and the post scripts |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last
line of `SIGNOFF OPEN` means that all that failed is on the pending list.
`.ci/run` installs the Python packages into `build/venv` from
`requirements.txt`, builds everything from source, runs `make test` and
`make signoff`, and prints `signoff/pending` and its own run time.

Every package that the specification names (numpy, scipy, scikit-rf, pytest,
xschem, ngspice, OpenVAF, Magic, KLayout, netgen) is served on this machine,
so none is replaced.

## 4. Sources

The sources are laid out as the table below shows.

| Path | Contents |
|------|----------|
| `xschem/` | Leaf schematics and symbols: gomin_lna, gomin_bias, gomin_wake, gomin_buf |
| `spice/` | `gomin.spice` (top level) and `gomin_coil.spice` (Q-15 coil), hand-written |
| `benches/` | Row benches (sp, noise, power, pd, wake) and block benches in `benches/blocks/` |
| `gomin/` | Noise tool, IC sweep and the post scripts |
| `tests/` | pytest, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | Configuration, the locked limits copy and the pending list |
| `doc/` | Design review table, design failures and figures |
| `runs/` | Recorded sweeps (`make ic-sweep`) |
