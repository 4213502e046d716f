# GOMIN corner crossings

## 1. Runs

`make crossings` ran the benches below on commit 2a0130c (with a clean tree), starting at 2026-12-25 15:24 UTC. Each run is one `signoff sim benches/crossings.toml` at one crossing, with no mismatch samples. The four block benches run as they are. The whole circuit's wake bench runs twice, once with iref rising 20 ns after each rise of en (`wake_iref_late`, `--at iref_delay=20e-9`) and once with vdd ramping from 0 V over 1 us from the first rise of en (`wake_vdd_ramp`, `--at vdd_ramp=1e-6`). The sp bench runs in bypass (`byp_gain`, `--at bypass=1`), and the byp_switch bench runs as it is.

The crossings are listed in the table below.

| Crossing | Corner | Conditions | signoff sim |
|---|---|---|---|
| ss_cold | ss_cold | ss, 1.08 V, -40 C, wcs passives | corner as listed |
| ff_hot_1v08 | ff_hot | ff, 1.08 V, 85 C, bcs passives | `--at vdd=1.08` |
| ss_cold_bcs | ss_cold_bcs | ss, 1.08 V, -40 C, bcs passives | corner as listed |
| ff_hot_wcs | ff_hot_wcs | ff, 1.32 V, 85 C, wcs passives | corner as listed |

## 2. Rows

Every row of the configuration that holds at every corner and reads a figure of these benches is judged in the table below, on the run made with the row's own conditions (bypass rows on `byp_gain`). Rows tied to named corners or to mismatch samples are not judged at a crossing.

| Row | Run | Figure | Limit | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| byp_switch | byp_switch | `byp_switch.switch_err_db` | at most 1 dB | 0.01582 holds | 0.01213 holds | 0.008138 holds | 0.01949 holds |
| byp_gain | byp_gain | `sp.gain_db` | -6 to -2 dB | -3.692 holds | -4.698 holds | -3.788 holds | -4.36 holds |
| byp_s11 | byp_gain | `sp.s11_db` | at most -8 dB | -12.65 holds | -18.73 holds | -19.52 holds | -12.71 holds |
| byp_k | byp_gain | `sp.k_min` | at least 1 | 65.26 holds | 79.05 holds | 65.67 holds | 74.97 holds |
| gate_settle | wake_block | `wake_block.gate_residue_mv` | -2 to 2 mV | 0.0114 holds | 0.1902 holds | -0.2435 holds | 0.3854 holds |
| vfilt_settle | wake_block | `wake_block.vfilt_residue_mv` | -2 to 2 mV | 0.0069 holds | 0.117 holds | -0.1496 holds | 0.2366 holds |
| rf_switch_rc | wake_block | `wake_block.rf_switch_rc_ns` | at most 3 ns | 2.256 holds | 1.05 holds | 2.176 holds | 1.048 holds |
| rb_switch_rc | wake_block | `wake_block.rb_switch_rc_ns` | at most 3 ns | 2.252 holds | 1.05 holds | 2.147 holds | 1.048 holds |
| vfilt_inject | wake_block | `wake_block.vfilt_inject_mv` | -1 to 1 mV | 0.3463 holds | -0.2089 holds | -0.05694 holds | -0.528 holds |
| gate_inject | wake_block | `wake_block.gate_inject_mv` | -1 to 1 mV | 0.1923 holds | 0.1111 holds | -0.2038 holds | -0.3562 holds |
| mirror_error | bias_block | `bias_block.mirror_error_pct` | -5 to 5 % | -11.9 misses | 5.765 misses | -11.9 misses | 23.58 misses |
| wake | wake_iref_late | `wake.wake_err_db` | at most 1 dB | 0.04022 holds | 0.01256 holds | 0.2063 holds | 0.01883 holds |
| wake | wake_vdd_ramp | `wake.wake_err_db` | at most 1 dB | 63.72 misses | 50.25 misses | 65.79 misses | 72.3 misses |
| function | wake_iref_late | `wake.tran_gain_db` | at least 12 dB | 20.29 holds | 20.85 holds | 21.66 holds | 20.26 holds |
| function | wake_vdd_ramp | `wake.tran_gain_db` | at least 12 dB | 20.29 holds | 20.85 holds | 21.66 holds | 20.26 holds |

