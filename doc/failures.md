# Design failures

Each entry is a failure met while designing, with its cause and the fix taken. Figures are from the schematic.

## Clock generator

**Delay too long in place.** The delay cell gave 11.1 ns at tt once loaded by its neighbours, against about 10 ns alone. The gate loads of the next cells add about 1 ns. The always-on devices of the first inverter were shortened (NMOS 7 to 6.3 um, PMOS 1.8 to 1.6 um), giving 9.95 ns.

**Glitches from the settle path.** Masking CK1 and CK2 with the inverse of settle left a CK2 pulse one delay long after settle ended, because P2d was still high. Masking with run cut CK1 together with CKA at a stop, which broke the edge order. Gating settle with en removed the settle pulses, which arrive with en low. CK1 and CK2 now pass through a self-holding gate that keeps them high after a stop until P1d or P2d falls and low while running is low, and settle bypasses the stop.

**Stack nodes outside the rails.** The channel charge and overlap capacitance of the lower device of a NAND or NOR landed on a stack node of under 1 fF, which left the rails by 0.44 V at tt and 0.47 V at ss (block testbench phases_tb). Halving the shared diffusion made it worse. Every stack node now carries a gate capacitor of about 17 fF, which gives 0.086 V at tt and 0.076 V at ss.

**Delay cell's slow node above VDD.** Node mid of each delay cell rose 0.13 V above VDD at tt (0.149 V at ff, 1.71 V, 85 C) when the input rose, which put 2.05 to 2.13 V on MP2 and MN2 in the stress runs at 1.89 V. When MNS pulls nstack down, the 6.3 um MNL forms its channel and draws part of that charge from mid. At a given delay the rise grows with the square of the long devices' length, because the channel charge grows with the length and the capacitor needed for the delay shrinks with it. MNL is now 3.15 um and MPL 0.8 um long, with a 5.6 x 5.6 um capacitor in place of 4 x 4 um, which gives 0.032 V at tt and 0.038 V at ff, 1.71 V, 85 C, with the delay in place going from 11.54 to 9.57 ns at tt (`make phases_tb` at commit 5a82346).

**Delay cell's output below VSS.** With mid mended, the stress runs at 1.89 V (commit c7af4ca) still put 1.982 V at tt and 2.000 V at fast between the gate and drain of MP2 and MN2 in the first cell of each chain. Its output (p1d_n, p2d_n) drives a NAND and a NOR of the phase logic, and when the input rises the NOR's output falls and its 2 um PMOS, gated by p1d_n, pulls p1d_n down through its gate-drain charge. The 0.42/1 um MN2 let the node go 0.079 V below VSS at fast in the stress run and 0.085 V at ff, 1.89 V, 85 C in a copy of phases_tb with the node's minimum measured (not committed). MN2 at 0.84/1 um alone gave 0.060 V there, and at 0.42/0.5 um 0.064 V. MN2 at 0.84/1 um with a 1/2 um PMOS gate capacitor on the output gives 0.037 V, with the delay in place at 10.63 ns at tt (`make phases_tb` at commit ee1b9ff).

**A stop cut CKA and CKB short.** en low and reset_n low stop the latch at once, and CKA, the AND of P1 and P1d, fell with P1 wherever in its pulse the stop came. A fall of en a few ns after CKA rose left gp1 or gp2 a pulse whose two edges were well under 1 ns apart at fast. The gaps testbench drops en only once, on a falling clock edge where CKA ends anyway, and its mismatch samples vary the devices, not the timing of en, so the row drive_gap never saw it. The testbench stop_gaps drops en and reset_n across the rises of CKA and CKB. At commit 0252d97 the row stop_gap read 0.4345 ns at 85 C, with reset_n falling 2.92 ns after CKA rose (en 3.28 ns after it gave 0.544 ns), and 0.5544 ns at -20 C with en 0.19 ns after CKA rose, each between the fall and the rise of gp1 (`signoff sim signoff/makara_lift.toml stop_gaps --corner fast --at temp=85` and `--at temp=-20`, nominal devices). A first stimulus, with en falling from 21.5 ns after each clock edge at 85 C as well, showed the same fault in CK1 and CK2: en falling about 4 ns before CKA rose cut a CK1 pulse, and v1's rise and fall came 2.8 ns apart. Holding a started CKA until P1d falls was weighed first and not built, because a stop soon after P1 rises finds P1d barely risen, and P1d then falls back early, so such a hold is little longer than the cut. Two delay cells on enable_n now give windows of one and two delays after a stop, in which a started CKA or CKB stays high and a started CK1 or CK2 stays high a delay longer (design notes, Clock generator). The same runs as built read 6.419 ns at 85 C and 6.887 ns at -20 C, and at least 7.334 and 6.894 ns for falls 0.15 to 6.6 ns after a rise.

**An en low pulse of about one delay cut CKA.** A fall of en shortly after CKA rose, with en back high a few ns later, ended the stop windows before the latch had restarted, so the held CKA fell when en returned and rose again soon after. gp1 then had edges under 1 ns apart at fast. The stop_gaps testbench holds every fall of en and reset_n low for 70 ns, so it never ended a window early, and no testbench of the project runs such a pulse. The circuit was not changed: the datasheet's timing table gives 70 ns as the least low time of en and of reset_n, and says that a shorter pulse can fail drive_gap.

**Symbols not found.** The first netlists had no ports, because the schematics named `devices/ipin.sym` while the xschem set-up already puts the devices folder on the search path. The symbols are named without the folder.

## Predrivers and power stage

**Soft start overstressed MN2.** The strong pull-up came on about 40 ns after the weak one, before the low plate had refilled, and MN2 saw 1.957 V at 1.8 V. A level sense of the bottom plate alone cannot end the weak phase, because the weak edge stalls once V1 passes vout plus a PMOS threshold while MP1's gate still floats near VDD. The strong pull-up now waits for either the bottom-plate level or a ramp timeout, which gives 1.833 V at tt and 1.933 V at ff.

**Timeout stack node above VDD.** When the ramp switch MRPA closed in soft start, ramp_top fell from VDD onto the empty 55 fF ramp capacitor, and the 0.5/8 um device beside it pushed part of its channel charge onto the next stack node. That node reached 1.988 V at tt and 2.000 V at fast in the stress runs of the CI run of d8dff84, across MR1PS1 and MR1PS2. A testbench of the ramp alone (not committed) reproduced it within 10 mV. The stack is now graded, 2, 4, 8, 8 and 8 um long, so that the device beside ramp_top holds little channel charge. No stack node then passes 1.904 V in that testbench at any corner, and the time for the ramp to reach VDD/2 is 1 to 3 % shorter.

**Pull-up NOR stack node above VDD.** The stack node of the pull-up NOR (MNU1, MNU2) reached 2.021 V at tt in the stress run of the CI run of d8dff84 (MNU2), and 2.062 V (MNU1, 10 ns after en fell) in a run of the same stimulus at tt with only a few nodes saved, at commit 5a82346 (not committed). In a testbench of the NOR alone (not committed) the node rises furthest when ck_n and down rise together, because both PMOS then turn off with the node left floating at VDD and both channels empty into it. Its 0.63/2 um gate capacitor of about 11 fF is now 1.68/4 um, about 57 fF, which brings the worst case of that testbench from 0.105 to 0.038 V above VDD at tt.

**Plate sense output above VDD.** b1_high and b2_high, the outputs of MH1 and MH2, rose 0.094 V above VDD at slow and 1.89 V as the plate fell, through the Miller charge of MH's devices into a node loaded only by two gates. A 0.84/2 um NMOS gate capacitor on each brings it to 0.028 V in a testbench of the sense inverters alone with a 0.5 ns plate edge at slow (not committed).

