# Block testbenches

The block testbenches under `benches/blocks/` simulate one block at tt, 1.8 V and 27 C, loaded as the level above loads it. Each has a make target that runs it from the project root on one thread and prints its figures (`make blocks` runs all five). The figures below are from `make phases_tb`, `make core_tb`, `make clamp_tb`, `make clamp_powerup_tb` and `make mp1_forward_tb` on the schematic, with the wire loads of `build/spice/`. Those of lift_phases are from commit 83d6247 and those of lift_predriver with lift_core from commit ae577d2 (core_tb drives the predrivers from ideal phase sources, so the delay cell does not enter it). The others are from the runs of 2026-12-24. The column "Must" gives the bound that the design holds the block to, where there is one. The same testbenches at the crossings of process, passives, supply and temperature are in `doc/crossings.md` (`make crossings`).

## lift_phases (phases_tb)

The clock generator runs from reset through wake-up, steady state, a stop with the clock low, SETTLE, a reset and a stop while running.

| Figure | Value | Must |
|---|---|---|
| `delay_ns`, one delay cell in place | 10.63 | |
| `min_gap_ns`, least nonoverlap gap of CK1, CKA, CK2, CKB | 8.47 | >= 1.0 |
| `stop_low_gap_ns` | 11.22 | >= 1.0 |
| `order_violations` | 0 | 0 |
| `settle_cka_pulses`, `settle_ckb_pulses` | 1, 1 | 1, 1 |
| `settle_ck1_pulses`, `settle_ck2_pulses` | 0, 0 | 0, 0 |
| `stack_excursion_v`, worst stack node beyond a rail | 0.061 | <= 0.09 |
| `delay_mid_excursion_v`, slow node of a delay cell beyond a rail | 0.031 | <= 0.09 |
| `phases_power_uw` | 5.06 | |
| `rest_current_na`, stopped | 0.22 | |

The slow node mid of each delay cell rose about 0.13 V above VDD when the input rose, with MNL 6.3 um and MPL 1.6 um long and a 4 x 4 um capacitor. When nstack is pulled down, the long MNL draws part of its new channel charge from mid, and at a given delay that rise grows with the square of MNL's length. The mended cell has MNL 3.15 um, MPL 0.8 um and a 5.6 x 5.6 um capacitor, which gives 0.031 V. The output of the first cell of each chain (p1d_n, p2d_n) was also pulled 0.085 V below VSS at ff, 1.89 V, 85 C when the input rose, by the Miller charge of the NAND and NOR that it drives, against an MN2 of 0.42/1 um. MN2 is now 0.84 um wide and the output carries a 1/2 um PMOS gate capacitor, which is full while the output is low, and the dip is 0.037 V in the same crossing. The four cells take 0.94 uW more than before, and the delay in place went from 11.54 to 10.63 ns at tt.

Since commit 83d6247 the gap from CKB to CK2 at a stop is set by the two delay cells of the stop windows instead of the chain, which gives 11.22 ns against 12.14 ns before.

## lift_predriver and lift_core (core_tb)

The predrivers and the schematic power stage run from ideal-edged phase sources through a real source impedance, at 10 uA and unloaded in steady state, stopped, and through a soft start unloaded (suffix `_s`) and at 10 uA (suffix `_t`). The soft start drives run, step0 to step2 and bypass as the sequencer does, through 1 kOhm: SOFT lasts 16 cycles from 0.5 us, step is count[3:1] and bypass is high while the count is below 8, each changing 3 ns after a clock edge, and RUN follows from 8.5 us. `vout_kN` is vout at the end of level k = N, and every `forward_` figure is the largest forward bias of the named drains and sources over the whole soft start and RUN. The run has no operating point and starts from initial values (OFF for the soft-start instances).

The last four figures cover every MOS device of lift_core and lift_predriver under each soft-start instance, with the device that sets them. Their control lines are made from the netlists by `scripts/stress.tcl -control` (`build/blocks/core_tb.save.sp` and `core_tb.measure.sp`).

The figures are from `make core_tb` at commit ae577d2, on the schematic.