## 3. Failures

The runs and rows below failed.

- bias_block at ss_cold: mirror_error reads -11.9 against -5 to 5 %
- bias_block at ff_hot_1v08: mirror_error reads 5.765 against -5 to 5 %
- bias_block at ss_cold_bcs: mirror_error reads -11.9 against -5 to 5 %
- bias_block at ff_hot_wcs: mirror_error reads 23.58 against -5 to 5 %
- wake_vdd_ramp at ss_cold: wake reads 63.72 against at most 1 dB
- wake_vdd_ramp at ff_hot_1v08: wake reads 50.25 against at most 1 dB
- wake_vdd_ramp at ss_cold_bcs: wake reads 65.79 against at most 1 dB
- wake_vdd_ramp at ff_hot_wcs: wake reads 72.3 against at most 1 dB

## 4. Figures

Each table below gives the figures that one bench printed at each crossing.

### 4.1 lna_block

| Figure | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| run | ok | ok | ok | ok |
| rg_circuit_ohm | 6.1267 | 1.4789 | 2.6398 | 6.3262 |
| cgg_circuit_ff | 826.16 | 776.26 | 786.8 | 842.24 |
| rg_array_ohm | 1.5091 | 1.4126 | 1.5091 | 1.4155 |
| cgg_array_ff | 692.78 | 653.92 | 692.78 | 652.81 |
| rg_error_pct | 4.2941 | -2.3769 | 4.2942 | -2.1767 |
| stack_cap_ff | 209.12 | -55.524 | 23.52 | 186.33 |

### 4.2 bias_block

| Figure | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| run | ok | ok | ok | ok |
| m1_ma | 2.643 | 3.173 | 2.643 | 3.7074 |
| mirror_error_pct | -11.901 | 5.7654 | -11.901 | 23.581 |
| iref_v | 0.57385 | 0.39284 | 0.57385 | 0.39235 |
| replica_vds | 0.42785 | 0.37941 | 0.42785 | 0.38555 |
| m1_vds | 0.37331 | 0.50351 | 0.37331 | 0.70838 |

### 4.3 wake_block