**Model range.** A 0.42/32 um pfet_01v8_hvt stopped ngspice with a model error, because the kit's models end at L = 8 um. The timeout ramp uses a stack of four 0.42/8 um devices.

**Disabled groups pulled below VSS.** In the first soft start of core_tb at tt, the bottom plates of disabled groups went to -1.29 V (b2_1 at k = 7), -1.03 V (b2_2 at k = 6) and -0.41 V (b2_3 at k = 4) as the enabled groups pulled the top plate down, which put 3.09 V on MND2_1 and 1.29 V of forward bias on its drain. The charge that the enabled pull-downs move through the top plate returns through the disabled groups, with the same current, and a disabled group's own pull-down is sized for its capacitance, not for that current. Static hold-down devices MHD1_1 to MHD2_3 (28, 22 and 12 um), gated by the inverse of the latched enable, brought them to -0.98 V, now at the level changes only: the step latches open as the plate starts to fall, so a newly enabled group lost its hold-down mid-stroke. The hold-down's enable is now latched a second time while the plate of group 0 is down and below the refill trip point, and no disabled plate goes below -0.14 V at tt (a copy of core_tb with the soft start alone, not committed).

**Operating point of core_tb.** With the bypass and refill nodes cross-coupled and kicked, ngspice found no operating point for core_tb, even with true gmin stepping. The runs start from initial values instead (`uic`). A kicked node started at 0 V was restored to VDD through subthreshold current over microseconds and read as 474 nA of leakage in the stopped instance, so every kicked node starts at VDD, where OFF leaves it.

**Refill trip point.** The skewed inverter that senses the plate for the refill kick (NMOS 1.26/0.15, PMOS 0.42/1) tripped at 0.58 to 0.63 V (0.33 VDD) at ss, tt and ff. It is now NMOS 2/0.15 and PMOS 0.5/4, which trips at 0.49 to 0.58 V.

**Refill sense output below VSS.** With the 0.5/4 um PMOS, the refill sense output b1_down went 0.44 V below VSS at tt and 0.47 V at ss, 1.71 V, -20 C as the plate fell, because the long PMOS draws the charge of the channel it forms from its drain (core_tb at commit 2a068db). The PMOS is 0.5/2 um, with a 1/3 um NMOS gate capacitor on the output. The trip point is then 0.53 to 0.60 V.

**Latch stack nodes past VDD.** The clocked feedback of the hold-down latches left its PMOS stack node 0.37 V above VDD at tt (2.17 V across MLH2_2FP, core_tb at commit 8814d67). Each stack node of the latches' feedback now carries a 0.84/2 um gate capacitor, as the NAND and NOR stacks do. With the clocked devices next to x, that capacitor shared its charge into x as a latch closed, and in the next tt run a group stayed disabled at some levels, so vout reached only 3.33 V at the end of SOFT (core_tb at commit 672fc01). The clocked devices are now at the rails and the data devices next to x, so the stack node meets x only when the data device already pulls x the same way.

**Model check at ff.** At ff, 85 C and at ff, -20 C the kit's pfet_01v8_hvt bin for 7 um in two fingers has a negative u0, which stopped core_tb at ff_hh_hot. MPU1_2 and MPU2_2 are drawn as one 7 um finger, which the check passes at every crossing.

**Kick node below VSS.** When MQ1 pulls a kicked nb1 back to VDD, CN1 carries the fall into kb1, and the 0.5 um MKN1 let kb1 go 0.19 V below VSS, 1.990 V across MKP1 at tt and 1.8 V (core_tb at commit 00db12b). MKN1 and MKN2 are 2 um wide.

**Refill kick node below VSS.** In the CI run of 6a69135 the refill kick inverters led own_terminal_stress at every corner, 2.0342 V at tt, 2.0296 V at slow and 2.0353 V at fast, on MRKN1 and MRKN2 gate to source and MRKP1 and MRKP2 gate to drain. When MS1 pulls the kicked nr1 back to VDD, CR1 carries the fall into kr1, which the 0.42 um MRKN1 let go about 0.14 V below VSS, as kb1 went under the 0.5 um MKN1. MRKN1 and MRKN2 are now 2 um wide, as MKN1 and MKN2 are. The layout keeps its size and passes DRC and LVS (`signoff run signoff/lift_core.toml --only drc,lvs`), but the change was not simulated before the CI run that follows it.

**Parasitic diode spoils the supply current.** The kit's p-well to deep n-well diode (diode_pw2dn) gets a series resistance near 1e-11 Ohm at these areas, and the round-off showed up to 47 uA flowing into VDD. The junction is reverse biased by vout - VDD and is left out of the schematic, which says so.

**False terminal stress at ff.** Trapezoidal integration rang on the 0.3 ns edges of the auxiliary bottom plates and va, and read as 2.03 to 2.10 V in the block bench. Gear integration gives 1.93 V there.

**Auxiliary phase ahead of the plate edge in SOFT.** From count 8 on, the gaps testbench at fast, 85 C, without mismatch read -2.46 ns, from v2's rise (5.3739 to 5.3821 us) to gp2's fall (from 5.3796 us), and -2.37 ns for v1 and gp1 at 5.13 us (`signoff sim signoff/makara_lift.toml gaps --corner fast --samples 0 --at temp=85` at commit 5c4dcbd). The disabled groups, held at VSS, divide the stroke, so the top plate takes about 8 ns to rise, while CKB arrives about 6 ns after CK2 and the plate sense b2_low, tripping near half of VDD, had long let it through. CKA and CKB now wait for a second plate sense, MH1 and MH2, an lvt PMOS against a long NMOS. Its first sizes, 4/0.35 um against 0.42/8 um, trip at 1.52 V at ff, -20 C and 1.70 V at ff, 85 C (a DC sweep of the inverter alone, not committed), and with the trip point alone the least gap at fast, -20 C was 1.00 ns at k = 5 (a copy of the gaps deck cut at 6.7 us, not committed). A gate capacitor on the sense output, discharged by the weak NMOS, adds the delay that the cold end needs.

**Plate rising into the other plate's fall in early SOFT.** At k = 1 and 2 a falling plate empties through group 0's 1.4 um pull-down alone and takes about 10 ns, longer than the nonoverlap of the phases. The gaps testbench at fast, 85 C read -1.43 ns from v2's fall (1.6161 to 1.6249 us) to v1's rise (from 1.6235 us) in the same run as above. Each branch's pull-up now also waits for the other branch's refill sense, b1_down or b2_down, through a NAND with ck_p (MW1 and MW2) ahead of the pull-up NOR. In RUN the other plate is down before the phase rises, so the wait costs nothing there.

**Plate sense output below VSS.** With the 0.42/8 um NMOS and a 22 fF capacitor, b2_not_up went 0.33 V below VSS as the plate fell, which put 2.132 V across MH2P at tt (`make core_tb`) and 2.099 V across MH1P at ff_hh_hot (`make build/crossings/core_tb.ff_hh_hot.log`), both at commit cbde638. The long NMOS's channel empties into its drain faster than the PMOS can pull the node up. A testbench of the sense alone with 0.3 ns plate edges (not committed) gave -0.34 V at tt and -0.32 V at ff, 1.89 V, -20 C, and 0.30 V above VDD on the rising edge. The NMOS is now 0.42/4 um, which halves its channel charge, the PMOS 6/0.35 um, which keeps the trip point at 1.49 V at ff, -20 C and 1.67 V at ff, 85 C, and the capacitor 3/4 um, about 100 fF. The same testbench then gives -0.073 V and 0.091 V above VDD at ff, 1.89 V, -20 C, and 7.3 ns from the plate's 0.9 VDD point to the output's midpoint at ff, 85 C, against 4.0 ns before.

