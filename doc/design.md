# Makara-Lift design

## Power stage (lift_core)

Each branch holds a flying capacitor of about 43.7 pF (C1, C2: 24 cap_mim_m3_1 units of 30 x 30 um) whose top plate (v1, v2) moves between VDD and 2VDD in RUN while its bottom plate is driven between VSS and VDD. The bottom plate is split into four groups of 3, 3, 6 and 12 units, each with its own pull-up and pull-down, so that soft start can drive a part of it (section Soft start). In RUN every group is driven. MN1 and MN2 (deep n-well nfet_01v8, 8/0.15 um, p-well at VDD) refill the low plate from VDD, each gated by the opposite top plate, and MR1 and MR2, whose gates are kicked once the plate is down, refill it before the opposite plate rises. MP1 and MP2 (pfet_01v8, 10/0.15 um, n-well at vout) hand the charge of the high plate to vout. Their gates gp1 and gp2 come from inverters between vout and VDD whose inputs are the top plates va and vb of the 1 pF auxiliary capacitors CA and CB. The deep n-well pair MN3/MN4 precharges va and vb to VDD. The transfer scheme follows "A Fully Integrated Multistage Cross-Coupled Voltage Multiplier With No Reversion Power Loss in a Standard CMOS Process", Section II.A.

The p-well to deep n-well junction is left out of the schematic because the kit's diode model gets a series resistance near 1e-11 Ohm at these areas, which spoils the supply current. The junction is reverse biased by vout - VDD, except at the bypass devices MB1 and MB2, whose p-well is their drain and is forward biased by at most the gap of a soft-start stroke.

## Predrivers (lift_predriver)

One path a phase turns ck1, ck2, cka and ckb into the gate drives of the final buffers. For C1 and C2 the pull-up and pull-down gates are driven apart, and a NOR pair with feedback from the final gate nets of group 0 turns the pull-up on only after the pull-down is off and the other way round, so the final buffers carry no crowbar current. The gates of groups 1 to 3 come from NANDs of the same nets and the group's latched enable. A plate rises only once the other branch's plate is below about 0.3 VDD, and CKA and CKB pass only once their plate is near 0.9 VDD, because the disabled groups slow both plate edges in soft start. The step and bypass inputs are latched per branch while the plate is held down. The section Soft start gives the parts and their reasons.

The weak pull-up and the timeout ramp of the first soft start are removed. Their history, and the measurements that showed why no drive of an undivided bottom plate could keep the junctions within 0.4 V, are in doc/failures.md.

## Soft start

The soft start sets the stroke by capacitor ratio and clock count. It replaces a weak-first plate edge, a timeout ramp and a plate-level release of CKA at about 0.6 VDD, which did not keep the junctions, the gate drives or MN1 and MN2 within their limits while the rail woke (design review R26, R27 and R29). It follows the scheme of R29 with the changes listed at its end. The plan below was reviewed before it was built (doc/design_review.rst, Review of the soft-start plan), and the tables give the circuit as built.

### Principle

Each flying capacitor is split at its bottom plate into four groups of 3, 3, 6 and 12 units of 30 x 30 um (24 units, about 43.7 pF, against 22 before). Group 0 is driven on every stroke. Groups 1, 2 and 3 are driven only when their enable is high and are otherwise held at VSS. The top plate therefore moves by k VDD / 8 on a stroke, with k = 1 + e1 + 2 e2 + 4 e3, and the rest of the capacitor, held at VSS, is the divider. The sequencer sets the enables from its count, k = count[3:1] + 1, through a SOFT state that lasts 16 cycles, so k steps from 1 to 8 and holds each value for two cycles (four strokes). The last two SOFT cycles already run with k = 8, so the step at RUN entry is zero.

While k is 4 or less (count below 8) CKA and CKB are held low, so gp1 and gp2 have no edge, and the charge of each stroke reaches vout through a bypass device whose gate has its own auxiliary node. From count 8 on, CKA and CKB pulse as in RUN and MP1 and MP2 carry the charge. At that point vout is about 1.45 VDD, where MP5 and MP6 pull gp1 and gp2 back to vout within one delay at the fast corner.

A refill device from VDD to each top plate has its gate kicked by 0.75 VDD once that plate's bottom is down, so the plate is back at VDD before the opposite plate rises. The kick is enabled only while run is high. MN1 and MN2 alone, gated by the opposite top plate, could not refill in soft start, because that plate reaches only VDD + k VDD / 8.

### Hand calculation

s = VDD / 8, C1 = 43.7 pF, CL = 100 pF, a = C1 / (C1 + CL) = 0.304. A stroke closes a fraction a of the gap between the raised plate and vout. Four strokes a level leave (1 - a)^4 = 0.235 of it, so the lag L at the start of a level obeys L = 0.235 (L + s) and L = 0.307 s. Unloaded, the largest gap at a stroke is s + L, and after the stroke the plate falls to VDD - (1 - a)(s + L).

| Quantity | ss, 1.71 V, -20 C | ff, 1.89 V, 85 C | Limit |
|---|---|---|---|
| step s | 0.214 V | 0.236 V | |
| gap at a stroke, s + L (MP1 drain, bypass source against vout), unloaded | 0.28 V | 0.31 V | 0.4 V forward |
| the same at 10 uA, with 25 mV of droop a half cycle | 0.36 V | 0.39 V | none at 10 uA |
| plate below VDD after a stroke, 0.696 (s + L) (MN1, refill source) | 0.195 V | 0.215 V | 0.4 V forward |
| vout at the end of k = 4, VDD + 4 s - L | 2.50 V | 2.76 V | |
| bypass gate, VDD (1 + 0.88) | 3.21 V | 3.55 V | |
| bypass Vgs at the end of k = 4 | 0.71 V | 0.79 V | |
| bypass Vgs at k = 1 (vout at VDD), kick 0.97 VDD with half the parasitic | 1.66 V | 1.83 V | 1.98 V |
| refill gate, 1.75 VDD | 2.99 V | 3.31 V | |
| refill Vgs with the plate 0.215 V below VDD | 1.48 V | 1.63 V | 1.98 V |
| MP5 Vsg at the first CKA pulse (count 8) | 0.79 V | 0.87 V | |

Charge per stroke is at most C1 CL / (C1 + CL) (s + L) = 30.4 pF x 0.31 V = 9.4 pC. Single-device operating points (sky130 models, Vds 0.1 V, body tied to drain) give the bypass in nfet_01v8_lvt 4/0.15 28 uA at ss, 1.71 V, -20 C with vout at 2.5 V and gate at 3.25 V, and nfet_01v8 of the same size 8 uA. At 8 um the lvt device is about 1.8 kOhm there, a time constant of 55 ns against the series 30 pF, four within the 220 ns of a CKA window. With the body at VDD instead of at the drain the nfet_01v8 gives 0.23 uA, which is why R29 found the bypass stopping near 2.5 V. The lvt bypass leaks 10 nA at 4 um (ff, 85 C, Vgs 0.05 V, Vds 1.89 V) once RUN begins.