| Figure | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| run | ok | ok | ok | ok |
| fc_s | 1.232e-07 | 8.575e-08 | 8.6055e-08 | 1.2213e-07 |
| fc1_s | 1.232e-07 | 8.575e-08 | 8.6055e-08 | 1.2213e-07 |
| fc10_s | 1.232e-07 | 8.5751e-08 | 8.6056e-08 | 1.2213e-07 |
| fcg_s | 2.0843e-09 | 1.7301e-09 | 2.081e-09 | 1.5312e-09 |
| fcl_s | 1.232e-07 | 8.5752e-08 | 8.6056e-08 | 1.2213e-07 |
| t_mid | 1.7326e-07 | 1.3581e-07 | 1.3612e-07 | 1.7219e-07 |
| t_mid_last | 1.6233e-06 | 1.5858e-06 | 1.5861e-06 | 1.6222e-06 |
| t_low | 1.7331e-07 | 1.3585e-07 | 1.3616e-07 | 1.7223e-07 |
| dvfilt_v | -8.146e-05 | -4.4491e-06 | -0.00033834 | -2.8551e-07 |
| dgate_v | -0.00014008 | -7.6682e-06 | -0.00058592 | -4.8119e-07 |
| dvfilt5_v | 0.00026482 | -0.00021332 | -0.00039527 | -0.00052829 |
| dgate5_v | 5.2195e-05 | 0.00010341 | -0.0007897 | -0.00035664 |
| dgatel_v | -6.7189e-05 | -3.9513e-06 | -0.00029483 | -2.9202e-07 |
| vfilt_first | 0.57386 | 0.39294 | 0.5737 | 0.39258 |
| gate_first | 0.57386 | 0.39301 | 0.57361 | 0.39273 |
| vfilt_final | 0.57385 | 0.39283 | 0.57385 | 0.39235 |
| gate_final | 0.57385 | 0.39282 | 0.57385 | 0.39235 |
| sink_first | 0.57385 | 0.39285 | 0.57385 | 0.39236 |
| sink_final | 0.57385 | 0.39284 | 0.57385 | 0.39235 |
| rfout_first | 0.37468 | 0.49315 | 0.37474 | 0.68478 |
| rfout_final | 0.37468 | 0.49318 | 0.3747 | 0.68485 |
| gate_off | 0.57408 | 0.39303 | 0.57398 | 0.39275 |
| vfilt_off | 0.57399 | 0.39296 | 0.57393 | 0.3926 |
| gate_pull_s | 2.2795e-08 | 1.4418e-08 | 1.8168e-08 | 1.6159e-08 |
| vfilt_pull_s | 3.5553e-08 | 2.3586e-08 | 2.6141e-08 | 3.1139e-08 |
| casc_s | 4.6863e-09 | 3.172e-09 | 3.9875e-09 | 2.855e-09 |
| casc_at_fc_v | 1.08 | 1.08 | 1.08 | 1.32 |
| casc_at_fc_last_v | 1.08 | 1.08 | 1.08 | 1.32 |
| casc_final_v | 1.08 | 1.08 | 1.08 | 1.32 |
| reset_s | 6.504e-10 | 4.3729e-10 | 6.3413e-10 | 3.3777e-10 |
| fc_ns | 123.2 | 85.75 | 86.055 | 122.13 |
| fc1_ns | 123.2 | 85.75 | 86.055 | 122.13 |
| fc10_ns | 123.2 | 85.751 | 86.056 | 122.13 |
| fc_glitch_ns | 2.0843 | 1.7301 | 2.081 | 1.5312 |
| fc_last_ns | 123.2 | 85.752 | 86.056 | 122.13 |
| vfilt_at_fall_mv | -0.08146 | -0.0044491 | -0.33834 | -0.00028551 |
| gate_at_fall_mv | -0.14008 | -0.0076682 | -0.58592 | -0.00048119 |
| vfilt_inject_mv | 0.34628 | -0.20887 | -0.056936 | -0.528 |
| gate_inject_mv | 0.19227 | 0.11108 | -0.20379 | -0.35616 |
| gate_at_fall_last_mv | -0.067189 | -0.0039513 | -0.29483 | -0.00029202 |
| vfilt_residue_mv | 0.0069 | 0.117 | -0.1496 | 0.2366 |
| gate_residue_mv | 0.0114 | 0.1902 | -0.2435 | 0.3854 |
| sink_residue_mv | 0.0002 | 0.0041 | -0.0052 | 0.0068 |
| rfout_residue_mv | -0.002 | -0.0311 | 0.0443 | -0.0702 |
| casc_ns | 4.6863 | 3.172 | 3.9875 | 2.855 |
| casc_residue_mv | -0.001 | 0 | -0.007 | 0 |
| casc_residue_last_mv | -0.001 | 0 | -0.003 | 0 |
| reset_ns | 0.6504 | 0.43729 | 0.63413 | 0.33777 |
| gate_pull_ns | 22.795 | 14.418 | 18.168 | 16.159 |
| vfilt_pull_ns | 35.553 | 23.586 | 26.141 | 31.139 |
| drop_f_plus | 0.0007865 | 0.00038412 | 0.0011664 | 0.00032532 |
| drop_b_plus | 0.00076635 | 0.00038303 | 0.0010611 | 0.00032558 |
| drop_f_minus | -0.00057351 | -0.00036477 | -0.00035456 | -0.00031819 |
| drop_b_minus | -0.00058687 | -0.00036403 | -0.00043346 | -0.00031701 |
| rf_ohm | 21626 | 18065 | 17708 | 22063 |
| rb_ohm | 17988 | 15028 | 14731 | 18352 |
| rf_switch_ohm | 345.43 | 189.18 | 388.6 | 162.06 |
| rb_switch_ohm | 344.79 | 189.12 | 383.35 | 162.07 |
| load_pf | 6.5315 | 5.5512 | 5.6003 | 6.4682 |
| rf_switch_rc_ns | 2.2562 | 1.0502 | 2.1763 | 1.0482 |
| rb_switch_rc_ns | 2.252 | 1.0498 | 2.1469 | 1.0483 |

