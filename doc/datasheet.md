# Makara-Lift datasheet

Makara-Lift is a SKY130 hard macro that doubles a 1.71 to 1.89 V supply into a boosted rail for the transfer-gate and reset lines of a low-power image sensor. It is a cross-coupled voltage doubler whose NMOS and PMOS transfer devices are driven by four nonoverlapping clocks, with the PMOS gates lifted between VDD and 2VDD by two small auxiliary capacitors, so that no device conducts backwards at a clock edge ("A Fully Integrated Multistage Cross-Coupled Voltage Multiplier With No Reversion Power Loss in a Standard CMOS Process", Section II.A). Only 1.8 V devices and deep n-well NMOS are used. A sequencer of sky130_fd_sc_hd cells wakes the doubler through a soft start, raises ready once the rail has settled, and stops the phases in a defined order when en falls. An output clamp holds the rail at VDD while the macro is powered down.

## Block diagram

```
            clk ──► lift_phases ──ck1 ck2 cka ckb──► lift_predriver ──gate drives──► lift_core ──► vout
             │       (latch, 4 delay cells)            (tapered, soft start)         C1 C2 CA CB      │
             │ clkbuf                                                                MN1 MN2 MP1 MP2  │
  en ───────►├──► lift_sequencer ──run step bypass───────────────────────────────────────────────────│
  reset_n ──►│     (sky130_fd_sc_hd)  ──hold release discharge──► lift_clamp (MH, MD, hold latch) ◄──┘
             │                      ──settle──► lift_phases
  ready ◄────┘
```

| Block | Contents |
|---|---|
| lift_phases | clock input buffer, cross-coupled NAND latch, four capacitor-loaded delay cells for the phases and two for the stop windows, CK1, CK2, CKA and CKB logic, asynchronous stop |
| lift_predriver | tapered inverters ahead of the final buffers, with the soft-start selection |
| lift_core | flying capacitors C1 and C2 (about 43.7 pF each, in groups of 3, 3, 6 and 12 units driven by the soft-start count), auxiliary capacitors CA and CB (1 pF each), transfer devices MN1, MN2, MP1, MP2, precharge pair MN3, MN4, gate inverters MP5/MN5 and MP6/MN6, final buffers |
| lift_clamp | hold device MH with its gate level shifter and hold latch, discharge device MD with its boosted gate |
| lift_sequencer | en synchroniser, one flip-flop a state, 5-bit cycle counter |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.71 to 1.89 V | input of the doubler and supply of every block |
| VSS | ground | 0 V | |
| clk | input | VDD | 2 MHz clock, 50 % duty |
| en | input | VDD | high runs the doubler, low powers it down |
| reset_n | input | VDD | asynchronous reset, active low, from the chip's power-on reset |
| ready | output | VDD | high once vout has settled after en rose |
| vout | output | VDD to 2VDD | boosted rail |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.71 | 1.80 | 1.89 | V |
| Temperature | -20 | 27 | 85 | C |
| clk frequency | | 2 | | MHz |
| clk duty cycle | | 50 | | % |
| Load capacitance on vout | | 100 | | pF |
| Load current on vout | 1 | 10 | 40 | uA |

The testbenches drive clk, en and reset_n through 1 kOhm with 5 ns edges and load ready with 20 fF. The load on vout is 100 pF of cap_mim_m3_1 and a current sink.

## Electrical characteristics

Every figure below comes from `signoff run` on the two configurations of the project. The rows of makara_lift simulate the whole macro in ngspice with the extracted layout of lift_core and the schematic netlists of every other block (the Netlist column says "schematic" because those blocks are schematic), with the sequencer as its sky130_fd_sc_hd cells extracted by Magic from the kit's own layouts. The model row compares the real-number model with the transistors, and the sequencer rows come from Icarus and the kit's OpenROAD flow. Corners are tt (1.8 V, 27 C), slow (ss, 1.71 V, -20 C, resistors and capacitors high) and fast (ff, 1.89 V, 85 C, low). Rows with a supply or temperature of their own in the limits are run at those values at each corner. Typical is the worst figure at tt. Least and Greatest are taken over every corner, supply, temperature and mismatch sample that the row is run at, and Margin is that of the worst of them. A row that is not met is listed with its reason in `signoff/pending`, and the README's results table gives each corner separately.