MP5 in pfet_01v8 4/0.15, gate at VDD, Vsd 0.3 V, gives about 50 uA at ff, 85 C, 1.89 V with vout at 2.76 V, so gp1 (about 66 fF) returns to vout in 1 to 2 ns. At ss, -20 C, 1.71 V with vout at 2.5 V it gives 0.28 uA (1.7 uA at 2.6 V, 28 uA at 2.8 V), so at that corner gp1 takes far longer than one delay to return after the first CKA pulses. The drive-gap row is held at the fast corner only, and at slow the cost is charge that MP1 carries back from vout until gp1 is up. MP5 in pfet_01v8 4/0.15 with va 80 mV below vout leaks 0.32 uA at ff, 85 C. va rests above vout while CKA is high at 10 uA, so the leak is smaller in use, and the efficiency run shows it.

The refill device, nfet_01v8 4/0.15 with gate at 1.75 VDD, has about 300 Ohm at ss, -20 C (190 uA for 2 um at Vgs 1.39 V, Vds 0.11 V), a time constant of 13 ns on C1. At ff the device is stronger still, and the estimate puts the plate within about 50 mV of VDD one delay (9.5 ns) after its fall, when the opposite plate starts to rise, so MN1 would see about VDD + 0.05 V = 1.94 V. core_tb must confirm this figure. The estimate of 28 fF on nr1 was too high. MR1 and MS1 put about 6 fF there in core_tb, so CR1 is 3 x 3 um (about 21 fF) and the kick is about 0.75 VDD, which puts the refill gate near 1.75 VDD. At 3.5 x 3.5 um the kick reached 0.85 VDD at ff, 1.89 V, -20 C, and MR1 saw 1.998 V from gate to drain at 10 uA. In early soft start nr1 rests about 0.2 V above VDD between kicks, because MS1, gated by v1 at VDD + k VDD / 8, cannot pull it down, so the kick must stay small.

### Devices of lift_core, per branch (branch 2 mirrors branch 1)

| Device | Type and size | Connection | Reason |
|---|---|---|---|
| C1 groups 0, 1, 2, 3 | cap_mim_m3_1 30 x 30, 3, 3, 6 and 12 units | v1 to b1, b1_1, b1_2, b1_3 | k / 8 of the plate moves |
| MPU1_0 .. MPU1_3 | pfet_01v8_hvt, 3.5, 3.5, 7 and 14 um, L 0.15 | VDD to the group's bottom plate, gate up1_n0 .. up1_n3 | the former 25 um over 22 units, scaled to each group |
| MND1_0 .. MND1_3 | nfet_01v8, 1.4, 1.4, 2.8 and 5.5 um, L 0.15 | group's bottom plate to VSS, gate down1_0 .. down1_3 | the former 10 um scaled the same way |
| MP1, MN1, MN3, MN5, CA, MPA, MNA | unchanged | unchanged | steady state as before |
| MP5 | pfet_01v8 4/0.15, n-well at vout | vout to gp1, gate va | pulls gp1 to vout within one delay at vout - VDD = 0.45 VDD, fast corner |
| MB1 | nfet_01v8_lvt 8/0.15, own deep n-well at vout, body at v1 | v1 to vout, gate nb1 | bypass for k up to 4, body at the drain to remove the body effect |
| CN1 | cap_mim_m3_1 15 x 15 um (about 0.45 pF) | nb1 to kb1 | kicks nb1 by 0.88 VDD against 60 fF on nb1, so the bypass still conducts at k = 4 with twice the estimated parasitic |
| MKP1, MKN1 | pfet_01v8_hvt 1/0.15, nfet_01v8 2/0.15 | inverter, kick1_n to kb1 | drives CN1; MKN1 holds kb1 while MQ1 pulls nb1 back to VDD through CN1 |
| MQ1 | deep n-well nfet_01v8 0.42/0.15, p-well at VDD | VDD to nb1, gate nb2 | restores nb1 to VDD, cross-coupled with MQ2 as MN3 is with MN4 |
| MR1 | deep n-well nfet_01v8 4/0.15, p-well at VDD | VDD to v1, gate nr1 | refill, kicked while plate 1 is pulled down |
| CR1 | cap_mim_m3_1 3 x 3 um (about 21 fF) | nr1 to kr1 | kicks nr1 by about 0.75 VDD against the 6 fF that MR1 and MS1 put on nr1, small enough to keep MR1's gate within 1.98 V of v1 |
| MRKP1, MRKN1 | pfet_01v8_hvt 0.5/0.15, nfet_01v8 2/0.15 | inverter, refill1_n to kr1 | drives CR1; MRKN1 holds kr1 while MS1 pulls nr1 back to VDD through CR1 |
| MS1 | deep n-well nfet_01v8 0.42/0.15, p-well at VDD | VDD to nr1, gate v1 | restores nr1 to VDD while plate 1 is high |
| MHD1_1, MHD1_2, MHD1_3 | nfet_01v8, 72, 60 and 38 um in 6 um fingers, L 0.15 | group's bottom plate to VSS, gate hold1_1 .. hold1_3 | holds a disabled group's plate within 0.067 V of VSS at ff while the enabled groups stroke the top plate |
| MPW1 | removed | | the stroke is bounded by capacitor ratio, so no weak-first edge is needed |

nr1 is restored by a device gated by v1 and not by a cross-coupled pair, because both plates are down together in every nonoverlap interval and a cross-coupled pair would then discharge both kicked nodes. The kick must therefore land only once v1 is near VDD, or MS1, still on, empties nr1 (222 uA at ff, 1.89 V, 85 C with v1 at 2VDD), and nr1 then falls to 0.25 VDD when the kick ends. refill1_n is low only while the pull-down of group 0 is on, b1 is below a low trip point and run is high. It rises with the pull-down's enable, several gates before the pull-up turns on, so MR1 is off before v1 rises. In OFF the kick is low, so nr1 rests at VDD and is not thrown below VDD at the next wake. The bypass nodes nb1 and nb2 are kicked only by CKA and CKB in SOFT, which are never high together, so a cross-coupled pair is used there.

