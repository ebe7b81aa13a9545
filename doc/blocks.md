# Block testbenches

The block testbenches under `benches/blocks/` simulate one block at tt, 1.8 V and 27 C, loaded as the level above loads it. Each has a make target that runs it from the project root on one thread and prints its figures (`make blocks` runs all five). The figures below are from `make phases_tb`, `make core_tb`, `make clamp_tb`, `make clamp_powerup_tb` and `make mp1_forward_tb` on the schematic, with the wire loads of `build/spice/`. Those of lift_phases are from commit ee1b9ff and those of lift_predriver with lift_core from commit c7af4ca, after the delay cell and the predriver were mended for terminal stress (core_tb drives the predrivers from ideal phase sources, so the delay cell does not enter it). The others are from the runs of 2026-12-24. The column "Must" gives the bound that the design holds the block to, where there is one. The same testbenches at the crossings of process, passives, supply and temperature are in `doc/crossings.md` (`make crossings`).

## lift_phases (phases_tb)

The clock generator runs from reset through wake-up, steady state, a stop with the clock low, SETTLE, a reset and a stop while running.

| Figure | Value | Must |
|---|---|---|
| `delay_ns`, one delay cell in place | 10.63 | |
| `min_gap_ns`, least nonoverlap gap of CK1, CKA, CK2, CKB | 8.47 | >= 1.0 |
| `stop_low_gap_ns` | 12.14 | >= 1.0 |
| `order_violations` | 0 | 0 |
| `settle_cka_pulses`, `settle_ckb_pulses` | 1, 1 | 1, 1 |
| `settle_ck1_pulses`, `settle_ck2_pulses` | 0, 0 | 0, 0 |
| `stack_excursion_v`, worst stack node beyond a rail | 0.061 | <= 0.09 |
| `delay_mid_excursion_v`, slow node of a delay cell beyond a rail | 0.031 | <= 0.09 |
| `phases_power_uw` | 5.00 | |
| `rest_current_na`, stopped | 0.17 | |

The slow node mid of each delay cell rose about 0.13 V above VDD when the input rose, with MNL 6.3 um and MPL 1.6 um long and a 4 x 4 um capacitor. When nstack is pulled down, the long MNL draws part of its new channel charge from mid, and at a given delay that rise grows with the square of MNL's length. The mended cell has MNL 3.15 um, MPL 0.8 um and a 5.6 x 5.6 um capacitor, which gives 0.031 V. The output of the first cell of each chain (p1d_n, p2d_n) was also pulled 0.085 V below VSS at ff, 1.89 V, 85 C when the input rose, by the Miller charge of the NAND and NOR that it drives, against an MN2 of 0.42/1 um. MN2 is now 0.84 um wide and the output carries a 1/2 um PMOS gate capacitor, which is full while the output is low, and the dip is 0.037 V in the same crossing. The four cells take 0.94 uW more than before, and the delay in place went from 11.54 to 10.63 ns at tt.

## lift_predriver and lift_core (core_tb)

The predrivers and the schematic power stage run from ideal-edged phase sources through a real source impedance, at 10 uA, unloaded, in soft start and stopped.

| Figure | Value | Must |
|---|---|---|
| `vout_mean` at 10 uA | 3.535 V | >= 3.10 V |
| `efficiency_pct` at 10 uA | 76.72 | >= 45 |
| `idle_power_uw`, no load | 10.13 | |
| `min_gap_ns`, steady state | 8.06 | >= 1.0 |
| `terminal_load_v`, `terminal_idle_v`, `terminal_soft_v` | 1.841, 1.837, 1.908 V | <= 1.98 V |
| `junction_forward_max_v`, first strokes of soft start | 1.200 V | <= 0.4 V, not met |
| `forward_mp1_max_v`, `forward_mp2_max_v`, drains of MP1 and MP2 above vout | 1.200, 1.078 V | <= 0.4 V, not met |
| `forward_mn1_max_v`, `forward_mn2_max_v`, drains of MN1 and MN2 below VDD | 0.907, 0.836 V | <= 0.4 V, not met |
| `vout_soft_1us`, `vout_soft_2us`, soft start unloaded | 3.080, 3.461 V | |
| `junction_forward_steady_v` | 0.038 V | <= 0.4 V |
| `stack_excursion_v`, predriver | 0.034 V | <= 0.09 V |
| `leakage_na`, stopped | 0.12 | |

## lift_clamp (clamp_tb)

The clamp is driven through OFF, RELEASE, running, STOP, DISCHARGE, SETTLE and OFF, with vout loaded by 100 pF and gp1 and gp2 driven as the power stage drives them.

| Figure | Value | Must |
|---|---|---|
| `vout_at_hold_mv`, vout - VDD when hold rises | 0.000 | within 50 of VDD |
| `discharge_time_ns`, to within 50 mV of VDD | 1021 | under the 4000 ns of DISCHARGE |
| `gp2_settle_offset_mv`, at the end of SETTLE | 0.000 | within 100 of VDD |
| `release_n_below_v`, `gs_below_v`, below ground at the end of RELEASE | 0.008, 0.008 | about 0 |
| `gs_above_v`, gs above vout | -0.575 | <= 0 |
| `clamp_idd_na`, OFF | 0.025 | |
| largest `clamp_terminal_max_v_*` (MND1, MND2) | 1.852 V | <= 1.98 V |
| `clamp_forward_max_v` | 0.154 V | <= 0.4 V |

## lift_clamp at power-up (clamp_powerup_tb)

VDD ramps in 1 us and in 100 us with the sequencer's outputs low, and a reset comes in OFF. Each case must leave the hold latch set and vout held at VDD.

| Figure | 1 us ramp | 100 us ramp | reset in OFF |
|---|---|---|---|
| `*_latch_ok` | 1 | 1 | 1 |
| vout - VDD 200 us after the ramp (mV) | 0 | 0 | 0 |
| gh 200 us after the ramp (V) | 1.4e-7 | 1.4e-7 | 1.4e-7 |

## MP1 alone (mp1_forward_tb)

MP1 of lift_core with gp1 and vout at VDD, as on the first strokes of soft start, and its drain swept above vout. The current into v1 counts the channel and the drain junction.

| Figure | Value |
|---|---|
| `current_035_ua`, v1 - vout = 0.35 V | 0.13 |
| `current_040_ua`, 0.40 V | 0.37 |
| `current_050_ua`, 0.50 V | 3.41 |
| `current_060_ua`, 0.60 V | 26.4 |
