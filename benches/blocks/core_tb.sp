* lift_predriver and lift_core at 10 uA, unloaded, soft start and stopped
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/lift_predriver.spice
.include build/xschem/lift_core.spice
.param vdd=1.8
.temp 27
.options method=gear

* phases of a 2 MHz period: CK1 20..260 ns, CKA 30..250 ns, CK2 270..510 ns, CKB 280..500 ns
vck1 ck1_src 0 pulse(0 {vdd} 19n 2n 2n 238n 500n)
vcka cka_src 0 pulse(0 {vdd} 29n 2n 2n 218n 500n)
vck2 ck2_src 0 pulse({vdd} 0 9n 2n 2n 258n 500n)
vckb ckb_src 0 pulse(0 {vdd} 279n 2n 2n 218n 500n)
vck2s ck2s_src 0 pulse(0 {vdd} 269n 2n 2n 238n 500n)
vlow low_src 0 0
vsoft soft_src 0 pwl(0 {vdd} 3999n {vdd} 4001n 0)

* predriver, core and the wire loads of the level above
.subckt harness VDD ck1s ck2s ckas ckbs softs vout v1 v2 gp1 gp2 b1 b2
rck1 ck1s ck1 1k
rck2 ck2s ck2 1k
rcka ckas cka 1k
rckb ckbs ckb 1k
rsoft softs soft 1k
xpre VDD 0 ck1 ck2 cka ckb soft b1 b2 up1_n down1 weak1_n up2_n down2 weak2_n cka_n ckb_n lift_predriver
xcore VDD 0 vout up1_n down1 weak1_n up2_n down2 weak2_n cka_n ckb_n v1 v2 gp1 gp2 b1 b2 lift_core
cb1 b1 0 0.35p
cb2 b2 0 0.35p
cv1 v1 0 0.05p
cv2 v2 0 0.05p
cg1 gp1 0 0.05p
cg2 gp2 0 0.05p
.ends

* steady state at 10 uA
vddl vddl 0 {vdd}
xl vddl ck1_src ck2_src cka_src ckb_src low_src voutl v1l v2l gp1l gp2l b1l b2l harness
xcl voutl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
iload voutl 0 10u

* steady state, no load
vddu vddu 0 {vdd}
xu vddu ck1_src ck2_src cka_src ckb_src low_src voutu v1u v2u gp1u gp2u b1u b2u harness
xcu voutu 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55

* soft start from vout at VDD, no load
vdds vdds 0 {vdd}
xs vdds ck1_src ck2s_src cka_src ckb_src soft_src vouts v1s v2s gp1s gp2s b1s b2s harness
xcs vouts 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55

* phases stopped, vout held at VDD as the clamp does
vddo vddo 0 {vdd}
xo vddo low_src low_src low_src low_src low_src vddo v1o v2o gp1o gp2o b1o b2o harness

* steady start: CK2 high, its plate at vout
.ic v(voutl)={2*vdd-0.1} v(v2l)={2*vdd-0.1} v(v1l)={vdd} v(b2l)={vdd} v(b1l)=0 v(gp1l)={2*vdd-0.1} v(gp2l)={2*vdd-0.1}
+ v(xl.xcore.va)={vdd} v(xl.xcore.vb)={vdd}
.ic v(voutu)={2*vdd} v(v2u)={2*vdd} v(v1u)={vdd} v(b2u)={vdd} v(b1u)=0 v(gp1u)={2*vdd} v(gp2u)={2*vdd}
+ v(xu.xcore.va)={vdd} v(xu.xcore.vb)={vdd}
.ic v(vouts)={vdd} v(v2s)={vdd} v(v1s)={vdd} v(b2s)=0 v(b1s)=0 v(gp1s)={vdd} v(gp2s)={vdd}
+ v(xs.xcore.va)={vdd} v(xs.xcore.vb)={vdd}

.control
set num_threads=1
save voutl voutu vouts v1l v2l gp1l gp2l v1u v2u gp1u gp2u v1s v2s gp1s gp2s
+ xl.xcore.va xl.xcore.vb xu.xcore.va xu.xcore.vb xs.xcore.va xs.xcore.vb
+ vddl vddu vdds vddo i(vddl) i(vddu) i(vddo)
+ ck1_src ck2_src cka_src ckb_src xl.ck1 xl.ck2 xl.cka xl.ckb xu.ck1 xu.ck2 xu.cka xu.ckb
+ xl.xpre.mnd1_mid xl.xpre.mnu1_mid xl.xpre.ms1a_low xl.xpre.ms1a_mid xl.xpre.mnd2_mid xl.xpre.mnu2_mid xl.xpre.ms2a_low xl.xpre.ms2a_mid xl.xpre.mqa_low xl.xpre.mga_low xl.xpre.mqb_low xl.xpre.mgb_low xs.xpre.mnd1_mid xs.xpre.mnu1_mid xs.xpre.ms1a_low xs.xpre.ms1a_mid xs.xpre.mnd2_mid xs.xpre.mnu2_mid xs.xpre.ms2a_low xs.xpre.ms2a_mid xs.xpre.mqa_low xs.xpre.mga_low xs.xpre.mqb_low xs.xpre.mgb_low
tran 0.2n 7u