A disabled group's pull-down alone cannot hold its plate. The charge that the enabled groups move through the top plate flows through the disabled groups to VSS, with the same current as in the enabled pull-downs, so a disabled 1.4 um pull-down against 9.7 um of enabled ones let b2_1 fall to -1.29 V at tt (core_tb). The dip is set by the enabled pull-downs, in saturation, against the hold-down and the group's own pull-down, in their linear region, so it follows the ratio of the enabled pull-down width to the holding width. At ff, 1.89 V, 85 C it is about 0.5 to 0.6 V times that ratio (0.19 V at 0.33 and 0.067 V at 0.13 in core_tb). A dip of 0.09 V puts 1.98 V on every device of the group whose gate is at VDD (its pull-up, its pull-down and the hold-down itself), so each group is held at a ratio near 0.13, in the case where it faces the most enabled units.

| Group | Case | Enabled pull-down | Own pull-down | Hold-down | Ratio |
|---|---|---|---|---|---|
| 1 | k = 7, 21 units enabled | 9.7 um | 1.4 um | 72 um | 0.13 |
| 2 | k = 6, 18 units enabled | 8.3 um | 2.8 um | 60 um | 0.13 |
| 3 | k = 4, 12 units enabled | 5.6 um | 5.5 um | 38 um | 0.13 |

The hold-downs were first 28, 22 and 12 um (a ratio of 0.33), which let b2_1 dip 0.19 V at ff, 1.89 V, 85 C. Their gates change only while the plate of group 0 is held down below the refill trip point, so they draw no gate power in RUN. Their drains still load the group plates, which swing every stroke. A weaker pull-down while any group is disabled would cure the dip without that load, but halved pull-downs let the plate of group 0 take 20 ns to fall in soft start, and the hold-downs then engaged on plates still 0.25 V up (Design failures, section Predrivers and power stage). The step latches open as the plate starts to fall, and a hold-down released then let a newly enabled plate fall 0.98 V below VSS, which is why the enable of the hold-down is latched a second time. The overlap capacitance of a wide hold-down couples each fall of its enabled plate onto its gate, so the NMOS of each hold-down driver (MHB1_1 .. MHB2_3 in lift_predriver) is a thirtieth of its hold-down (2.4, 2 and 1.3 um).

The table gives core_tb before and after the wider hold-downs, CR1 and CR2 at 3 x 3 um and the shorter refill sense PMOS, on the schematic. Before is commit a924248, after is commit ae577d2 (`make core_tb`, `make build/crossings/core_tb.ff_hh_hot.log` and `core_tb.ff_hh_cold.log`).

| Figure | tt | ff_hh_hot | ff_hh_cold |
|---|---|---|---|
| `efficiency_pct` at 10 uA, before | 71.16 | 64.95 | 70.28 |
| `efficiency_pct` at 10 uA, after | 70.03 | 64.04 | 69.20 |
| `idle_power_uw`, before | 13.83 | 19.73 | 15.31 |
| `idle_power_uw`, after | 14.63 | 20.55 | 16.13 |
| `terminal_max_v_soft`, `_soft_load` (V), before | 1.958, 1.958 (MND2_1 gd) | 2.080, 2.080 (MPU2_1 gs) | 2.046, 2.046 (MPU2_1 gs) |
| `terminal_max_v_soft`, `_soft_load` (V), after | 1.923, 1.923 (MKN2 gs) | 1.994, 1.994 (MPU2_3 gs) | 2.013, 2.013 (MKN1 gs) |
| `junction_forward_max_v_soft`, `_soft_load` (V), before | 0.296, 0.362 (MP1 d) | 0.311, 0.365 (MP1 d) | 0.310, 0.365 (MP1 d) |
| `junction_forward_max_v_soft`, `_soft_load` (V), after | 0.296, 0.363 (MP1 d) | 0.311, 0.365 (MP1 d) | 0.310, 0.365 (MP1 d) |

Copies of the two ff decks cut down to the unloaded soft-start instance, with measures of their own, show what is left (runs at commits a924248 and ae577d2, not committed). Every disabled plate now stays within 0.064 to 0.067 V of VSS at ff_hh_hot and 0.046 to 0.051 V at ff_hh_cold (0.117 to 0.135 V there before), the hold gates within 0.067 V, b1_down and b2_down within 0.062 V at ff_hh_hot and 0.076 V at ff_hh_cold (0.137 V before), and MR1's gate to drain reads 1.932 V unloaded at ff_hh_cold (1.955 V before). The loaded instance was not measured separately. The pairs over 1.98 V are now set by the predriver's outputs rising above VDD as their gates switch. up1_n3 and up2_n3 rise 0.080 V above VDD when strong_b turns the pull-up on, which with the plate 0.02 V below VSS puts 1.994 V on MPU2_3 at ff_hh_hot and 2.002 V on MPU1_3 at ff_hh_cold. kick1_n rises 0.124 V above VDD at one bypass kick (3.530 us, the first stroke of k = 4) and puts 2.013 V on MKN1 at ff_hh_cold, where the same kick reached 0.018 V above VDD at commit a924248. The cause of that difference was not found.

Ports of lift_core: VDD, VSS, vout, up1_n0 .. up1_n3, down1_0 .. down1_3, up2_n0 .. up2_n3, down2_0 .. down2_3, cka_n, ckb_n, kick1_n, kick2_n, refill1_n, refill2_n, hold1_1 .. hold1_3, hold2_1 .. hold2_3 (inputs), v1, v2, gp1, gp2, b1, b2 (outputs, b1 and b2 the bottom plates of group 0).

### lift_predriver

| Part | Change |
|---|---|
| weak pull-up, timeout ramp, plate-high sense (MW, MR stack, CR, MS A oai21, MH, MHC) | removed, and the strong path becomes an inverter chain from up_on_raw |
| group 0 | final inverters sized for 3.5 um and 1.4 um |
| groups 1 to 3 | up_n of the group = NAND(strong_b, enable), down of the group = NAND(down_on_n, enable), sized for the group's buffers |
| step and bypass latches | four D latches a branch, transparent while down_on of the branch is high, holding while ck is high |
| auxiliary output | cka_n = NAND3(pass, cka, not bypass) as before, with the third input, kick1_n = NAND3(pass, cka, bypass) |
| refill output | refill1_n = NAND3(down_on, b1 below about 0.25 VDD, run), the trip point set by a skewed inverter on b1 (MT1, NMOS 2.8/0.15 um, PMOS 0.42/1.2 um, 35 fF on b1_down) |
| hold-down output | hold1_1 .. hold1_3, the inverse of each group's enable, latched again while down_on is high and b1 is below the refill trip point |
| interlock | the groups' NANDs are sized so that no group's gate switches later than group 0's, whose gates feed the interlock, since a disabled group's gates cannot |
| auxiliary release | cka_n and ckb_n pass only once a second plate sense (MH1, MH2) sees the plate of group 0 above about 0.8 to 0.9 VDD, through MQH, a NAND of ck_p and the sense; the bypass kick keeps the sense MK near 0.6 VDD |
| pull-up wait | the pull-up NOR of a branch takes a NAND (MW1, MW2) of its ck_p and the other branch's refill sense in place of ck_n, so a plate rises only once the other plate is below about 0.3 VDD |

