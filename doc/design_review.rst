Design review
=============

The architecture was reviewed before design work, by reading and hand calculation, with only the specification and the plan at hand. A second review added three cases on the sequencer and the clamp, a third, of the first whole circuit, added R13 to R25, a fourth, of the drawn core and the soft start, added R26 to R31, a fifth, of the plan for the soft start by capacitor ratio, added S1 to S10, and faults found in the built circuit are listed as B1 onwards. Each finding below names the fix taken and the test or run that covers it. Figures quoted here come from the runs named in the README's results table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - At the fast corner the latch fed back from P1d, so CK2 rose one NAND delay after CK1 fell and V2 began to rise before V1 had fallen. MN1 and MN2 then conducted backwards at each crossover.
     - The latch takes its feedback from P1dd and P2dd, so six of the eight gaps are one delay cell long.
     - gaps testbench, row drive_gap (fast corner, -20 and 85 C, 20 mismatch samples each)
   * - R2
     - serious
     - On the first strokes after wake-up at 1.89 V the packet handed to the output is over 1 V, so the rise of the opposite plate puts 2.3 to 3.2 V across MN1.
     - Soft start for the first 8 cycles. The C1 and C2 bottom plates rise through a weak pull-up and CKA and CKB wait for that edge.
     - stress testbench (wake-up part), row terminal_stress
   * - R3
     - serious
     - With vout at 3.74 V the lower node of the GH pull-down cascode charged only to VDD - Vt, so the cascode saw about 2.1 to 2.4 V.
     - The lower node is the output of a VDD inverter and the cascode's p-well is tied to its source.
     - stress testbench (steady state), row terminal_stress
   * - R4
     - serious
     - After DISCHARGE, GP1 stays near VDD + Vtp, so the refresh PMOS sees 2.2 to 2.4 V when GH is pulled to 0 V.
     - SETTLE gives one CKA and one CKB pulse with CK1 and CK2 low before OFF.
     - stress testbench (disable part), row terminal_stress. Not yet met: at the slow corner the refresh PMOS MR sees 2.75 V from gp1 to gh, which fits this case, so the row stands in signoff/pending.
   * - R5
     - serious
     - DISCHARGE turned MD on while the phases ran on to the period end, and the next plate rise put 2.0 to 2.8 V across MN1.
     - STOP waits until the phases are stopped before DISCHARGE.
     - stress testbench (disable part), row terminal_stress
   * - R6
     - serious
     - A clock that stops or en that falls mid-period left a plate high and sagging, ready stayed high, and reset_n while boosted pulled GH to 0 V with vout at 3.74 V.
     - en low and reset_n low stop the phases through the latch at once, en low clears ready, and reset_n forces STOP, which goes on through DISCHARGE.
     - make review-runs: testbenches stress_clk_stopped_high, stress_clk_stopped_low, stress_reset_in_ready and stress_clk_paused, each printing terminal_max_v. At the fast corner and 1.89 V (schematic, `signoff sim ... --corner fast --at vdd=1.89`) they gave 2.210, 2.210, 2.356 and 2.185 V, all over 1.98 V, against 2.204 V for the plain wake-up and disable run at the same corner. The reset in READY adds 0.15 V, on MSU of the clamp's release level shifter. These runs were made before the repairs of R13 to R25. Rerun on the mended circuit with the estimated cells they gave 2.1746, 2.1701, 2.1752 and 2.1700 V, and 2.1784 V for en falling in SOFT, each led by a sequencer flip-flop. Rerun with the extracted cells (commit 6e1d3bd) each gave 2.3399 V, led by the top NMOS of the counter's AND3 cell ``X_27_`` at the first clock edge after power-up, as in the plain stress run, with the flip-flops next at 2.20 V. The project's own worst are the delay cells of lift_phases at 2.126 to 2.134 V. The transistors of lift_core and lift_clamp stay within 1.965 V, except MN1 and MN2 at 1.982 V when en falls in SOFT (listed in signoff/pending as mode_change_stress).
   * - R7
     - minor
     - A plain NMOS precharge leaves MD's gate at VDD - Vt, so its Vgd exceeds 1.98 V with vout at 3.75 V.
     - MD's gate is restored to VDD by a cross-coupled deep n-well pair.
     - stress testbench (steady state)
   * - R8
     - minor
     - The final buffers were sized for 40 pF although the floating top plate leaves about 0.4 pF, which wasted leakage and power.
     - Pull-ups of about 25 um, sized against MP1 in series.
     - powerdown and steady testbenches
   * - R9
     - minor
     - One standard-Vt PMOS of a few microns that is off while powered down would use the leakage margin.
     - Every PMOS that is off while powered down is hvt or long, and the powerdown testbench runs on the sequencer's cell netlist.
     - powerdown testbench, row powerdown_current
   * - R10
     - minor
     - The overhead budget was flat across corners and missed several terms, so efficiency at tt is near 62%, under the stretch row.
     - The budget is per corner.
     - steady testbench, rows efficiency and efficiency_stretch
   * - R11
     - minor
     - A 5-bit counter never reaches 32.
     - Terminal count 31 from 0.
     - wake testbench, row ready_time
   * - R12
     - minor
     - At 40 uA each packet is 0.25 V, so MN1 and MN2 see VDD + 0.25 V at 1.89 V and the limit holds only to about 14 uA.
     - A load range stated as a limit of use.
     - make review-runs, testbench stress_load_range at fast and 1.89 V with 20 and 40 uA, with the extracted cells (commit 6e1d3bd): 2.2003 V at both loads, led by the sequencer's flip-flops, with vout at 3.648 and 3.523 V. Of the project's own devices the delay cells reach 2.126 V at both loads, and MN1 and MN2 reach 2.011 V at 40 uA, as the finding expects. At 20 uA no transistor of lift_core or lift_clamp passes 1.971 V. Stated in the README as a limit of use and listed in signoff/pending (load_range_stress).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - en falling during SOFT left the sequencer going on to RUN with the clamp off, and the next wake skipped soft start.
     - RELEASE, SOFT and RUN go to STOP when the synchronised en is low, and the counter restarts on each entry to SOFT.
     - make review-runs: testbench stress_en_falls_in_soft (en falls in SOFT and rises again), 2.3399 V at the fast corner and 1.89 V with the extracted cells (commit 6e1d3bd), the same as the runs with the clock stopped, so the second wake adds no stress of its own beyond MN1 and MN2 at 1.982 V. The sequencer's self-checking testbench, which is to cover every state, is not built yet and stands in signoff/pending.
   * - 2
     - After power-up, or a reset without clk, the state is STOP, so GH is not pulled low and the rail is held only by stored charge.
     - The GH pull-down is driven by a hold latch in the clamp that powers up set, is set by hold and cleared by release, and that reset_n does not touch. clk must run for 16 cycles after reset_n rises, so that a reset while boosted still reaches OFF.
     - powerup testbench, row powerup_hold; block testbench clamp_powerup_tb (1 us and 100 us ramps, held 200 us after the ramp, and a reset in OFF)
   * - 3
     - After a reset with the clock stopped, the way to SOFT passes DISCHARGE and SETTLE, so ready comes about 22 us after en.
     - DISCHARGE lasts 2 cycles and SETTLE goes straight to RELEASE when en is high. The wake testbench starts the clock with en after reset.
     - wake testbench, row ready_time

