# Block testbenches at the crossings

Four of the block testbenches of `doc/blocks.md` are run once, outside CI, at the crossings of process, resistors and capacitors, supply and temperature that the specification's ranges allow (1.71 to 1.89 V, -20 to 85 C). `make crossings` writes a copy of each testbench for each case into `build/crossings/` with `scripts/crossing_deck.tcl`, runs it with `ngspice -b` on one thread, two runs at a time, and fails on any failed measure. A run that fails keeps its log as `build/crossings/BENCH.CASE.log.tmp`. The runs of core_tb take 6 to 9 minutes each on one thread.

| Case | Transistors | Resistors and capacitors | VDD | Temperature |
|---|---|---|---|---|
| ss_hh_cold | ss | high | 1.71 V | -20 C |
| ff_ll_hot | ff | low | 1.71 V | 85 C |
| ss_ll_cold | ss | low | 1.71 V | -20 C |
| ff_hh_hot | ff | high | 1.89 V | 85 C |
| ss_hh_hot | ss | high | 1.71 V | 85 C |
| ff_hh_cold | ff | high | 1.89 V | -20 C |

The kit's library has no section that pairs ss or ff transistors with high or low resistors and capacitors. Each copy therefore loads the ss or ff section with the four passive files of the hh or ll section (`parameters_res_*`, `parameters_cap_*` and the two `rescap` files) in place of its own. These are the same files that the slow corner of `signoff/makara_lift.toml` loads. Only the kit call, the supply parameter, `.temp` and the title line are changed, so every testbench keeps its own stimulus, loads and measures.

## Model check

The testbenches run with ngspice's model parameter check on, as `make blocks` runs them. The check first stopped `core_tb` at both ss cases, because the kit's ss parameters give `sky130_fd_pr__pfet_01v8_hvt` at W 0.42 um and L 8 um a negative Pclm, which BSIM4 treats as fatal. These were the eight devices of the two soft-start timeout ramps in lift_predriver. Those ramps are gone with the soft start by capacitor ratio. The check also stopped core_tb at ff_hh_hot, because the pfet_01v8_hvt bin of 7 um in two fingers has a negative u0 at ff, so MPU1_2 and MPU2_2 are one finger, and every run completes with the check on.

## lift_phases (phases_tb)

| Figure | Must | tt | ss_hh_cold | ff_ll_hot | ss_ll_cold | ff_hh_hot |
|---|---|---|---|---|---|---|
| `delay_ns` | | 10.63 | 15.22 | 9.67 | 12.73 | 9.48 |
| `min_gap_ns` | >= 1.0 | 8.47 | 13.70 | 6.93 | 11.11 | 6.53 |
| `stop_low_gap_ns` | >= 1.0 | 11.22 | 15.13 | 10.52 | 12.64 | 10.44 |
| `order_violations` | 0 | 0 | 0 | 0 | 0 | 0 |
| `settle_cka_pulses`, `settle_ckb_pulses` | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| `settle_ck1_pulses`, `settle_ck2_pulses` | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| `stack_excursion_v` | <= 0.09 | 0.061 | 0.049 | 0.052 | 0.047 | 0.061 |
| `delay_mid_excursion_v` | <= 0.09 | 0.031 | 0.023 | 0.036 | 0.029 | 0.030 |
| `phases_power_uw` | | 5.06 | 4.63 | 4.62 | 4.18 | 6.60 |
| `rest_current_na` | | 0.22 | 0.19 | 1.68 | 0.19 | 2.15 |

## lift_predriver and lift_core (core_tb)

