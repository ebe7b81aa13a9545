* makara_lift gaps between the gate-drive edges when en or reset_n falls just after CKA or CKB rises
.include ../build/spice/lift_phases.spice
.include ../build/spice/makara_lift.spice
.param vdd=1.8

* the analog blocks with the sequencer's outputs driven through 1 kOhm, each change
* 3 ns after a clock rise: OFF, RELEASE, SOFT (16 cycles, step = count[3:1] and
* bypass high below a count of 8), then RUN from 8.6 us with run and the steps held
vvdd vdd 0 {vdd}
xdut vdd 0 clk en reset_n vout run step0 step1 step2 bypass hold release discharge settle clkbuf lift_analog
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1
iload vout 0 10u
cclkbuf clkbuf 0 40f
vclk clk_src 0 PULSE(0 {vdd} 100n 5n 5n 245n 500n)
rclk clk_src clk 1k
vhold hold_src 0 PWL(0 {vdd} 103n {vdd} 105n 0)
rhold hold_src hold 1k
vrelease release_src 0 PWL(0 0 103n 0 105n {vdd} 603n {vdd} 605n 0)
rrelease release_src release 1k
vstep0 step0_src 0 PWL(0 {vdd} 603n {vdd} 605n 0 1603n 0 1605n {vdd} 2603n {vdd} 2605n 0 3603n 0 3605n {vdd}
+ 4603n {vdd} 4605n 0 5603n 0 5605n {vdd} 6603n {vdd} 6605n 0 7603n 0 7605n {vdd})
rstep0 step0_src step0 1k
vstep1 step1_src 0 PWL(0 {vdd} 603n {vdd} 605n 0 2603n 0 2605n {vdd} 4603n {vdd} 4605n 0 6603n 0 6605n {vdd})
rstep1 step1_src step1 1k
vstep2 step2_src 0 PWL(0 {vdd} 603n {vdd} 605n 0 4603n 0 4605n {vdd})
rstep2 step2_src step2 1k
vbypass bypass_src 0 PWL(0 0 603n 0 605n {vdd} 4603n {vdd} 4605n 0)
rbypass bypass_src bypass 1k
vrun run_src 0 PWL(0 0 603n 0 605n {vdd})
rrun run_src run 1k
vdischarge discharge_src 0 0
rdischarge discharge_src discharge 1k
vsettle settle_src 0 0
rsettle settle_src settle 1k

* From the clock rise of 9.6025 us on, en falls once after every clock rise and once
* after every clock fall, with a 5 ns edge, and rises 70 ns later while the clock has
* not changed, so the phases restart mid-phase. Each fall comes en_step later in its
* cycle than the one before, from lead before the rise of CKA or CKB, so 34 cycles span
* the first 6 ns of both phases. The rises are fitted to the fast corner, 22.39 ns after
* the clock's midpoint at -20 C and 25.89 ns at 85 C for CKA, 23.29 and 26.56 ns for
* CKB, and move linearly in between. reset_n then does the same in 9 cycles at
* reset_step.
.param first=9602.5n lead=0.7n en_cycles=34 en_step=0.22n reset_cycles=9 reset_step=0.9n
.param reset_first={first + 500n * en_cycles}
.func low(time_in_cycle, fall) {min(max((time_in_cycle - fall + 2.5n) / 5n, 0), 1) - min(max((time_in_cycle - fall - 67.5n) / 5n, 0), 1)}
ben_cycle en_cycle 0 v = floor((time - first) / 500n)
ben en_src 0 v = vdd * (1 - (v(en_cycle) >= 0 && v(en_cycle) < en_cycles ?
+ low(time - first - 500n * v(en_cycle), 22.39n + (temper + 20) * 0.03333n - lead + en_step * v(en_cycle))
+ + low(time - first - 500n * v(en_cycle) - 250n, 23.29n + (temper + 20) * 0.03114n - lead + en_step * v(en_cycle)) : 0))
ren en_src en 1k
breset_cycle reset_cycle 0 v = floor((time - reset_first) / 500n)
breset reset_src 0 v = vdd * (1 - (v(reset_cycle) >= 0 && v(reset_cycle) < reset_cycles ?
+ low(time - reset_first - 500n * v(reset_cycle), 22.39n + (temper + 20) * 0.03333n - lead + reset_step * v(reset_cycle))
+ + low(time - reset_first - 500n * v(reset_cycle) - 250n, 23.29n + (temper + 20) * 0.03114n - lead + reset_step * v(reset_cycle)) : 0))
rreset reset_src reset_n 1k

.options bypass=1
.tran 0.5n 31.3u
.control
set num_threads=1
save v(vdd) v(vout) v(xdut.v1) v(xdut.gp1) v(xdut.v2) v(xdut.gp2) v(xdut.ck1) v(xdut.cka) v(xdut.ck2) v(xdut.ckb) v(en) v(reset_n)
run
* scripts/stop_gaps.tcl measures the edges from this file after the run
set wr_singlescale
set wr_vecnames
set numdgt=7
wrdata stop_gaps.data v(vdd) v(vout) v(xdut.v1) v(xdut.gp1) v(xdut.v2) v(xdut.gp2) v(xdut.ck1) v(xdut.cka) v(xdut.ck2) v(xdut.ckb) v(en) v(reset_n)
.endc