Review of the first whole circuit
---------------------------------

The whole circuit was reviewed once every row had been run on the schematic at the three corners. Figures in the last column come from the runs named there, on the schematic unless the extracted core is named, and the README's results table holds those of the CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R13
     - serious
     - At a disable at the slow corner vout was still 2.745 V when hold pulled gh to 0 V, because DISCHARGE lasted two cycles with a 0.42 um MD.
     - DISCHARGE lasts eight cycles and is left at once when en returns, and MD is 1 um wide.
     - block testbench clamp_tb (vout_at_hold_mv, within 0.01 mV of VDD at ss, tt and ff from 1.71 to 1.89 V); powerdown testbench (vout_at_hold_mv); wake testbench, row ready_time
   * - R14
     - serious
     - The SETTLE pulses never reached CA and CB, so gp1 and gp2 floated near VDD + 0.5 V through power-down.
     - The predriver passes CKA and CKB at once while ck is low, and MDP1 and MDP2 in the clamp, gated by the boosted gd, pull gp1 and gp2 to VDD. discharge covers DISCHARGE and SETTLE and falls half a cycle after SETTLE ends, so the falling SETTLE pulses cannot leave gp1 and gp2 below VDD.
     - powerdown testbench (gp1_settle_offset_mv, gp2_settle_offset_mv, the largest distance from VDD in OFF after SETTLE); block testbench clamp_tb (gp2_settle_offset_mv)
   * - R15
     - serious
     - Stack nodes of the NAND gates of lift_phases and of the predriver were kicked below ground at the slow corner, putting up to 2.30 V on the lower NMOS.
     - Every stack node carries a gate capacitor of about 17 fF, held in inversion, and each series pair shares its diffusion.
     - block testbench phases_tb (stack_excursion_v), block testbench core_tb (predriver stack_excursion_v); make crossings, where a delay cell's stack node reaches 0.096 V at ff, 1.71 V, 85 C (listed in signoff/pending as crossing_phases_stack); stress testbench, row terminal_stress
   * - R16
     - serious
     - The first strokes of soft start forward-biased MP1's drain against its n-well by about 1.2 V.
     - Not mended after three attempts. The stress run prints junction_forward_max_v and the project's own row junction_forward holds it to 0.4 V. A soft start with a mirrored plate current reached 0.548 V at fast but failed the steady rows at slow and was withdrawn. Deep n-well bypasses from the top plates to vout, gated by va and vb, brought MP1's drain to 0.731 V in core_tb at tt, but the precharge junction of MN1 then reached 0.890 V at fast and the attempt was withdrawn. The analysis (MP1 carries 0.37 uA at 0.4 V with its gate at VDD, and each stroke may take no more than 0.35 V of C1's charge) asks for the bypass together with a plate swing that follows vout - VDD.
     - stress testbench, row junction_forward (figures in the README, listed in signoff/pending); block testbenches core_tb (junction_forward_max_v and the forward bias of each junction) and mp1_forward_tb
   * - R17
     - serious
     - release_n undershot to -0.35 V at the end of RELEASE, and gs with it.
     - release_n is loaded, MNR is shortened, and MNH is 1 um long with a 60 fF capacitor on hold_n.
     - block testbench clamp_tb (release_n_below_v, release_n_above_v, gs_below_v, gs_above_v)
   * - R18
     - serious
     - The stress figure left out the 514 transistors of the sequencer's standard cells.
     - The sequencer's cells are extracted by Magic from the kit's own layouts at build time, with real junction areas and node capacitance, and the stress run counts every transistor.
     - stress testbench (device count in its log), row terminal_stress; tcltest cases in tests/extract_cells.test
   * - R19
     - serious
     - The stress stimulus never woke the macro from OFF, and the powerdown testbench never powered down after a disable.
     - The stress stimulus goes reset, OFF for 16 cycles, wake, steady state, disable and OFF with the clock running 16 cycles after en falls. The powerdown testbench takes the current after reset and after a disable and prints the larger.
     - stress testbench; powerdown testbench, row powerdown_current. After a disable the top plates of C1 and C2 stay about 0.1 V above VDD and return their charge to VDD for tens of us, so the after-disable current reads negative and the figure rests on the after-reset current (listed in signoff/pending).
   * - R20
     - serious
     - The tcltest cases of the stress script scored a hand-written log, so swapped terminal differences still passed.
     - A case simulates PWL-driven devices with known peak Vgs, Vgd, Vds and junction bias through ngspice and the stress script.
     - tcltest cases simulated-pairs, simulated-junctions and simulated-figures in tests/stress.test. Computing gd as g - s, ds as d - g, a trough with vecmax, or the PMOS junction sign swapped each fails at least one of them (each slip was applied to a copy of the script and the cases were run once).
   * - R21
     - serious
     - The gaps testbench measured one steady-state period only.
     - The gaps testbench drives the sequencer's outputs through OFF, RELEASE, SOFT, RUN, STOP, DISCHARGE and SETTLE and measures every edge of v1, gp1, v2 and gp2.
     - gaps testbench, row drive_gap, unmet in soft start after three attempts (figures in the README, listed in signoff/pending)
   * - R22
     - minor
     - About 30 inner nets of lift_phases and every net of the sequencer had no wire load.
     - One rule, in scripts/parasitics.tcl, puts a load on every inner net of the hand-written levels and on every net between the sequencer's cells, whose inner nets carry their extracted capacitance.
     - every testbench
   * - R23
     - minor
     - The gaps deck filled its result vector before the measures.
     - Nothing is filled in ahead of a measure, and the gaps deck prints min_gap_ns only when every expected edge was measured.
     - gaps testbench
   * - R24
     - minor
     - Figures quoted in the open list and the review table were printed by no committed run.
     - Every figure in the documents names the run that printed it.
     - documents
   * - R25
     - serious
     - The whole spec check took 1552 s on 8 cores because every testbench limited the step to 0.2 ns.
     - The sequencer's cells are extracted from the kit's layouts, which cures the synchroniser's race, but with the default step control a closed latch still flips within one step, because the default chgtol is about ten times the charge on a cell's inner node. chgtol = 1e-17 counts right but is no faster. The 0.2 ns limit is now confined to the 6 ns after each edge of the testbench clock by breakpoints (benches/clock_steps.spice), which counts right at tt, slow and fast and brought the spec check from 2870 s to 1305 s. .ci/run then took 25 min 37 s on 8 cores but 148.7 core-minutes. Two thirds of a run with the sequencer went to evaluating transistors that had not moved, so the steady, wake, idle and gaps decks use ngspice's device bypass, which moved none of their figures by more than 0.15 %. The stress and powerdown decks do not, because bypass hid a stack-node kick and moved the powered-down current. The steady deck ends at 12 us. .ci/run took 17 min 54 s and 100.9 core-minutes in the CI run of f9c1099.
     - wake testbench (ready_us) at every corner; .ci/run wall and user time and the run-minutes of each testbench in the README; doc/failures.md (Sequencer testbenches slow, Steady deck shortened)

Review of the drawn core and the soft start
-------------------------------------------

The landing with the drawn core was reviewed from a clean-clone CI run, from runs at the fast corner with the gate-drive nodes and vout saved, from a run of the sequencer's flip-flops alone, and by hand calculation and single-device sweeps of the soft start. R28 and R30 are mended, R30 apart from MN1 and MN2 in soft start. The others are listed in signoff/pending with their figures.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R26
     - serious
     - In soft start at fast, 85 C, CKA falls while vout is 2.28 V. MN5 and MP5 are both off, so gp1 floats, and the fall of v1 couples it 0.59 V below vout. MP1 then conducts back from vout into v1 while the stroke of C2 has begun, an overlap of 44.75 ns taken against vout.
     - Mended by the soft start set by capacitor ratio and clock count (design notes, section Soft start). CKA and CKB are held low while k is 4 or less, the bypass MB1 and MB2 carries the charge then, and MP5 and MP6 are pfet_01v8 4/0.15.
     - gaps testbench, row drive_gap: 3.63 ns at 85 C and 3.43 ns at -20 C at fast without mismatch (`signoff sim signoff/makara_lift.toml gaps --corner fast --samples 0 --at temp=85` and `--at temp=-20` at commit cbc0ed8, schematic of the predriver and extracted lift_core), and in the CI run of 83d6247 (chgtol 1e-15) 2.1569 to 3.0947 ns over the 20 mismatch samples at 85 C and 2.7570 to 3.3486 ns over the 20 at -20 C, with at least 6.47 ns in RUN, so the row is met for the one fall of en that the testbench makes. Other timings of en are covered by the row stop_gap (B2). In the CI run of 6a69135, whose gaps deck stepped up to 2 ns, sample 5 at -20 C gave no figure after a latch of the predriver flipped in the solver (doc/failures.md).
   * - R27
     - serious
     - In every SOFT cycle at fast, CKA is released by the plate's level sense, so gp1 starts to fall 0.31 to 0.40 ns after v1's rising edge ends.
     - Mended. There is no gp edge in SOFT while k is 4 or less, and from count 8 on CKA and CKB pass only once the plate is near 0.9 VDD (MH1, MH2 and MQH of lift_predriver). The divider of the disabled groups slows the plate edge, which at first gave -2.49 ns (doc/failures.md).
     - gaps testbench, row drive_gap: a plate's rise to its gp fall in SOFT reads 9.02 to 9.40 ns at 85 C and 5.79 to 6.88 ns at -20 C at fast without mismatch (the runs named under R26)
   * - R28
     - serious
     - The gaps testbench took each edge's 10 and 90 % points from the whole swing of its 250 ns window, so gp2 following vout up by 0.3 V after a clean edge read as a late edge (-62.83 ns at 1.18 us).
     - The gaps testbench writes its waveforms, and its post script `scripts/gaps.tcl` measures gp1 and gp2 against vout and v1 and v2 against VDD. Each edge's 10 and 90 % points come from its level at its phase switch and its settled level, and an edge that never settles fails the run.
     - tcltest cases of tests/gaps.test on PWL decks run through ngspice (clean, follow-high, follow-low, follow-next, overlap-negative, overlap-slow, overlap-float, order-first, order-second, vdd-rise, vdd-fall, twice-ratio, missing-node, missing-edge, missing-rise, and the garbled and empty files); `signoff sim signoff/makara_lift.toml gaps --corner fast --samples 0 --at temp=85` at commit bd7898d reads -86.65 ns, and gp1 to gp2 -45.46 ns, which is R26 still read; gaps testbench, row drive_gap
   * - R29
     - serious
     - Soft start does not limit the charge per stroke. vout reaches 2.27 V after the first stroke, v1 rises 0.89 V above vout and falls 0.86 to 0.92 V below VDD, and MN1 and MN2 reach 2.031 V at tt in the CI stress run. The three recorded attempts failed for reasons that hand calculation shows.
     - Mended in the power stage. Each bottom plate is split into groups of 3, 3, 6 and 12 units driven by the count, so a stroke moves the top plate by k VDD / 8, with a deep n-well bypass on its own kicked node, refill devices whose gates are kicked once the plate is down, and hold-downs for the disabled groups. The weak-first edge is left out, because the ratio bounds the stroke whatever the edge rate.
     - block testbench core_tb at tt and the five crossings: largest junction forward bias 0.282 to 0.311 V unloaded at MP1's drain, refill and precharge within 0.27 V, vout after each soft step in doc/crossings.md (schematic, commit cbc0ed8); stress testbench at tt: junction_forward_max_v 0.3702 V, now led by the sequencer's flip-flops (commit dff11ac); MN1 and MN2 no longer lead own_terminal_stress. In the CI run of 6a69135 (extracted lift_core, chgtol 1e-15) no junction of lift_core passes 0.311 V. In the CI run of 7b22824 junction_forward is met at tt (0.3411 V) and slow (0.3783 V) and reads 0.552 V at fast on the first synchroniser flip-flop, and own_terminal_stress reads 1.9911 to 2.0076 V on the pull-downs MND2_1 and MND2_3, so both rows stay listed in signoff/pending. make review-runs, mode testbenches at fast and 1.89 V with chgtol 1e-15 on the design of commit a924248: en falling at each of the eight soft steps, a short en pulse in SOFT, a reset in SOFT and the five earlier mode changes, 2.0254 to 2.0622 V own terminal pair and no predriver latch changing while its plate was up (signoff/pending, mode_change_stress).
   * - R30
     - serious
     - Transistors outside the standard cells exceeded 1.98 V in the CI stress runs, and the open list named only some of them: the delay cells' MP2 and MN2 at 2.05 to 2.13 V, MN1 and MN2 at 2.031 V at tt, the predriver's MNU2 stack at 2.02 V, its timeout stack MR1PS1 and MR1PS2 at 2.00 V at fast, and MS1A's gate capacitor and MH1's NMOS at 1.983 to 1.985 V at slow.
     - The stress script prints own_terminal_max_v, the largest terminal pair of every transistor outside the sky130_fd_sc_hd cells, with its device, and the project's own row own_terminal_stress holds it to 1.98 V. The delay cell has shorter long devices, a larger mid capacitor, a wider MN2 and a gate capacitor on its output, so mid stays within 0.031 V of VDD. The predriver's timeout stack is graded over five devices, the MNU NOR stack has a larger capacitor, and b1_high and b2_high carry a gate capacitor. MN1 and MN2 are left for the soft start (R29).
     - stress testbench, row own_terminal_stress (listed in signoff/pending while MN1 and MN2 exceed it at tt in soft start); tcltest cases of tests/stress.test for the figure; block testbenches phases_tb and core_tb and make crossings (doc/blocks.md, doc/crossings.md)
   * - R31
     - decision
     - terminal_stress cannot be met with the cells that the specification asks for. A lone extracted dfxtp_1 and dfrtp_1 reach 2.147 V and 2.141 V drain to source on the master latch's clocked feedback device at ff, 1.89 V, 85 C, and every other storage cell of the library reaches 2.09 to 2.21 V.
     - The locked row carries out_of_reach with its three recorded attempts. It stays printed as unmet, and R30 holds every other transistor to 1.98 V.
     - stress testbench, row terminal_stress (listed in signoff/pending with the analysis)

Review of the soft-start plan
-----------------------------

The soft-start plan in doc/design.md was reviewed before any circuit work by one reviewer who had only the specification and doc/design.md. The reviewer worked the cases by hand calculation and by single-device operating points and DC sweeps in ngspice with the kit's models. No transient of the circuit was run in this review. The plan in doc/design.md carries the fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - The refill capacitor CR1 was kicked from the pull-down gate of group 0, while v1 is still high, so MS1 (gate v1) is on and empties nr1. At ff, 1.89 V, 85 C with nr1 at 3.31 V, MS1 carries 222 uA with v1 at 2VDD. nr1 then falls to about 0.25 VDD when the kick ends, and MN1 sees up to 2.10 V at k = 8.
     - The kick comes from refill1_n, low only while the pull-down of group 0 is on and b1 is below a low trip point, so it lands once v1 is near VDD.
     - core_tb at tt and the crossings (commit cbc0ed8): refill within 0.27 V and restore within 0.18 V of forward bias, nr1 and nr2 within 1.67 to 3.78 V; MR1 still reaches 2.060 V at ff, -20 C at 10 uA, so CR1 and CR2 were cut to 3.5 um (commit 56cfefa, not yet run in core_tb)
   * - S2
     - serious
     - The pull-down of group 0 stays on through OFF, so nr1 stays kicked and falls to about 0.25 VDD at the next wake. MS1, gated by v1 at VDD + s, restores it only to v1 less a threshold (4.4 nA at nr1 = 1.40 V at ss, 1.71 V, -20 C).
     - The refill kick is enabled only while run is high.
     - core_tb (every kicked node starts at VDD, where OFF leaves it); stress testbench, wake-up and disable
   * - S3
     - serious
     - At the handover to MP1 (count 8) a stroke lifts vout by 10.8 % of vout - VDD unloaded and 15 % at 10 uA at ff, 1.89 V, and MP5 gives only 8.4 uA at ff, -20 C with Vsg 0.87 V, so gp1 may be late at the cold end of the fast corner.
     - The gap is measured against vout (design review R28), so gp1 and gp2 following vout after their edges are not read as late edges. MP5's return time is checked at ff, -20 C in core_tb, and MP5 and MP6 are widened if it takes more than half a delay.
     - gaps testbench at fast, -20 C without mismatch, 3.43 ns (commit cbc0ed8); MP5's return time alone was not added to core_tb
   * - S4
     - serious
     - An en low pulse shorter than the synchroniser's latency stops the phases at once but not SOFT, so the count runs on without strokes and the next stroke can be two levels high (a gap of up to 0.68 V at 1.71 V).
     - The sequencer sets a flag asynchronously when en falls, so every stop passes through STOP and SOFT restarts at count 0.
     - sequencer testbench: short en pulses of 100, 150, 700 and 900 ns in every state and at every SOFT count, failures = 0 on RTL and netlist (make sequencer-tb)
   * - S5
     - minor
     - The hand calculation was unloaded only. At 10 uA the gap at a stroke is 0.36 V at ss, 1.71 V and 0.39 V at ff, 1.89 V.
     - The table of the plan gives both loads. The junction row is unloaded, and core_tb prints the figure at 10 uA as well.
     - core_tb: 0.282 to 0.311 V unloaded and 0.337 to 0.367 V at 10 uA over tt and the crossings
   * - S6
     - minor
     - With twice the estimated parasitic on nb1 the bypass carries 5.7 uA at ss, 1.71 V, -20 C (vout 2.50 V), a time constant of 530 ns against a 220 ns window.
     - CN1 is 0.45 pF, a kick of 0.88 VDD with 60 fF on nb1, and 1.83 V of Vgs at k = 1 with 15 fF.
     - core_tb at ss, 1.71 V, -20 C: vout reaches 3.35 V at the end of SOFT (doc/crossings.md)
   * - S7
     - note
     - With half and twice the parasitic on nr1, MR1's Vgs is 1.83 V and 1.35 V once S1 is mended.
     - None needed.
     - core_tb (the figure under S1)
   * - S8
     - note
     - No new leakage path in OFF. The clamp's MR (pfet_01v8 0.42/0.15) leaks 3.4 nA at ff, 85 C, and MB1 29 nA in RUN.
     - None needed.
     - powerdown testbench, row powerdown_current: 17.25 nA at fast in the CI run of 86cfd42
   * - S9
     - note
     - With gp1 at VDD at ss, -20 C, MP1 returns 1.37 uA from vout, about 30 fC a stroke against 8.5 pC.
     - None needed.
     - not run on its own; core_tb's junction figures include MP1
   * - S10
     - note
     - The step at RUN entry is zero. nb1 and nb2 float near VDD from count 8 on. The interlock of the pull-up and pull-down sees only group 0, so the group 3 buffers could conduct together.
     - core_tb prints nb1 and nb2. The groups' NANDs are sized a quarter faster than group 0's inverters.
     - core_tb: nb1 and nb2 within 1.54 to 3.77 V; the supply current of each branch was not added

Findings on the built circuit
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - serious
     - A 150 ns en low pulse in READY let ready return with en before STOP discharged the rail.
     - The set first synchroniser stage gates ready until the registered ready has cleared.
     - sequencer testbench; testbench ready_pulse at tt
   * - B2
     - serious
     - A stop just after CKA or CKB rose cut the pulse, so gp1's or gp2's edges came 0.43 ns apart at fast.
     - Stop windows hold started phase pulses for one and two delays.
     - testbench stop_gaps, row stop_gap