core_tb is run at the five crossings that bound the soft start (ss at 1.71 V and both temperatures, ff at 1.89 V and both temperatures, ff at 1.71 V and 85 C). Its figures are explained in `doc/blocks.md`. Every column is on the schematic. The tt, ff_hh_hot and ff_hh_cold columns are from commit ae577d2 (`make core_tb` and `make build/crossings/core_tb.CASE.log`), with the hold-downs at 72, 60 and 38 um and CR1 and CR2 at 3 x 3 um. The ss_hh_cold column is from commit 56cfefa, before the plate senses of the predriver, the wider hold-downs and the smaller CR1 and CR2, and was not rerun. Both use chgtol 1e-15. The ss_hh_hot and ff_ll_hot columns are from commit 00db12b, which differs in MKN1 and MKN2 (0.5 um wide there, 2 um since b670e48), in CR1 and CR2 (6.5 x 6.5 um there) and in the default chgtol. Those two were not rerun, and ss_ll_cold was not run for core_tb.

| Figure | Must | tt | ss_hh_cold | ss_hh_hot | ff_hh_hot | ff_hh_cold | ff_ll_hot |
|---|---|---|---|---|---|---|---|
| `vout_mean` at 10 uA (V) | >= 3.10 | 3.540 | 3.366 | 3.366 | 3.724 | 3.726 | 3.351 |
| `efficiency_pct` at 10 uA | >= 45 | 70.03 | 75.24 | 74.70 | 64.04 | 69.20 | 73.27 |
| `idle_power_uw` |  | 14.63 | 10.61 | 10.94 | 20.55 | 16.13 | 11.79 |
| `min_gap_ns`, steady state | >= 1.0 | 9.46 | 9.10 | 9.07 | 9.56 | 9.33 | 9.25 |
| `leakage_na`, stopped |  | 0.02 | 0.30 | 0.14 | 5.88 | 0.31 | 4.72 |
| `vout_k1_s`, `vout_k1_t` (V) |  | 1.972, 1.916 | 1.873, 1.824 | 1.873, 1.824 | 2.071, 2.021 | 2.071, 2.021 | 1.873, 1.810 |
| `vout_k2_s`, `vout_k2_t` (V) |  | 2.184, 2.127 | 2.075, 2.024 | 2.075, 2.024 | 2.293, 2.242 | 2.294, 2.243 | 2.075, 2.010 |
| `vout_k3_s`, `vout_k3_t` (V) |  | 2.406, 2.348 | 2.286, 2.234 | 2.286, 2.234 | 2.526, 2.475 | 2.526, 2.475 | 2.285, 2.220 |
| `vout_k4_s`, `vout_k4_t` (V) |  | 2.630, 2.572 | 2.498, 2.446 | 2.498, 2.446 | 2.761, 2.710 | 2.761, 2.710 | 2.498, 2.432 |
| `vout_k5_s`, `vout_k5_t` (V) |  | 2.852, 2.787 | 2.674, 2.578 | 2.708, 2.650 | 2.996, 2.942 | 2.994, 2.937 | 2.710, 2.642 |
| `vout_k6_s`, `vout_k6_t` (V) |  | 3.077, 3.016 | 2.913, 2.843 | 2.923, 2.867 | 3.231, 3.178 | 3.231, 3.177 | 2.922, 2.855 |
| `vout_k7_s`, `vout_k7_t` (V) |  | 3.301, 3.242 | 3.134, 3.077 | 3.136, 3.083 | 3.466, 3.413 | 3.467, 3.414 | 3.135, 3.068 |
| `vout_k8_s`, `vout_k8_t` (V) |  | 3.525, 3.466 | 3.349, 3.295 | 3.349, 3.296 | 3.700, 3.648 | 3.702, 3.650 | 3.347, 3.281 |
| `vout_run_s`, `vout_run_t` (V) |  | 3.583, 3.530 | 3.405, 3.356 | 3.405, 3.356 | 3.761, 3.714 | 3.763, 3.716 | 3.401, 3.342 |
| `forward_transfer_bypass_s`, `_t` (V) | <= 0.4 unloaded | 0.296, 0.363 | 0.285, 0.358 | 0.281, 0.337 | 0.311, 0.365 | 0.310, 0.365 | 0.282, 0.352 |
| `forward_precharge_refill_s`, `_t` (V) | <= 0.4 unloaded | 0.206, 0.264 | 0.212, 0.271 | 0.195, 0.247 | 0.217, 0.268 | 0.216, 0.267 | 0.197, 0.262 |
| `forward_aux_precharge_s`, `_t` (V) | <= 0.4 unloaded | 0.016, 0.016 | 0.064, 0.066 | 0.026, 0.026 | 0.016, 0.016 | 0.038, 0.038 | 0.020, 0.020 |
| `forward_bypass_restore_s`, `_t` (V) | <= 0.4 unloaded | 0.044, 0.044 | 0.074, 0.074 | 0.172, 0.169 | 0.024, 0.025 | 0.035, 0.035 | 0.158, 0.156 |
| `forward_refill_restore_s`, `_t` (V) | <= 0.4 unloaded | 0.079, 0.081 | 0.057, 0.058 | 0.044, 0.044 | 0.076, 0.078 | 0.073, 0.075 | 0.039, 0.040 |
| `nb1_max_s`, `nb1_min_s` (V) |  | 3.596, 1.756 | 3.425, 1.636 | 3.414, 1.538 | 3.774, 1.866 | 3.778, 1.855 | 3.399, 1.552 |
| `nb2_max_s`, `nb2_min_s` (V) |  | 3.597, 1.758 | 3.425, 1.642 | 3.415, 1.542 | 3.774, 1.866 | 3.778, 1.857 | 3.398, 1.552 |
| `nr1_max_s`, `nr1_min_s` (V) |  | 3.517, 1.721 | 3.390, 1.654 | 3.420, 1.668 | 3.696, 1.814 | 3.705, 1.817 | 3.400, 1.671 |
| `nr2_max_s`, `nr2_min_s` (V) |  | 3.515, 1.724 | 3.390, 1.653 | 3.422, 1.666 | 3.699, 1.816 | 3.705, 1.818 | 3.402, 1.672 |
| `junction_forward_max_v_soft` (V) | <= 0.4 | 0.296 (MP1 d) | 0.285 (MP1 d) | 0.281 (MP1 d) | 0.311 (MP1 d) | 0.310 (MP1 d) | 0.282 (MP1 d) |
| `junction_forward_max_v_soft_load` (V) |  | 0.363 (MP1 d) | 0.358 (MP1 d) | 0.337 (MP1 d) | 0.365 (MP1 d) | 0.365 (MP1 d) | 0.352 (MP1 d) |
| `terminal_max_v_soft` (V) | <= 1.98 at 1.89 V | 1.923 (MKN2 gs) | 1.845 (MPD1PB gs) | 1.894 (MKP1 ds) | 1.994 (MPU2_3 gs) | 2.013 (MKN1 gs) | 1.886 (MKP2 ds) |
| `terminal_max_v_soft_load` (V) | <= 1.98 at 1.89 V | 1.923 (MKN2 gs) | 1.845 (MPD1PB gs) | 1.891 (MKP2 ds) | 1.994 (MPU2_3 gs) | 2.013 (MKN1 gs) | 1.883 (MKP2 ds) |