**Bypass kick late with one plate sense.** The first attempt moved the trip point of the existing sense MK to about 0.9 VDD, for CKA and the bypass kick alike. At fast, -20 C the first stroke of C2 (k = 1) then rose 0.206 V above VDD and fell back to 0.05 V when the late kick turned the bypass on, before it had settled, so the gaps testbench found an edge that never rested at its extreme (a copy of the gaps deck cut at 6.7 us, not committed). The kick keeps MK, and only CKA and CKB wait for the new sense.
**Refill gate kicked to 2 VDD.** CR1 and CR2 were sized at 6.5 x 6.5 um for a kick of 0.75 VDD against an estimated 28 fF on nr1, but MR1's gate and MS1's drain give only about 6 fF. nr1 rose by 0.93 VDD in the steady state of core_tb at tt and to about 2 VDD in soft start, which put 2.074 V between MR1's gate and drain at ff, 1.89 V, -20 C and 10 uA, with v1 0.27 V below VDD after a stroke. CR1 and CR2 are now 3.5 x 3.5 um (about 27 fF), which kicks nr1 by about 0.8 VDD at tt and 0.85 VDD at ff_hh_cold. MR1's gate-drain pair there fell to 1.998 V, still over 1.98 V. In early soft start v1 rises only to VDD + k VDD / 8, so MS1 cannot pull nr1 back to VDD between kicks, and nr1 rests about 0.2 V above VDD before the next kick (a copy of the ff_hh_cold deck that prints the pair, not committed). With CR1 and CR2 at 3 x 3 um the same copy gives 1.972 V, with the same output and efficiency, and CR1 and CR2 are now 3 x 3 um (about 21 fF).

**Step latch flipped by the solver.** In the steady instance of core_tb at tt, the step latches of both branches fell from VDD to VSS within one time step as the plate began to fall, with no device pulling their inner node down, and the next transparent phase set them again. Each cycle the group gates glitched for about a nanosecond, which cost 1.67 uW and read as 71.45 % efficiency (the same instance alone gave 73.57 %). A latch node of a few fF swings less charge than ngspice's default chgtol of 1e-14 C, so the truncation error check passed the jump. core_tb now runs with chgtol at 1e-15, and a copy of its run to 7 us gives 73.80 % with no flip (instrumented copies of core_tb, not committed). `make core_tb` then took about 16 minutes on one thread, with another run beside it. The ff crossings read the same efficiency with either chgtol, so the flip was seen only at tt.

**Latches flipped by the solver in the macro testbenches.** The macro's testbenches still ran with the default chgtol. In the CI run of 86cfd42 the stress testbench at fast read 2.7002 V on MND2_1 and 0.8046 V of forward bias at b2_1, and the review runs of the same design with en falling after SOFT, with a short en pulse and with a reset in SOFT read 2.70 V and 0.80 to 0.81 V on the same node (`make review-runs`, mode runs only, on a clean clone of 86cfd42). A copy of the run with en falling at the last soft step that wrote the core's and the predriver's nodes (not committed) showed the cause. In one 0.33 ns step at 11.0122 us, while plate 2 was up and its latches were closed, the step latch and the hold latch of group 1 both went from VSS to VDD. Group 1 then lost its hold-down and its pull-up came on mid-stroke, so b2_1 had risen only to 0.24 V when the plate fell, and went to -0.81 V. The same copy with chgtol at 1e-15 loads both latches when down2_on rises, as designed, and b2_1 goes no lower than -0.13 V. Every simulation of both configurations now runs with chgtol at 1e-15, as core_tb does. A copy of the steady deck at tt, 1.8 V took 715 s with it against 545 s without, with more runs beside it in the first case, and read 54.59 % against 54.81 % efficiency (not committed).

**Narrower pull-downs against the disabled plates.** Halving every MND brought the dips of the disabled plates during a stroke from -0.17 V to -0.09 V at ff_hh_hot, but in soft start the plate of group 0 then took 20 ns to fall, so the hold-downs engaged while the plates of the newly disabled groups were still 0.25 V up. Their pull then drew v2 down by 0.12 V and took the newly enabled group 3 to -0.13 V (copies of the ff_hh_hot deck of core_tb, not committed). The pull-downs keep their widths.

**Hold-down gate below VSS.** With the hold-downs widened to 72, 60 and 38 um, the overlap capacitance of MHD2_1 pulled hold2_1 0.17 V below VSS at each fall of the enabled plate b2_1, and MHB2_1P, whose drain is hold2_1, saw 2.057 V from drain to source at ff_hh_hot and 2.052 V at ff_hh_cold (core_tb crossing runs at commit ac33d5b). The NMOS of each hold-down driver was 0.84 um for every group. It is now a thirtieth of its hold-down (2.4, 2 and 1.3 um), and no hold gate goes more than 0.067 V below VSS at ff (commit ae577d2).

**Refill sense output below VSS at ff.** The 0.5/2 um PMOS of MT1 and MT2 drew its channel charge from b1_down and b2_down as the plate fell, 0.119 V below VSS at ff_hh_hot in core_tb, 0.137 V at ff_hh_cold and about 0.19 V in the macro at tt, where MPD1PB read 2.0757 V from gate to source. The PMOS is now 0.42/1.2 um, which halves its gate area, with the NMOS at 2.8 um and the capacitor at 1.4/3 um (about 35 fF) to keep the trip point and the rise time. b1_down and b2_down stay within 0.062 V of VSS at ff_hh_hot and 0.076 V at ff_hh_cold (cut-down copies of the crossing decks, not committed). The macro was not rerun.

## Output clamp

**gp1 and gp2 left high after a disable.** MP5 turns off as vout nears VDD and the SETTLE pulse was held back by the predriver's plate gating, so gp1 and gp2 floated about 0.5 V above VDD through power-down. MDP1 and MDP2, gated by the boosted gd during DISCHARGE, now pull both to VDD, and the predriver passes CKA and CKB at once while ck is low.

**hold_n kicked below ground.** The channel charge of MNH (L = 2 um) landed on hold_n when release cleared the hold latch, taking hold_n and gh 0.106 V below ground at ss in the block bench. MNH is 1 um long and hold_n carries a 60 fF MIM capacitor, which brings it to 0.011 V.

**Discharge device too strong.** MD at W = 4 um discharged 140 pF in 10 ns, and its gate-drain capacitance dragged gd and the kick node down, putting 2.22 V on MD. MD is now 0.42 um wide.

**Second bootstrap capacitor overstressed the restore pair.** With a kick capacitor on gdb as well, gdb fell to about 0.2 V while gd rose, putting 2.05 to 2.11 V on MG1 and MG2. That capacitor was removed. MGR holds gdb at vout and MG2 pulls it to VDD.

**RELEASE overshoot.** hold falling and release rising on the same edge took gh to 2.07 V and gs below ground, putting 2.11 to 2.13 V on MS and MSB. MS has L = 0.5 um, MNR L = 2 um and MRC 0.42/0.5 um, so gs falls over several ns.

**Full bootstrap too high.** gd peaked at 3.84 V, leaving 1.95 to 1.96 V on MD and MG1. A capacitive divider (CDL) holds the boost to 0.87 to 0.91 VDD.

**gd low after DISCHARGE.** gd landed 117 mV under VDD because MG1 bled part of the boost before MG2 turned it off. MG1 with L = 1 um brings this to 27 to 89 mV.

