# GOMIN

GOMIN is a duty-cycled 2.44 GHz low-noise amplifier hard macro for the receive
path of an IoT radio on IHP SG13G2. An inductively degenerated cascode stage,
matched to 50 ohm, drives a Q-15 load coil, and a source follower carries the
tuned output to the mixer's 200 fF input. The follower's sink runs from a bias
of its own at a high current density, so that little of its capacitance loads
the output and a -20 dBm tone loses under 1 dB at every corner. A replica sets the
stage's bias from a 100 uA reference current. At each rising enable a one-shot
closes fast-charge switches across the bias filter, so the stage reaches full
gain well inside 250 ns and the radio can sleep between packets. For strong
packets the byp pin selects a bypass gain step, in which the stage is off and a
switched path carries the matched input to the buffer at about -4 dB. The macro
runs from one 1.2 V supply (1.08 to 1.32 V, -40 to 85 C).

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). GOMIN has no logic
block: the one-shot and its gates are transistor-level parts of the wake
block, so there is no logic bench and no OpenROAD flow.

## 1. Block diagram

The macro holds five analog leaf blocks and three lumped coils (Lg, Ls and Ld,
Q 15 at 2.44 GHz). Every block is drawn, each by one Magic script in
`layout/`, and double lines mark the four drawn cells in the diagram. The
stage and the bias mirror form the drawn core gomin_core, and the wake,
buffer and bypass blocks are drawn cells of their own. The coils and the
routes between the cells stay outside them, as lumped coils and estimated
wire loads in the hand-written top level. The ports are, in order, rfin,
rfout, en, byp, iref, vdd and vss.

```
 vdd ─────────────────────────┬──────────────────────────────┐
                              Ld 4.7 nH                       │
 rfin ── Lg 5.4 nH ── gin ────┤                               │
        ╔═ gomin_core (drawn) ═══════════╗                    │
        ║     ┌───────────────┴──────┐   ║ drn  ╔═══════════╗ │
        ║     │ gomin_lna            ├───╫─────►║ gomin_buf ╟─┼──► rfout (200 fF)
        ║     │ M1 60 x 8 um, M2     │   ║      ║ (drawn)   ║ │
        ║     └──┬─────────▲─────▲───┘   ║      ╚══▲═════▲══╝ │
        ║    src │     gate│     │casc   ║         │vbn  │casc│
        ║ iref ──► gomin_bias: replica, Rf, Cf, Rb║  │     │    │
        ╚════════╪═════════╪═════╪═══════╝         │     │    │
             Ls 1.45 nH    │     │                 │     │    │
                        ╔══╧═════╧═════════════════╧═════╧══╗
 en ───────────────────►║ gomin_wake (drawn): one-shot,     ║
 byp ──────────────────►║ fast-charge switches, casc driver,║
                        ║ vbn switch, stage enable, pulls   ║
                        ╚══════════════╤════════════════════╝
                                       │ bon, bon_n
                        ╔══════════════╧════════════════════╗
              gin ─────►║ gomin_byp (drawn): series switch, ║────► drn
                        ║ Rs, DC block, drn shunt           ║
                        ╚═══════════════════════════════════╝
```

## 2. Results

The table below gives the worst figure of each row of the specification over
the corners that the row names, from the run of `signoff run
signoff/gomin.toml` in the CI run of `.ci/run` on a clean clone, started on
2026-12-25 at 14:32 UTC, which ended in `SIGNOFF OPEN` with every failed row
on the pending list. In that run every block is the extraction of its layout
(capacitance only), so every transistor figure below comes from the
extracted blocks. The coils and the routes between the blocks are lumped
and estimated. byp is low in every row of the specification. The datasheet
gives every corner of every row.

