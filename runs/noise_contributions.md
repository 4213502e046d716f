# GOMIN noise contributions at 2.44 GHz

## 1. Runs

`make noise-contributions` ran the noise bench (benches/noise.sp) at tt and ss_hot, starting at 2026-12-24 16:01 UTC, each run as one `signoff sim signoff/gomin.toml noise` with no mismatch samples. The netlist is the bench's own: the drawn core gomin_core as extracted by Magic (cells.spice of each run), the wake and buffer blocks from their schematics (build/xschem/gomin_wake.spice and gomin_buf.spice), and the top level with the Q-15 coils from spice/gomin_macro.spice and spice/gomin_coil.spice. After its 2.0 to 3.0 GHz sweep the bench runs a second .noise at 2.44 GHz alone and prints ngspice's per-source listing into noise_sources.txt, in the run folders build/noise_sources/tt/spec/noise/tt and build/noise_sources/ss_hot/spec/noise/ss_hot. The drawn core's devices are grouped by their nets and models against the schematic in spice/gomin_core.spice.

## 2. Shares of F - 1

Each source's output noise density is referred to the input through |onoise_spectrum / inoise_spectrum| and divided by 4 k T0 Rs, with T0 290 K and Rs 50 ohm, so the shares add up to F - 1. The source resistor is noiseless in the bench, and its own noise at 290 K is the 1 of F. The shares are given in the table below, with the number of listing entries in each group, and with F and NF from inoise_spectrum as the nf row reads them.

| Group | Entries | tt F - 1 | tt % | ss_hot F - 1 | ss_hot % |
|---|---|---|---|---|---|
| Source coil Ls | 1 | 0.0215 | 4.01 | 0.0254 | 3.52 |
| Input coil Lg | 1 | 0.0952 | 17.75 | 0.1136 | 15.73 |
| Load coil Ld | 1 | 0.0273 | 5.09 | 0.0377 | 5.22 |
| Input device M1, every finger | 60 | 0.1905 | 35.51 | 0.2416 | 33.44 |
| Cascode M2 | 32 | 0.0507 | 9.44 | 0.0763 | 10.56 |
| Tank resistor Rp | 1 | 0.0551 | 10.26 | 0.0688 | 9.53 |
| Bias network (gomin_bias) | 12 | 0.0083 | 1.54 | 0.0110 | 1.52 |
| Wake block | 40 | 0.0208 | 3.88 | 0.0267 | 3.69 |
| Output buffer | 33 | 0.0666 | 12.41 | 0.1205 | 16.68 |
| Other | 15 | 0.0006 | 0.11 | 0.0008 | 0.11 |
| Total | 196 | 0.5365 | 100.00 | 0.7224 | 100.00 |
| F |  | 1.5365 |   | 1.7224 |   |
| NF (dB) |  | 1.8652 |   | 2.3613 |   |

The Other row holds these sources, each given with its largest share of F - 1:

- `n.xdut.xcore.x101.nsg13_lv_nmos` (extracted sg13_lv_nmos with no schematic twin), below 0.001 %
- `r.xdut.xcore.rfloat0` (extracted resistor with no schematic twin), below 0.001 %
- `r.xdut.xcore.rfloat1` (extracted resistor with no schematic twin), below 0.001 %
- `r.xdut.xcore.rfloat2` (extracted resistor with no schematic twin), below 0.001 %
- `r.xdut.xcore.x11.r1` (Xlna.XCcasc), below 0.001 %
- `r.xdut.xcore.x114.r1` (Xlna.XCb), at most 0.013 %
- `r.xdut.xcore.x56.r1` (Xlna.XCex), at most 0.021 %
- `r.xdut.xcore.x57.r1` (Xlna.XCcasc), below 0.001 %
- `r.xdut.xcore.x6.r1` (Xlna.XCcasc), below 0.001 %
- `r.xdut.xcore.x66.r1` (Xlna.XCb), at most 0.013 %
- `r.xdut.xcore.x72.r1` (Xlna.XCcasc), below 0.001 %
- `r.xdut.xcore.x74.r1` (Xlna.XCtank), at most 0.045 %
- `r.xdut.xcore.x84.r1` (Xlna.XCb), at most 0.013 %
- `r.xdut.xcore.x93.r1` (Xlna.XCb), at most 0.013 %
- `ren` (Ren of the bench), below 0.001 %

## 3. What the listing holds

Every leaf instance of these kinds has an entry: cap_cmim (16), resistor (7), rppd (8), sg13_lv_nmos (150), sg13_lv_pmos (15). No instance of these kinds has an entry: capacitor (51), cparasitic (11), current source (1), inductor (3), resistor with noisy=0 (1), voltage source (3). Each cap_cmim entry is its series R1, and the extracted wiring capacitors, the cparasitic routes and the coils' L1 are noiseless in .noise. The ideal sources Vdd, Iref and Ven have no noise, so the noise of the reference current and of the supply is left out. .noise works at the settled operating point with en high, so nothing of the duty cycling enters these shares.
