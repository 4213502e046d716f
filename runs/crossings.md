# GOMIN corner crossings

## 1. Runs

`make crossings` ran the benches below on commit fb8ef46 (with uncommitted changes in tracked files), starting at 2026-12-24 10:02 UTC. Each run is one `signoff sim benches/crossings.toml` at one crossing, with no mismatch samples. The four block benches run as they are. The whole circuit's wake bench runs twice, once with iref rising 20 ns after each rise of en (`wake_iref_late`, `--at iref_delay=20e-9`) and once with vdd ramping from 0 V over 1 us from the first rise of en (`wake_vdd_ramp`, `--at vdd_ramp=1e-6`).

The crossings are listed in the table below.

| Crossing | Corner | Conditions | signoff sim |
|---|---|---|---|
| ss_cold | ss_cold | ss, 1.08 V, -40 C, wcs passives | corner as listed |
| ff_hot_1v08 | ff_hot | ff, 1.08 V, 85 C, bcs passives | `--at vdd=1.08` |
| ss_cold_bcs | ss_cold_bcs | ss, 1.08 V, -40 C, bcs passives | corner as listed |
| ff_hot_wcs | ff_hot_wcs | ff, 1.32 V, 85 C, wcs passives | corner as listed |

## 2. Rows

Every row of the configuration that holds at every corner and reads a figure of these benches is judged in the table below. Rows tied to named corners or to mismatch samples are not judged at a crossing.

| Row | Run | Figure | Limit | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| gate_settle | wake_block | `wake_block.gate_residue_mv` | -2 to 2 mV | -0.1615 holds | 0.2876 holds | -0.3358 holds | 0.4754 holds |
| vfilt_settle | wake_block | `wake_block.vfilt_residue_mv` | -2 to 2 mV | 0.4782 holds | 0.1768 holds | -0.0376 holds | 0.2905 holds |
| wake | wake_iref_late | `wake.wake_err_db` | at most 1 dB | 0.1636 holds | 0.01863 holds | 0.2845 holds | 0.02918 holds |
| wake | wake_vdd_ramp | `wake.wake_err_db` | at most 1 dB | 70.67 misses | 69.81 misses | 84.78 misses | 69.31 misses |
| function | wake_iref_late | `wake.tran_gain_db` | at least 12 dB | 20.36 holds | 18.12 holds | 19.18 holds | 19.21 holds |
| function | wake_vdd_ramp | `wake.tran_gain_db` | at least 12 dB | 20.36 holds | 18.12 holds | 19.18 holds | 19.21 holds |

## 3. Failures

The runs and rows below failed.

- wake_vdd_ramp at ss_cold: wake reads 70.67 against at most 1 dB
- wake_vdd_ramp at ff_hot_1v08: wake reads 69.81 against at most 1 dB
- wake_vdd_ramp at ss_cold_bcs: wake reads 84.78 against at most 1 dB
- wake_vdd_ramp at ff_hot_wcs: wake reads 69.31 against at most 1 dB

## 4. Figures

Each table below gives the figures that one bench printed at each crossing.

### 4.1 lna_block

| Figure | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| run | ok | ok | ok | ok |
| rg_circuit_ohm | 8.6159 | 5.1669 | 4.8507 | 11.136 |
| cgg_circuit_ff | 1132.7 | 1069.5 | 1108.8 | 1072.5 |
| rg_array_ohm | 1.4879 | 1.4146 | 1.4865 | 1.394 |
| cgg_array_ff | 701.31 | 650.05 | 701.31 | 641.47 |
| rg_error_pct | 2.8239 | -2.2404 | 2.7325 | -3.6618 |
| stack_cap_ff | 477.82 | 137.53 | 187.49 | 431.12 |

### 4.2 bias_block

| Figure | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| run | ok | ok | ok | ok |
| m1_ma | 2.9907 | 3.0349 | 2.9568 | 3.0371 |
| mirror_error_pct | -0.31035 | 1.1617 | -1.4392 | 1.2366 |
| iref_v | 0.58217 | 0.38909 | 0.58139 | 0.37535 |
| replica_vds | 0.35518 | 0.49048 | 0.35585 | 0.71449 |
| m1_vds | 0.36252 | 0.50796 | 0.36353 | 0.72947 |

### 4.3 wake_block