### 4.4 buf_block

| Figure | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| run | ok | ok | ok | ok |
| out_v | 0.38531 | 0.50549 | 0.38531 | 0.69948 |
| supply_ma | 1.9883 | 2.6725 | 1.9883 | 3.4371 |
| gain | 0.79424 | 0.76853 | 0.78985 | 0.78848 |
| buf_gain_db | -2.0009 | -2.2868 | -2.0491 | -2.0642 |
| gain_re | 0.78024 | 0.75797 | 0.77613 | 0.78028 |
| gain_im | -0.14848 | -0.12697 | -0.1466 | -0.11337 |
| out_noise | 8.0611e-10 | 9.6658e-10 | 8.0675e-10 | 9.2301e-10 |
| out_admittance_re | 0.024924 | 0.027568 | 0.025071 | 0.031838 |
| out_admittance_im | 0.0059215 | 0.0058396 | 0.00592 | 0.0058196 |
| follower_bias | 0.69469 | 0.57451 | 0.69469 | 0.62052 |

### 4.5 wake_iref_late

| Figure | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| run | ok | ok | ok | ok |
| wake_err_db | 0.040215 | 0.012558 | 0.20627 | 0.018834 |
| tran_gain_db | 20.292 | 20.852 | 21.657 | 20.265 |
| wake_ns | 125.17 | 87.334 | 88.99 | 123.97 |
| interval_count | 4 | 4 | 4 | 4 |

### 4.6 wake_vdd_ramp

| Figure | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| run | ok | ok | ok | ok |
| wake_err_db | 63.719 | 50.251 | 65.793 | 72.296 |
| tran_gain_db | 20.293 | 20.852 | 21.657 | 20.265 |
| wake_ns | 299.17 | 299.17 | 299.17 | 299.17 |
| interval_count | 4 | 4 | 4 | 4 |

### 4.7 byp_gain

| Figure | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| run | ok | ok | ok | ok |
| gain_db | -3.6924 | -4.6979 | -3.7879 | -4.3603 |
| s11_db | -12.654 | -18.734 | -19.517 | -12.712 |
| gin_step_db | 6.0769 | 5.9484 | 6.0295 | 5.7503 |
| path_db | -7.6902 | -8.3028 | -7.6834 | -8.0068 |
| follower_db | -2.0791 | -2.3436 | -2.1339 | -2.1038 |
| s11_null_hz | 2.29e+09 | 2.385e+09 | 2.405e+09 | 2.26e+09 |
| s11_null_ghz | 2.29 | 2.385 | 2.405 | 2.26 |
| k_min | 65.265 | 79.052 | 65.673 | 74.967 |
| mu_min | 3.4237 | 3.5798 | 3.4796 | 3.3243 |
| k_min_ghz | 2.4057 | 2.6607 | 2.6227 | 2.4406 |

### 4.8 byp_switch

| Figure | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| run | ok | ok | ok | ok |
| switch_err_db | 0.015817 | 0.012128 | 0.0081376 | 0.019487 |
| to_bypass_err_db | 0.0044395 | 0.004872 | 0.0037944 | 0.0054704 |
| to_amp_err_db | 0.015817 | 0.012128 | 0.0081376 | 0.019487 |
| amp_gain_db | 20.293 | 20.852 | 21.658 | 20.264 |
| byp_gain_db | -3.7542 | -4.709 | -3.7964 | -4.4182 |
| step_gain_db | 20.307 | 20.863 | 21.665 | 20.281 |
| step_err_db | 0.014201 | 0.010308 | 0.0068256 | 0.0174 |
| sleep_gain_db | 20.306 | 20.863 | 21.666 | 20.281 |
| sleep_err_db | 0.0135 | 0.010089 | 0.008509 | 0.017266 |