**Kick inverter overstress at ff.** discharge_n overshot through MND2's gate, putting 1.981 V on MND1 and MND2. MPD1 is 1 um wide.

**Leaky hvt PMOS in the ss models.** In the ss section only, pfet_01v8_hvt at W = 0.42 um and L = 0.5 um leaks 0.1 to 1.3 uA at zero Vgs, while tt, ff and W = 0.5 um leak pA. Clamp current was 94 nA at ss until MS and MSB were made 0.5 um wide.

## Sequencer

**Keywords as port names.** release and soft are keywords of Verilog and SystemVerilog, so both ports carry escaped names, and the SPICE converter writes them plain.

**Power-gating cells in the netlist.** abc chose an lpflow_isobufsrc cell, which is a power-gating cell. The lpflow cells are excluded.

**State table short of a transition.** The state table gave RELEASE only the way on to SOFT, while the RTL goes from RELEASE to STOP when the synchronised en is low, and from there through DISCHARGE and SETTLE to OFF. The reference model of the sequencer's testbench, written from the table, disagreed with the RTL there. The table now has the transition, and the RTL is unchanged.

**Unknown outputs read where there were none.** In Icarus 13, `$isunknown` of a concatenation returned 1 although every bit was known (checked with a six-line test), and the first reset test read 273 false failures. The reset test now takes the reduction XOR of the outputs and counts an x result.

**Model's sequencer never left reset.** A reset_n that is low from time zero gives Icarus no falling edge, so the asynchronous reset of the sequencer RTL inside the model never acted and its state stayed unknown. The model's testbenches take reset_n from x to 0 at 10 ns.

**Sequencer stack nodes forward-biased.** The stress run at tt and 1.89 V of commit f4e97df gave junction_forward_max_v 0.6076 V, led by the OR3 cells of step0 and step1 (X_39_ 0.608 V, X_45_ 0.557 V) and the NAND3 of ready (X_52_ 0.545 V), with the counter's AND3 X_30_ (0.461 V), the A31OI X_41_ (0.456 V) and the first synchroniser flip-flop X_78_ (0.403 V) also over 0.4 V (`signoff sim signoff/makara_lift.toml stress --corner tt --at vdd=1.89`). A copy of that deck that wrote the sequencer's nodes (not committed) showed the cause. In the three leading cells the two outer devices of a three-device stack were already off, and the middle device switched. In X_30_ and X_41_ the lower count bits fell together while count[0] was already low. Its gate then couples its whole swing onto the two stack nodes, which have no other path. In X_39_ en_sync was low and the SOFT term off, and count_next[1] rising at 29.504 us took both PMOS stack nodes from 1.89 V to 2.50 V. X_52_'s stack nodes were left at 0 V when count[4] and count[3:0] = 15 fell at the wrap of 27.0 us, and run falling at 30.0 us took them to -0.55 V. A reset of the count would not have helped, because the first clock edge at 1.0 us had already cleared it, and the worst kick after start-up (0.57 V at 1.504 us, in DISCHARGE) came from the same pattern.

The synthesis script now keeps abc to cells with at most two devices in series (commit 8fb973c, 55 cells against 51). The same run gave 0.403 V, with every gate within 0.335 V of its rails and only X_78_ over the limit (`--out build/signoff-seq2-twoinput`). X_78_ is the first synchroniser stage, cleared asynchronously by en low. When en fell at 29.1 us with clk high, the clear pulled the slave's inverted output up and turned off the upper PMOS of the slave's feedback stack while the clocked PMOS below it was off, and the node between them reached 2.293 V. That stage now holds en inverted in a flip-flop with an asynchronous set, which costs two inverters. The stress run at tt then gives 0.3702 V, led by the counter's flip-flops, whose feedback stacks are kicked on every clock edge, and the set flip-flop reaches 0.343 V (`signoff sim signoff/makara_lift.toml stress --corner tt --at vdd=1.89 --out build/signoff-seq2`). On the same commit `make sequencer-tb` gives failures = 0 on the RTL and the netlist, `make flow` gives 0 violations with 145.20 ns of setup slack and 0.254 ns of hold slack, `make test` passes, and the planted fault logic_ready_count, remade on its new line numbers, gives failures = 692. The stress runs at slow and fast and the power-down row were not run on the new netlist.

**ready back with en after a short pulse.** ready was the registered ready ANDed with en. en low sets the first synchroniser stage at once, but the registered ready cleared only at the second rising edge after en fell, so an en low pulse that ended before that edge let ready return with en while the sequencer was already bound for STOP. In testbench ready_pulse at tt (en low for 150 ns in READY, whole macro, commit b37838d) ready came back to 1.818 V after the pulse, vout then fell by 1.777 V in DISCHARGE, and ready rose a second time 18.822 us after en returned. The sequencer testbench missed it, because its reference model expected the same expression and compared outputs only 150 ns after each clock edge. A check that holds ready low from every fall of en until 32 cycles after the next SOFT entry, at every rise of ready, gave 36 failures on the RTL and 36 on the netlist (commit fc30ba1). ready now also takes the inverse of the first stage, which stays set while the registered ready is high or due to rise, and lets go only at an edge that leaves the registered ready low, so the gate has no hazard. Gating with the first stage and the synchronised en, without the hold, would hand over twice between two flip-flops switching the opposite way at one edge, and was not built. The same testbench then gives failures = 0 on both, and ready_pulse at tt (commit ec67193) keeps ready at 8.7 mV until the wake that follows, which raises it 19.322 us after en returned, one cycle later than before.

## Simulation

**Power-down testbench never reached OFF.** The testbench stopped the clock 8 cycles after reset, but the eight-cycle DISCHARGE needs 10 edges to reach OFF. The clock now runs 16 cycles after reset and after en falls, as the port table requires.

**Rail fall read as drive edges.** The first gaps testbench that measured a disable read gp1 and gp2 falling with vout in DISCHARGE as overlapping edges (-199 ns). An edge now counts only in a window where its own phase switches.

**Sequencer miscounts with long time steps.** With ngspice's default step control the transistor-level sequencer reached ready 8 cycles early at tt: its counter went from 15 to 24. The solver took a single step of about 0.9 ns across the clock edge, inside which the flip-flop outputs and the next-state logic all moved, so counter bit 3 saw its new data together with the clock. Tighter reltol, trtol = 1 and gear integration each gave other wrong counts. Every testbench that runs the sequencer limits the step to 0.2 ns. The sequencer alone then reached ready 32 cycles after SOFT began at tt, ss (1.71 V, -20 C) and ff (1.89 V, 85 C), as in the gate-level Icarus simulation, and so did a limit of 0.1 ns at tt.

With the cells simulated as copies that carry estimated junction areas and node capacitance, the synchroniser no longer passes en through both flip-flops on one edge, which it did with the kit's bare netlists and a sharp clock. Without a step limit the counter then counted on both clock edges in the wake testbench at tt (ready after 9.25 us). In one step of 0.38 ns at the falling edge of the clock pad, count bit 0's slave latch flipped although its internal clock nodes had not moved. With trtol = 1 and no step limit the wake testbench reached ready after 18.00 us at tt and slow but after 16.00 us at fast, 4 cycles early (a CI run of the whole spec check), so trtol is no cure either. chgtol = 1e-16 with no step limit, so that the step control sees the femtocoulomb charges of the cells' inner nodes, gave ready after 18.00 us at fast but no ready at all at tt, and took as long as the 0.2 ns limit.