The disabled groups, held at VSS, slow both plate edges in SOFT. From count 8 the top plate takes about 8 ns to rise, against about 6 ns from CK1 to CKA, and at k = 1 and 2 a plate takes about 10 ns to fall through group 0's pull-down alone, longer than the nonoverlap of the phases. Both read as negative drive gaps at fast (doc/failures.md), and the auxiliary release and the pull-up wait mend them. MH1 is an lvt PMOS of 6/0.35 um against an NMOS of 0.42/4 um and trips at 1.49 V at ff, -20 C and 1.67 V at ff, 85 C. A 100 fF gate capacitor on its output, discharged by the weak NMOS, holds CKA a few ns longer, which the cold end needs, and keeps the output within the rails when the plate falls in a fraction of a ns. The PMOS is lvt because no hvt or standard device reaches that trip point, and it adds no leakage when the phases stop, since the plate then rests at VSS. The kick stays on MK, because a late kick pulled the first stroke's plate back before it had settled. The pull-up wait reuses the refill sense, whose slow rise already gives the margin.

The gaps testbench at fast without mismatch, on the schematic of lift_predriver, reads the figures below.

| Temperature | min_gap_ns | Least pair | Plate rise to gp fall, SOFT | min_gap_run_ns |
|---|---|---|---|---|
| 85 C | 3.63 | v2 fall (4.6142 to 4.6209 us), then v1 rise from 4.6245 us | 9.02 to 9.40 ns | 8.63 |
| -20 C | 3.43 | v2 fall (2.6128 to 2.6206 us), then v1 rise from 2.6241 us | 5.79 to 6.88 ns | 6.86 |

Before the change the run at 85 C read -2.46 ns, and 5.09 ns in RUN. The runs are `signoff sim signoff/makara_lift.toml gaps --corner fast --samples 0 --at temp=85` and `--at temp=-20` at commit cbc0ed8. The row's 20 mismatch samples at each temperature were not run. In RUN the release of the sense now comes after CKA, so a gp edge follows its plate by 9.36 to 9.42 ns at 85 C and 6.86 to 6.88 ns at -20 C instead of about 5 ns, which makes each CKA pulse in RUN up to about 4 ns shorter.

core_tb at the same commit gives the figures below (`make core_tb` for tt, `make build/crossings/core_tb.ff_hh_hot.log` and `core_tb.ff_hh_cold.log`). Figures in brackets are from commit b670e48, as doc/crossings.md gives them.

| Figure | tt | ff_hh_hot | ff_hh_cold |
|---|---|---|---|
| `efficiency_pct` at 10 uA | 71.28 (71.45 before) | 64.94 (70.75) | 70.35 (73.06) |
| `idle_power_uw` | 13.76 (13.64) | 19.75 (15.12) | 15.27 (13.31) |
| `terminal_max_v_soft`, `_soft_load` (V) | 1.958 (MND2_1 gd), 1.967 (MR1 gd) | 2.079 (MPU2_1 gs), 2.079 | 2.047 (MPU2_1 gs), 2.060 (MR1 gd) |
| `junction_forward_max_v_soft`, `_soft_load` (V) | 0.297, 0.362 (MP1 d) | 0.311, 0.365 (MP1 d) | 0.310, 0.365 (MP1 d) |

At commit cbc0ed8 the worst terminal pairs at the fast crossings were in lift_core, as before. A copy of the ff_hh_hot deck that measures the predriver's devices alone (not committed) gives 2.009 V on MW2PB, gate to drain, with b1_down 0.119 V below VSS as the plate falls, and 0.119 V of forward bias on MT1N's drain. MPD1PB, gated by b1_down before this change, reaches the same 2.009 V. The shorter PMOS of MT1 and MT2 (devices of lift_core above) has since brought b1_down within 0.062 V of VSS there. The sense output b_not_up is not the worst node. MH1P and MH2P leak about 1.2 uA each at ff, 85 C while their plate is up, which with the 100 fF capacitors and the current through each sense while its plate passes the trip point costs about 4.6 uW at ff_hh_hot (doc/failures.md).

A latched enable changes only while its plate is held down, when both NANDs of every group give pull-up off and pull-down on whatever the enable is. A reset or en falling in SOFT therefore cannot move a plate mid-stroke, and the latches hold until the plate is down.

Ports of lift_predriver: VDD, VSS, ck1, ck2, cka, ckb, run, step0, step1, step2, bypass, b1, b2 (inputs), the up, down, kick, refill and hold ports of lift_core above, cka_n and ckb_n (outputs).

### lift_sequencer

| Change | Detail |
|---|---|
| SOFT | 16 cycles (counts 0 to 15), then RUN; ready stays at count 31, 32 cycles after SOFT begins |
| output soft | replaced by step[2:0] and bypass |
| step[2:0] | count[3:1] in SOFT, 3'b111 otherwise |
| bypass | high in SOFT while count[3] is low |
| en low | an en low pulse shorter than the synchroniser's latency still ends SOFT, RUN or READY, through a flag set asynchronously when en falls, so SOFT always restarts at count 0 after the phases have stopped |

Both change only at the rising clock edge. The phase of branch 1 rises two delays after that edge and branch 2 is still high for one delay after it, so the predriver's latches are needed for branch 2 and harmless for branch 1.

### lift_clamp

MR, which refreshes gh to vout, is gated by VDD instead of gp1 and becomes pfet_01v8 0.42/0.15. Without gp1 pulses in early SOFT gh would stay at VDD, and MH would conduct vout back to VDD once vout - VDD exceeds its threshold near k = 4. With its gate at VDD, MR holds gh within its own threshold of vout, below MH's (hvt, 0.5 um).

### lift_phases

No change.

### Differences from R29

| R29 | Built | Reason |
|---|---|---|
| 8 segments of 3 units | 4 groups of 1, 1, 2 and 4 segments | the same ratio with half the drivers and wires |
| bypass p-well at VDD | p-well at v1 | the body effect stops a VDD p-well bypass near 2.5 V at ss, 1.71 V, -20 C |
| refill gate kicked 0.75 VDD | kicked once the bottom of group 0 is down, while run is high | the plate is refilled in the nonoverlap interval, before the opposite plate lifts MN1's gate |
| weak-first plate edge through SOFT and the first RUN cycles | strong edge only, with CKA and CKB released by a plate sense near 0.9 VDD | the stroke is bounded by ratio whatever the edge rate, and the divider of the disabled groups slows the edge past the delay from CK1 to CKA (R27) |
| soft latched per branch while ck is low | step and bypass latched per branch while the pull-down is on | the pull-down is on only once the pull-up is off |

