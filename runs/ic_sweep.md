# GOMIN input device IC sweep

## 1. Design point

The input device M1 of gomin_lna is 60 separate one-finger sg13_lv_nmos instances with rfmode=1, L 0.13 um and W 8 um. At the stage current of 3 mA it sits at IC 1.39 with VGS 0.471 V. This record is written by `make ic-sweep` (`python -m gomin.icsweep`). Its figures come from ngspice-45 runs of schematic devices at the tt corner (mos_tt, res_typ, cap_typ) and 27 C with VDS 0.6 V, and from the noise tool. No other corner, no layout and no extraction was run.

The device table of the chosen width is `build/icsweep/device_table.csv`. Each width tried has its own `device_table_wN.csv` beside it.

## 2. Method

Each width is run as one unit instance over VGS from 0.20 to 1.20 V in 51 steps, and the rows between IC 0.07 and 70 are kept. gm is Re(Y21) and the gate capacitance is Cgg = Im(Y11)/omega, both at 10 MHz with the drain at AC ground. Cgg also holds Cgd and Cgb and is used for Cgs. The per-instance gate resistance rg is Re(Z11) = Re(1/Y11) at 2.44 GHz, which includes the 40 ohm rgo of the rfmode=1 model.

gamma comes from a .noise run of the drain current into an AC short at 2.44 GHz. The rgate source of the ngspice noise listing, which holds the thermal noise of rgo and of the distributed gate, is subtracted before dividing by 4kT gm. The share of the model's induced gate noise that reaches the drain stays in gamma. The array run checks this with the other form, gamma = (S_id - 4kT R_G |Y21|^2) / (4kT gm), using the measured Re(Z11).

IC is ID / Ispec. The specific current is fitted to the gm/ID curve with the EKV relation gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)). n is taken from the highest gm UT / ID in weak inversion, and the fit uses the points whose own estimate lies between IC 0.1 and 10.

Each row is scaled to K = 3 mA / ID instances (gm and Cgs times K, rg over K), and the bare stage F is taken from eq. 32 of "Low-power radio design for the IoT, Exercise 6" (C. Enz) with Rs = 50 ohm at 2.44 GHz. The minimum is placed by a parabola in log IC through the lowest row and its two neighbours. The design then rounds K to the nearest multiple of the mirror ratio 30, so that the replica at the 100 uA reference is made of whole units, and moves IC so that K units carry 3 mA.

## 3. Finger widths

The table below gives the minimum of F for each finger width tried, with rg, R_G and Cgg per micron of the lowest row.

| W (um) | n     | Ispec (uA) | IC range     | IC   | K     | rg (ohm) | R_G (ohm) | Cgg/W (fF/um) | F      | F (dB) |
|--------|-------|------------|--------------|------|-------|----------|-----------|---------------|--------|--------|
| 2      | 1.394 | 8.43       | 0.09 to 66.9 | 1.87 | 190.6 | 165.8    | 0.92      | 1.661         | 1.5289 | 1.844  |
| 4      | 1.388 | 17.65      | 0.11 to 68.4 | 1.44 | 118.3 | 110.8    | 0.84      | 1.424         | 1.5006 | 1.763  |
| 8      | 1.381 | 36.40      | 0.09 to 67.2 | 1.23 | 67.0  | 87.3     | 1.22      | 1.326         | 1.4850 | 1.717  |
| 16     | 1.374 | 74.88      | 0.08 to 69.7 | 1.07 | 37.6  | 87.2     | 2.27      | 1.272         | 1.4926 | 1.739  |

The 8 um finger gives the least F and is kept. Narrow fingers carry more Cgg per micron and a larger rg, because part of the gate resistance of this model falls with W. Wide fingers need fewer instances, so the fixed 40 ohm is divided by a smaller K.

## 4. Device at the chosen point

The table below gives the chosen device. The table values are interpolated from the unit sweep at the integer K. The array values come from one run of 60 one-finger instances in parallel at the same VGS.

| Quantity                                            | Value                   |
|-----------------------------------------------------|-------------------------|
| Finger width                                        | 8 um                    |
| Fingers K, separate one-finger instances            | 60                      |
| Inversion coefficient IC                            | 1.39                    |
| VGS                                                 | 0.4714 V                |
| Drain current, table / array                        | 3.000 mA / 3.010 mA     |
| gm, table / array                                   | 45.30 mS / 45.15 mS     |
| Cgs taken as Cgg, table / array                     | 649.4 fF / 649.7 fF     |
| Cgg split to source / drain / bulk, array           | 301.1 / 311.4 / 37.2 fF |
| gamma, table / array                                | 0.816 / 0.804           |
| R_G of the tool, rg / K                             | 1.447 ohm               |
| R_G measured, Re(Z11) of the array                  | 1.448 ohm               |
| Thermal gate resistance of the rgate source, over K | 1.151 ohm               |
| omega_T / omega_0 of the device alone               | 4.55                    |
| F of the bare stage, eq. 32                         | 1.4838 (1.714 dB)       |