| Figure | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| run | ok | ok | ok | ok |
| fc_s | 1.1536e-07 | 8.1946e-08 | 7.9367e-08 | 1.1808e-07 |
| fc1_s | 1.1537e-07 | 8.1946e-08 | 7.937e-08 | 1.1808e-07 |
| fc10_s | 1.1537e-07 | 8.1946e-08 | 7.937e-08 | 1.1808e-07 |
| fcg_s | 1.8542e-09 | 1.5733e-09 | 1.8477e-09 | 1.4207e-09 |
| fcl_s | 1.1537e-07 | 8.1946e-08 | 7.9367e-08 | 1.1808e-07 |
| t_mid | 1.6543e-07 | 1.3201e-07 | 1.2943e-07 | 1.6814e-07 |
| t_mid_last | 1.6154e-06 | 1.582e-06 | 1.5794e-06 | 1.6181e-06 |
| t_low | 1.6547e-07 | 1.3205e-07 | 1.2947e-07 | 1.6818e-07 |
| dvfilt_v | -6.6774e-05 | -3.3644e-05 | -0.00027518 | -7.3752e-07 |
| dgate_v | -0.00011713 | -5.9773e-05 | -0.00048491 | -1.2745e-06 |
| dvfilt5_v | 0.03209 | -0.0027876 | 0.030532 | -0.0067706 |
| dgate5_v | 0.034409 | -0.0049809 | 0.033219 | -0.0086874 |
| dgatel_v | -7.0419e-05 | -1.0287e-05 | -0.00037108 | -1.0851e-06 |
| vfilt_first | 0.59618 | 0.40228 | 0.59477 | 0.38305 |
| gate_first | 0.59584 | 0.40238 | 0.59491 | 0.38323 |
| vfilt_final | 0.5957 | 0.4021 | 0.59481 | 0.38276 |
| gate_final | 0.596 | 0.4021 | 0.59525 | 0.38276 |
| sink_first | 0.5957 | 0.40213 | 0.59587 | 0.38277 |
| sink_final | 0.59541 | 0.40212 | 0.59471 | 0.38276 |
| rfout_first | 0.29151 | 0.42782 | 0.29079 | 0.64856 |
| rfout_final | 0.29095 | 0.42788 | 0.29194 | 0.64864 |
| gate_off | 0.59575 | 0.40238 | 0.59569 | 0.38326 |
| vfilt_off | 0.59647 | 0.40228 | 0.59473 | 0.38306 |
| gate_pull_s | 4.9413e-08 | 3.3317e-08 | 3.4963e-08 | 4.4418e-08 |
| vfilt_pull_s | 4.6159e-08 | 2.7174e-08 | 3.1902e-08 | 3.8355e-08 |
| casc_s | 4.7023e-09 | 3.2149e-09 | 3.9978e-09 | 2.8935e-09 |
| reset_s | 3.8609e-10 | 2.5333e-10 | 3.6019e-10 | 2.0781e-10 |
| fc_ns | 115.36 | 81.946 | 79.367 | 118.08 |
| fc1_ns | 115.37 | 81.946 | 79.37 | 118.08 |
| fc10_ns | 115.37 | 81.946 | 79.37 | 118.08 |
| fc_glitch_ns | 1.8542 | 1.5733 | 1.8477 | 1.4207 |
| fc_last_ns | 115.36 | 81.946 | 79.367 | 118.08 |
| vfilt_at_fall_mv | -0.066774 | -0.033644 | -0.27518 | -0.00073752 |
| gate_at_fall_mv | -0.11713 | -0.059773 | -0.48491 | -0.0012745 |
| vfilt_inject_mv | 32.156 | -2.754 | 30.807 | -6.7699 |
| gate_inject_mv | 34.526 | -4.9211 | 33.704 | -8.6862 |
| gate_at_fall_last_mv | -0.070419 | -0.010287 | -0.37108 | -0.0010851 |
| vfilt_residue_mv | 0.4782 | 0.1768 | -0.0376 | 0.2905 |
| gate_residue_mv | -0.1615 | 0.2876 | -0.3358 | 0.4754 |
| sink_residue_mv | 0.2935 | 0.0097 | 1.1639 | 0.0092 |
| rfout_residue_mv | 0.5535 | -0.0523 | -1.1531 | -0.0824 |
| casc_ns | 4.7023 | 3.2149 | 3.9978 | 2.8935 |
| reset_ns | 0.38609 | 0.25333 | 0.36019 | 0.20781 |
| gate_pull_ns | 49.413 | 33.317 | 34.963 | 44.418 |
| vfilt_pull_ns | 46.159 | 27.174 | 31.902 | 38.355 |
| drop_f_plus | 0.00057917 | 0.00039864 | 0.00083697 | 0.00034329 |
| drop_b_plus | 0.00056326 | 0.00038765 | 0.00076735 | 0.00034354 |
| drop_f_minus | -0.00040318 | -0.00029809 | -0.00020388 | -0.00033254 |
| drop_b_minus | -0.0004159 | -0.00030532 | -0.00026882 | -0.00033136 |
| rf_ohm | 21626 | 18065 | 17708 | 22062 |
| rb_ohm | 17988 | 15028 | 14731 | 18352 |
| rf_switch_ohm | 248.41 | 175.88 | 264.09 | 170.26 |
| rb_switch_ohm | 248.17 | 175.26 | 263.68 | 170.29 |
| load_pf | 6.5509 | 5.6421 | 5.4652 | 6.534 |
| rf_switch_rc_ns | 1.6273 | 0.99233 | 1.4433 | 1.1125 |
| rb_switch_rc_ns | 1.6257 | 0.98885 | 1.441 | 1.1127 |

### 4.4 buf_block

| Figure | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| run | ok | ok | ok | ok |
| out_v | 0.31296 | 0.45331 | 0.31411 | 0.67014 |
| supply_ma | 1.438 | 1.4446 | 1.4235 | 1.488 |
| gain | 0.66968 | 0.63867 | 0.6628 | 0.6583 |
| buf_gain_db | -3.4826 | -3.8945 | -3.5724 | -3.6316 |

### 4.5 wake_iref_late

| Figure | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| run | ok | ok | ok | ok |
| wake_err_db | 0.16356 | 0.01863 | 0.28453 | 0.02918 |
| tran_gain_db | 20.362 | 18.12 | 19.183 | 19.206 |
| wake_ns | 116.79 | 83.598 | 91.505 | 119.83 |
| interval_count | 4 | 4 | 4 | 4 |

### 4.6 wake_vdd_ramp

| Figure | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| run | ok | ok | ok | ok |
| wake_err_db | 70.674 | 69.81 | 84.783 | 69.313 |
| tran_gain_db | 20.363 | 18.12 | 19.183 | 19.206 |
| wake_ns | 299.18 | 299.18 | 299.18 | 299.18 |
| interval_count | 4 | 4 | 4 | 4 |
