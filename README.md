# Makara-Lift

Makara-Lift is a SKY130 hard macro that doubles a 1.71 to 1.89 V supply into a rail of at least 3.10 V at 10 uA for the transfer-gate and reset lines of a low-power image sensor. It is a cross-coupled voltage doubler whose NMOS and PMOS transfer devices are driven by four nonoverlapping clocks, with the PMOS gates lifted between VDD and 2VDD by two small auxiliary capacitors. This removes the reversion-loss paths and keeps every device terminal pair within VDD using only 1.8 V devices and deep n-well NMOS ("A Fully Integrated Multistage Cross-Coupled Voltage Multiplier With No Reversion Power Loss in a Standard CMOS Process", Section II.A). A sequencer built from sky130_fd_sc_hd cells wakes the doubler through a soft start and raises ready, and an output clamp holds the rail at VDD while the macro is powered down.

```
            clk ──► lift_phases ──ck1 ck2 cka ckb──► lift_predriver ──gate drives──► lift_core ──► vout
             │       (latch, 4 delay cells)            (tapered, soft start)         C1 C2 CA CB      │
             │ clkbuf                                                                MN1 MN2 MP1 MP2  │
  en ───────►├──► lift_sequencer ──run soft──────────────────────────────────────────────────────────│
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

Every row of the macro below is simulated with the extracted layout of lift_core (power stage, C1, C2, CA, CB and final buffers) and the schematic netlists of every other block, with the sequencer as its sky130_fd_sc_hd cells extracted by Magic from the kit's own layouts. The core row of `signoff/lift_core.toml` is on the extracted core as well.

Run: `.ci/run` on a clean clone of commit f9c1099 with an empty HOME, whose `make check` ended `signoff run signoff/makara_lift.toml` at SIGNOFF OPEN. Its spec check took 808 s on 8 cores, and the whole of `.ci/run` is given under Run time below. Later commits change documents and the reasons in `signoff/pending`, whose keys stay the same except that review_r25 is gone. Corners are tt (1.8 V, 27 C), slow (ss, 1.71 V, -20 C, resistors and capacitors high) and fast (ff, 1.89 V, 85 C, low). Rows with a supply in brackets are run at that supply at each corner. Each cell gives the figure and, in brackets, its margin to the limit (negative where the row is missed).

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| function_typical: mean vout at 10 uA after a full wake-up | >= 3.10 V | 3.539 V (+0.439) | | | met |
| function_corners: the same at every corner | >= 3.10 V | 3.539 V (+0.439) | 3.364 V (+0.264) | 3.710 V (+0.610) | met |
| vout_low_supply: mean vout at 10 uA (1.71 V) | >= 3.10 V | 3.359 V (+0.259) | 3.364 V (+0.264) | 3.350 V (+0.250) | met |
| efficiency at 10 uA, every block included (1.71, 1.8, 1.89 V) | >= 45 % | 65.6 to 68.1 % (+20.6) | 66.0 to 68.1 % (+21.0) | 64.1 to 66.9 % (+19.1) | met |
| terminal_stress: largest terminal pair of 868 transistors, unloaded, reset to OFF (1.89 V) | <= 1.98 V | 2.243 V (-0.263) | 2.397 V (-0.417) | 2.345 V (-0.365) | unmet after three attempts, listed |
| junction_forward (the project's own row): largest junction forward bias (1.89 V) | <= 0.4 V | 1.153 V (-0.753) | 1.168 V (-0.768) | 1.027 V (-0.627) | unmet after three attempts, listed |
| powerdown_current, clock stopped, 85 C | <= 300 nA | | | 9.01 nA (+291) | met, but see signoff/pending (review_r19_powerdown) |
| ready_time from en | <= 20 us | 18.00 us (+2.00) | 18.00 us (+2.00) | 18.00 us (+2.00) | met |
| ready_error, cycle mean at ready against settled mean | <= 100 mV | 0.009 mV (+99.99) | 0.016 mV (+99.98) | 0.034 mV (+99.97) | met |
| drive_gap, least gap of v1, gp1, v2, gp2 over wake-up and disable (-20 and 85 C, 20 mismatch samples each) | >= 1.0 ns | | | -66.71 ns (-67.71) | unmet in soft start after three attempts, listed |
| idle_power, no load current | <= 60 uW | 16.97 uW (+43.0) | | | met |
| powerup_hold, vout - VDD 10 us after the supply ramp | <= 100 mV | 0.0002 mV (+100.0) | 0.004 mV (+100.0) | 0.117 mV (+99.9) | met |
| efficiency_stretch (1.8 V) | >= 65 % | 66.9 % (+1.9) | | | met (stretch) |
| vout_stretch (1.8 V) | >= 3.45 V | 3.539 V (+0.089) | | | met (stretch) |
| model_agreement | <= 30 mV | | | | not built, listed |
| sequencer_failures | 0 | | | | not built, listed |
| sequencer_route_violations, setup and hold slack | 0, >= 0 ns | | | | not built, listed |

signoff's own table marks every row "on the schematic", because the other blocks are schematic, but every row above simulates the extracted lift_core. drive_gap is -55.18 ns at worst at -20 C and -66.71 ns at 85 C.

The drawn core's own configuration, `signoff/lift_core.toml`, ended at SIGNOFF PASS in the same CI run: DRC with no violation, LVS matched (area 70 860 um2), extraction, the planted layout fault caught by LVS, and its core row on the extracted netlist.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| core.vout_mean, extracted lift_core at 10 uA, VDD 1.71 V | >= 3.10 V | 3.359 V (+0.259) | 3.364 V (+0.264) | 3.351 V (+0.251) | met |

The planted circuit fault (`tests/faults/circuit_runin_supplies.patch`) was caught by the powerdown_current row in the same run.

The worst terminal pair is the top NMOS of the sequencer's AND3 cell X_27_ at slow and fast and an NMOS of its XNOR2 cell X_48_ at tt, drain to source, from charge injection onto the cells' isolated stack nodes. 118 to 368 transistors are over 1.98 V, most of them in the sequencer's cells. The project's own worst are the delay cells of lift_phases, 2.05 to 2.13 V gate to drain on MP2. The worst junction is MP1's drain against its n-well on the first strokes of soft start. All of this is open in signoff/pending with its analysis, as is the soft-start gap. In the powerdown bench at fast, gp1 and gp2 stay within 39 mV of VDD after SETTLE.

### Limits of use

No device is kept within 1.98 V at any load, because the terminal stress row is unmet at 10 uA already. The load-range runs at fast and 1.89 V (`make review-runs` at commit 6e1d3bd, bench stress_load_range, extracted cells and extracted lift_core) gave 2.2003 V at 20 and at 40 uA, led by the sequencer's flip-flops, with vout at 3.648 V and 3.523 V. Of the project's own devices, the delay cells of lift_phases reach 2.126 V at both loads, and MN1 and MN2 reach 2.011 V at 40 uA, so at 40 uA the power stage itself leaves the 1.98 V bound. At 20 uA no transistor of lift_core or lift_clamp passes 1.971 V. Both are listed in signoff/pending (load_range_stress).

### Run time

`.ci/run` took 17 min 54 s of wall time on 8 cores (1073.7 s) and 100.9 core-minutes of user time (6051 s), measured with `/usr/bin/time` around `.ci/run` on a clean clone of f9c1099 with an empty HOME and nothing else running. Both are within the budgets of 30 minutes and about 120 core-minutes. The spec check of the macro took 808 s, its faults check 204 s, and the checks of `signoff/lift_core.toml` 93 s together. The steady, wake, idle and gaps decks use ngspice's device bypass, and the stress and powerdown decks do not, for the reasons in doc/failures.md.

| Bench | Runs | Run-minutes |
|---|---|---|
| stress | 3 | 26.2 |
| gaps | 40 | 25.3 |
| steady | 9 | 22.0 |
| wake | 3 | 13.3 |
| powerdown | 1 | 3.7 |
| idle | 1 | 3.0 |
| powerup | 3 | 1.8 |

A run-minute is one run's wall time on one thread, taken from the times of its deck and its log in the CI run's folders. Every bench that runs the sequencer puts short steps at the edges of the bench clock (`benches/clock_steps.spice`, doc/failures.md), in place of the 0.2 ns step limit over the whole run, which had made the spec check take 2870 s.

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

The last command simulates the extracted lift_core driven by the schematic clock generator and predrivers, and prints `vout_mean`. It took 25.8 s on one thread in a run of the same command at commit 9ef1cd8. While designing, run one bench at one corner in the same way with `signoff/makara_lift.toml` and a bench name from the table below.

To open a schematic, run `xschem --rcfile xschem/xschemrc xschem/lift_clamp.sch` from the project root. The rc file puts the kit's symbols and the project's folder on the search path.

## Benches

| Bench | Configuration | What it prints |
|---|---|---|
| wake | makara_lift | wake-up from reset at 10 uA: `vout_mean`, `ready_us` from en, `ready_error_mv` |
| steady | makara_lift | steady state at 10 uA: `vout_mean`, `efficiency_pct`, `input_power_uw` |
| idle | makara_lift | steady state without load current: `input_power_uw` |
| powerdown | makara_lift | supply current after reset and after a disable (`idd_reset_na`, `idd_disable_na`, the larger as `idd_na`), `vout_at_hold_mv`, `gp1_settle_offset_mv`, `gp2_settle_offset_mv` |
| powerup | makara_lift | `vout_offset_mv`, vout - VDD 10 us after the supply ramp |
| gaps | makara_lift | `min_gap_ns`, the least gap between edges of v1, gp1, v2 and gp2 over a whole wake-up and disable |
| stress | makara_lift | `terminal_max_v` over every transistor and `junction_forward_max_v` over every source and drain junction, from reset through wake-up to OFF |
| core | lift_core | `vout_mean` at 10 uA and VDD 1.71 V on the extracted core |
| model | makara_lift | `vout_error_mv`, the real-number model against lift_analog at 10 uA, and each parameter of the model from its block runs at the corner |
| model_points | makara_lift | lift_analog at 2, 10 and 40 uA for `make load-sweep`; no row reads it |

The block benches under `benches/blocks/` are plain ngspice decks at tt that run from the project root with `make phases_tb`, `make core_tb`, `make clamp_tb`, `make clamp_powerup_tb` and `make mp1_forward_tb` (or `make blocks` for all five). Their figures and the values to expect are in `doc/blocks.md`. `make crossings` runs the first four at the crossings of process, passives, supply and temperature, recorded in `doc/crossings.md`.

## Building and testing

The test command is `make check`. It builds everything, runs the tcltest cases (`make test`), and runs `signoff run` on both configurations. `.ci/run` installs the Debian packages it uses and calls `make check`.

| Target | What it does |
|---|---|
| `make netlists` | xschem leaf cells to `build/xschem/*.spice` |
| `make levels` | `spice/lift_phases.spice` and `spice/makara_lift.spice` with a wire load on every inner net, to `build/spice/` |
| `make synth` | sequencer to `build/sequencer/lift_sequencer.spice` |
| `make layout` | lift_core drawn by `layout/lift_core.tcl` in Magic, to `build/layout/lift_core.gds` |
| `make picture` | `doc/lift_core_layout.png` from the GDS, by KLayout |
| `make schematics` | types out `lift_core.sch` and `lift_predriver.sch` from their device lists |
| `make test` | tcltest cases of the Tcl scripts |
| `make signoff` | `signoff run` on both configurations |
| `make review-runs` | the design review's mode-change runs and the load range at 20 and 40 uA, at the fast corner (too long for CI) |
| `make crossings` | the block benches at the crossings of the specification's ranges (outside CI) |
| `make load-sweep` | the model bench at every corner, then the model from 1 to 40 uA with three transistor points at tt, to `doc/load_sweep.md` and `doc/load_sweep.png` (outside CI) |
| `make wake-records` | five frames of power-down, wake-up and ready from the model at every corner, to `doc/wake_records.md` (outside CI) |

Tools used: ngspice 45, xschem, Yosys, Icarus Verilog, Magic, Netgen, KLayout, gnuplot, tclsh 8.6 with tcltest, and the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`).

## Generated files

| File | Made by | From | Committed |
|---|---|---|---|
| `xschem/lift_core.sch`, `xschem/lift_predriver.sch` | `xschem/generate_schematic.tcl` | `xschem/*.devices.tcl` | yes |
| `doc/lift_core_layout.png` | `layout/lift_core_png.py` in KLayout | `build/layout/lift_core.gds` | yes |
| `doc/load_sweep.md`, `doc/load_sweep.png`, `doc/wake_records.md` | `scripts/model_records.tcl`, gnuplot with `doc/plots/load_sweep.gp` | the model bench at every corner and the model in Icarus | yes |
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
| `xschem/` | leaf cells (lift_inv, lift_nand, lift_nor, lift_delay, lift_predriver, lift_core, lift_clamp) and the schematic generator |
| `spice/` | hand-written levels above the leaf cells: lift_phases, lift_analog and makara_lift |
| `rtl/`, `syn/` | sequencer and its Yosys script |
| `model/` | real-number SystemVerilog model of the macro |
| `layout/` | Magic script of lift_core and the picture script |
| `scripts/` | Tcl: SPICE reader, wire loads, gate-level netlist to SPICE, terminal stress measurement |
| `benches/` | sign-off benches, block benches and stress stimuli |
| `signoff/` | configurations, locked limits and the list of open items |
| `doc/` | design notes, block bench figures, design review, design failures, layout picture |
| `tests/` | tcltest cases; inputs the project wrote are in `tests/cases/`, planted faults in `tests/faults/` |
