# GOMIN noise contributions at 2.44 GHz

## 1. Runs

`make noise-contributions` ran the noise bench (benches/noise.sp) at tt and ss_hot, starting at 2026-12-25 15:00 UTC, each run as one `signoff sim signoff/gomin.toml noise` with no mismatch samples. The netlist is the bench's own: the drawn core gomin_core and the drawn wake, buffer and bypass blocks as extracted by Magic (cells.spice of each run), and the top level with the Q-15 coils from spice/gomin_macro.spice and spice/gomin_coil.spice. After its 2.0 to 3.0 GHz sweep the bench runs a second .noise at 2.44 GHz alone and prints ngspice's per-source listing into noise_sources.txt, in the run folders build/noise_sources/tt/spec/noise/tt and build/noise_sources/ss_hot/spec/noise/ss_hot. The drawn core's devices are grouped by their nets and models against the schematic in spice/gomin_core.spice.

## 2. Shares of F - 1

Each source's output noise density is referred to the input through |onoise_spectrum / inoise_spectrum| and divided by 4 k T0 Rs, with T0 290 K and Rs 50 ohm, so the shares add up to F - 1. The source resistor is noiseless in the bench, and its own noise at 290 K is the 1 of F. The shares are given in the table below, with the number of listing entries in each group, and with F and NF from inoise_spectrum as the nf row reads them.

| Group | Entries | tt F - 1 | tt % | ss_hot F - 1 | ss_hot % |
|---|---|---|---|---|---|
| Source coil Ls | 1 | 0.0165 | 2.95 | 0.0192 | 2.55 |
| Input coil Lg | 1 | 0.1143 | 20.44 | 0.1364 | 18.15 |
| Load coil Ld | 1 | 0.0289 | 5.16 | 0.0405 | 5.39 |
| Input device M1, every finger | 60 | 0.1990 | 35.60 | 0.2594 | 34.53 |
| Cascode M2 | 32 | 0.0560 | 10.03 | 0.0840 | 11.18 |
| Tank resistor Rp | 1 | 0.0548 | 9.80 | 0.0695 | 9.25 |
| Bias network (gomin_bias) | 12 | 0.0142 | 2.55 | 0.0182 | 2.42 |
| Wake block | 86 | 0.0343 | 6.14 | 0.0397 | 5.29 |
| Output buffer | 104 | 0.0374 | 6.70 | 0.0798 | 10.62 |
| Bypass block (gomin_byp) | 20 | 0.0030 | 0.54 | 0.0037 | 0.49 |
| Other | 17 | 0.0006 | 0.11 | 0.0008 | 0.11 |
| Total | 335 | 0.5590 | 100.00 | 0.7511 | 100.00 |
| F |  | 1.5590 |   | 1.7511 |   |
| NF (dB) |  | 1.9284 |   | 2.4332 |   |

The Other row holds these sources, each given with its largest share of F - 1:

- `n.xdut.xcore.x102.nsg13_lv_nmos` (extracted sg13_lv_nmos with no schematic twin), below 0.001 %
- `n.xdut.xcore.x56.nsg13_lv_nmos` (extracted sg13_lv_nmos with no schematic twin), below 0.001 %
- `r.xdut.xcore.rfloat0` (extracted resistor with no schematic twin), below 0.001 %
- `r.xdut.xcore.rfloat1` (extracted resistor with no schematic twin), below 0.001 %
- `r.xdut.xcore.rfloat2` (extracted resistor with no schematic twin), below 0.001 %
- `r.xdut.xcore.x11.r1` (Xlna.XCcasc), below 0.001 %
- `r.xdut.xcore.x115.r1` (Xlna.XCb), at most 0.012 %
- `r.xdut.xcore.x57.r1` (Xlna.XCex), at most 0.025 %
- `r.xdut.xcore.x58.r1` (Xlna.XCcasc), below 0.001 %
- `r.xdut.xcore.x6.r1` (Xlna.XCcasc), below 0.001 %
- `r.xdut.xcore.x67.r1` (Xlna.XCb), at most 0.012 %
- `r.xdut.xcore.x73.r1` (Xlna.XCcasc), below 0.001 %
- `r.xdut.xcore.x75.r1` (Xlna.XCtank), at most 0.043 %
- `r.xdut.xcore.x85.r1` (Xlna.XCb), at most 0.012 %
- `r.xdut.xcore.x94.r1` (Xlna.XCb), at most 0.012 %
- `rbyp` (Rbyp of the bench), below 0.001 %
- `ren` (Ren of the bench), below 0.001 %

## 3. What the listing holds

Every leaf instance of these kinds has an entry: cap_cmim (24), resistor (18), rppd (13), sg13_lv_nmos (224), sg13_lv_pmos (56). No instance of these kinds has an entry: capacitor (365), cparasitic (10), current source (1), inductor (3), resistor with noisy=0 (1), voltage source (4). Each cap_cmim entry is its series R1, and the extracted wiring capacitors, the cparasitic routes and the coils' L1 are noiseless in .noise. The ideal sources Vdd, Iref and Ven have no noise, so the noise of the reference current and of the supply is left out. .noise works at the settled operating point with en high, so nothing of the duty cycling enters these shares.
