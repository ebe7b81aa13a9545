* lift_predriver and lift_core at 10 uA, unloaded, through a soft start and stopped
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/lift_predriver.spice
.include build/xschem/lift_core.spice
.param vdd=1.8
.temp 27
* a latch node of a few fF swings less charge than the default chgtol of 1e-14 C,
* so the truncation error check let a step latch flip within one time step
.options klu method=gear chgtol=1e-15

* phases of a 2 MHz period: CK1 20..260 ns, CKA 30..250 ns, CK2 270..510 ns, CKB 280..500 ns
vck1 ck1_src 0 pulse(0 {vdd} 19n 2n 2n 238n 500n)
vcka cka_src 0 pulse(0 {vdd} 29n 2n 2n 218n 500n)
vck2 ck2_src 0 pulse({vdd} 0 9n 2n 2n 258n 500n)
vckb ckb_src 0 pulse(0 {vdd} 279n 2n 2n 218n 500n)
vlow low_src 0 0
vhigh high_src 0 {vdd}

* soft start: the phases start one period late, after a clock edge at 500 ns.
* SOFT lasts 16 cycles, step is count[3:1] and bypass is high while the count is
* below 8, each changing 3 ns after a clock edge
vck1s ck1s_src 0 pulse(0 {vdd} 519n 2n 2n 238n 500n)
vckas ckas_src 0 pulse(0 {vdd} 529n 2n 2n 218n 500n)
vck2s ck2s_src 0 pulse(0 {vdd} 769n 2n 2n 238n 500n)
vckbs ckbs_src 0 pulse(0 {vdd} 779n 2n 2n 218n 500n)
vruns runs_src 0 pwl(0 0 503n 0 505n {vdd})
vstep0 step0_src 0 pwl(0 {vdd} 503n {vdd} 505n 0 1503n 0 1505n {vdd} 2503n {vdd} 2505n 0 3503n 0 3505n {vdd}
+ 4503n {vdd} 4505n 0 5503n 0 5505n {vdd} 6503n {vdd} 6505n 0 7503n 0 7505n {vdd})
vstep1 step1_src 0 pwl(0 {vdd} 503n {vdd} 505n 0 2503n 0 2505n {vdd} 4503n {vdd} 4505n 0 6503n 0 6505n {vdd})
vstep2 step2_src 0 pwl(0 {vdd} 503n {vdd} 505n 0 4503n 0 4505n {vdd})
vbypass bypass_src 0 pwl(0 0 503n 0 505n {vdd} 4503n {vdd} 4505n 0)

* predriver, core and the wire loads of the level above
.subckt harness VDD ck1s ck2s ckas ckbs runs step0s step1s step2s bypasss vout v1 v2 gp1 gp2 b1 b2
rck1 ck1s ck1 1k
rck2 ck2s ck2 1k
rcka ckas cka 1k
rckb ckbs ckb 1k
rrun runs run 1k
rstep0 step0s step0 1k
rstep1 step1s step1 1k
rstep2 step2s step2 1k
rbypass bypasss bypass 1k
xpre VDD 0 ck1 ck2 cka ckb run step0 step1 step2 bypass b1 b2
+ up1_n0 up1_n1 up1_n2 up1_n3 down1_0 down1_1 down1_2 down1_3 up2_n0 up2_n1 up2_n2 up2_n3 down2_0 down2_1 down2_2 down2_3
+ kick1_n kick2_n refill1_n refill2_n hold1_1 hold1_2 hold1_3 hold2_1 hold2_2 hold2_3 cka_n ckb_n lift_predriver
xcore VDD 0 vout up1_n0 up1_n1 up1_n2 up1_n3 down1_0 down1_1 down1_2 down1_3 up2_n0 up2_n1 up2_n2 up2_n3 down2_0 down2_1 down2_2 down2_3
+ cka_n ckb_n kick1_n kick2_n refill1_n refill2_n hold1_1 hold1_2 hold1_3 hold2_1 hold2_2 hold2_3 v1 v2 gp1 gp2 b1 b2 lift_core
cb1 b1 0 0.35p
cb2 b2 0 0.35p
cv1 v1 0 0.05p
cv2 v2 0 0.05p
cg1 gp1 0 0.05p
cg2 gp2 0 0.05p
.ends

* steady state at 10 uA
vddl vddl 0 {vdd}
xl vddl ck1_src ck2_src cka_src ckb_src high_src high_src high_src high_src low_src voutl v1l v2l gp1l gp2l b1l b2l harness
xcl voutl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
iload voutl 0 10u