<!-- results table makara_lift, made by make results: begin -->
Run: the spec check of .ci/run on a clean clone of d348955 with an empty HOME.

| Row | Limit | Unit | Typical | Least | Greatest | Margin | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| function_typical | at least 3.1 | V | 3.542 | 3.542 | 3.542 | +0.4418 | schematic | met on the schematic |
| function_corners | at least 3.1 | V | 3.542 | 3.366 | 3.713 | +0.2665 | schematic | met on the schematic |
| vout_low_supply | at least 3.1 | V | 3.362 | 3.354 | 3.366 | +0.2535 | schematic | met on the schematic |
| efficiency | at least 45 | % | 52.45 | 49.34 | 55.28 | +4.335 | schematic | met on the schematic |
| terminal_stress | at most 1.98 | V | 2.328 | 2.254 | 2.393 | -0.4132 | schematic | missed on the schematic |
| powerdown_current | at most 300 | nA |  | 17.82 | 17.82 | +282.2 | schematic | met on the schematic |
| ready_time | at most 20 | us | 18 | 18 | 18 | +1.997 | schematic | met on the schematic |
| ready_error | at most 100 | mV | 0.002 | 0 | 0.004 | +100 | schematic | met on the schematic |
| drive_gap | at least 1 | ns |  | 2.157 | 3.349 | +1.157 | schematic | met on the schematic |
| idle_power | at most 60 | uW | 29.94 | 29.94 | 29.94 | +30.06 | schematic | met on the schematic |
| powerup_hold | at most 100 | mV | 0.000626 | 0.000596 | 0.1535 | +99.85 | schematic | met on the schematic |
| model_agreement | at most 30 | mV | 0.191 | 0.154 | 0.191 | +29.81 | schematic | met on the schematic |
| sequencer_failures | at most 0 |  | 0 | 0 | 0 | +0 | configured | met |
| sequencer_route_violations | at most 0 |  | 0 | 0 | 0 | +0 | configured | met |
| sequencer_setup_slack | at least 0 | ns | 145.2 | 145.2 | 145.2 | +145.2 | configured | met |
| sequencer_hold_slack | at least 0 | ns | 0.2527 | 0.2527 | 0.2527 | +0.2527 | configured | met |
| efficiency_stretch | at least 65 | % | 53.81 | 53.81 | 53.81 | -11.19 | schematic | missed on the schematic (stretch) |
| vout_stretch | at least 3.45 | V | 3.542 | 3.542 | 3.542 | +0.09169 | schematic | met on the schematic (stretch) |
| junction_forward | at most 0.4 | V | 0.587 | 0.5528 | 0.6124 | -0.2124 | schematic | missed on the schematic |
| own_terminal_stress | at most 1.98 | V | 1.983 | 1.983 | 2.008 | -0.0277 | schematic | missed on the schematic |
| stop_gap | at least 1 | ns |  | 6.419 | 6.887 | +5.419 | schematic | met on the schematic |
<!-- results table makara_lift, made by make results: end -->

The drawn core alone, extracted, driven by the schematic clock generator and predrivers:

<!-- results table lift_core, made by make results: begin -->
Run: the spec check of .ci/run on a clean clone of d348955 with an empty HOME.

| Row | Limit | Unit | Typical | Least | Greatest | Margin | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| core_output | at least 3.1 | V | 3.362 | 3.354 | 3.367 | +0.2541 | layout | met |
<!-- results table lift_core, made by make results: end -->