| Figure | Value | Must |
|---|---|---|
| `vout_mean` at 10 uA (V) | 3.540 | >= 3.10 |
| `efficiency_pct` at 10 uA | 70.03 | >= 45 |
| `idle_power_uw` | 14.63 |  |
| `min_gap_ns`, steady state | 9.46 | >= 1.0 |
| `leakage_na`, stopped | 0.02 |  |
| `vout_k1_s`, `vout_k1_t` (V) | 1.972, 1.916 |  |
| `vout_k2_s`, `vout_k2_t` (V) | 2.184, 2.127 |  |
| `vout_k3_s`, `vout_k3_t` (V) | 2.406, 2.348 |  |
| `vout_k4_s`, `vout_k4_t` (V) | 2.630, 2.572 |  |
| `vout_k5_s`, `vout_k5_t` (V) | 2.852, 2.787 |  |
| `vout_k6_s`, `vout_k6_t` (V) | 3.077, 3.016 |  |
| `vout_k7_s`, `vout_k7_t` (V) | 3.301, 3.242 |  |
| `vout_k8_s`, `vout_k8_t` (V) | 3.525, 3.466 |  |
| `vout_run_s`, `vout_run_t` (V) | 3.583, 3.530 |  |
| `forward_transfer_bypass_s`, `_t` (V) | 0.296, 0.363 | <= 0.4 unloaded |
| `forward_precharge_refill_s`, `_t` (V) | 0.206, 0.264 | <= 0.4 unloaded |
| `forward_aux_precharge_s`, `_t` (V) | 0.016, 0.016 | <= 0.4 unloaded |
| `forward_bypass_restore_s`, `_t` (V) | 0.044, 0.044 | <= 0.4 unloaded |
| `forward_refill_restore_s`, `_t` (V) | 0.079, 0.081 | <= 0.4 unloaded |
| `nb1_max_s`, `nb1_min_s` (V) | 3.596, 1.756 |  |
| `nb2_max_s`, `nb2_min_s` (V) | 3.597, 1.758 |  |
| `nr1_max_s`, `nr1_min_s` (V) | 3.517, 1.721 |  |
| `nr2_max_s`, `nr2_min_s` (V) | 3.515, 1.724 |  |
| `junction_forward_max_v_soft` (V) | 0.296 (MP1 d) | <= 0.4 |
| `junction_forward_max_v_soft_load` (V) | 0.363 (MP1 d) |  |
| `terminal_max_v_soft` (V) | 1.923 (MKN2 gs) | <= 1.98 at 1.89 V |
| `terminal_max_v_soft_load` (V) | 1.923 (MKN2 gs) | <= 1.98 at 1.89 V |

The bounds of the macro's rows hold at 1.89 V, so the terminal pairs at tt only show the trend.

### Where the steady state loses power

The design before the soft start gave 76.72 % at tt. The shares below come from a copy of core_tb's steady instance alone at tt and 10 uA, with the predriver on a supply of its own. Supply power is the charge integrated over three whole cycles from 5.5 to 7 us, and each device's dissipation is its channel and junction power averaged over 5 to 7 us. The design before the soft start (commit eeb70fc) ran in the same copy, and each removal below is one run of the soft-start design (commit 5c4dcbd) with one change. None of these copies is committed.

| Share at tt, 10 uA | Power (uW) | Efficiency (points) |
|---|---|---|
| whole input, design before the soft start | 46.21 | 76.50 % |
| whole input, soft-start design | 48.12 | 73.57 % |
| predriver, 3.46 uW before | 4.38 | -1.4 |
| lift_core, 42.71 uW before | 43.69 | -1.5 |
| of lift_core, the hold-down devices loading the group plates (removed: 47.67 uW) | 0.45 | -0.7 |
| of lift_core, the refill kick (kick drivers' inputs tied to VDD: 48.02 uW) | 0.10 | -0.15 |
| of lift_core, MP5 and MP6 standard-threshold 4 um against hvt 2 um (48.07 uW) | 0.05 | -0.07 |
| core_tb as run before chgtol, step latches flipped by the solver | 1.67 | -2.5 |

In the predriver the group gates (MGU 0.49 uW, MGD 0.31 uW) and the strong and pull-down chains (0.42 and 0.34 uW) lead, and the refill sense inverter MT with its 25 fF gate capacitor takes 0.32 uW. MR1 and MR2 dissipate 0.05 uW each, MS1, MS2 and the bypass devices under 1 nW, and the hold-downs themselves nothing, since their gates stay low in RUN. No refill gate was found above VDD when its plate rose. The rest of lift_core's extra power is the wider plate drivers and the two units more of each flying capacitor. The largest share in core_tb as run was numerical, as described in `doc/failures.md` (step latch flipped by the solver), and core_tb now runs with chgtol at 1e-15. It then gave 73.81 % at tt (commit 56cfefa), still 1.1 points below the 74.9 % that would keep nine tenths of the macro's margin. The plate senses of the predriver brought it to 71.16 % (commit a924248), and the hold-downs, widened to 72, 60 and 38 um against the disabled plates' dip at ff, to 70.03 % (commit ae577d2), with idle power from 13.83 to 14.63 uW.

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