* steady state, no load
vddu vddu 0 {vdd}
xu vddu ck1_src ck2_src cka_src ckb_src high_src high_src high_src high_src low_src voutu v1u v2u gp1u gp2u b1u b2u harness
xcu voutu 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55

* soft start from vout at VDD, no load
vdds vdds 0 {vdd}
xs vdds ck1s_src ck2s_src ckas_src ckbs_src runs_src step0_src step1_src step2_src bypass_src vouts v1s v2s gp1s gp2s b1s b2s harness
xcs vouts 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55

* soft start from vout at VDD, 10 uA
vddt vddt 0 {vdd}
xt vddt ck1s_src ck2s_src ckas_src ckbs_src runs_src step0_src step1_src step2_src bypass_src voutt v1t v2t gp1t gp2t b1t b2t harness
xct voutt 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
iloadt voutt 0 10u

* phases stopped, vout held at VDD as the clamp does
vddo vddo 0 {vdd}
xo vddo low_src low_src low_src low_src low_src high_src high_src high_src low_src vddo v1o v2o gp1o gp2o b1o b2o harness

* no operating point: the cross-coupled and kicked nodes leave it without a
* solution, so every run starts from these values and the rest from 0 V. The
* kicked nodes start at VDD, where OFF leaves them, or their slow restore
* through subthreshold current reads as leakage.
* steady start: CK2 high, its plate at vout
.ic v(voutl)={2*vdd-0.1} v(v2l)={2*vdd-0.1} v(v1l)={vdd} v(b2l)={vdd} v(b1l)=0 v(gp1l)={2*vdd-0.1} v(gp2l)={2*vdd-0.1}
+ v(xl.xcore.va)={vdd} v(xl.xcore.vb)={vdd}
.ic v(voutu)={2*vdd} v(v2u)={2*vdd} v(v1u)={vdd} v(b2u)={vdd} v(b1u)=0 v(gp1u)={2*vdd} v(gp2u)={2*vdd}
+ v(xu.xcore.va)={vdd} v(xu.xcore.vb)={vdd}
.ic v(vouts)={vdd} v(v1s)={vdd} v(v2s)={vdd} v(gp1s)={vdd} v(gp2s)={vdd} v(b1s)=0 v(b2s)=0
+ v(xs.xcore.va)={vdd} v(xs.xcore.vb)={vdd} v(xs.xcore.nb1)={vdd} v(xs.xcore.nb2)={vdd} v(xs.xcore.nr1)={vdd} v(xs.xcore.nr2)={vdd}
+ v(xs.xcore.kb1)=0 v(xs.xcore.kb2)=0 v(xs.xcore.kr1)=0 v(xs.xcore.kr2)=0 v(xs.xcore.b1_1)=0 v(xs.xcore.b1_2)=0 v(xs.xcore.b1_3)=0 v(xs.xcore.b2_1)=0 v(xs.xcore.b2_2)=0 v(xs.xcore.b2_3)=0
.ic v(v1o)={vdd} v(v2o)={vdd} v(gp1o)={vdd} v(gp2o)={vdd}
+ v(xo.xcore.va)={vdd} v(xo.xcore.vb)={vdd} v(xo.xcore.nb1)={vdd} v(xo.xcore.nb2)={vdd} v(xo.xcore.nr1)={vdd} v(xo.xcore.nr2)={vdd}
.ic v(voutt)={vdd} v(v1t)={vdd} v(v2t)={vdd} v(gp1t)={vdd} v(gp2t)={vdd} v(b1t)=0 v(b2t)=0
+ v(xt.xcore.va)={vdd} v(xt.xcore.vb)={vdd} v(xt.xcore.nb1)={vdd} v(xt.xcore.nb2)={vdd} v(xt.xcore.nr1)={vdd} v(xt.xcore.nr2)={vdd}
+ v(xt.xcore.kb1)=0 v(xt.xcore.kb2)=0 v(xt.xcore.kr1)=0 v(xt.xcore.kr2)=0 v(xt.xcore.b1_1)=0 v(xt.xcore.b1_2)=0 v(xt.xcore.b1_3)=0 v(xt.xcore.b2_1)=0 v(xt.xcore.b2_2)=0 v(xt.xcore.b2_3)=0

* every node of the devices under the two soft-start instances, and after the run
* their worst terminal pair and junction (made from the netlists by make)
.include build/blocks/core_tb.save.sp

.control
set num_threads=1
save voutl voutu vouts voutt v1l v2l gp1l gp2l v1u v2u gp1u gp2u v1s v2s v1t v2t
+ xl.xcore.va xl.xcore.vb xu.xcore.va xu.xcore.vb vddl vddu vdds vddt vddo i(vddl) i(vddu) i(vddt) i(vddo)
+ ck1_src ck2_src cka_src ckb_src xl.ck1 xl.ck2 xl.cka xl.ckb xu.ck1 xu.ck2 xu.cka xu.ckb
tran 1n 10u uic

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