## lift_clamp (clamp_tb)

| Figure | Must | tt | ss_hh_cold | ff_ll_hot | ss_ll_cold | ff_hh_hot |
|---|---|---|---|---|---|---|
| `vout_at_hold_mv` | within 50 of VDD | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| `discharge_time_ns` | < 4000 | 1021 | 1368 | 839 | 1027 | 960 |
| `gp2_settle_offset_mv` | within 100 of VDD | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| `release_n_below_v` | about 0 | 0.008 | 0.009 | 0.007 | 0.010 | 0.005 |
| `gs_below_v` | about 0 | 0.008 | 0.009 | 0.007 | 0.010 | 0.005 |
| `gs_above_v` | <= 0 | -0.575 | -0.646 | -0.446 | -0.655 | -0.469 |
| `clamp_idd_na`, OFF | | 0.025 | 0.021 | 0.156 | 0.021 | 0.191 |
| `clamp_terminal_max_v` (V) | <= 1.98 | 1.852 (MND1, MND2) | 1.738 (MG2, MGR) | 1.748 (MND1, MND2) | 1.747 (MG2, MGR) | 1.932 (MND1, MND2) |
| `clamp_forward_max_v` (V) | <= 0.4 | 0.154 | 0.132 | 0.130 | 0.133 | 0.132 |