With the extracted cells and no step limit the wake testbench read 17.00 us at tt and never reached ready at fast. In one step of 384 ps the master latch node of the en_sync flip-flop flipped while its clock and internal clock nodes had not moved. ngspice's default chgtol of 1e-14 C is about ten times the charge on such a node, so the truncation-error control never sees it. chgtol = 1e-17 counted right at tt and fast, but was no faster than the 0.2 ns limit (17.5 CPU minutes at tt against 13.4).

The limit is now confined to where the flip-flops switch. benches/clock_steps.spice puts a breakpoint every 0.5 ns in the 6 ns after each edge of the testbench clock. ngspice restarts the step at a tenth of the interval after each breakpoint, so no step in that window exceeds 0.2 ns, and elsewhere the step control is free. The wake testbench then reached ready after 18.00 us at tt, slow and fast, with vout_mean within 1 mV of the CI run with the global limit (`signoff sim signoff/makara_lift.toml wake --corner tt`, and at slow and fast). In CI the three wake runs then took 21.8 run-minutes against 78.0 with the global limit, with the extracted cells in place.

**Sequencer testbenches slow.** In a copy of the steady deck cut at 12 us (not committed), ngspice's rusage report gave 135 s of device evaluation in a transient of 183 s at tt, for 4654 equations. Most of the extracted sequencer's transistors do not move from one step to the next. With bypass=1, which keeps the last evaluation of a device whose terminal voltages have not changed, the same copy ran in 121 s, with vout_mean within 0.01 mV and efficiency within 0.003 %. The gaps testbench at fast without mismatch took 46.8 s against 61.3 s and gave -62.825 ns against -62.811 ns, and the wake testbench still reached ready after 18.00 us at tt, slow and fast (`signoff sim signoff/makara_lift.toml wake --corner tt`, and at slow and fast). A CI run with bypass in every testbench (commit c82c288) took 112.7 core-minutes against 148.7. Its output, efficiency, ready, gap and idle figures were within 0.15 % of the run before and its offsets in mV within 0.05 mV, with two exceptions. The stress figure at fast fell from 2.3448 V to 2.2022 V, because the kick onto the stack node of the counter's AND3 cell X_27_ was lost (`signoff sim signoff/makara_lift.toml stress --corner fast --at vdd=1.89`, with and without bypass). The powered-down current moved from 9.01 nA to 8.43 nA. Only the steady, wake, idle and gaps decks use bypass now, and the stress and powerdown decks do not. With that and the shorter steady deck below, the CI run of f9c1099 took 100.9 core-minutes and gave the stress figures and the powered-down current of the runs without bypass. Setting nrd and nrs to 0 in the generated schematics removed 548 of the equations but saved only 4 %, so the kit's default stays.

**Steady deck shortened.** The steady testbench ran 16 us and averaged over the last 8 cycles. It now runs 12 us and averages over 10 to 12 us, 3.5 us after RUN begins. In a run of the longer deck with both windows printed (not committed, slow, 1.71 V), vout_mean differed by 0.02 mV and efficiency read 68.08 % against 68.26 %. The counter still counts in both windows, so the sequencer's share of the input power depends on which bits toggle, and the shorter window reads the lower efficiency.

**Trapezoidal ringing in the whole circuit.** With trapezoidal integration, va and gp1 alternated by about 0.1 V from one time step to the next after each CKA edge at ff, which the gaps testbench read as a second gp1 edge 0.6 ns after the first, and the stacked node between MND1PA and MND1PB of the predriver swung below ground, which the stress testbench read as 2.74 V at tt. Every run now uses gear integration with KLU. The gaps testbench then gives 5.4 ns at ff and the predriver's stacked nodes no longer lead the stress figure.

**gp1 and gp2 kicked below VDD after SETTLE.** In the whole circuit at fast, the falling edge of each SETTLE pulse pulled va and vb back to VDD and, through the gate-drain capacitance of the gp inverters, took gp1 and gp2 about 0.15 V below VDD. Neither inverter device conducts there, so they stayed low for tens of us (gp1 -153 mV after SETTLE in the powerdown testbench at fast). Holding discharge through SETTLE cured gp1 but not gp2 (-106 mV), because discharge fell on the same clock edge as the last CKB pulse. discharge now comes from a flip-flop on the falling clock edge that covers DISCHARGE and SETTLE, so gd still holds MDP1 and MDP2 on when that pulse ends, and gp1 and gp2 stay within 39 mV of VDD (`signoff sim signoff/makara_lift.toml powerdown --corner fast`).

**Soft-start ramp model rejected at ss.** The four 0.42/8 um hvt PMOS of the timeout ramp stopped core_tb at the ss crossings, because the ss model gives pfet_01v8_hvt of that size a negative Pclm, which ngspice's model check treats as fatal. They are 0.5 um wide now.

**Stress log split by a note.** The load-range runs at 20 and 40 uA stopped with a garbled line, because ngspice wrote "Starting dynamic gmin stepping" to stderr unbuffered into the middle of a buffered result line of the same log. The stress script now keeps stdout and stderr in separate files and parses stdout alone, and still looks for errors in both.

**Hold latch set in the gaps bench.** The gaps testbench holds the sequencer's outputs as in READY and starts vout near its settled level. At ff the operating point put the clamp's hold latch in its set state, which it takes at power-up by design, so MH held vout near VDD and the edges were measured on a doubler fighting the clamp (vout 2.45 V). The testbench now starts with gh at vout and the latch cleared, as after RELEASE.

**Standard-cell transistors in the stress figure.** The kit's sky130_fd_sc_hd netlists carry no junction areas, so the stacked inner nodes of the sequencer's cells float in ngspice. One of them went from 1.89 V to -0.96 V in a single clock edge and stayed there, which read as 2.94 V across a NOR2 transistor. The sequencer was first simulated as copies of the kit's cells with estimated junction areas and 0.5 fF on every inner node. It is now simulated with the cells extracted by Magic from the kit's own layouts at build time (`scripts/extract_cells.tcl`), with real junction areas and node capacitance, and the stress figure counts every transistor.

**Real cell parasitics raise the terminal stress.** The extracted inner nodes of the cells are about 0.1 to 0.3 fF, smaller than the 0.5 fF estimate, and charge injection drives an isolated stack node 0.3 to 0.47 V beyond a rail. The stress run at fast and 1.89 V went from 2.185 V to 2.345 V. The worst pair is the top NMOS of the counter's AND3 stack at the first clock edge after power-up, when the unreset count bit clears. Every flip-flop reaches 2.15 to 2.20 V, because both PMOS of its master's clocked feedback stack turn off together at the falling clock edge and the node between them is kicked to about 2.19 V (`signoff sim signoff/makara_lift.toml stress --corner fast --at vdd=1.89`).