| Row | Limit | Worst | Where | Netlist |
|-----|-------|-------|-------|---------|
| Voltage gain into 200 fF at 2.44 GHz | at least 12 dB | 19.64 dB | ss_hot | extracted blocks |
| Noise figure at 2.44 GHz | at most 4 dB | 2.43 dB | ss_hot | extracted blocks |
| Highest input reflection, 2.40 to 2.48 GHz | at most -8 dB | -18.67 dB | ff_hot | extracted blocks |
| Active supply power | at most 10 mW | 6.72 mW | tt | extracted blocks |
| Power-down current, reference off | at most 1 uA | 0.443 uA | ff_hot | extracted blocks |
| Envelope error from 250 ns after enable | at most 1 dB | 0.017 dB | ss_hot | extracted blocks |
| Least Rollett K, 0.1 to 10 GHz | at least 1 | 21.5 | ff_hot | extracted blocks |
| Settled transient gain of a -40 dBm tone, whole circuit | at least 12 dB | 19.26 dB (21.09 dB at tt) | ss_hot | extracted blocks |
| Model gain against the transistors' | at most 0.5 dB | 0.33 dB | ss_cold | model against extracted blocks |
| Gain under mismatch, 20 samples | at least 12 dB | 21.14 dB | tt sample 5 | extracted blocks |
| Input reflection under mismatch | at most -8 dB | -19.39 dB | tt sample 5 | extracted blocks |
| Noise figure under mismatch | at most 4 dB | 1.98 dB | tt sample 5 | extracted blocks |
| Active power under mismatch | at most 10 mW | 7.37 mW | tt sample 18 | extracted blocks |
| IIP3, stretch | at least -10 dBm | -4.94 dBm | tt | model |
| Noise figure at tt, stretch | at most 3 dB | 1.93 dB | tt | extracted blocks |
| Core noise figure (signoff/gomin_core.toml, same CI run) | at most 4 dB | 1.87 dB | ss_hot | extracted core |

The project's own rows in the same run hold the bias settling within 2 mV
(worst 0.25 mV), the fast-charge switches' R_on C under 3 ns (worst 2.26 ns at
ss_cold), their charge injection within 1 mV (worst -0.40 mV at ff_hot), the
pulse within 60 to 150 ns (81.1 to 124.1 ns, and 97.3 to 104.0 ns under
mismatch) and the model's own gain at 12 dB or more (worst 19.95 dB at
ss_hot). The replica mirror misses its 5% rows (-11.9% at ss_cold, +23.6% at
ff_hot, -5.8% to +6.5% under mismatch) and is listed in `signoff/pending`
with its recorded attempts. The four planted circuit faults were each
caught in the same run, each a slip in a drawn block's schematic and its
layout script together, built by `make netlist gds`:

| Fault | Slip | Caught by |
|-------|------|-----------|
| wake_rfout_hold_to_vss | rfout's power-down hold drawn as an NMOS to vss | pd_current, 256.7 uA at ff_hot |
| buf_cvbn_on_in_gain | the buffer's Cvbn wired to the follower's gate | gain, -2.79 dB at ss_hot |
| buf_cvbn_on_in_model | the same patch | model_own_gain, -2.49 dB at ss_hot |
| byp_switch_gate_phase | the bypass series switch fed from bon_n | byp_gain, -29.5 dB at ff_cold |

The linearity rows of the project's own in the same run are given below.
The im3 bench drives the whole macro with two tones of -35 dBm at 2.44 and
2.45 GHz at tt, and the tone bench with one tone at -40 and at -20 dBm at
every corner (section 5 of the datasheet gives every corner).

| Row | Limit | Worst | Where | Netlist |
|-----|-------|-------|-------|---------|
| iip3_tran, IIP3 from two tones | at least -10 dBm | -5.50 dBm | tt | extracted blocks |
| comp_20, gain lost at -20 dBm against -40 dBm | at most 1 dB | 0.50 dB | ss_cold | extracted blocks |
| model_iip3, model IIP3 against the transistors' | at most 2 dB | 0.56 dB | tt | model against extracted blocks |

The bypass rows of the same run are given below. Each row's bench runs with
byp high, except byp_switch, whose bench switches byp both ways. Section 7 of
the datasheet gives every corner.