* soft start, unloaded (s) and at 10 uA (t): vout at the end of each step
meas tran vout_k1_s find vouts at=1.5u
meas tran vout_k2_s find vouts at=2.5u
meas tran vout_k3_s find vouts at=3.5u
meas tran vout_k4_s find vouts at=4.5u
meas tran vout_k5_s find vouts at=5.5u
meas tran vout_k6_s find vouts at=6.5u
meas tran vout_k7_s find vouts at=7.5u
meas tran vout_k8_s find vouts at=8.5u
meas tran vout_run_s avg vouts from=9.5u to=10u
meas tran vout_k1_t find voutt at=1.5u
meas tran vout_k2_t find voutt at=2.5u
meas tran vout_k3_t find voutt at=3.5u
meas tran vout_k4_t find voutt at=4.5u
meas tran vout_k5_t find voutt at=5.5u
meas tran vout_k6_t find voutt at=6.5u
meas tran vout_k7_t find voutt at=7.5u
meas tran vout_k8_t find voutt at=8.5u
meas tran vout_run_t avg voutt from=9.5u to=10u

* forward bias of the drains and sources of the transfer (MP1), bypass (MB1),
* precharge (MN1, MN3), refill (MR1) and restore (MQ1, MS1) devices, wake to run
let above = v1s - vouts
let above = above + ((v2s - vouts - above) gt 0)*(v2s - vouts - above)
meas tran forward_transfer_bypass_s max above
let below = vdds - v1s
let below = below + ((vdds - v2s - below) gt 0)*(vdds - v2s - below)
meas tran forward_precharge_refill_s max below
let below = vdds - xs.xcore.va
let below = below + ((vdds - xs.xcore.vb - below) gt 0)*(vdds - xs.xcore.vb - below)
meas tran forward_aux_precharge_s max below
let below = vdds - xs.xcore.nb1
let below = below + ((vdds - xs.xcore.nb2 - below) gt 0)*(vdds - xs.xcore.nb2 - below)
meas tran forward_bypass_restore_s max below
let below = vdds - xs.xcore.nr1
let below = below + ((vdds - xs.xcore.nr2 - below) gt 0)*(vdds - xs.xcore.nr2 - below)
meas tran forward_refill_restore_s max below
meas tran nb1_max_s max xs.xcore.nb1
meas tran nb1_min_s min xs.xcore.nb1
meas tran nb2_max_s max xs.xcore.nb2
meas tran nb2_min_s min xs.xcore.nb2
meas tran nr1_max_s max xs.xcore.nr1
meas tran nr1_min_s min xs.xcore.nr1
meas tran nr2_max_s max xs.xcore.nr2
meas tran nr2_min_s min xs.xcore.nr2

let above = v1t - voutt
let above = above + ((v2t - voutt - above) gt 0)*(v2t - voutt - above)
meas tran forward_transfer_bypass_t max above
let below = vddt - v1t
let below = below + ((vddt - v2t - below) gt 0)*(vddt - v2t - below)
meas tran forward_precharge_refill_t max below
let below = vddt - xt.xcore.va
let below = below + ((vddt - xt.xcore.vb - below) gt 0)*(vddt - xt.xcore.vb - below)
meas tran forward_aux_precharge_t max below
let below = vddt - xt.xcore.nb1
let below = below + ((vddt - xt.xcore.nb2 - below) gt 0)*(vddt - xt.xcore.nb2 - below)
meas tran forward_bypass_restore_t max below
let below = vddt - xt.xcore.nr1
let below = below + ((vddt - xt.xcore.nr2 - below) gt 0)*(vddt - xt.xcore.nr2 - below)
meas tran forward_refill_restore_t max below
meas tran nb1_max_t max xt.xcore.nb1
meas tran nb1_min_t min xt.xcore.nb1
meas tran nb2_max_t max xt.xcore.nb2
meas tran nb2_min_t min xt.xcore.nb2
meas tran nr1_max_t max xt.xcore.nr1
meas tran nr1_min_t min xt.xcore.nr1
meas tran nr2_max_t max xt.xcore.nr2
meas tran nr2_min_t min xt.xcore.nr2
* stopped phases
meas tran idd_off avg i(vddo) from=6u to=7u
let leakage_na = -1e9*idd_off
print leakage_na
.endc

.include build/blocks/core_tb.measure.sp
.end