| Row | What it measures |
|---|---|
| function_typical, function_corners | mean vout at 10 uA after a full wake-up from the sequencer |
| vout_low_supply | mean vout at 10 uA and VDD 1.71 V over whole clock cycles |
| efficiency | output power over all power from VDD at 10 uA, every block included, at 1.71, 1.8 and 1.89 V |
| terminal_stress | largest \|Vgs\|, \|Vgd\| or \|Vds\| of any transistor, unloaded, VDD 1.89 V, from reset through wake-up, steady state and disable to OFF |
| own_terminal_stress | the same over every transistor outside the sky130_fd_sc_hd cells |
| junction_forward | largest forward bias of a source or drain against its body over the same run |
| powerdown_current | VDD current while powered down, unloaded, clock stopped, fast corner |
| ready_time | en rising to ready rising, at 10 uA |
| ready_error | cycle mean of vout when ready rises against its settled mean |
| drive_gap | least gap between edges of v1, gp1, v2 and gp2 over a whole wake-up and disable, with gp1 and gp2 taken against vout and v1 and v2 against VDD, fast corner, -20 and 85 C, 20 mismatch samples each |
| stop_gap | least gap between the same edges with en, then reset_n, falling over the first 6 ns after each rise of CKA and CKB, fast corner, -20 and 85 C, nominal devices |
| idle_power | power from VDD with no load current, typical corner |
| powerup_hold | \|vout - VDD\| 10 us after VDD has ramped from 0 with reset_n and en low and the clock stopped |
| model_agreement | the model's mean vout at 10 uA against the transistors' |
| sequencer_failures | failed checks of the sequencer's self-checking testbench and reset test, RTL and gate-level netlist |
| sequencer_route_violations, sequencer_setup_slack, sequencer_hold_slack | the sequencer through the kit's OpenROAD flow, slow and fast corners, 5 % derate |

## Timing

| Event | Timing |
|---|---|
| en rising to the sequencer leaving OFF | 2 to 3 clk cycles (two-stage synchroniser) |
| soft start | 16 clk cycles, the top plates stroke by k VDD / 8, k = 1 to 8, two cycles a step |
| ready rising | exactly 32 clk cycles after soft start begins, 35 to 37 cycles (17.5 to 18.5 us) after en rises |
| en falling to ready falling | at once, without the clock (ready = ready_q AND en AND NOT en_meta_n, the registered ready gated by en and by the first synchroniser stage, which en low sets at once) |
| short en low pulse | ends SOFT, RUN or READY through STOP, so the soft start restarts at its first step. ready stays low from the fall of en until 32 cycles after the next soft start begins. After a 150 ns pulse in READY, the rail is discharged to VDD and ready rises again 19.32 us after en returns, with vout settled (testbench ready_pulse at tt, whole macro on transistors with the extracted lift_core) |
| least low time of en and of reset_n | 70 ns, the low time of every fall of en and of reset_n in the testbench stop_gaps, the shortest that the project's runs cover near a rise of CKA or CKB. A shorter low pulse can end the stop windows early and cut a CKA or CKB pulse. Its gate-drive edges then come under 1 ns apart, and drive_gap fails |
| en falling to phases stopped | within about two delays, without the clock, CKA and CKB first. A CKA or CKB pulse that has started runs on for one delay after the stop and CK1 or CK2 for two |
| en falling to the rail at VDD | 8 cycles of DISCHARGE, then SETTLE, then OFF, in which the hold device holds vout at VDD |
| reset_n low | forces STOP at once, which goes on through DISCHARGE to OFF on the clock |

![Wake-up at tt](wake_up.png)

The wake-up above comes from `make plots` at commit 1b5f993 (testbench plot_wake at tt, the whole macro with the extracted lift_core and the sequencer as its extracted cells), before the soft start by capacitor ratio, when soft start ran for eight cycles. It was not remade for the present circuit. ready rose 18.00 us after en, as it does now (results table).

clk must run while en is high, for 16 cycles after en falls and for 16 cycles after reset_n rises. A clock that stops while en is high leaves one phase high and its plate sags with the load, so the next stroke puts VDD plus the sag across a transfer device. en rising during DISCHARGE ends it at once and the sequencer goes through SETTLE to RELEASE, because only OFF needs a discharged rail.