| Row | Limit | Least | Greatest | Run |
|-----|-------|-------|----------|-----|
| byp_gain, bypass gain at 2.44 GHz | -6 to -2 dB | -4.56 dB (ff_hot) | -3.69 dB (ss_cold) | sp bypass=1, every corner |
| byp_s11, highest S11 in bypass, 2.40 to 2.48 GHz | at most -8 dB | -19.57 dB (ff_cold) | -12.22 dB (ss_hot) | sp bypass=1, every corner |
| byp_k, least Rollett K in bypass | at least 1 | 65.3 (ss_cold) | 76.9 (ff_hot) | sp bypass=1, every corner |
| byp_nf, NF in bypass at 2.44 GHz | at most 18 dB | 12.23 dB (ff_cold) | 14.80 dB (ss_hot) | noise bypass=1, every corner |
| byp_comp, gain lost at -5 dBm against -40 dBm | -1 to 1 dB | -0.14 dB (ss_hot) | 0.40 dB (ff_hot) | tone bypass=1 strong_dbm=-5, every corner |
| byp_iip3, IIP3 in bypass from two tones of -20 dBm | at least 5 dBm | 12.37 dBm | 12.37 dBm | im3 bypass=1 pair_dbm=-20, tt |
| byp_power, supply power in bypass | at most 4 mW | 2.88 mW | 2.88 mW | power bypass=1, tt |
| pd_byp, power-down current with byp high | at most 1 uA | 0.448 uA | 0.448 uA | pd bypass=1, ff_hot |
| byp_switch, envelope error from 250 ns after byp changes | at most 1 dB | 0.013 dB (ff_hot) | 0.017 dB (tt) | byp_switch, every corner |
| model_byp_gain, model bypass gain against the transistors' | at most 0.5 dB | 0.022 dB (ff_hot) | 0.080 dB (ss_hot) | model, every corner |

Each drawn cell has a configuration of its own, which runs drc, lvs and one
row on that cell alone at the five corners. In the same CI run the four
configurations each ended in `SIGNOFF PASS`, with zero DRC errors, an LVS
match and the cell's planted layout fault caught. The rows of the three new
configurations are the project's own, and the table below gives them with
each cell's area.

| Cell | Area | Wiring | Row | Limit | Least | Greatest |
|------|------|--------|-----|-------|-------|----------|
| gomin_core | 16,363 um2 | 281 fF | nf_core, core NF with the Q-15 coils | at most 4 dB | 1.18 dB | 1.87 dB (ss_hot) |
| gomin_wake | 6,050 um2 | 411 fF | fc_pulse, fast-charge pulse width | 60 to 150 ns | 81.1 ns (ff_cold) | 124.1 ns (ss_hot) |
| gomin_buf | 5,446 um2 | 140 fF | buf_gain, follower gain into 200 fF | at least -2.5 dB | -2.26 dB (ss_hot) | -1.92 dB (ff_cold) |
| gomin_byp | 2,990 um2 | 80 fF | path_loss, gin to drn in bypass | 6.0 to 9.4 dB | 7.62 dB (tt) | 8.04 dB (ff_hot) |

The buffer's limit is the follower's share of the gain budget (A_f 0.75).
The bypass path's window is what keeps byp_gain within -6 to -2 dB at every
corner, given the step from the incident wave to gin and the follower's gain,
which the sp bench reads together at 3.46 to 4.00 dB in bypass in the same
run.

![gomin_core layout](doc/figures/gomin_core.png)
![gomin_wake layout](doc/figures/gomin_wake.png)
![gomin_buf layout](doc/figures/gomin_buf.png)
![gomin_byp layout](doc/figures/gomin_byp.png)

