# GOMIN corner crossings

## 1. Runs

`make crossings` ran the benches below on commit e9c19e2 (with a clean tree), starting at 2026-12-24 12:40 UTC. Each run is one `signoff sim benches/crossings.toml` at one crossing, with no mismatch samples. The four block benches run as they are. The whole circuit's wake bench runs twice, once with iref rising 20 ns after each rise of en (`wake_iref_late`, `--at iref_delay=20e-9`) and once with vdd ramping from 0 V over 1 us from the first rise of en (`wake_vdd_ramp`, `--at vdd_ramp=1e-6`).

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
| gate_settle | wake_block | `wake_block.gate_residue_mv` | -2 to 2 mV | -0.0194 holds | 0.2104 holds | -0.4223 holds | 0.4237 holds |
| vfilt_settle | wake_block | `wake_block.vfilt_residue_mv` | -2 to 2 mV | -0.0119 holds | 0.1291 holds | -0.2586 holds | 0.2594 holds |
| rf_switch_rc | wake_block | `wake_block.rf_switch_rc_ns` | at most 3 ns | 2.212 holds | 1.003 holds | 2.356 holds | 1.006 holds |
| rb_switch_rc | wake_block | `wake_block.rb_switch_rc_ns` | at most 3 ns | 2.205 holds | 1.002 holds | 2.303 holds | 1.006 holds |
| vfilt_inject | wake_block | `wake_block.vfilt_inject_mv` | -1 to 1 mV | 0.4949 holds | 0.1649 holds | -0.2272 holds | -0.321 holds |
| gate_inject | wake_block | `wake_block.gate_inject_mv` | -1 to 1 mV | 0.08624 holds | 0.1359 holds | -0.6458 holds | -0.3539 holds |
| mirror_error | bias_block | `bias_block.mirror_error_pct` | -5 to 5 % | -11.9 misses | 5.76 misses | -11.9 misses | 23.57 misses |
| wake | wake_iref_late | `wake.wake_err_db` | at most 1 dB | 0.0549 holds | 0.01325 holds | 0.3761 holds | 0.02035 holds |
| wake | wake_vdd_ramp | `wake.wake_err_db` | at most 1 dB | 65.5 misses | 79.27 misses | 46.6 misses | 78.96 misses |
| function | wake_iref_late | `wake.tran_gain_db` | at least 12 dB | 20.58 holds | 19.85 holds | 20.48 holds | 20.71 holds |
| function | wake_vdd_ramp | `wake.tran_gain_db` | at least 12 dB | 20.58 holds | 19.85 holds | 20.48 holds | 20.71 holds |

## 3. Failures

The runs and rows below failed.

- bias_block at ss_cold: mirror_error reads -11.9 against -5 to 5 %
- bias_block at ff_hot_1v08: mirror_error reads 5.76 against -5 to 5 %
- bias_block at ss_cold_bcs: mirror_error reads -11.9 against -5 to 5 %
- bias_block at ff_hot_wcs: mirror_error reads 23.57 against -5 to 5 %
- wake_vdd_ramp at ss_cold: wake reads 65.5 against at most 1 dB
- wake_vdd_ramp at ff_hot_1v08: wake reads 79.27 against at most 1 dB
- wake_vdd_ramp at ss_cold_bcs: wake reads 46.6 against at most 1 dB
- wake_vdd_ramp at ff_hot_wcs: wake reads 78.96 against at most 1 dB

## 4. Figures

Each table below gives the figures that one bench printed at each crossing.

### 4.1 lna_block

| Figure | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| run | ok | ok | ok | ok |
| rg_circuit_ohm | 9.1486 | 2.9118 | 3.3635 | 10.968 |
| cgg_circuit_ff | 823.75 | 795.58 | 804.76 | 823.51 |
| rg_array_ohm | 1.5045 | 1.3983 | 1.5045 | 1.4012 |
| cgg_array_ff | 693.84 | 657.27 | 693.84 | 656.15 |
| rg_error_pct | 3.9747 | -3.3677 | 3.9748 | -3.1684 |
| stack_cap_ff | 375.22 | 22.611 | 66.66 | 389.78 |

