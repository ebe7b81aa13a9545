# Makara-Lift

Makara-Lift is a SKY130 hard macro that doubles a 1.71 to 1.89 V supply into a rail of at least 3.10 V at 10 uA for the transfer-gate and reset lines of a low-power image sensor. It is a cross-coupled voltage doubler whose NMOS and PMOS transfer devices are driven by four nonoverlapping clocks, with the PMOS gates lifted between VDD and 2VDD by two small auxiliary capacitors. This removes the reversion-loss paths and keeps every device terminal pair within VDD using only 1.8 V devices and deep n-well NMOS ("A Fully Integrated Multistage Cross-Coupled Voltage Multiplier With No Reversion Power Loss in a Standard CMOS Process", Section II.A). A sequencer built from sky130_fd_sc_hd cells wakes the doubler through a soft start and raises ready, and an output clamp holds the rail at VDD while the macro is powered down. The datasheet is `doc/datasheet.md`, the design notes are `doc/design.md`, and a real-number SystemVerilog model of the macro, with the sequencer's RTL inside, is `model/makara_lift_model.sv`.

```
            clk ──► lift_phases ──ck1 ck2 cka ckb──► lift_predriver ──gate drives──► lift_core ──► vout
             │       (latch, 4 delay cells)            (tapered, soft start)         C1 C2 CA CB      │
             │ clkbuf                                                                MN1 MN2 MP1 MP2  │
  en ───────►├──► lift_sequencer ──run step bypass───────────────────────────────────────────────────│
  reset_n ──►│     (sky130_fd_sc_hd)  ──hold release discharge──► lift_clamp (MH, MD, hold latch) ◄──┘
             │                      ──settle──► lift_phases
  ready ◄────┘
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.71 to 1.89 V | input of the doubler and supply of every block |
| VSS | ground | 0 V | |
| clk | input | VDD | 2 MHz clock, 50% duty; must run while en is high, for 16 cycles after en falls and for 16 cycles after reset_n rises |
| en | input | VDD | high runs the doubler, low powers it down |
| reset_n | input | VDD | asynchronous reset from the chip's power-on reset |
| ready | output | VDD | high once vout has settled after en rose |
| vout | output | VDD to 2VDD | boosted rail, 100 pF and 1 to 40 uA load |

## Results

The tables below are typed by `make results` from the spec tables of one `signoff run` of each configuration, and the datasheet's table of figures comes from the same run. Every row of makara_lift simulates the whole macro with the extracted layout of lift_core and the schematic netlists of every other block, with the sequencer as its sky130_fd_sc_hd cells extracted by Magic from the kit's own layouts. signoff's status says "on the schematic" for these rows because the other blocks are schematic. The model row compares the real-number model with the transistors at the same corner, and the sequencer rows come from Icarus and the stock OpenROAD flow. Corners are tt (1.8 V, 27 C), slow (ss, 1.71 V, -20 C, resistors and capacitors high) and fast (ff, 1.89 V, 85 C, low). Each cell gives the worst figure at that corner, or the range where a row is run at several supplies, temperatures or mismatch samples, and in brackets the margin of the worst to the limit (negative where the row is missed). A row that is not met is listed with its reason and best figure in `signoff/pending`, which CI prints.

Both tables were typed from the CI run of d348955, on the circuit as committed.

<!-- results table makara_lift, made by make results: begin -->
Run: the spec check of .ci/run on a clean clone of d348955 with an empty HOME.

| Row | Limit | Unit | tt | slow | fast | Status |
|---|---|---|---|---|---|---|
| function_typical | at least 3.1 | V | 3.542 (+0.4418) |  |  | met on the schematic |
| function_corners | at least 3.1 | V | 3.542 (+0.4418) | 3.366 (+0.2665) | 3.713 (+0.6127) | met on the schematic |
| vout_low_supply | at least 3.1 | V | 3.362 (+0.2615) | 3.366 (+0.2664) | 3.354 (+0.2535) | met on the schematic |
| efficiency | at least 45 | % | 52.45 to 55.19 (+7.453) | 52.69 to 55.28 (+7.686) | 49.34 to 52.46 (+4.335) | met on the schematic |
| terminal_stress | at most 1.98 | V | 2.328 (-0.3476) | 2.393 (-0.4132) | 2.254 (-0.2738) | missed on the schematic |
| powerdown_current | at most 300 | nA |  |  | 17.82 (+282.2) | met on the schematic |
| ready_time | at most 20 | us | 18 (+1.998) | 18 (+1.997) | 18 (+1.999) | met on the schematic |
| ready_error | at most 100 | mV | 0.002 (+100) | 0 (+100) | 0.004 (+100) | met on the schematic |
| drive_gap | at least 1 | ns |  |  | 2.157 to 3.349 (+1.157) | met on the schematic |
| idle_power | at most 60 | uW | 29.94 (+30.06) |  |  | met on the schematic |
| powerup_hold | at most 100 | mV | 0.000626 (+100) | 0.000596 (+100) | 0.1535 (+99.85) | met on the schematic |
| model_agreement | at most 30 | mV | 0.191 (+29.81) | 0.154 (+29.85) | 0.166 (+29.83) | met on the schematic |
| sequencer_failures | at most 0 |  | 0 (+0) |  |  | met |
| sequencer_route_violations | at most 0 |  | 0 (+0) |  |  | met |
| sequencer_setup_slack | at least 0 | ns | 145.2 (+145.2) |  |  | met |
| sequencer_hold_slack | at least 0 | ns | 0.2527 (+0.2527) |  |  | met |
| efficiency_stretch | at least 65 | % | 53.81 (-11.19) |  |  | missed on the schematic (stretch) |
| vout_stretch | at least 3.45 | V | 3.542 (+0.09169) |  |  | met on the schematic (stretch) |
| junction_forward | at most 0.4 | V | 0.587 (-0.187) | 0.6124 (-0.2124) | 0.5528 (-0.1528) | missed on the schematic |
| own_terminal_stress | at most 1.98 | V | 1.983 (-0.0032) | 1.997 (-0.0173) | 2.008 (-0.0277) | missed on the schematic |
| stop_gap | at least 1 | ns |  |  | 6.419 to 6.887 (+5.419) | met on the schematic |
<!-- results table makara_lift, made by make results: end -->

Three rows and the stretch row efficiency_stretch are missed and listed in `signoff/pending`. terminal_stress is led at every corner by the sequencer's first synchroniser flip-flop X_92_ (drain to source, from the stress runs' logs), and the lock marks it out of reach, because every sky130_fd_sc_hd flip-flop reaches 2.09 to 2.21 V alone. signoff also reports that row as an error, because it reads the lock's records of the three attempts as file names (signoff/pending, out_of_reach_records). junction_forward is missed at every corner (0.5528 to 0.6124 V), on an inner node of X_92_, the dfstp_1 of the first synchroniser stage, when en falls. The CI run of 7b22824 read 0.3411 V at tt and 0.3783 V at slow only because the solver let that stage's latches flip one time step before the set arrived (doc/failures.md, First synchroniser stage flipped by the solver). own_terminal_stress is missed at every corner by 0.003 to 0.028 V, led by the predriver's MRF2NA at tt and by lift_core's X149 and X77 at slow and fast. In the CI run of 83d6247, drive_gap reads 2.1569 ns at least over the 40 mismatch samples at fast, in SOFT, with at least 6.47 ns in RUN and 6.95 ns in the disable. Copies of three gaps runs at fast, 85 C from the CI run of dd055fb, which gives the same figures, run with chgtol at 1e-16 (not committed) read 2.1877 ns for sample 8 and 2.2318 ns for sample 3, the two least, against 2.1569 and 2.1916 ns, both at the v2 fall and v1 rise near 2.625 us. Sample 1 read 2.7159 ns against 3.0638 ns, because its least gap moved to that same pair, and 2.7141 ns with chgtol at 1e-17. The other 37 samples were not rerun. The gaps testbench drops en only once, at 9.85 us on a falling clock edge. The row stop_gap covers the other timings of a stop: en falls from 0.7 ns before to about 6.5 ns after each rise of CKA and CKB at 0.22 ns steps, and reset_n at 0.9 ns steps, each fall held low for 70 ns, and it reads 6.419 ns at 85 C and 6.887 ns at -20 C with nominal devices. Before the stop windows of lift_phases the same testbench read 0.4345 and 0.5544 ns (`signoff sim signoff/makara_lift.toml stop_gaps --corner fast` at each temperature at commit 0252d97, doc/failures.md, A stop cut CKA and CKB short). efficiency and idle power meet their rows but have lost more than a tenth of their former margins, and efficiency_stretch is missed (signoff/pending, soft_start_power). The model, the sequencer's testbench and its flow meet their rows, and all four planted faults were caught in the CI run of 83d6247 (powerdown_current, model_agreement and sequencer_failures for the macro, LVS for the core). Every simulation of the run used chgtol at 1e-15, because with the default the closed latches of the predriver flipped within one time step (doc/failures.md).

The drawn core's own configuration, `signoff/lift_core.toml` (kind analog), adds DRC, LVS against the schematic, extraction and the planted layout fault to its one row on the extracted core:

<!-- results table lift_core, made by make results: begin -->
Run: the spec check of .ci/run on a clean clone of d348955 with an empty HOME.

| Row | Limit | Unit | tt | slow | fast | Status |
|---|---|---|---|---|---|---|
| core_output | at least 3.1 | V | 3.362 (+0.2621) | 3.367 (+0.2669) | 3.354 (+0.2541) | met |
<!-- results table lift_core, made by make results: end -->

### Limits of use

No device is kept within 1.98 V at any load, because the terminal stress row is unmet at 10 uA already. The load-range runs at fast and 1.89 V (`make review-runs` at commit 6e1d3bd, testbench stress_load_range, extracted cells and extracted lift_core) gave 2.2003 V at 20 and at 40 uA, led by the sequencer's flip-flops, with vout at 3.648 V and 3.523 V. Of the project's own devices, the delay cells of lift_phases reach 2.126 V at both loads, and MN1 and MN2 reach 2.011 V at 40 uA, so at 40 uA the power stage itself leaves the 1.98 V bound. At 20 uA no transistor of lift_core or lift_clamp passes 1.971 V. Both are listed in signoff/pending (load_range_stress). These runs predate the soft start by capacitor ratio and were not rerun for it.

### Run time

`.ci/run` took 3 h 23 min 42 s of wall time on 8 cores and 1391.2 core-minutes of user time (83472.9 s), measured with `/usr/bin/time -v` around `.ci/run` on a clean clone of dd055fb with an empty HOME, with nothing beside it but commands of a few seconds. That is past the CI limit of 120 minutes and far over the budgets of 30 minutes and about 120 core-minutes, and the item stays in signoff/pending (ci_run_time). The spec check of the macro took 10569 s and its faults check 1614 s, and every figure of the results tables equals that of the run of d348955. dd055fb changes only documents against d348955, yet each testbench took 1.6 to 2.4 times as long, each run on one thread as before. On the same machine afterwards, eight copies of the first 2.5 us of a gaps run took 96 to 122 s each side by side and 117 s alone, and a whole gaps run took 539 s beside three others, against 307 s on average in the run of d348955, so there each run was slow on its own, not from sharing the machine. The landing runs of 1d89b68 and e68b4d6, with the same testbenches, were stopped at the CI limit. The checks of `signoff/lift_core.toml` ran beside the macro's spec check and ended within its first 11 minutes (their spec check 658 s). The run of d348955 took 1 h 43 min 37 s and 732.2 core-minutes of user time (43931.3 s), within the CI limit by 16 minutes, with the spec check at 5384 s, the faults check at 805 s and the checks of lift_core ending within the spec check's first 7 minutes (their spec check 343 s). The run of 83d6247, with the model's simulations one after another and the two configurations one after the other, took 2 h 1 min 33 s and 690.6 core-minutes, with the spec check at 5210 s and the faults check at 1866 s; its landing run was stopped at the CI limit. The same simulations took 41.6 core-minutes more in the run of d348955; the cause was not traced.

| Testbench | Runs | Run-minutes, run of d348955 | Run-minutes, run of dd055fb |
|---|---|---|---|
| gaps | 40 | 204.4 | 419.2 |
| steady | 9 | 153.1 | 268.5 |
| stress | 3 | 110.6 | 183.9 |
| wake | 3 | 77.0 | 136.1 |
| model | 3 | 38.5 | 79.7 |
| stop_gaps | 2 | 34.3 | 81.8 |
| powerdown | 1 | 16.4 | 28.0 |
| idle | 1 | 14.2 | 27.6 |
| powerup | 3 | 5.5 | 10.3 |
| flow | 1 | 1.2 | 1.9 |
| sequencer | 1 | under 0.1 | under 0.1 |

A cure by longer time steps was tried and reverted. It put a gate capacitor on each latch node of the predriver and bounded the step at 5 ns between edges, with device bypass in the model's decks and stop_gaps in three parts. In the CI run of 7f062dd, on a machine between the speeds of the two runs above, the testbenches that ended took 197.7 run-minutes for steady, 139.7 for gaps, 130.3 for stress (which kept its 1 ns limit), 98.0 for wake and 31.3 for the model. But one gaps run, mismatch sample 11 at fast, -20 C, lost a v2 edge, with plate 2 falling 1.2 ns before CK2, and drive_gap had no figure (doc/failures.md, Gate capacitors on the predriver's latches did not make long steps safe).

A run-minute is one run's wall time, taken from the times of the files in its folder of the CI run; every run but the model's is one thread, and each run of the model runs its six simulations side by side. The spec check starts the testbenches in the order of the rows, so the two runs of stop_gaps, whose row comes last, began 72 minutes into the check and kept it going about 6 minutes after the model's runs and the idle run had finished in the run of d348955, and began 132 minutes in and ran about 15 minutes after them in the run of dd055fb. The faults check plants its three faults side by side, and signoff runs each with 2 of the 8 cores (`-j 2` in each fault's command line in the run's folder). The model fault's three corners therefore run two and then one, and each corner's six simulations run side by side at nice 19 (design notes, Real-number model); in the run of 83d6247 they were one chain of about 17 minutes at each corner, which made that faults check 1866 s. The CI run of 318cad5, before the soft start by capacitor ratio, took 113.2 core-minutes and 19 min 20 s. Since then the predriver has grown from 124 to 408 transistors, most of whose nodes switch in every cycle, the records have grown by a third to the 16-cycle SOFT, and every simulation runs with chgtol at 1e-15, which the latches of the predriver need. A 2 ns step limit in the gaps testbench was tried in the CI run of 6a69135 and withdrawn (doc/failures.md, Gaps testbench slow after the soft start and Steady testbench slow after the soft start). Every testbench that runs the sequencer puts short steps at the edges of the testbench clock (`benches/clock_steps.spice`, doc/failures.md).

## Sign-off

`signoff` is the project's sign-off command. It is installed on the chip machine image and is not part of this repository, and the project needs it. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed, with its reason, in `signoff/pending`, which CI prints.

Two configurations are signed off. `signoff/makara_lift.toml` holds the macro's rows, simulated with the extracted lift_core and the schematics of every other block. `signoff/lift_core.toml` (kind analog) holds the drawn power stage: DRC, LVS, extraction and its core row.

## First run

```
export PDK_ROOT=/opt/pdk
make all        # netlists, wire loads, sequencer, layout of lift_core
make test       # tcltest cases
signoff sim signoff/lift_core.toml core --corner tt
```

The last command simulates the extracted lift_core driven by the schematic clock generator and predrivers, and prints `vout_mean`. It took 25.8 s on one thread in a run of the same command at commit 9ef1cd8. While designing, run one testbench at one corner in the same way with `signoff/makara_lift.toml` and a testbench name from the table below.

To open a schematic, run `xschem --rcfile xschem/xschemrc xschem/lift_clamp.sch` from the project root. The rc file puts the kit's symbols and the project's folder on the search path.

## Testbenches

| Testbench | Configuration | What it prints |
|---|---|---|
| wake | makara_lift | wake-up from reset at 10 uA: `vout_mean`, `ready_us` from en, `ready_error_mv` |
| steady | makara_lift | steady state at 10 uA: `vout_mean`, `efficiency_pct`, `input_power_uw` |
| idle | makara_lift | steady state without load current: `input_power_uw` |
| powerdown | makara_lift | supply current after reset and after a disable (`idd_reset_na`, `idd_disable_na`, the larger as `idd_na`), `vout_at_hold_mv`, `gp1_settle_offset_mv`, `gp2_settle_offset_mv` |
| powerup | makara_lift | `vout_offset_mv`, vout - VDD 10 us after the supply ramp |
| gaps | makara_lift | `min_gap_ns`, the least gap between edges of v1, gp1, v2 and gp2 over a whole wake-up and disable, measured by its post script `scripts/gaps.tcl` with gp1 and gp2 against vout and v1 and v2 against VDD, and the least gap in SOFT, RUN and the disable |
| stop_gaps | makara_lift | `min_gap_ns`, the least gap between edges of v1, gp1, v2 and gp2 with en and then reset_n falling at steps of 0.22 and 0.9 ns over the first 6 ns after CKA and CKB rise, measured by its post script `scripts/stop_gaps.tcl`, which takes a runt as two edges and fails a run whose falls do not cover that range; `event_min_gap_ns` and `event_min_gap_delay_ns` give the worst fall |
| stress | makara_lift | `terminal_max_v` over every transistor, `own_terminal_max_v` over the transistors outside the sky130_fd_sc_hd cells and `junction_forward_max_v` over every source and drain junction, from reset through wake-up to OFF |
| core | lift_core | `vout_mean` at 10 uA and VDD 1.71 V on the extracted core |
| sequencer | makara_lift, no corners | `failures`, the failed checks of the Icarus testbench and its reset test on the RTL and the gate-level netlist (`rtl_failures`, `netlist_failures`) |
| flow | makara_lift, no corners | the sequencer through the stock OpenROAD flow: `violations` (routing DRC, antenna nets, unrouted nets), `setup_slack_ns` and `hold_slack_ns`, the worst over its slow and fast corners |
| model | makara_lift | `vout_error_mv`, the real-number model against lift_analog at 10 uA, and each parameter of the model from its block runs at the corner |
| model_points | makara_lift | lift_analog at 2, 10 and 40 uA for `make load-sweep`; no row reads it |
| ready_pulse | makara_lift | a 150 ns en low pulse in READY at 10 uA for `make ready-pulse`: `false_ready_max_v`, `ready_return_us` from en's return, `vout_drop_v`, `ready_error_mv`; no row reads it |

The block testbenches under `benches/blocks/` are plain ngspice decks at tt that run from the project root with `make phases_tb`, `make core_tb`, `make clamp_tb`, `make clamp_powerup_tb` and `make mp1_forward_tb` (or `make blocks` for all five). Their figures and the values to expect are in `doc/blocks.md`. `make crossings` runs the first four at the crossings of process, passives, supply and temperature, recorded in `doc/crossings.md`.

## Building and testing

The test command is `make check`. It builds everything, runs the tcltest cases (`make test`), and runs `signoff run` on both configurations side by side; the output of `signoff/lift_core.toml` is printed after the macro's, and the target fails if either run exits non-zero. `.ci/run` installs the Debian packages it uses and calls `make check`.

| Target | What it does |
|---|---|
| `make netlists` | xschem leaf cells to `build/xschem/*.spice` |
| `make levels` | `spice/lift_phases.spice` and `spice/makara_lift.spice` with a wire load on every inner net, to `build/spice/` |
| `make synth` | sequencer to `build/sequencer/lift_sequencer.spice` |
| `make layout` | lift_core drawn by `layout/lift_core.tcl` in Magic, to `build/layout/lift_core.gds` |
| `make picture` | `doc/lift_core_layout.png` from the GDS, by KLayout |
| `make schematics` | types out `lift_predriver.sch` from its device list |
| `make test` | tcltest cases of the Tcl scripts |
| `make sequencer-tb` | the sequencer's testbench in Icarus on the RTL and the netlist, to `build/sequencer/tb/` |
| `make flow` | the sequencer through the stock OpenROAD flow, to `build/flow/` |
| `make signoff` | `signoff run` on both configurations |
| `make review-runs` | the design review's mode-change runs and the load range at 20 and 40 uA, at the fast corner (too long for CI) |
| `make ready-pulse` | testbench ready_pulse at tt, to `build/review/ready_pulse` (too long for CI) |
| `make crossings` | the block testbenches at the crossings of the specification's ranges (outside CI) |
| `make top` | `xschem/makara_lift.sch` and `xschem/lift_analog.sch` to `build/top/makara_lift.spice` |
| `make top-check` | compares that netlist with `spice/makara_lift.spice` (lift_analog and makara_lift) in Netgen, and fails on a mismatch |
| `make plots` | `doc/wake_up.png` and `doc/gate_drive.png` from the plot testbenches, by gnuplot (outside CI) |
| `make load-sweep` | the model testbench at every corner, then the model from 1 to 40 uA with three transistor points at tt, to `doc/load_sweep.md` and `doc/load_sweep.png` (outside CI) |
| `make wake-records` | five frames of power-down, wake-up and ready from the model at every corner, to `doc/wake_records.md` (outside CI) |

Tools used: ngspice 45, xschem, Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with the stock OpenROAD flow under `FLOW_HOME`, tclsh 8.6 with tcltest and tcllib, and the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`). `make plots` and `make load-sweep` also need gnuplot (Debian package gnuplot-nox), which CI does not use.

## Generated files

| File | Made by | From | Committed |
|---|---|---|---|
| `xschem/lift_predriver.sch`, `xschem/lift_predriver.sym` | `xschem/generate_schematic.tcl` | `xschem/lift_predriver.devices.tcl` | yes |
| `doc/lift_core_layout.png` | `layout/lift_core_png.py` in KLayout | `build/layout/lift_core.gds` | yes |
| `doc/wake_up.png` | `doc/plots/wake_up.gp` in gnuplot | `benches/plots/wake.sp` (testbench plot_wake, tt), written to `build/plots/wake_up.txt` | yes |
| `doc/gate_drive.png` | `doc/plots/gate_drive.gp` in gnuplot | `benches/plots/gate_drive.sp` (testbench plot_gate_drive, fast), written to `build/plots/gate_drive*.txt` | yes |
| `build/top/makara_lift.spice` | xschem | `xschem/makara_lift.sch`, `xschem/lift_analog.sch` | no |
| `doc/load_sweep.md`, `doc/load_sweep.png`, `doc/wake_records.md` | `scripts/model_records.tcl`, gnuplot with `doc/plots/load_sweep.gp` | the model testbench at every corner and the model in Icarus | yes |
| `build/xschem/*.spice` | xschem | `xschem/*.sch` | no |
| `build/spice/*.spice` | `scripts/parasitics.tcl` | `spice/*.spice` | no |
| `build/sequencer/lift_sequencer.v` | Yosys | `rtl/lift_sequencer.sv`, `syn/lift_sequencer.ys` | no |
| `build/sequencer/extracted.spice` | `scripts/extract_cells.tcl` in Magic | the kit's cell layouts and netlists | no |
| `build/sequencer/lift_sequencer.spice` | `scripts/verilog_to_spice.tcl`, then `scripts/parasitics.tcl -cells` | the gate-level netlist and the extracted cells | no |
| `build/layout/lift_core.gds` | Magic | `layout/lift_core.tcl` | no |

The wire-load rule of `scripts/parasitics.tcl` gives each inner net 0.5 fF for each pin and 0.1 fF/um for each pin after the first over a span of 20 um (lift_phases, sequencer) or 100 um (lift_analog, makara_lift). Nets that only lift_core touches get none, because its extraction carries its own wiring. The sequencer's cells carry their own extracted junctions and node capacitance, and only the nets between cells get the rule's load.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (lift_inv, lift_nand, lift_nor, lift_delay, lift_predriver, lift_core, lift_clamp), the top level (makara_lift, lift_analog, and symbols of lift_phases and lift_sequencer) and the schematic generator |
| `spice/` | hand-written levels above the leaf cells: lift_phases, lift_analog and makara_lift |
| `rtl/`, `syn/` | sequencer and its Yosys script |
| `flow/` | configuration, constraints and report hook of the sequencer in the stock OpenROAD flow |
| `model/` | real-number SystemVerilog model of the macro |
| `layout/` | Magic script of lift_core and the picture script |
| `scripts/` | Tcl: SPICE reader, wire loads, gate-level netlist to SPICE, terminal stress measurement, sequencer testbench and flow runners, results tables |
| `benches/` | sign-off testbenches, block testbenches, stress stimuli, the sequencer's testbench and the datasheet's plot testbenches |
| `signoff/` | configurations, locked limits and the list of open items |
| `doc/` | design notes, block testbench figures, design review, design failures, layout picture, datasheet plots and their gnuplot scripts |
| `tests/` | tcltest cases; inputs the project wrote are in `tests/cases/`, planted faults in `tests/faults/` |