## Gate drives

The four gate-drive nodes of the power stage move in the order v1 rises, gp1 falls, gp1 rises, v1 falls, v2 rises, gp2 falls, gp2 rises, v2 falls. The plot below shows two steady-state periods at the fast corner, where the gaps are shortest. v1 and v2 are drawn against VDD, and gp1 and gp2 against vout, their own rails. The shaded gaps are read from the 90 % point of one edge to the 10 % point of the next.

![Gate drives at the fast corner](gate_drive.png)

It comes from `make plots` at commit 1b5f993 (testbench plot_gate_drive at fast, every analog block with the extracted lift_core, the sequencer's outputs driven as in RUN). In steady state the least gap in that run is 6.0 ns. The delay cells were shortened after it (commit ee1b9ff). In the CI run of 83d6247 the gaps testbench at fast read at least 6.47 ns in RUN, 6.95 ns in the disable and 2.16 ns over the whole record in its 40 mismatch samples, least in SOFT. That testbench drops en only once, at 9.85 us on a falling clock edge. A stop holds a CKA or CKB pulse that has started for one delay and CK1 or CK2 for two, so a fall of en or reset_n just after CKA or CKB rises does not cut the gate pulse when that pin then stays low for at least 70 ns, the least low time in the timing table. The row stop_gap drops en from 0.7 ns before to about 6.5 ns after each rise of CKA and CKB at 0.22 ns steps, and reset_n at 0.9 ns steps, and reads 6.419 ns at 85 C and 6.887 ns at -20 C at fast with nominal devices in the same CI run, against 0.4345 and 0.5544 ns before the stop windows (commit 0252d97).

## Power-up and power-down

At power-up every node starts at 0 V. The clamp's hold latch powers up set and keeps the gate of the hold device MH low, so vout follows VDD as it ramps, with the clock stopped and reset_n and en low (row powerup_hold). The sequencer starts in STOP after reset and needs 16 clock cycles to reach OFF.

When en falls the phases stop with CKA and CKB first. DISCHARGE turns on MD, a deep n-well NMOS from vout to VDD whose gate is lifted by 0.87 to 0.91 VDD, and brings vout to within 50 mV of VDD in eight cycles. SETTLE then gives one CKA and one CKB pulse with CK1 and CK2 low, and MDP1 and MDP2 bring gp1 and gp2 to VDD, so that no device sees more than VDD when the hold device turns on in OFF. While powered down only leakage flows (row powerdown_current). After a disable the top plates of C1 and C2 stay about 0.1 V above VDD and return their charge to VDD for tens of microseconds.

## Load range and limits of use

The specified rows are held at 10 uA. The real-number model gives the mean output, ripple and efficiency from 1 to 40 uA at each corner (doc/load_sweep.md, made by `make load-sweep` at commit 99d32f4, with three transistor points at tt that agree within 0.8 mV). In that record the mean output at 40 uA is 3.2085 V at slow and 1.71 V, still above the 3.10 V that the specification asks at 10 uA, and the output resistance is 5.2 to 6.2 kOhm over the corners. The model's efficiency leaves out the sequencer.

![Mean output and efficiency against load, from the model](load_sweep.png)
 At 40 uA each charge packet is about 0.25 V, so MN1 and MN2 see about VDD + 0.25 V on each plate edge, and at fast and 1.89 V they reach 2.011 V (make review-runs at commit 6e1d3bd, extracted cells and extracted lift_core), over the 1.98 V bound. At 20 uA no transistor of lift_core or lift_clamp passes 1.971 V in the same runs. The terminal stress row is not met at any load, because the sequencer's standard cells exceed 1.98 V, and no sky130_fd_sc_hd flip-flop avoids it (signoff/pending). Every other transistor is held to 1.98 V by own_terminal_stress, which MN1 and MN2 still exceed at tt on the first strokes of soft start. The load-range runs above were made before the delay cells of lift_phases were mended. The first strokes of soft start forward-bias the drain junctions of MP1 and MN1 by up to about 1.2 V, which injects charge into the substrate at every wake-up (row junction_forward, listed). Both are open in signoff/pending.

## Layout

lift_core is drawn in Magic by `layout/lift_core.tcl`, mirror-symmetric about the vertical axis between the two branches, to the device table of the soft start (design notes, section Soft start). It is 192.5 um wide and 492.3 um high (94 758 um2).

Each flying capacitor fills two columns of 30 x 30 um units above a channel of met2 tracks. Group 3 (12 units) is the outer column, and groups 0, 1 and 2 (3, 3 and 6 units) are stacked from the bottom of the inner column. The transistors sit in two rows below the channel. The upper row holds the shared deep n-well (MN1, MR1, MN3, MQ1, MS1, MN5, p-well at VDD), the bypass MB1 in its own deep n-well (p-well at v1), MP1 and MP5 in an n-well at vout, and the hold-down devices MHD1_1, MHD1_2 and MHD1_3 on the substrate. The lower row holds the plate drivers and the kick and auxiliary inverters. CA, CN1 and CR1 are placed under the rows. Every device has the width, length and finger count of the schematic.

The layout is clean in DRC (the kit's KLayout deck and Magic's full rules) and matches the xschem schematic of lift_core in LVS (103 devices and 55 nets on each side), both checked by `make layout` and `signoff run signoff/lift_core.toml --only drc,lvs`. With the planted layout fault (`tests/faults/layout_mn5_gate.patch`) applied to the script, the same run stays clean in DRC and fails LVS on va and vb. The extraction for simulation, the row of lift_core and the whole sign-off were not run on this layout. The other blocks are not drawn.

The pins are met2 labels on the left and right edges, at the distances below from the lower-left corner. VDD, VSS and vout reach both edges and are labelled on the left.

| Pin | Edge | x (um) | y (um) |
|---|---|---|---|
| gp1 | left | 0.50 | 69.75 |
| vout | left | 0.50 | 76.60 |
| v1 | left | 0.50 | 79.05 |
| hold1_1 | left | 0.50 | 80.15 |
| hold1_2 | left | 0.50 | 81.25 |
| hold1_3 | left | 0.50 | 82.35 |
| VDD | left | 0.50 | 83.70 |
| VSS | left | 0.50 | 85.30 |
| cka_n | left | 0.50 | 86.65 |
| kick1_n | left | 0.50 | 87.75 |
| refill1_n | left | 0.50 | 88.85 |
| up1_n0 | left | 0.50 | 93.25 |
| up1_n1 | left | 0.50 | 94.35 |
| up1_n2 | left | 0.50 | 95.45 |
| up1_n3 | left | 0.50 | 96.55 |
| down1_0 | left | 0.50 | 97.65 |
| down1_1 | left | 0.50 | 98.75 |
| down1_2 | left | 0.50 | 99.85 |
| down1_3 | left | 0.50 | 100.95 |
| b1 | left | 0.50 | 102.05 |
| gp2 | right | 178.54 | 69.75 |
| v2 | right | 178.54 | 77.95 |
| hold2_1 | right | 178.54 | 80.15 |
| hold2_2 | right | 178.54 | 81.25 |
| hold2_3 | right | 178.54 | 82.35 |
| ckb_n | right | 178.54 | 86.65 |
| kick2_n | right | 178.54 | 87.75 |
| refill2_n | right | 178.54 | 88.85 |
| up2_n0 | right | 178.54 | 93.25 |
| up2_n1 | right | 178.54 | 94.35 |
| up2_n2 | right | 178.54 | 95.45 |
| up2_n3 | right | 178.54 | 96.55 |
| down2_0 | right | 178.54 | 97.65 |
| down2_1 | right | 178.54 | 98.75 |
| down2_2 | right | 178.54 | 99.85 |
| down2_3 | right | 178.54 | 100.95 |
| b2 | right | 178.54 | 102.05 |

![lift_core layout](lift_core_layout.png)