### Cases to check

The weakest device at each end of the ranges (bypass and MP5 at ss, 1.71 V, -20 C, stress and leakage at ff, 1.89 V, 85 C), the step at RUN entry, en falling and a reset at each soft step, and power-down leakage. The blocks are checked by core_tb at tt and at the crossings (ss 1.71 V -20 C, ss 1.71 V 85 C, ff 1.89 V 85 C, ff 1.89 V -20 C, ff 1.71 V 85 C) and the macro by its rows.

## Clock generator (lift_phases)

The testbench clock passes two inverters (clkbuf). A cross-coupled NAND latch gives p1_n and p2_n, and two delay cells a branch give the copies P1d, P1dd, P2d and P2dd. Each side of the latch waits until the other side's second copy is low, so CK2 rises one delay after CK1 has fallen. Four delay cells are enough for the four delayed copies. CK1 = P1 or P1d and CKA = P1 and P1d, and likewise for the second branch.

The delay cell (lift_delay) is an inverter pair. The first inverter has minimum switches at the rails and always-on devices on its output (PMOS 0.8 um, NMOS 3.15 um long), loaded by a 5.6 x 5.6 um cap_mim_m3_1 of about 66 fF. When the input rises, the long NMOS draws part of its new channel charge from the output node, and at a given delay the rise this gives that node grows with the square of the device length, so the long devices are kept short and the capacitor large. The second inverter's MN2 (0.84/1 um) and a PMOS gate capacitor on the output hold the output at VSS against the Miller charge of the phase gates it drives. The delay in place is 10.6 ns at tt and 9.5 to 15.2 ns over the crossings of doc/crossings.md.

en low or reset_n low stops the latch at once, without clk, through the NAND halt and the enable of the latch inputs. enable_n also passes two delay cells of the chains' kind (stop1 and stop2), and two NORs give window1, high from the fall of enable until stop1 rises, and window2, high until stop2 rises. The last gate of CKA is a NAND of cka_n and a keeper NAND of cka and window1, so a CKA pulse that has started when enable falls stays high until window1 ends, one delay later, wherever in the pulse the stop comes. A CKA pulse that has not started by then never starts, because P1 is already low. CK1 and CK2 pass a self-holding gate that keeps them high after a stop until P1d or P2d falls and low while the phases are stopped, and a keeper on window2 holds a started CK1 or CK2 high until two delays after the stop. CKA and CKB therefore fall first, one delay before CK1 and CK2, whatever the timing of en or reset_n, and a stop leaves no phase pulse shorter than one delay, apart from the two cases below. The second branch is built the same way. settle bypasses the stop and gives one CKA pulse while clkbuf is high and one CKB pulse while it is low, with CK1 and CK2 low, and the windows hold the pulse that is running when settle falls.

An en low pulse shorter than about one delay ends the windows early, so the held pulse can still be cut when en returns before the latch has restarted. That case fails drive_gap, because the gate-drive edges can then come under 1 ns apart. The circuit does not handle it, and the datasheet's timing table gives a least low time of en and of reset_n instead. A stop that comes within a gate delay of a normal fall of CKA can find the keeper half set, and the outcome then rests on the keeper's own resolution. In the gaps testbench en and clk fall together, and by the gate count of the two paths window1 rises ahead of the normal fall of CKA there, so CKA is held. No testbench of the project runs either case.

### Stop timing

The testbench stop_gaps (`benches/stop_gaps.sp`, row stop_gap) runs lift_analog at the fast corner with the extracted lift_core, 10 uA and 100 pF on vout, and clk, en and reset_n each through 1 kOhm with 5 ns edges. The sequencer's outputs are driven through a wake as in the gaps testbench and then held as in RUN. From 9.6 us en falls once after every clock edge, 0.22 ns later in its cycle each time, from 0.7 ns before CKA or CKB rises to about 6.5 ns after, and rises 70 ns later while the clock has not changed. reset_n then does the same at 0.9 ns steps. The rises of CKA and CKB are fitted to the temperature of the run, because they come about 3.5 ns later at 85 C than at -20 C. The post script `scripts/stop_gaps.tcl` takes every move of v1, gp1, v2 and gp2 that follows a switch of its own phase as an edge, including a runt, reads the least gap between any two edges after 9.5 us, and fails a run whose falls do not cover 0.25 to 6 ns after each phase's rise in steps of at most 0.25 ns (reset_n 1 to 6 ns in steps of 1 ns). Only nominal devices are run.

The runs are `signoff sim signoff/makara_lift.toml stop_gaps --corner fast --at temp=85` and `--at temp=-20`, once each, at commit 0252d97 before the stop windows and on the circuit as built.

| Figure | 85 C, before | 85 C, as built | -20 C, before | -20 C, as built |
|---|---|---|---|---|
| min_gap_ns, least gap after 9.5 us | 0.4345 ns | 6.419 ns | 0.5544 ns | 6.887 ns |
| where | gp1's fall to its rise, reset_n 2.92 ns after CKA rose | gp2's fall to its rise, en 0.7 ns before CKB rose | gp1's fall to its rise, en 0.19 ns after CKA rose | v2's rise to gp2's fall in a normal period |
| least gap for falls 0.15 to 6.6 ns after a rise | 0.4345 ns | 7.334 ns | 0.5544 ns | 6.894 ns |

Before the windows a fall of en up to 3.06 ns after the rise at 85 C stopped the latch before gp1 or gp2 had moved, and a later one cut the gate pulse to its fall and rise less than 1 ns apart. As built every pulse that starts runs on for one delay, so the least gap comes from a fall just before the rise, whose pulse starts in the latency of the stop and is held for the whole window. The gaps testbench at fast without mismatch (`signoff sim signoff/makara_lift.toml gaps --corner fast --samples 0 --at temp=85` and `--at temp=-20`, before and as built) reads 2.4665 and 2.4663 ns at 85 C and 3.0791 and 3.0269 ns at -20 C, least in SOFT in every run, and in its disable, where en falls on a falling clock edge, 10.023 and 9.097 ns at 85 C and 7.970 and 7.307 ns at -20 C.

## Sequencer (lift_sequencer)

The sequencer is synthesised by Yosys to sky130_fd_sc_hd cells (18 flip-flops and 40 gates) and converted to SPICE by `scripts/verilog_to_spice.tcl`. abc may use only cells with at most two devices in series, for the reason given under Stack nodes of the sequencer below. Every output except ready comes straight from a flip-flop. `release` is a keyword of SystemVerilog and is an escaped name in the RTL.

