* makara_lift gaps between the gate-drive edges over wake-up, steady state and disable
.include ../build/spice/lift_phases.spice
.include ../build/spice/makara_lift.spice
.param vdd=1.8

* the analog blocks with the sequencer's outputs driven through 1 kOhm, each change
* 3 ns after a clock rise: OFF, RELEASE, SOFT (16 cycles, step = count[3:1] and
* bypass high below a count of 8), RUN, en low, STOP,
* DISCHARGE (2 cycles), SETTLE, OFF. discharge comes half a cycle late, because the
* sequencer retimes it to the falling clock edge
vvdd vdd 0 {vdd}
xdut vdd 0 clk en reset_n vout run step0 step1 step2 bypass hold release discharge settle clkbuf lift_analog
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1
iload vout 0 10u
cclkbuf clkbuf 0 40f
vclk clk_src 0 PULSE(0 {vdd} 100n 5n 5n 245n 500n)
rclk clk_src clk 1k
vreset reset_src 0 {vdd}
rreset reset_src reset_n 1k
ven en_src 0 PWL(0 {vdd} 9850n {vdd} 9855n 0)
ren en_src en 1k
vhold hold_src 0 PWL(0 {vdd} 103n {vdd} 105n 0 12103n 0 12105n {vdd})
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
vrun run_src 0 PWL(0 0 603n 0 605n {vdd} 10103n {vdd} 10105n 0)
rrun run_src run 1k
vdischarge discharge_src 0 PWL(0 0 10853n 0 10855n {vdd} 12353n {vdd} 12355n 0)
rdischarge discharge_src discharge 1k
vsettle settle_src 0 PWL(0 0 11603n 0 11605n {vdd} 12103n {vdd} 12105n 0)
rsettle settle_src settle 1k

* between the edges most transistors do not move from one step to the next, so
* ngspice keeps the last evaluation of a device whose terminals have not moved
.options bypass=1
.tran 0.5n 12.45u
.control
set num_threads=1
save v(vdd) v(vout) v(xdut.v1) v(xdut.gp1) v(xdut.v2) v(xdut.gp2) v(xdut.ck1) v(xdut.cka) v(xdut.ck2) v(xdut.ckb)
run
* scripts/gaps.tcl measures the edges from this file after the run; seven
* digits keep the file near 4 MB and still resolve 1 ps at 12 us
set wr_singlescale
set wr_vecnames
set numdgt=7
wrdata gaps.data v(vdd) v(vout) v(xdut.v1) v(xdut.gp1) v(xdut.v2) v(xdut.gp2) v(xdut.ck1) v(xdut.cka) v(xdut.ck2) v(xdut.ckb)
.endc