**Gap measure taken against the wrong reference.** The gaps testbench took each edge's 10 and 90 % points from the whole swing of its 250 ns window, so gp2 following vout up by 0.3 V after a clean edge read as a late edge (-62.81 ns at fast and 85 C). The testbench now writes its waveforms, and `scripts/gaps.tcl` measures gp1 and gp2 against vout and v1 and v2 against VDD. Each edge runs from the level the node held when its phase switched to the level where it settles against its rail or against ground. The same run now reads -86.65 ns at 0.951 us, from gp1's late rise to v1's fall, because edges are ordered by where they start and v1 begins to fall inside gp1's unfinished edge. At tt and at fast -20 C gp1 does not return to vout before CKA rises again, so the measure fails rather than read that kick as an edge. The same run still reads the overlap of design review R26 (gp1's late rise against gp2's fall, -45.46 ns, against -44.75 ns in the review) and that of R27 (gp1 starting to fall 0.33 to 0.43 ns after v1's rise ends in SOFT), so the new measure is not weaker than the old (`signoff sim signoff/makara_lift.toml gaps --corner fast --samples 0 --at temp=85` at commit bd7898d, before the delay cells were mended).

**Control files built twice.** `make core_tb` and `make build/crossings/core_tb.ff_hh_hot.log` started together both rebuilt build/blocks/core_tb.save.sp, and the second mv found no temporary file. The crossing run was started again once `make core_tb` had built the control files.

**Steady window inside SOFT.** After SOFT grew to 16 cycles, the steady testbench still averaged from 10 to 12 us, where the sequencer had just entered RUN and vout was still rising. It read 36.2 to 38.5 % at tt (`signoff sim signoff/makara_lift.toml steady --corner tt` on the integrated design, not committed). Both steady and idle now average from 14 to 16 us, about 3.5 us into RUN, and read 52.6 to 54.4 % and 29.0 uW at tt in the same kind of run.

**Power of the drawn core.** With the same phases and predriver at 10 uA and tt, the extracted lift_core draws 27.8 uA from VDD and its schematic 21.0 uA (copies of benches/core.sp with the core on its own supply, not committed). The idle testbench at tt reads 29.0 uW with the extracted core and 15.9 uW with `--schematic`. The devices of the two netlists match, and the extracted capacitance on the switching nodes is small (v1 2.0 pF in all, almost all of it to the bottom plates of its own capacitor). Over one cycle the extra charge comes at the plate edges (4.2 against 2.7 pC at the rise of branch 1 and 5.7 against 4.1 pC at its fall), and va peaks 60 mV lower in the extraction, 30 mV under vout while CKA is high. The cause was not found in the time taken, and the efficiency and idle power stay below nine tenths of their former margins (signoff/pending).

**Gaps testbench slow after the soft start.** Each gaps run took 3 to 4 minutes in the CI run of 86cfd42, against about 0.6 before, because the predriver grew from 124 to 408 transistors, most of whose nodes switch in every cycle, and the record from 9.45 to 12.45 us. The 0.5 ns tstep had also set the largest step. A copy of the run of mismatch sample 1 at fast, 85 C with chgtol at 1e-15 took 153 s with that limit and 113 s with a 2 ns limit, and read 2.8674 ns and 2.8716 ns (both at 2.6246 us, with 112 of 112 edges), so the deck now limits the step to 2 ns. The same sample read 3.6334 ns in the CI run with the default chgtol. In the CI run of 6a69135 with that limit, mismatch sample 5 at fast, -20 C gave no figure: in one step of about 1 ns at 7.8600 us, with plate 1 up and its latches closed, the step latch of group 1 went from VDD to VSS, the groups' gates followed and plate 1 fell 1 ns before CK1 did, so the measure found no edge after that phase switch. A copy of that run with the 0.5 ns limit, and another with the 2 ns limit and chgtol at 1e-16 (neither committed), keep the latch and plate 1 falls after CK1. chgtol at 1e-15 does not bound a latch node whose charge is split over several device capacitances, so the 2 ns limit is withdrawn and the deck steps at most 0.5 ns again.

**Steady testbench slow after the soft start.** Each steady run took 12 minutes in the CI run of 86cfd42, against about 2.4 before. A copy of the run at tt, 1.8 V with ngspice's rusage report (not committed) took 542 s for 30932 time points, 4259 of them rejected, and 108620 iterations, of which device evaluation took 355 s. The same copy with the schematic of lift_core took 489 s for 30872 points, so the extraction is not the cause. The deck's 1 ns tstep limits every step to 1 ns, which sets about 16000 of the points, and the rest fall at the clock and phase edges. With a 5 ns limit and the default chgtol the run took 330 s but read 43.36 % efficiency against 54.81 %, because closed latches of the predriver flipped, and with chgtol at 1e-15 the 1 ns, 5 ns and 20 ns limits read 54.59 %, 54.79 % and 55.19 % in 715, 568 and 636 s, with a varying number of runs beside each. No step limit is both faster and as close as that, so the steady, idle and wake decks keep theirs, and the cost stays with the predriver, whose 408 transistors (124 before the soft start) mostly switch in every cycle.

**CI stopped at its time limit.** `.ci/run` on a clean clone of 83d6247 took 2 h 1 min 33 s here, and its landing run was stopped at the CI limit of 120 minutes, during the checks of lift_core. Its faults check took 1866 s. signoff runs each of the three planted faults with 2 of the 8 cores (`-j 2` in each fault's command line), so the model fault's three corners ran two and then one, and `scripts/model.tcl` ran the seven simulations of a corner one after another, about 17 minutes a corner. The model testbench now runs its six ngspice decks of a corner side by side at nice 19, since none needs another's figures, and `make signoff` runs the checks of lift_core beside the macro's. `signoff sim signoff/makara_lift.toml model --corner fast` gave the same figures to the last digit in 6 min 14 s against 17 min 47 s, and the planted clamp fault read 1135.476 mV both ways. The CI run of d348955 took 1 h 43 min 37 s, with the faults check at 805 s and the spec check at 5384 s. The two stop_gaps runs, whose row comes last, still end the spec check about 6 minutes after every other run. A split into three parts was later tried only in a scratch copy (signoff/pending, ci_run_time).

**Gate capacitors on the predriver's latches did not make long steps safe.** The CI run of dd055fb took 3 h 23 min 42 s here, and the landing runs of 1d89b68 and e68b4d6, with the same code, were stopped at the CI limit, although the same testbenches had landed in 6533 s as d348955. Each deck's tstep also sets its largest step: 0.5 ns in gaps and stop_gaps, and 1 ns in steady, idle, wake, stress and the model's compare and wake decks. In a gaps run of dd055fb that fixed 22548 of its 36620 time points, in the quiet part of each half cycle. A longer step had let a closed latch of the predriver flip (Gaps testbench slow after the soft start, above), because the charge of the latch node, split over the charge states of the six small devices on it, stays below chgtol. Commits 07e40e7 and 7f062dd tried a cure. Each latch node of lift_predriver got a 0.42/2 um NMOS gate capacitor of about 7 fF, so that a flip would move about 9 fC, which the step control sees at chgtol 1e-15. The decks then bounded the step at 5 ns between edges, and stop_gaps at 2 ns. The model's compare, wake and load decks used device bypass, and stop_gaps ran in three parts side by side. Copies of CI decks on that predriver (not committed) read close to the CI run of dd055fb:
- gaps, sample 5 at fast, -20 C (the sample whose latch flipped in the CI run of 6a69135): all 113 edges, and 2.8553 ns against 3.1027 ns;
- gaps, sample 8 at 85 C, the least: 2.0580 ns against 2.1569 ns, or 2.1877 ns with chgtol 1e-16 on the old predriver;
- steady at tt, 1.8 V: 54.005 % and 3.541694 V against 53.810 % and 3.541687 V, in 1132 s, where a copy of the old deck beside it took 1400 s;
- wake at tt: ready after 18.0017 us, as before.

In a CI run of 07e40e7, stopped before its end, the stress testbench with 5 ns let the first synchroniser stage flip before its asynchronous set arrived when en fell, as in the CI run of 7b22824 (next entry). junction_forward_max_v read 0.3416 V at fast and 0.4347 V at tt, against 0.5528 V and 0.5870 V, so 7f062dd put that testbench back to 1 ns. The CI run of 7f062dd then lost one gaps run. In mismatch sample 11 at fast, -20 C, plate 2 fell at 9.1098 us in RUN, 1.2 ns before CK2 fell. The measure found no v2 edge after the phase switch at 9.1109 us, so drive_gap had no figure. This is the symptom of the latch flip in the run of 6a69135; the node that moved was not traced. The capacitors therefore did not make a 5 ns step safe in every sample, and the change was reverted. No CI run of a narrower change fitted in the time left. The CI run of 7f062dd was stopped before its faults check and before three of the six stop_gaps parts had ended. The figures of the runs that had ended stayed close to those of dd055fb:
- steady: efficiency 0.14 to 0.20 points higher and vout within 0.02 mV at the three points that were compared;
- wake: ready after 18.00 us at every corner;
- stress at 1 ns: terminal_max_v 2.3278, 2.3933 and 2.2538 V, junction_forward_max_v 0.5870, 0.6161 and 0.5528 V, and own_terminal_max_v 1.9830, 1.9973 and 1.9971 V at tt, slow and fast;
- model: vout_error_mv 0.194, 0.455 and 0.164;
- stop_gaps parts: 6.4617 ns and 6.6887 ns at 85 C, and 6.8892 ns at -20 C.

Its runs took 197.7 run-minutes for steady, 139.7 for gaps, 130.3 for stress, 98.0 for wake and 31.3 for the model, on a machine between the speeds of the runs of d348955 and dd055fb, against 268.5, 419.2, 183.9, 136.1 and 79.7 in the run of dd055fb. A scratch copy of 7f062dd with the gaps testbench back at 0.5 ns (`signoff sim signoff/makara_lift.toml gaps stop_gaps --corner fast -j 8`, not committed) gave all 40 gaps samples, least 2.0572 ns and 2.9828 ns for sample 11 at -20 C. In the same run the post script of stop_gaps part 1 at -20 C failed its coverage check, with a step of 0.258 ns between en falls at 2.359 and 2.618 ns after CKA rose, wider than the 0.25 ns it checks. The cause was not traced.

**First synchroniser stage flipped by the solver.** With the mend of ready above, the stress testbench at 1.89 V read junction_forward_max_v 0.5870 V at tt and 0.6156 V at slow, against 0.3411 V and 0.3783 V in the CI run of 7b22824, led by the first synchroniser stage X_92_ (`signoff sim signoff/makara_lift.toml stress --corner tt --at vdd=1.89`, and at slow). Copies of the tt stress deck that wrote the stage's inner nodes (not committed) showed why. When en falls at 29.1 us with clk high and the stage at 0, the asynchronous set turns off the bottom NMOS of the slave's feedback stack (X31) before the slave flips, and the fall of the inverted slave node then drives the stack node a_1296_47# to -0.587 V through the gate of X16. In the design before the mend (commit b37838d) the stage's master and slave flipped within one 0.26 ns time step at 29.1024 us, 0.9 ns before the set fell, with no device driving them, so the set found the stage already at 1 and the stack nodes went only to -0.315 V. The same two decks with chgtol at 1e-16 in place of 1e-15 give -0.5903 V for both designs at the same instant, and in both the stage flips only when the set falls. The kick is therefore the circuit's at every corner, and the figures of 0.3411 V and 0.3783 V at tt and slow came from a latch that the solver let flip, as the predriver's latches did before chgtol was lowered. The mend of ready changed the gate that drives the stage's D input, which changed the solver's steps there. The configuration keeps chgtol at 1e-15, and the row is listed in signoff/pending as missed at every corner.

## Layout of lift_core

**Plate groups shorted to v1.** In the first drawing of the soft-start core every row ended in met3 risers, and the met3 drops from the capacitor arrays crossed the tracks of the plate drivers. Where a driver's riser landed within a pad of a passing drop, the nets merged, and LVS found b1_1, b1_2, b1_3 and the small capacitors' bottom plates on v1. The lower row now rises in met4 and steps down to met3 only at its own track, and each of its devices is moved out along the row until its landings keep 0.9 um from every met3 line that passes their track. The top plates are joined by a met3 strap under the arrays and drop to v1 once, beyond the rows.

**VDD shorted to VSS.** The VSS ties of the outer guard ring were drawn after the lower row, so they were missing from that row's keep-clear list, and a VDD landing of the lower row sat on one of them. The ties are now placed before the lower row and listed with the other VSS risers.

**Met3 area at via3 landings.** A via3 pad of 0.45 um square (0.20 um2) under a met4 riser has no other met3 and fails the 0.24 um2 minimum area. Via3 pads are 0.5 um square.

**Met4 beside the small capacitors.** The met4 of a MIM top plate is wider than 3 um and needs 0.4 um to other met4, which the riser of the next capacitor's bottom plate missed with a 0.57 um gap between the plates. The small capacitors are 1.5 um apart.

**Met3 strap under the arrays.** The strap that joins the top plates was 1.3 um below the arrays, inside the 1.34 um from MIM to unrelated met3 and the 1.2 um from a bottom plate to met3. The arrays start 0.5 um higher.

**Hold ports without labels.** Once the hold-down devices were in the schematic, LVS stopped at the ports hold1_1 to hold2_3, which had no label in the layout. MHD1_1, MHD1_2 and MHD1_3 and their mirror are now drawn in the upper row beyond MP5, with their gates on tracks of their own that reach the cell edges. Their drains rise in met3 to the bottom plate tracks and are added to the lower row's keep-clear list. The upper row now sets the cell width, 179.0 um against 161.9 um before, and 192.5 um since the hold-downs were widened to 72, 60 and 38 um.

**Finger counts that LVS does not see.** MPU1_2 was drawn in two fingers of 3.5 um and MND1_3 in two of 2.75 um, where the schematic has one finger each (MPU1_2 changed for the negative u0 of the two-finger pfet_01v8_hvt bin at ff). LVS matched both, because netgen adds parallel widths, but the extracted netlist would have simulated the other model bin. Both are now drawn in one finger, and the finger count of every device in the script was compared with the schematic by hand.

## Model

**Leakage read negative after a discharge.** A run that discharged a boosted rail and then measured OFF read -132 nA at tt, because the top plates had started near vout and returned their charge to VDD. With the plates started at VDD it still read -0.22 nA. The leakage now comes from a run of its own that starts in OFF (0.286 nA at tt) and the discharge time constant from a 3 us run.

**ngspice's measure report read as a figure.** ngspice prints its own line for each measure (vout_mean = 3.58e+00 from=... to=...), and the first reader of the model script took it for a garbled figure and stopped the run. A number followed by a window is now skipped.

**A soft slip too small to see.** The first circuit fault tried for the model, the predriver's soft input wired to run, moved the mean output at 10 uA by only 4.65 mV at tt, well inside the 30 mV of the agreement row. The planted fault is the clamp's hold and release inputs swapped in lift_analog, which leaves MH on while the doubler runs and reads 1051.5 mV at tt.

## Schematics

**Inner nets lost their names.** The first redraw of lift_core and lift_clamp with wires netlisted va, vb, latched_n, hold_n and other inner nets as net1, net2 and so on, because a wire's lab attribute does not name a net in xschem. A label on each inner net fixed it, and a comparison of the sorted netlists before and after caught it.

**PMOS drain and source swapped.** The first redraw put VDD on the source pin of MPU1 and its kin, where the netlist had it on the drain. Netgen treats drain and source as interchangeable, so only a text comparison of the netlists showed it. The symbols are mirrored so that the netlist is unchanged.

## Open

**Terminal stress over 1.98 V in the whole circuit.** The first stress run at VDD 1.89 V gave 2.748 V at slow, led by the clamp's refresh PMOS MR and hold PMOS MH (findings R13 and R14). With the clamp mended its devices stay under 1.98 V in its block testbench (1.852 V). With every transistor counted and the estimated cell parasitics, the CI run of 5cfa3ba gave 2.298 V at tt, 2.338 V at slow and 2.185 V at fast, led by a stacked NMOS in a NOR3 cell. With the extracted cells the sequencer's flip-flops and three-input stacks lead, as described above, and the figures of the latest CI run are in the README. The row is listed in signoff/pending after three attempts. The transistors outside the standard cells are held to 1.98 V by a row of their own, own_terminal_stress. Before the delay cells and the predriver were mended (entries above), they reached 2.05 to 2.13 V in the delay cells and 2.00 to 2.02 V in the predriver in the CI run of d8dff84. After the mends the stress runs at commit ee1b9ff (`signoff sim signoff/makara_lift.toml stress --corner tt --at vdd=1.89`, and at slow and fast) give own_terminal_max_v 2.0095 V at tt, 1.9779 V at slow and 1.9789 V at fast, led at every corner by MN1 and MN2 of the extracted lift_core (gate to source, in soft start), which are the only devices over the bound. The mends cost about 1.3 uW of supply power, and the steady testbench at slow gives 64.21 to 66.59 % against 65.96 to 68.12 % in the CI run of d8dff84.

**Soft start against the drive gap and junction bias.** In SOFT, CKA is released when the bottom plate passes about 0.6 VDD, so gp1 falls while v1 is still rising through the weak pull-up, and the first stroke forward-biases MP1's drain against its n-well by 1.20 V (block testbench core_tb at tt). The same run shows MN1's drain 0.907 V below its p-well at VDD when the plate falls after a stroke, because each early stroke takes more than 0.35 V of C1's charge. A second attempt released CKA first and drove the plate with a mirrored current of about 60 uA until CKA fell, with the strong pull-up off and a timer holding the mode for about 5 us after soft. It brought the forward bias to 0.648 V in core_tb and 0.548 V in the stress run at fast, but at slow the mode did not end in time, and the steady testbench at 1.71 V gave 2.576 V and 19.8 %, so it was withdrawn. The gap stayed at -121 ns, set by gp2 following vout up through the hvt MP6. MP1 with its gate at VDD carries only 0.37 uA at 0.4 V of forward bias (`make mp1_forward_tb`). A third attempt (commit af0d9ba) added MT1 and MT2, deep n-well NMOS from v1 and v2 to vout gated by va and vb, released CKA at once in soft start, and made MP5 and MP6 standard-threshold and 4 um wide. In core_tb at tt MP1's drain fell to 0.731 V, but MN1's drain rose to 0.920 V, since a stroke now empties C1 into vout through MT1. The stress run at fast and 1.89 V, on the schematic of lift_core because its layout was not redrawn, gave 0.8905 V at MN1 and put 2.138 V across MPU1 and MPW1, and the gaps testbench at fast and 85 C without mismatch gave -64.77 ns against -62.81 ns for the circuit as built. It was withdrawn. Both rows are listed in signoff/pending after three attempts, with the analysis in doc/design.md.

**Plate sense power at the fast corner.** MH1P and MH2P, lvt 6/0.35 um, leak about 1.2 uA each at ff, 85 C with the plate up and 1.89 V across them (an operating point of the device alone, not committed). With the 100 fF capacitors and the current through each sense while its plate passes the trip point, idle power at ff_hh_hot went from 15.12 to 19.75 uW and efficiency at 10 uA from 70.75 to 64.94 % (core_tb at commits b670e48 and cbc0ed8). An lvt PMOS 0.5 um long leaks a tenth as much but trips about 0.1 V lower and, pulling up more slowly, let b_not_up go 0.10 to 0.12 V below VSS in the testbench of the sense alone. Neither was taken further.

**First synchroniser stage unknown in the model.** The asynchronous clear of en_meta was first a continuous assignment of reset_n AND en. In the model testbench en is low from time zero and the clock is stopped until en rises, so the clear went from x to 0 before the flip-flop's process waited on it, no edge was seen, and en_meta stayed unknown. The model never woke. The clear is now an always_comb, which runs once at time zero after every process has started.

**Three edges in one sensitivity list.** Writing the first stage with negedge reset_n and negedge en as separate asynchronous events stopped Yosys with "Multiple edge sensitive events found for this signal". The two are combined into one active-low clear.

**Disabled plates below VSS at ff.** While the enabled groups stroke the top plate, every disabled plate dipped 0.12 to 0.19 V below VSS at ff, which put 2.080 V between MPU2_1's gate and source at ff_hh_hot and 2.046 V at ff_hh_cold (core_tb at commit a924248). The dip is the enabled pull-downs' current through the hold-down and the group's own pull-down. Hold-downs of 72, 60 and 38 um, about 2.6 times the former widths, hold every disabled plate within 0.067 V of VSS at ff_hh_hot and 0.051 V at ff_hh_cold (commit ae577d2). They cost 1.13 points of efficiency at tt (70.03 % against 71.16 %), 0.91 at ff_hh_hot and 1.08 at ff_hh_cold, and 0.80 to 0.82 uW of idle power, with the refill sense and driver changes of the same commits. A weaker pull-down while any group is disabled would avoid that cost, but halved pull-downs made the plate of group 0 too slow (entry Narrower pull-downs against the disabled plates).

**Predriver outputs above VDD at ff.** With the disabled plates held, the terminal pairs over 1.98 V in core_tb come from predriver outputs that rise above VDD as their gates switch (commit ae577d2, cut-down copies of the crossing decks). up1_n3 and up2_n3 rise 0.080 V above VDD as strong_b turns the pull-up on, which with the plate 0.02 V below VSS gives 1.994 V on MPU2_3 at ff_hh_hot and 2.002 V on MPU1_3 at ff_hh_cold. kick1_n rises 0.124 V above VDD at the first bypass kick of k = 4 and gives 2.013 V on MKN1 at ff_hh_cold, where the same kick reached only 0.018 V above VDD at commit a924248. With reltol at 1e-4 the same copy at ff_hh_cold gives 2.006 V on MKN1 and 2.012 V on MPU1_3 and MPU2_3, so neither is an artefact of the solver. The cause of the larger kick was not found. Three changes were tried in the same cut-down copies only. With passa on the bottom NMOS of MKK1 and MKK2 instead of the one at the output, the late plate edge no longer couples onto kick1_n, which then stays within 0.055 V of VDD at ff_hh_cold (MKN1 1.945 V). With the PMOS of MS1B and MS2B halved to 2 um, so that strong_b rises more slowly, MPU2_3 reads 1.984 V at ff_hh_hot and 1.996 V at ff_hh_cold, which is not enough (the last two changes were made together in one run). Moving strong_b as well to the bottom NMOS of the group NANDs MGU gave 1.994 V and 2.000 V, no better, so the overshoot of up_n does not come through the NMOS at the output. None is taken, because core_tb was not rerun with them.

**Efficiency after the soft start.** core_tb gives 73.81 % at tt and 70.82 % at ff_hh_hot at commit 56cfefa, against 76.72 % and 74.06 % before the soft start, so 2.9 and 3.2 points are lost where 1.8 would keep nine tenths of the macro's margin. At tt the wider predriver takes 0.92 uW more and the hold-down devices load the group plates with 0.45 uW (section "Where the steady state loses power" of `doc/blocks.md`). The loss at ff_hh_hot was not broken down. With the plate senses (commit a924248) core_tb reads 71.16 % at tt, and with the wider hold-downs (commit ae577d2) 70.03 %.
