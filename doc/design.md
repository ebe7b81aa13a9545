# Makara-Lift design

## Power stage (lift_core)

Each branch holds a 40 pF flying capacitor (C1, C2: 22 cap_mim_m3_1 units of 30 x 30 um) whose top plate (v1, v2) moves between VDD and 2VDD while its bottom plate (b1, b2) is driven between VSS and VDD. MN1 and MN2 (deep n-well nfet_01v8, 8/0.15 um, p-well at VDD) refill the low plate from VDD, each gated by the opposite top plate. MP1 and MP2 (pfet_01v8, 10/0.15 um, n-well at vout) hand the charge of the high plate to vout. Their gates gp1 and gp2 come from inverters between vout and VDD whose inputs are the top plates va and vb of the 1 pF auxiliary capacitors CA and CB. The deep n-well pair MN3/MN4 precharges va and vb to VDD. The transfer scheme follows "A Fully Integrated Multistage Cross-Coupled Voltage Multiplier With No Reversion Power Loss in a Standard CMOS Process", Section II.A.

The bottom plates of C1 and C2 are driven by a 25 um pfet_01v8_hvt pull-up, a 10 um NMOS pull-down and a 0.42/2 um hvt weak pull-up used during soft start. The p-well to deep n-well junction is left out of the schematic because the kit's diode model gets a series resistance near 1e-11 Ohm at these areas, which spoils the supply current. The junction is reverse biased by vout - VDD.

## Predrivers (lift_predriver)

One path a phase turns ck1, ck2, cka and ckb into the gate drives of the final buffers. For C1 and C2 the pull-up and pull-down gates are driven apart, and a NOR pair with feedback from the final gate nets turns the pull-up on only after the pull-down is off and the other way round, so the final buffers carry no crowbar current. In normal operation the weak pull-up leads, the strong pull-up follows after a short ramp (a 1 um PMOS charging a 55 fF MIM), and CKA is held back until the bottom plate of its branch is above about 0.6 VDD.

Soft start changes the order of each stroke so that its charge is limited:

1. CKA passes at once, so gp1 falls to VDD while b1 is still held low.
2. About 5 ns later (a 0.42/1 um pull-down into a 4 x 4 um MIM) the pull-down lets go, and the 25 um pull-up mirrors a reference current set by a 5 um replica and a 0.42/8 um NMOS. With the weak pull-up this gives about 60 uA at tt. C1 now floats as a battery of VDD, v1 follows vout through MP1, and b1 rises at about 1.5 mV/ns.
3. The current stops when CKA falls, and the CKA seen by the power stage falls only after it has, so the plate never rises with gp1 high. b1 floats until CK1 falls.

The charge of a stroke is the plate current times the CKA width, about 12 pC at tt, so v1 goes no more than 0.3 V below VDD when the plate is pulled down. The strong pull-up never switches fully on in soft start. Soft start lasts while soft is high and for a tail after it (a 1.8 pF MIM charged through four 0.42/8 um hvt PMOS in series, cleared by soft), so that vout is within about 0.3 V of 2VDD before the first full-swing stroke.

Soft start does not remove the forward bias of MP1's drain on the first strokes. While vout is within about 0.3 V of VDD, gp1 can go no lower than VDD (MN5's drain sits in a p-well at VDD), and MP1 then needs its drain a threshold above vout to carry any current. The table gives the current into v1 (channel and junction) with gp1 and vout at VDD, from a DC sweep of MP1 alone.

| v1 - vout | tt, 27 C | ss, -20 C | ff, 85 C |
|---|---|---|---|
| 0.35 V | 0.13 uA | 3.3 nA | 3.4 uA |
| 0.40 V | 0.37 uA | 13 nA | 8.8 uA |
| 0.50 V | 3.4 uA | 0.17 uA | 41 uA |
| 0.60 V | 26 uA | 2.4 uA | 110 uA |

Lifting 100 pF by the first 0.3 V in a few us needs tens of uA, so no drive of the bottom plate can keep this junction under 0.4 V at the slow corner. A deep n-well NMOS from v1 to vout gated by va would carry it with a few mV across, because va reaches 2VDD while vout is near VDD. It would be off in normal operation (its gate is then only about 0.1 V above vout) and is left for a change of lift_core.

The rise of gp1 and gp2 back to vout is slow over the same part of soft start. MP5 and MP6 (hvt) pull it up with only vout - VDD on their gates, so while vout - VDD is between about 0.2 and 0.7 V the edge takes some 150 ns and overlaps the next edge of v1 or v2. This edge, and not the release of CKA, sets the least gap in soft start.


## Clock generator (lift_phases)

The bench clock passes two inverters (clkbuf). A cross-coupled NAND latch gives p1_n and p2_n, and two delay cells a branch give the copies P1d, P1dd, P2d and P2dd. Each side of the latch waits until the other side's second copy is low, so CK2 rises one delay after CK1 has fallen. Four delay cells are enough for the four delayed copies. CK1 = P1 or P1d and CKA = P1 and P1d, and likewise for the second branch.