* whole cycles from 5 to 7 us
let supply = vddl[0]
meas tran vout_mean avg voutl from=5u to=7u
meas tran vout_ripple pp voutl from=5u to=7u
meas tran idd_load avg i(vddl) from=5u to=7u
meas tran idd_idle avg i(vddu) from=5u to=7u
meas tran vout_idle avg voutu from=5u to=7u

* the phase sources' load, counted as the charge an inverter from VDD would give
let iphl = ((ck1_src - xl.ck1) gt 0)*(ck1_src - xl.ck1) + ((ck2_src - xl.ck2) gt 0)*(ck2_src - xl.ck2)
+ + ((cka_src - xl.cka) gt 0)*(cka_src - xl.cka) + ((ckb_src - xl.ckb) gt 0)*(ckb_src - xl.ckb)
let iphu = ((ck1_src - xu.ck1) gt 0)*(ck1_src - xu.ck1) + ((ck2_src - xu.ck2) gt 0)*(ck2_src - xu.ck2)
+ + ((cka_src - xu.cka) gt 0)*(cka_src - xu.cka) + ((ckb_src - xu.ckb) gt 0)*(ckb_src - xu.ckb)
let iphl = iphl/1k
let iphu = iphu/1k
meas tran iphase_load avg iphl from=5u to=7u
meas tran iphase_idle avg iphu from=5u to=7u

let input_power_uw = 1e6*supply*(-idd_load + iphase_load)
let efficiency_pct = 100*vout_mean*10u*1e6/input_power_uw
let overhead_uw = input_power_uw - 1e6*2*supply*10u
let idle_power_uw = 1e6*supply*(-idd_idle + iphase_idle)
print efficiency_pct input_power_uw overhead_uw idle_power_uw

* gaps between the edges of v1, gp1, v2 and gp2, 90% of one edge to 10% of the next
let x10 = supply + 0.1*(vout_mean - supply)
let x90 = supply + 0.9*(vout_mean - supply)
meas tran t1 when v1l=$&x90 rise=1 from=6u
meas tran t2 when gp1l=$&x90 fall=1 from=6u
meas tran t3 when gp1l=$&x10 fall=1 from=6u
meas tran t4 when gp1l=$&x10 rise=1 from=$&t3
meas tran t5 when gp1l=$&x90 rise=1 from=$&t3
meas tran t6 when v1l=$&x90 fall=1 from=$&t1
meas tran t7 when v1l=$&x10 fall=1 from=$&t1
meas tran t8 when v2l=$&x10 rise=1 from=$&t7
meas tran t9 when v2l=$&x90 rise=1 from=$&t7
meas tran t10 when gp2l=$&x90 fall=1 from=$&t7
meas tran t11 when gp2l=$&x10 fall=1 from=$&t7
meas tran t12 when gp2l=$&x10 rise=1 from=$&t11
meas tran t13 when gp2l=$&x90 rise=1 from=$&t11
meas tran t14 when v2l=$&x90 fall=1 from=$&t9
meas tran t15 when v2l=$&x10 fall=1 from=$&t9
meas tran t16 when v1l=$&x10 rise=1 from=$&t15
let gap_v1_gp1 = 1e9*(t2 - t1)
let gap_cka = 1e9*(t4 - t3)
let gap_gp1_v1 = 1e9*(t6 - t5)
let gap_v1_v2 = 1e9*(t8 - t7)
let gap_v2_gp2 = 1e9*(t10 - t9)
let gap_ckb = 1e9*(t12 - t11)
let gap_gp2_v2 = 1e9*(t14 - t13)
let gap_v2_v1 = 1e9*(t16 - t15)
let min_gap_ns = gap_v1_gp1
foreach g gap_cka gap_gp1_v1 gap_v1_v2 gap_v2_gp2 gap_ckb gap_gp2_v2 gap_v2_v1
  let min_gap_ns = min_gap_ns + (($g - min_gap_ns) lt 0)*($g - min_gap_ns)
end
print gap_v1_gp1 gap_cka gap_gp1_v1 gap_v1_v2 gap_v2_gp2 gap_ckb gap_gp2_v2 gap_v2_v1
print min_gap_ns