| Port | Direction | Function |
|---|---|---|
| clk | in | clock, 2 MHz |
| en | in | wake request, asynchronous |
| reset_n | in | asynchronous reset to STOP |
| ready | out | rail settled, cleared at once by en low |
| run | out | phases running (SOFT, RUN, READY) |
| step0, step1, step2 | out | soft-start step, count[3:1] in SOFT and high in every other state |
| bypass | out | high in SOFT while count[3] is low |
| hold | out | sets the clamp's hold latch (OFF) |
| release | out | clears the clamp's hold latch (RELEASE) |
| discharge | out | discharge device on (DISCHARGE and SETTLE, half a cycle late) |
| settle | out | one CKA and one CKB pulse (SETTLE) |
| VDD, VSS | supply | last in the SPICE subcircuit |

| State | Outputs high | Next |
|---|---|---|
| STOP | step | DISCHARGE on the next clock; reset_n low forces STOP |
| DISCHARGE | step, discharge half a cycle late | SETTLE after 8 cycles, or at once when the synchronised en is high |
| SETTLE | step, settle, discharge | RELEASE if the synchronised en is high, else OFF |
| OFF | step, hold | RELEASE when the synchronised en is high |
| RELEASE | step, release | SOFT, or STOP when the synchronised en is low |
| SOFT | run, step and bypass by count | RUN after 16 cycles (count 15); STOP when the synchronised en is low |
| RUN | step, run | READY when the counter, started at SOFT entry, reaches 31; STOP when the synchronised en is low |
| READY | step, run, ready | STOP when the synchronised en is low |

In SOFT the step and the bypass follow the count, and the drive level k of the soft-start plan is step + 1.

| SOFT count | step[2:0] | k | bypass |
|---|---|---|---|
| 0, 1 | 000 | 1 | 1 |
| 2, 3 | 001 | 2 | 1 |
| 4, 5 | 010 | 3 | 1 |
| 6, 7 | 011 | 4 | 1 |
| 8, 9 | 100 | 5 | 0 |
| 10, 11 | 101 | 6 | 0 |
| 12, 13 | 110 | 7 | 0 |
| 14, 15 | 111 | 8 | 0 |

ready is the registered ready ANDed with en and with the inverse of the first synchroniser stage (ready = ready_q AND en AND NOT en_meta_n), so en low clears it at once and it stays low until the registered ready has cleared, however soon en returns. ready rises 32 cycles after SOFT begins. The state is held one flip-flop per state output (hold, release, run, ready, settle and an inner DISCHARGE bit), and STOP is the all-zero state. SOFT has no flip-flop of its own and is decoded as run with ready low and count[4] low. step and bypass are registered from the next state and the next count, so they change only at the rising clock edge and at reset, which sets step to 111 and clears bypass. discharge has a flip-flop of its own on the falling clock edge, which holds it high from half a cycle after DISCHARGE begins to half a cycle after SETTLE ends. The 5-bit counter has no reset, to save leakage, and is cleared in every state that does not count.

en is synchronised by two flip-flops, which reset_n initialises because DISCHARGE reads the synchronised en on the second edge after a reset. The first stage holds en inverted, and en low also sets it asynchronously, through an AND with reset_n. An en low pulse that falls between two rising edges is therefore never missed, and SOFT, RUN, READY and RELEASE reach STOP at the second rising edge after en falls, whatever the pulse length. The phases stop at once on en low, so the count cannot run on without strokes, and every stop passes through STOP, DISCHARGE and SETTLE before SOFT restarts at count 0. The second stage has no asynchronous clear, so the state flip-flops never see the synchronised en change between clock edges. Once set, the first stage stays set while the registered ready is high or due to rise at the next edge, and lets go only at an edge that leaves the registered ready low, so the gate of ready has no hazard. A rise of en acts on the state at the third rising edge after it. After an en low pulse in READY or in the last RUN cycle the first stage holds for one cycle more, so the wake that follows takes one cycle longer.

Against the sequencer with an 8-cycle SOFT and an output soft, the step and bypass outputs and the asynchronous clear cost 10 cells (three flip-flops and seven gates net). SOFT lost its flip-flop, and step and bypass gained four.

### Stack nodes of the sequencer

In a cell with three devices in series, the middle device has no terminal on a rail or on the output when the devices on either side of it are off. Its gate then drives the two stack nodes through its whole swing, and the nodes, about 0.1 to 0.3 fF each, leave the rail by more than half a volt. The counter gives this pattern on most edges. In the stress run at tt and 1.89 V the OR3 cells of step0 and step1 had en_sync low and the SOFT term high on their outer PMOS, and count_next[1] or count_next[2] rising on the middle one, which put their stack nodes 0.57 V above VDD at 1.504 us and 0.61 V at 29.504 us (step0) and 0.56 V at 2.504 us (step1). The NAND3 of ready had count[4] and count[3:0] = 15 fall at the wrap of 27.0 us, and run falling at 30.0 us took its stack nodes to -0.55 V. The synthesis script therefore excludes every cell with three or more devices in series, and the stack nodes of the gates now stay within 0.34 V of the rails. The flip-flops keep their own two-device feedback stacks, which reach 0.37 V.

The first synchroniser stage was a flip-flop with an asynchronous clear. When en fell while clk was high, the clear turned off the upper PMOS of the slave's feedback stack while the clocked one was already off, and the node between them rose 0.403 V above VDD at 29.103 us. The stage now holds en inverted in a flip-flop with an asynchronous set.

### Verification

The testbench `benches/sequencer/lift_sequencer_tb.sv` holds a reference model of the tables above and compares all ten outputs with it 150 ns after every clock edge. It runs in Icarus on the RTL and on the gate-level netlist `build/sequencer/lift_sequencer.v`, with the kit's cell models compiled with FUNCTIONAL and a unit delay of 1 ns on the flip-flops. Inputs change 50 ns after a clock edge unless a pulse length below says otherwise, so no input moves at a sampling edge. The testbench runs these parts in order:

- a reset test, which starts with reset_n unknown, drives it low, and counts every output that is x or z while reset_n is low and over 48 cycles after it rises, with en low and with en high,
- a full wake and disable, with the clock stopped low 16 cycles after en falls and OFF checked over 20 us,
- the same after a reset, with the clock stopped high 16 cycles after reset_n rises,
- en falling in each of the eight states, and a reset in each of the eight states,
- short en low pulses in each of the eight states with en high around them, each followed by a wake to READY,
- short en low pulses at each SOFT count, each followed by a wake to READY,
- short en low pulses in the last RUN cycle, whose closing edge would raise ready, each followed by a wake to READY,
- 400 random steps of en and reset_n, some of them short en low pulses, from a fixed seed (7).