The delay cell (lift_delay) is an inverter pair. The first inverter has minimum switches at the rails and long always-on devices on its output, loaded by a 4 x 4 um cap_mim_m3_1, which gives about 10 ns at tt and 8.3 ns at ff.

en low or reset_n low stops the latch at once, without clk. CK1 and CK2 pass a self-holding gate that keeps them high after a stop until P1d or P2d falls and low while the phases are stopped, so CKA and CKB always fall first. settle bypasses the stop and gives one CKA pulse while clkbuf is high and one CKB pulse while it is low, with CK1 and CK2 low.

## Sequencer (lift_sequencer)

The sequencer is synthesised by Yosys to sky130_fd_sc_hd cells (14 flip-flops and 25 gates) and converted to SPICE by `scripts/verilog_to_spice.tcl`. The state is held one flip-flop an output, so every output comes straight from a flip-flop. `release` and `soft` are keywords of SystemVerilog and are escaped names in the RTL.

| State | Outputs high | Next |
|---|---|---|
| STOP | none | DISCHARGE on the next clock; reset_n low forces STOP |
| DISCHARGE | discharge | SETTLE after 8 cycles, or at once when the synchronised en is high |
| SETTLE | settle | RELEASE if the synchronised en is high, else OFF |
| OFF | hold | RELEASE when the synchronised en is high |
| RELEASE | release | SOFT |
| SOFT | run, soft | RUN after 8 cycles; STOP when en is low |
| RUN | run | READY when the counter, started at SOFT entry, reaches 31; STOP when en is low |
| READY | run, ready | STOP when en is low |

ready is the registered ready ANDed with en, so en low clears it at once. ready rises 32 cycles after SOFT begins. en is synchronised by two flip-flops, which reset_n clears because DISCHARGE reads the synchronised en on the second edge after a reset. The 5-bit counter has no reset, to save leakage, and is cleared in every state that does not count.

## Output clamp (lift_clamp)

The hold device MH (pfet_01v8_hvt, n-well at vout) connects VDD to vout while its gate gh is low. While the doubler runs, gh is refreshed to vout every cycle through a PMOS gated by gp1. gh is pulled to 0 V through a deep n-well NMOS cascode whose lower node is the output of a VDD inverter. That inverter is driven by a hold latch, which powers up set, is set by hold in OFF and is cleared by release. reset_n and discharge do not reach it, so the rail stays held after power-up and after a reset in OFF, even with the clock stopped. At RELEASE a pfet_01v8_hvt with n-well at vout sets gh to VDD through its own level shifter (a deep n-well cascode on a release inverter, with a keeper), before the first pump edge.

The discharge device MD (deep n-well NMOS, 1/0.15 um) pulls vout to within 50 mV of VDD in the eight cycles of DISCHARGE, before hold pulls gh low. MDP1 and MDP2 (0.42/1 um NMOS, gated by gd) pull gp1 and gp2 to VDD in DISCHARGE, so the refresh PMOS and the PMOS transfer devices see no more than VDD through power-down. Its gate gd rests near VDD, restored by a cross-coupled deep n-well pair, and is lifted by 0.87 to 0.91 VDD through a 0.52 pF kick capacitor and a capacitive divider, which keeps every terminal pair under 1.98 V.

## Differences from the plan

| Plan | Built | Reason |
|---|---|---|
| six delay cells | four | the four delayed copies P1d, P1dd, P2d and P2dd need one cell each |
| STOP waits for the phases to stop | STOP lasts up to one clock edge | en low and reset_n low stop the phases directly within a few delays |
| DISCHARGE lasts 8 cycles | 8 cycles, left at once when en is high, and SETTLE goes to RELEASE when en is high | the first wake after a reset with the clock stopped must still give ready within 20 us |
| SETTLE pulses bring gp1 and gp2 to VDD | MDP1 and MDP2 in the clamp do it in DISCHARGE, and the SETTLE pulses also reach CA and CB | gp1 and gp2 floated about 0.5 V above VDD after a disable |
| GH pulled low only in OFF | pulled low by a hold latch that powers up set | the rail must be held after power-up and after a reset with the clock stopped |
| MH is pfet_01v8 | pfet_01v8_hvt | its threshold matches the refresh PMOS, so it cannot conduct vout back to VDD before gh is refreshed |
| MD gate bootstrapped to about 2VDD | lifted by 0.87 to 0.91 VDD | a full bootstrap left 1.95 V on MD |
| soft start: weak pull-up, CKA held back until the edge is complete | CKA first, then the plate on a mirrored current, with a tail of a few us after soft | the charge of a stroke must be limited, and the weak edge alone gave 1.2 V of junction forward bias |
