# Block testbenches at the crossings

Four of the block testbenches of `doc/blocks.md` are run once, outside CI, at the crossings of process, resistors and capacitors, supply and temperature that the specification's ranges allow (1.71 to 1.89 V, -20 to 85 C). `make crossings` writes a copy of each testbench for each case into `build/crossings/` with `scripts/crossing_deck.tcl`, runs it with `ngspice -b` on one thread, two runs at a time, and fails on any failed measure. A run that fails keeps its log as `build/crossings/BENCH.CASE.log.tmp`. The sixteen runs take about 4 minutes of wall time.

| Case | Transistors | Resistors and capacitors | VDD | Temperature |
|---|---|---|---|---|
| ss_hh_cold | ss | high | 1.71 V | -20 C |
| ff_ll_hot | ff | low | 1.71 V | 85 C |
| ss_ll_cold | ss | low | 1.71 V | -20 C |
| ff_hh_hot | ff | high | 1.89 V | 85 C |

The kit's library has no section that pairs ss or ff transistors with high or low resistors and capacitors. Each copy therefore loads the ss or ff section with the four passive files of the hh or ll section (`parameters_res_*`, `parameters_cap_*` and the two `rescap` files) in place of its own. These are the same files that the slow corner of `signoff/makara_lift.toml` loads. Only the kit call, the supply parameter, `.temp` and the title line are changed, so every testbench keeps its own stimulus, loads and measures.

## Model check

The testbenches run with ngspice's model parameter check on, as `make blocks` runs them. The check first stopped `core_tb` at both ss cases, because the kit's ss parameters give `sky130_fd_pr__pfet_01v8_hvt` at W 0.42 um and L 8 um a negative Pclm, which BSIM4 treats as fatal. These were the eight devices of the two soft-start timeout ramps in lift_predriver. They are 0.5 um wide now, and every run completes with the check on.

## lift_phases (phases_tb)

| Figure | Must | tt | ss_hh_cold | ff_ll_hot | ss_ll_cold | ff_hh_hot |
|---|---|---|---|---|---|---|
| `delay_ns` | | 10.63 | 15.20 | 9.68 | 12.73 | 9.48 |
| `min_gap_ns` | >= 1.0 | 8.47 | 13.92 | 6.98 | 11.28 | 6.71 |
| `stop_low_gap_ns` | >= 1.0 | 12.14 | 16.47 | 11.66 | 13.97 | 11.55 |
| `order_violations` | 0 | 0 | 0 | 0 | 0 | 0 |
| `settle_cka_pulses`, `settle_ckb_pulses` | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| `settle_ck1_pulses`, `settle_ck2_pulses` | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| `stack_excursion_v` | <= 0.09 | 0.061 | 0.050 | 0.052 | 0.050 | 0.061 |
| `delay_mid_excursion_v` | <= 0.09 | 0.031 | 0.021 | 0.036 | 0.027 | 0.030 |
| `phases_power_uw` | | 5.00 | 4.58 | 4.58 | 4.13 | 6.56 |
| `rest_current_na` | | 0.17 | 0.14 | 1.18 | 0.14 | 1.50 |

## lift_predriver and lift_core (core_tb)

| Figure | Must | tt | ss_hh_cold | ff_ll_hot | ss_ll_cold | ff_hh_hot |
|---|---|---|---|---|---|---|
| `vout_mean` at 10 uA (V) | >= 3.10 | 3.535 | 3.362 | 3.346 | 3.347 | 3.720 |
| `efficiency_pct` at 10 uA | >= 45 | 76.72 | 77.85 | 76.44 | 77.90 | 74.06 |
| `idle_power_uw` | | 10.13 | 9.03 | 9.69 | 8.83 | 12.55 |
| `min_gap_ns` | >= 1.0 | 8.06 | 6.88 | 8.37 | 7.36 | 8.42 |
| `terminal_load_v` | <= 1.98 | 1.841 | 1.750 | 1.753 | 1.753 | 1.930 |
| `terminal_idle_v` | <= 1.98 | 1.837 | 1.740 | 1.745 | 1.750 | 1.931 |
| `terminal_soft_v` | <= 1.98 | 1.908 | 1.738 | 1.845 | 1.836 | 1.952 |
| `junction_forward_max_v` | <= 0.4 | **1.200** | **1.185** | **1.123** | **1.186** | **1.184** |
| `junction_forward_steady_v` | <= 0.4 | 0.038 | 0.035 | 0.039 | 0.035 | 0.044 |
| `stack_excursion_v`, predriver | <= 0.09 | 0.034 | 0.031 | 0.033 | 0.031 | 0.039 |
| `leakage_na` | | 0.12 | 0.09 | 1.55 | 0.09 | 1.87 |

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

`junction_forward_max_v` misses at every case, as it does at tt. It is set by MP1's drain against its n-well in the first strokes of soft start and is already listed as unmet in `doc/blocks.md`.

## Runs

| Command | Date | Figures |
|---|---|---|
| `make crossings` at commit ee1b9ff | 2026-12-25 | every crossing column, after the delay cell and the predriver were mended for terminal stress |
| `make phases_tb` at commit ee1b9ff, `make core_tb` at commit c7af4ca | 2026-12-25 | tt column of lift_phases and of lift_predriver with lift_core, as in `doc/blocks.md` |
| `make crossings` | 2026-12-24 | lift_clamp crossing columns, unchanged by the rerun of 2026-12-25 |
| `make clamp_tb`, `make clamp_powerup_tb` | 2026-12-24 | tt column of lift_clamp, as in `doc/blocks.md` |
| `make -j2 blocks` | 2026-12-24 | tt values that `doc/blocks.md` does not give (`ramp_100us_latch_min_late_ramp_v` and `clamp_idd_na` of clamp_powerup_tb) |