The short pulses are shorter than the synchroniser's two cycles.

| Pulse | Starts | Rising clock edges inside |
|---|---|---|
| 100 ns | 50 ns after a rising edge | none |
| 150 ns | 50 ns after a falling edge | none |
| 700 ns | 50 ns after a rising edge | one |
| 900 ns | 50 ns after a falling edge | two |
| 500 ns | 50 ns after a rising edge | one, and en returns 50 ns after it |

Each state and the last RUN cycle get all five pulses, and each SOFT count the first two. After a pulse that begins in RELEASE, SOFT, RUN or READY the reference model must pass STOP within two rising edges of the fall. step and bypass are checked against the count at every SOFT count, and each of them must change only within 5 ns after a rising clock edge or a fall of reset_n, and at most once after each rising edge. Every wake on which en stays high is timed on the outputs, and ready must rise exactly 32 clock cycles after run rises. From every fall of en, ready must be low within 5 ns and must not rise again until 32 clock cycles after the next rise of run, checked at each rise of ready and not only at the compare points. At the end the testbench fails any state in which en never fell or no reset came, any transition of the table that was never taken, and any SOFT count at which step and bypass were never checked. Each failed check prints a FAIL line with the value expected and the value seen, and the run ends with `failures = N`.

The flow runs the sequencer through the stock OpenROAD flow with `flow/config.mk` and `flow/constraint.sdc`: a 500 ns clock, 100 ns input and output delays, a 5% derate and a 0.1 ns hold margin, repaired and timed at a slow corner (ss, 1.60 V, -40 C) and a fast one (ff, 1.95 V, -40 C). The kit has no Liberty at the specification's corners, so files outside its ranges are taken. The fast Liberty at 100 C is not run. The flow's own synthesis reads the RTL, so its netlist is not the one that the testbench and the SPICE testbenches use. The discharge flip-flop on the falling edge gives a half-cycle path, which sets the worst setup slack. en reaches the asynchronous clear of the first synchroniser stage through the 100 ns input delay, so that path is timed as a recovery and removal check. After extraction, `flow/corner_report.tcl` writes the worst setup and hold slack of each corner and the count of unrouted nets.

| Command | What it prints |
|---|---|
| `make sequencer-tb` | `rtl_failures`, `netlist_failures` and their sum `failures`, the failed checks of the testbench with the reset test included |
| `make flow` | `violations` (routing DRC errors, antenna-violating nets and unrouted nets, also printed one by one), `setup_slack_ns` and `hold_slack_ns`, the worst over both corners |

The command testbenches sequencer and flow of `signoff/makara_lift.toml` run the same two scripts, and their figures are in the README's results table.

| Run | Figures |
|---|---|
| `make sequencer-tb`, commit ec67193 | failures = 0 (0 on the RTL, 0 on the netlist), 235113 checks and 84 timed wakes in each run |
| `make flow`, commit ec67193 | violations = 0, setup_slack_ns = 145.2152, hold_slack_ns = 0.2527 |

The planted fault `tests/faults/logic_ready_count.patch` ends RUN at a count of 30. On a copy of commit ec67193 with the patch applied and `make synth` run, `tclsh scripts/sequencer_tb.tcl` printed failures = 1094 (547 on the RTL and 547 on the netlist).

### Short en pulse on the whole macro

The testbench ready_pulse (`benches/ready_pulse.sp`, `make ready-pulse`) runs the whole macro on transistors at tt, 1.8 V, 27 C: the extracted lift_core, the other blocks as schematics and the sequencer as its extracted cells, with 10 uA and 100 pF on vout, 20 fF on ready, and clk, en and reset_n each through 1 kOhm with 5 ns edges. The macro wakes from reset, and in READY en falls 30 ns after the rising clock edge of 21.0 us and stays low for 150 ns. Both runs were made once with `signoff sim signoff/makara_lift.toml ready_pulse --corner tt`.

| Figure | Commit b37838d (ready = ready_q AND en) | Commit ec67193 (as built) |
|---|---|---|
| ready_us, first wake | 18.002 us | 18.002 us |
| ready_fall_ns, en's midpoint to ready's | 0.99 ns | 0.95 ns |
| false_ready_max_v, ready between the pulse and 1 us before its last rise | 1.8184 V | 0.0087 V |
| vout_drop_v, fall of vout through the stop | 1.7773 V | 1.7789 V |
| ready_return_us, en's return to the last rise of ready | 18.822 us | 19.322 us |
| ready_error_mv at that rise | 0.001 mV | 0 mV |

With ready = ready_q AND en, ready came back to the full swing after the pulse, and the rail was then discharged to VDD. As built, ready stays low until the wake that follows has counted its 32 cycles, one cycle later than before because the first stage holds until the registered ready has cleared.

## Output clamp (lift_clamp)

The hold device MH (pfet_01v8_hvt, n-well at vout) connects VDD to vout while its gate gh is low. While the doubler runs, gh is refreshed to vout every cycle through a PMOS gated by gp1. gh is pulled to 0 V through a deep n-well NMOS cascode whose lower node is the output of a VDD inverter. That inverter is driven by a hold latch, which powers up set, is set by hold in OFF and is cleared by release. reset_n and discharge do not reach it, so the rail stays held after power-up and after a reset in OFF, even with the clock stopped. At RELEASE a pfet_01v8_hvt with n-well at vout sets gh to VDD through its own level shifter (a deep n-well cascode on a release inverter, with a keeper), before the first pump edge.

The discharge device MD (deep n-well NMOS, 1/0.15 um) pulls vout to within 50 mV of VDD in the eight cycles of DISCHARGE, before hold pulls gh low. MDP1 and MDP2 (0.42/1 um NMOS, gated by gd) pull gp1 and gp2 to VDD in DISCHARGE and SETTLE, so the refresh PMOS and the PMOS transfer devices see no more than VDD through power-down. Its gate gd rests near VDD, restored by a cross-coupled deep n-well pair, and is lifted by 0.87 to 0.91 VDD through a 0.52 pF kick capacitor and a capacitive divider, which keeps every terminal pair under 1.98 V.

## Real-number model (makara_lift_model)

`model/makara_lift_model.sv` models the macro in SystemVerilog real numbers for Icarus (`iverilog -g2012`). It contains the sequencer RTL (`rtl/lift_sequencer.sv`) unchanged, so ready and the phases of the rail keep the timing of the logic. The rail follows the sequencer's outputs and the clamp's hold latch, and every parameter is measured on the blocks at one corner by the model testbench (`scripts/model.tcl`).