### 4.2 bias_block

| Figure | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| run | ok | ok | ok | ok |
| m1_ma | 2.6429 | 3.1728 | 2.6429 | 3.7072 |
| mirror_error_pct | -11.903 | 5.7601 | -11.903 | 23.575 |
| iref_v | 0.57385 | 0.39284 | 0.57385 | 0.39235 |
| replica_vds | 0.42785 | 0.37941 | 0.42785 | 0.38555 |
| m1_vds | 0.37328 | 0.50345 | 0.37328 | 0.70831 |

### 4.3 wake_block

| Figure | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| run | ok | ok | ok | ok |
| fc_s | 1.1537e-07 | 8.1946e-08 | 7.9368e-08 | 1.1808e-07 |
| fc1_s | 1.1537e-07 | 8.1947e-08 | 7.9372e-08 | 1.1808e-07 |
| fc10_s | 1.1537e-07 | 8.1948e-08 | 7.9371e-08 | 1.1808e-07 |
| fcg_s | 1.8547e-09 | 1.5733e-09 | 1.8482e-09 | 1.4207e-09 |
| fcl_s | 1.1537e-07 | 8.1946e-08 | 7.9368e-08 | 1.1808e-07 |
| t_mid | 1.6543e-07 | 1.3201e-07 | 1.2943e-07 | 1.6814e-07 |
| t_mid_last | 1.6154e-06 | 1.582e-06 | 1.5794e-06 | 1.6181e-06 |
| t_low | 1.6547e-07 | 1.3205e-07 | 1.2947e-07 | 1.6818e-07 |
| dvfilt_v | -0.00011117 | -6.1822e-06 | -0.00059696 | -2.8607e-07 |
| dgate_v | -0.00019138 | -1.064e-05 | -0.0010383 | -5.0421e-07 |
| dvfilt5_v | 0.00038369 | 0.00015875 | -0.00082418 | -0.00032133 |
| dgate5_v | -0.00010514 | 0.00012523 | -0.0016841 | -0.00035438 |
| dgatel_v | -0.00010219 | -6.5116e-06 | -0.00056263 | -3.3131e-07 |
| vfilt_first | 0.57384 | 0.39296 | 0.57359 | 0.39261 |
| gate_first | 0.57383 | 0.39303 | 0.57343 | 0.39277 |
| vfilt_final | 0.57385 | 0.39283 | 0.57385 | 0.39235 |
| gate_final | 0.57385 | 0.39282 | 0.57385 | 0.39235 |
| sink_first | 0.57385 | 0.39285 | 0.57384 | 0.39236 |
| sink_final | 0.57385 | 0.39284 | 0.57385 | 0.39235 |
| rfout_first | 0.31439 | 0.43591 | 0.31449 | 0.63137 |
| rfout_final | 0.31439 | 0.43595 | 0.31441 | 0.63145 |
| gate_off | 0.57409 | 0.39305 | 0.57398 | 0.39279 |
| vfilt_off | 0.574 | 0.39297 | 0.57393 | 0.39262 |
| gate_pull_s | 5.0561e-08 | 3.5243e-08 | 3.5988e-08 | 4.776e-08 |
| vfilt_pull_s | 5.0507e-08 | 3.5107e-08 | 3.5751e-08 | 4.8581e-08 |
| casc_s | 4.6559e-09 | 3.1629e-09 | 3.9505e-09 | 2.8558e-09 |
| reset_s | 3.8706e-10 | 2.5397e-10 | 3.6091e-10 | 2.0811e-10 |
| fc_ns | 115.37 | 81.946 | 79.368 | 118.08 |
| fc1_ns | 115.37 | 81.947 | 79.372 | 118.08 |
| fc10_ns | 115.37 | 81.948 | 79.371 | 118.08 |
| fc_glitch_ns | 1.8547 | 1.5733 | 1.8482 | 1.4207 |
| fc_last_ns | 115.37 | 81.946 | 79.368 | 118.08 |
| vfilt_at_fall_mv | -0.11117 | -0.0061822 | -0.59696 | -0.00028607 |
| gate_at_fall_mv | -0.19138 | -0.01064 | -1.0383 | -0.00050421 |
| vfilt_inject_mv | 0.49486 | 0.16493 | -0.22722 | -0.32104 |
| gate_inject_mv | 0.086239 | 0.13587 | -0.6458 | -0.35387 |
| gate_at_fall_last_mv | -0.10219 | -0.0065116 | -0.56263 | -0.00033131 |
| vfilt_residue_mv | -0.0119 | 0.1291 | -0.2586 | 0.2594 |
| gate_residue_mv | -0.0194 | 0.2104 | -0.4223 | 0.4237 |
| sink_residue_mv | -0.0002 | 0.0047 | -0.0094 | 0.0077 |
| rfout_residue_mv | 0.0035 | -0.0367 | 0.0819 | -0.0817 |
| casc_ns | 4.6559 | 3.1629 | 3.9505 | 2.8558 |
| reset_ns | 0.38706 | 0.25397 | 0.36091 | 0.20811 |
| gate_pull_ns | 50.561 | 35.243 | 35.988 | 47.76 |
| vfilt_pull_ns | 50.507 | 35.107 | 35.751 | 48.581 |
| drop_f_plus | 0.00082528 | 0.00038011 | 0.0015636 | 0.00032066 |
| drop_b_plus | 0.00079545 | 0.00037838 | 0.0013766 | 0.00032092 |
| drop_f_minus | -0.00054635 | -0.00035686 | -0.00013332 | -0.0003136 |
| drop_b_minus | -0.00056733 | -0.00035669 | -0.00027555 | -0.00031244 |
| rf_ohm | 21626 | 18065 | 17708 | 22062 |
| rb_ohm | 17988 | 15028 | 14731 | 18352 |
| rf_switch_ohm | 348.43 | 186.14 | 434.64 | 159.71 |
| rb_switch_ohm | 347.27 | 186.04 | 424.94 | 159.72 |
| load_pf | 6.3482 | 5.3861 | 5.4197 | 6.299 |
| rf_switch_rc_ns | 2.2119 | 1.0026 | 2.3556 | 1.006 |
| rb_switch_rc_ns | 2.2046 | 1.0021 | 2.303 | 1.0061 |