## lift_clamp at power-up (clamp_powerup_tb)

| Figure | Must | tt | ss_hh_cold | ff_ll_hot | ss_ll_cold | ff_hh_hot |
|---|---|---|---|---|---|---|
| `ramp_1us_latch_ok`, `ramp_100us_latch_ok`, `reset_in_off_latch_ok` | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| `vout_offset_mv`, both ramps at 10 and 200 us | | 0 | 0.001 | 0 | 0 | 0 |
| `reset_in_off_vout_offset_200us_mv` | | 0 | 0 | 0 | 0 | 0 |
| gh 200 us after the ramp (V), every case | | 1.4e-7 | 1.1e-7 | 8.2e-7 | 1.1e-7 | 9.1e-7 |
| `ramp_100us_latch_min_late_ramp_v` | | 0.900 | 0.855 | 0.855 | 0.855 | 0.945 |
| `clamp_idd_na` | | 0.15 | 0.14 | 0.25 | 0.11 | 0.31 |

## Misses

`stack_excursion_v` of lift_phases was 0.096 V at ff_ll_hot before the delay cell was mended, on the stack node between MPS and MPL of a delay cell. With the shorter MPL and the larger capacitor on `mid` it is 0.052 V there, and no case passes 0.061 V.

Every junction of the soft start stays under 0.4 V at every case, unloaded and at 10 uA, and the worst is MP1's drain against its n-well.

`terminal_max_v_soft` misses at ff_hh_hot and ff_hh_cold. At commit a924248 it was MPU2_1, gate to source, 2.080 V at ff_hh_hot and 2.046 V at ff_hh_cold, with every disabled plate up to 0.19 V below VSS while the enabled groups stroke the top plate. With the wider hold-downs the disabled plates stay within 0.067 V of VSS, and the misses are MPU2_3 at 1.994 V (ff_hh_hot) and MKN1 at 2.013 V (ff_hh_cold), both set by a predriver output that rises above VDD as its gate switches (Design failures, section Open). MR1's gate-drain pair, 1.998 V at ff_hh_cold and 10 uA with CR1 and CR2 at 3.5 um, no longer leads the figure. At ss_hh_cold the output at 10 uA is 3.366 V, as before the change.

## Runs

| Command | Date | Figures |
|---|---|---|
| `make core_tb` at commit ae577d2 | 2026-12-25 | tt column of lift_predriver with lift_core, as in `doc/blocks.md` |
| `make build/crossings/core_tb.ff_hh_hot.log`, `core_tb.ff_hh_cold.log` at commit ae577d2 | 2026-12-25 | ff_hh_hot and ff_hh_cold columns of lift_predriver with lift_core |
| `make build/crossings/core_tb.ss_hh_cold.log` at commit 56cfefa | 2026-12-25 | ss_hh_cold column of lift_predriver with lift_core |
| `make build/crossings/core_tb.ss_hh_hot.log`, `core_tb.ff_ll_hot.log` at commit 00db12b | 2026-12-25 | ss_hh_hot and ff_ll_hot columns of lift_predriver with lift_core |
| `make phases_tb` and `make build/crossings/phases_tb.CASE.log` for the four cases at commit 83d6247 | 2026-12-26 | lift_phases columns, with the stop windows |
| `make crossings` | 2026-12-24 | lift_clamp crossing columns, unchanged by the rerun of 2026-12-25 |
| `make clamp_tb`, `make clamp_powerup_tb` | 2026-12-24 | tt column of lift_clamp, as in `doc/blocks.md` |
| `make -j2 blocks` | 2026-12-24 | tt values that `doc/blocks.md` does not give (`ramp_100us_latch_min_late_ramp_v` and `clamp_idd_na` of clamp_powerup_tb) |