| Port | Type | Function |
|---|---|---|
| clk, en, reset_n | logic in | as on the macro |
| ready | logic out | the sequencer's ready |
| vdd | real in | supply (V) |
| iload | real in | load current (A) |
| vout | real out | rail (V), cycle mean plus ripple |
| idd | real out | supply current (A) |

The model advances in steps of 1 ns. Its rail level V (vout without ripple) moves towards a target with a time constant that depends on the state, with C the 100 pF load.

| Condition | Target of V | Time constant | idd |
|---|---|---|---|
| hold latch set (power-up, OFF) | VDD - iload R_hold | R_hold C | iload + C dV/dt + I_leak |
| discharge high (DISCHARGE, SETTLE) | VDD | tau_discharge | iload + C dV/dt + I_leak |
| run high (SOFT, RUN, READY) | V_open - iload R_out - (7 - step) VDD / 8 | tau_wake | 2 (iload + C dV/dt) + I_overhead |
| otherwise (RELEASE, STOP) | falls at iload / C | | I_leak |

In SOFT each step lowers the target by VDD / 8, because a stroke at drive level k moves the top plates by k VDD / 8, and step is 111 outside SOFT. The doubler only lifts the rail, so while run is high a rail above its target falls no faster than iload / C, as after an en pulse in SOFT. bypass chooses the device that carries the charge and does not enter the model. The hold latch is set at power-up and by hold, and cleared by release, as in the clamp. While run is high a sawtooth of iload (T/4 - t) / C_ripple is added to V, where t is the time since the last clock edge and T/2 is the half period, so the ripple from peak to peak is iload T / (2 C_ripple) and its mean is zero. The settled efficiency is therefore

    efficiency = (V_open - iload R_out) iload / (VDD (2 iload + I_overhead))

which leaves out the sequencer's own power.

| Parameter | Printed as | Measured by |
|---|---|---|
| V_open, `OPEN_LEVEL_V` | `open_level_v` | line through the mean vout of lift_core with lift_phases and lift_predriver at 2 and 20 uA (`benches/model/load.sp`, 3 to 6 us) |
| R_out, `OUTPUT_RESISTANCE_OHM` | `output_resistance_ohm` | slope of the same line |
| I_overhead, `OVERHEAD_CURRENT_A` | `overhead_current_ua` | mean over the same two runs of the supply current less twice the load |
| C_ripple, `RIPPLE_CAPACITANCE_F` | `ripple_capacitance_pf` | iload T/2 over the ripple from peak to peak in the last cycles of the same two runs, fitted through the origin |
| tau_wake, `WAKE_TIME_CONSTANT_S` | `wake_time_constant_us` | lift_analog woken from OFF at 10 uA with its sequencer ports driven as the sequencer drives them (`benches/model/wake.sp`, 14 us): time from the last soft step (SOFT count 14) to 1 - 1/e of the rise to the mean of the last microsecond |
| R_hold, `HOLD_RESISTANCE_OHM` | `hold_resistance_ohm` | (VDD - vout) / 10 uA in OFF, from the same run before RELEASE |
| tau_discharge, `DISCHARGE_TIME_CONSTANT_S` | `discharge_time_constant_us` | lift_analog in DISCHARGE from 2 VDD - 60 mV, unloaded, with the top plates at VDD (`benches/model/discharge.sp`): time to 1 - 1/e of the fall to VDD |
| I_leak, `LEAKAGE_CURRENT_A` | `leakage_current_na` | supply current of lift_analog in OFF with the clock stopped, unloaded, 6 to 10 us into a transient (`benches/model/leakage.sp`) |

The leakage leaves out the sequencer, whose cells are counted by the powerdown testbench on transistors. Every run uses the corner's models and supply, the extracted lift_core and the schematic netlists of the other blocks, as the rows of the macro do.

The model testbench then runs the model at 10 uA (`benches/model/makara_lift_model_tb.sv`, mean over 20.5 to 24.5 us after en rises at 2 us, and `step_level_v`, the mean over the last cycle before the last soft step) and lift_analog with its clamp at 10 uA, released and running as in READY without soft start (`benches/model/compare.sp`, mean over 7 to 9 us). It prints `vout_error_mv`, the distance between the two means, which the specification holds within 30 mV. The compared run contains the clamp, the ports of lift_phases and lift_predriver as lift_analog wires them, and the load current of 10 uA, none of which the straight-line fit sees. A run whose rail moves by more than 5 mV over its window, a failed measure or an ngspice error ends the testbench without a figure. The six ngspice decks of a corner (the two load points, the wake, the discharge, the leakage and the compared run) need none of each other's figures, so the testbench runs them side by side, one single-thread process each at the lowest priority (nice 19), and fits the parameters once all six have ended. Beside the other runs of a spec check they then take only the cores that those leave idle.

`make load-sweep` and `make wake-records` run the model testbench at every corner and then the model alone, and write `doc/load_sweep.md` (with `doc/load_sweep.png`) and `doc/wake_records.md`.

## Differences from the plan

| Plan | Built | Reason |
|---|---|---|
| four delay cells | six, four for the delayed copies P1d, P1dd, P2d and P2dd and two for the stop windows | a stop needs delays of its own, because the chains' copies fall early when a phase is cut |
| a stop ends CKA and CKB at once and CK1 and CK2 one delay later | a started CKA or CKB runs on for one delay after the stop and CK1 or CK2 for two | a stop just after CKA or CKB rose cut the pulse, and its gate drive's edges came under 1 ns apart |
| STOP waits for the phases to stop | STOP lasts up to one clock edge | en low and reset_n low stop the phases directly within a few delays |
| DISCHARGE lasts 8 cycles | 8 cycles, left at once when en is high, and SETTLE goes to RELEASE when en is high | the first wake after a reset with the clock stopped must still give ready within 20 us |
| SETTLE pulses bring gp1 and gp2 to VDD | MDP1 and MDP2 in the clamp do it in DISCHARGE and SETTLE, and the SETTLE pulses also reach CA and CB | gp1 and gp2 floated about 0.5 V above VDD after a disable |
| GH pulled low only in OFF | pulled low by a hold latch that powers up set | the rail must be held after power-up and after a reset with the clock stopped |
| MH is pfet_01v8 | pfet_01v8_hvt | its threshold matches the refresh PMOS, so it cannot conduct vout back to VDD before gh is refreshed |
| RELEASE goes to SOFT after one cycle | SOFT, or STOP when the synchronised en is low | en low in RELEASE gives up the wake at once, and STOP goes on through DISCHARGE and SETTLE to OFF |
| MD gate bootstrapped to about 2VDD | lifted by 0.87 to 0.91 VDD | a full bootstrap left 1.95 V on MD |