### 4.4 buf_block

| Figure | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| run | ok | ok | ok | ok |
| out_v | 0.32512 | 0.44836 | 0.32512 | 0.6463 |
| supply_ma | 1.2878 | 1.5029 | 1.2878 | 1.7833 |
| gain | 0.65895 | 0.63931 | 0.65229 | 0.6697 |
| buf_gain_db | -3.6229 | -3.8858 | -3.7111 | -3.4823 |

### 4.5 wake_iref_late

| Figure | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| run | ok | ok | ok | ok |
| wake_err_db | 0.054897 | 0.01325 | 0.37608 | 0.020347 |
| tran_gain_db | 20.581 | 19.854 | 20.476 | 20.714 |
| wake_ns | 117.21 | 83.509 | 124.69 | 119.87 |
| interval_count | 4 | 4 | 4 | 4 |

### 4.6 wake_vdd_ramp

| Figure | ss_cold | ff_hot_1v08 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| run | ok | ok | ok | ok |
| wake_err_db | 65.499 | 79.269 | 46.596 | 78.961 |
| tran_gain_db | 20.581 | 19.854 | 20.476 | 20.714 |
| wake_ns | 299.18 | 299.18 | 299.18 | 299.18 |
| interval_count | 4 | 4 | 4 | 4 |