Re(Z11) of the array equals rg / K within 0.1%, so the instances share no gate resistance. Re(Z11) is higher than the thermal resistance of the rgate source, because it also holds the real part that the channel adds at 2.44 GHz. Eq. 32 with Re(Z11) is therefore slightly pessimistic.

## 5. Input network

The loop is sized with Ct = Cgs + Cex near 0.9 pF and Cb near 3 pF. It resonates with Lg + Ls = 1 / (omega^2 Cloop), and Ls sets Re(Zin) = gm Ls / Ct + R_G + R_Lg + R_Ls = 50 ohm, where each coil has R = 2 pi f L / 15. Both conditions are linear in Lg and Ls and are solved directly. The capacitor sides are rounded to a 5 nm grid at 1.5 fF/um^2 plus 40 aF/um of perimeter, and Ct uses the rounded Cex. The table below gives the result.

| Element                           | Value     | Note                     |
|-----------------------------------|-----------|--------------------------|
| Cex, cap_cmim from gate to source | 250.5 fF  | w = l = 12.870 um        |
| Ct = Cgs + Cex                    | 899.9 fF  | omega_T / omega_0 = 3.28 |
| Cb, cap_cmim DC block             | 3000.3 fF | w = l = 44.670 um        |
| Cloop = Ct Cb / (Ct + Cb)         | 692.3 fF  |                          |
| Lg + Ls                           | 6.146 nH  |                          |
| Lg                                | 5.306 nH  | R_Lg = 5.42 ohm          |
| Ls                                | 0.840 nH  | R_Ls = 0.86 ohm          |
| gm Ls / Ct                        | 42.27 ohm |                          |

## 6. Noise contributions

The table below lists the contributions in linear noise factor at the chosen point. The coil losses and R_G enter as R / Rs. Channel noise is gamma gm Rs (omega_0 / omega_T)^2 with omega_T = gm / Ct. Rb and the induced gate noise are current sources at the gate, referred to the source through the impedance Rs + R_Lg + j(omega Lg - 1/(omega Cb)) seen from the gate. The induced gate noise is the igig source of the unit's gate short-circuit noise times K, with its correlation to the drain noise ignored. The later-stage figure is an allocation and was not simulated. Every term takes the source and the devices at one temperature, as eq. 32 does.

| Contribution                  | Linear F        |
|-------------------------------|-----------------|
| Lg loss at Q 15               | 0.108           |
| R_G                           | 0.029           |
| Ls loss at Q 15               | 0.017           |
| Channel noise                 | 0.171           |
| Induced gate noise (estimate) | 0.002           |
| Rb at 15 kohm                 | 0.009           |
| Later stages (allocation)     | 0.100           |
| F = 1 + sum                   | 1.437 (1.58 dB) |

The model's igig corresponds to delta = 0.042 on the whole Cgs in the long-channel form 4kT delta omega^2 Cgs^2 / (5 gm). With the long-channel delta of 4/3 and no correlation the induced gate term would be 0.077, so this term is the least certain one of the list.

The bare stage F of section 4 is higher than this sum. It has no input match, so its channel term is gamma / (gm Rs), while the matched loop lifts the gate voltage and leaves gamma gm Rs (omega_0 / omega_T)^2.

## 7. Check run of the matched stage

One ngspice run checks the sizing. It holds the 60-instance array with Cex and Cb as cap_cmim, the Q-15 coils as L plus series R, Rb as an ideal 15 kohm resistor to the bias, and the drain at AC ground through an ideal source in place of the cascode. F is the drain short-circuit noise over the share of the 50 ohm source resistor, at 27 C for all parts. The table below gives the result.

| Quantity                                            | Value              |
|-----------------------------------------------------|--------------------|
| Drain current                                       | 2.882 mA           |
| Zin at 2.44 GHz                                     | 36.86 - j16.81 ohm |
| S11 at 2.44 GHz                                     | -12.35 dB          |
| F of the stage, .noise                              | 1.3296 (1.237 dB)  |
| F of the same terms, section 6 without later stages | 1.3373 (1.262 dB)  |

The simulated F is within 0.6% of the sum of section 6. Zin misses 50 ohm because the closed-form sizing treats the whole Cgg as gate-to-source capacitance, while 54% of it (section 4) returns to the drain and the bulk without passing Ls. Lg and Ls must therefore be trimmed in the stage's own bench, where the cascode also lifts the drain off AC ground. The drain current is 4.3% below that of the array because the series R of the Ls model also drops 2.5 mV at DC.