The lna and sp benches print the gate network and the input match at tt,
from `signoff sim signoff/gomin.toml sp lna_block --corner tt` runs started
on 2026-12-24 at 21:26 UTC, with and without `--schematic`. The figures are a
record and not a gate. The extraction sets pre_layout=0 on every finger, which
drops the model's estimated layout capacitance, and the stack node shares each
drain diffusion between two fingers. With less capacitance at the gate the
input loop resonates higher, so Lg is 5.4 nH, centred on the extraction.
With the 4.5 nH of the schematic design the extraction's null sat at
2.81 GHz (failure note 30).

| Figure at tt, Lg 5.4 nH | Schematic | Extracted |
|-------------------------|-----------|-----------|
| Re(Z11) at M1's gate, less Cex | 6.96 ohm | 5.79 ohm |
| Im(Y11)/omega at M1's gate, less Cex | 1076 fF | 808 fF |
| Stack node capacitance | 257 fF | 168 fF |
| Frequency of S11's null | 2.25 GHz | 2.44 GHz |
| Highest S11, 2.40 to 2.48 GHz | -14.0 dB | -24.7 dB |

Rows not met are listed in `signoff/pending`, which CI prints. The vdd ramp
under a high en, which misses the wake row at every crossing, lies outside
the interface conditions of the datasheet (vdd valid before en rises). `make crossings` records the block benches
at the crossings of the specification's ranges in `runs/crossings.md`.

## 3. Set-up

The project needs these tools on the PATH: `signoff` (the sign-off command),
ngspice 45 with the IHP SG13G2 OSDI models, OpenVAF, xschem, Magic, GNU make, patch
and Python 3.11 with its venv module. KLayout's Python package comes from
`requirements.txt`. `$PDK_ROOT` must hold `ihp-sg13g2`. The two
commands are:

| Command       | What it does |
|---------------|--------------|
| `make signoff` | Netlists the schematics, draws the four cells' GDS, compiles the model and runs `signoff run` whole on each configuration in `signoff/`, the drawn cells' beside the macro's, the main job |
| `make test`    | Runs the pytest suite of the noise tool, the IC sweep, the post scripts, the model fit, the records, the crossing record and the EXTBlock step |

Longer records are make targets that write to `runs/` and `doc/figures/`:
`make model-records` (model linearity, and model against transistors from
2.0 to 3.0 GHz), `make linearity` (the im3 bench at every corner, a second
two-tone level and the model's IIP3 at tt, for the datasheet's linearity
table), `make noise-contributions` (the .noise listing by block at
tt and ss_hot), `make figures` (the datasheet's curves), `make crossings`,
`make ic-sweep`, `make bypass` (the bypass rows with byp high at their corners
and sp at tt with byp low, for the datasheet's bypass table and curves) and,
after a whole sign-off run, `make datasheet-table
RUN="..."` (the datasheet's electrical and model tables).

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
| `xschem/` | Leaf schematics and symbols: gomin_lna, gomin_bias, gomin_wake, gomin_buf, gomin_byp |
| `spice/` | `gomin.spice` (includes), `gomin_macro.spice` (top level with its routes), `gomin_core.spice` (drawn core) and `gomin_coil.spice` (Q-15 coil), hand-written |
| `model/` | `gomin.va`, the Verilog-A model for OpenVAF |
| `layout/` | One Magic script a drawn cell (`gomin_core.tcl`, `gomin_wake.tcl`, `gomin_buf.tcl`, `gomin_byp.tcl`), the drawing primitives that they share (`shared/draw.tcl`), `extblock.py` (adds the EXTBlock layer that Magic leaves out) and `picture.py` (layout figures) |
| `benches/` | Row benches (sp, noise, power, pd, wake, im3, tone, byp_switch), block benches in `benches/blocks/` and the model's own decks in `benches/model/` |
| `gomin/` | Noise tool, IC sweep, post scripts (the linearity one is `im3.py`), the model fit and bench (`model.py`, `modelbench.py`) and the record and datasheet scripts |
| `tests/` | pytest, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | Configurations of the macro and of each drawn cell, the locked limits copies and the pending list |
| `doc/` | Datasheet, design review table, design failures and figures |
| `runs/` | Recorded sweeps and records of the make targets above |