* largest voltage across any pair of terminals of the power stage
let va_l = xl.xcore.va
let vb_l = xl.xcore.vb
let va_u = xu.xcore.va
let vb_u = xu.xcore.vb
let va_s = xs.xcore.va
let vb_s = xs.xcore.vb
foreach c l u s
  let e = abs(v1$c - vdd$c)
  let e = e + ((abs(v2$c - vdd$c) - e) gt 0)*(abs(v2$c - vdd$c) - e)
  let e = e + ((abs(v2$c - v1$c) - e) gt 0)*(abs(v2$c - v1$c) - e)
  let e = e + ((abs(vout$c - v1$c) - e) gt 0)*(abs(vout$c - v1$c) - e)
  let e = e + ((abs(vout$c - v2$c) - e) gt 0)*(abs(vout$c - v2$c) - e)
  let e = e + ((abs(gp1$c - v1$c) - e) gt 0)*(abs(gp1$c - v1$c) - e)
  let e = e + ((abs(gp2$c - v2$c) - e) gt 0)*(abs(gp2$c - v2$c) - e)
  let e = e + ((abs(vout$c - gp1$c) - e) gt 0)*(abs(vout$c - gp1$c) - e)
  let e = e + ((abs(vout$c - gp2$c) - e) gt 0)*(abs(vout$c - gp2$c) - e)
  let e = e + ((abs(gp1$c - vdd$c) - e) gt 0)*(abs(gp1$c - vdd$c) - e)
  let e = e + ((abs(gp2$c - vdd$c) - e) gt 0)*(abs(gp2$c - vdd$c) - e)
  let e = e + ((abs(va_$c - vdd$c) - e) gt 0)*(abs(va_$c - vdd$c) - e)
  let e = e + ((abs(vb_$c - vdd$c) - e) gt 0)*(abs(vb_$c - vdd$c) - e)
  let e = e + ((abs(va_$c - gp1$c) - e) gt 0)*(abs(va_$c - gp1$c) - e)
  let e = e + ((abs(vb_$c - gp2$c) - e) gt 0)*(abs(vb_$c - gp2$c) - e)
  let e = e + ((abs(vout$c - va_$c) - e) gt 0)*(abs(vout$c - va_$c) - e)
  let e = e + ((abs(vout$c - vb_$c) - e) gt 0)*(abs(vout$c - vb_$c) - e)
  let e = e + ((abs(va_$c - vb_$c) - e) gt 0)*(abs(va_$c - vb_$c) - e)
  let stress_$c = e
end
meas tran terminal_load_v max stress_l from=0.5u to=7u
meas tran terminal_idle_v max stress_u from=0.5u to=7u
meas tran terminal_soft_v max stress_s from=0 to=7u

* soft start: MN1 and MN2
let mn1_vds = abs(vdds - v1s)
let mn2_vds = abs(vdds - v2s)
let mn_vgs = abs(v2s - v1s)
meas tran soft_mn1_vds_max max mn1_vds
meas tran soft_mn2_vds_max max mn2_vds
meas tran soft_mn_vgs_max max mn_vgs
meas tran vout_soft_end avg vouts from=6.5u to=7u

* soft start: forward bias of the MP1 and MP2 drains on their n-well at vout and of the
* MN1 and MN2 drains on their p-well at VDD
let forward_mp1 = v1s - vouts
let forward_mp2 = v2s - vouts
let forward_mn1 = vdds - v1s
let forward_mn2 = vdds - v2s
let forward = forward_mp1
let forward = forward + ((forward_mp2 - forward) gt 0)*(forward_mp2 - forward)
let forward = forward + ((forward_mn1 - forward) gt 0)*(forward_mn1 - forward)
let forward = forward + ((forward_mn2 - forward) gt 0)*(forward_mn2 - forward)
meas tran junction_forward_max_v max forward from=0 to=4u
meas tran forward_mp1_max_v max forward_mp1 from=0 to=4u
meas tran forward_mp2_max_v max forward_mp2 from=0 to=4u
meas tran forward_mn1_max_v max forward_mn1 from=0 to=4u
meas tran forward_mn2_max_v max forward_mn2 from=0 to=4u
meas tran vout_soft_1us find vouts at=1u
meas tran vout_soft_2us find vouts at=2u
meas tran junction_forward_steady_v max forward from=5u to=7u

* predriver stack nodes, distance outside the rails
let stack_excursion_v = 0
foreach node xl.xpre.mnd1_mid xl.xpre.mnu1_mid xl.xpre.ms1a_low xl.xpre.ms1a_mid xl.xpre.mnd2_mid xl.xpre.mnu2_mid xl.xpre.ms2a_low xl.xpre.ms2a_mid xl.xpre.mqa_low xl.xpre.mga_low xl.xpre.mqb_low xl.xpre.mgb_low xs.xpre.mnd1_mid xs.xpre.mnu1_mid xs.xpre.ms1a_low xs.xpre.ms1a_mid xs.xpre.mnd2_mid xs.xpre.mnu2_mid xs.xpre.ms2a_low xs.xpre.ms2a_mid xs.xpre.mqa_low xs.xpre.mga_low xs.xpre.mqb_low xs.xpre.mgb_low
  let above = vecmax(v($node)) - supply
  let below = -vecmin(v($node))
  let stack_excursion_v = max(stack_excursion_v, max(above, below))
  echo "$node $&above $&below"
end
print stack_excursion_v

* stopped phases
meas tran idd_off avg i(vddo) from=6u to=7u
let leakage_na = -1e9*idd_off
print leakage_na
.endc
.end
