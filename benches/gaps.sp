* makara_lift gaps between the gate-drive edges over wake-up, steady state and disable
.include ../build/spice/lift_phases.spice
.include ../build/spice/makara_lift.spice
.param vdd=1.8

* the analog blocks with the sequencer's outputs driven through 1 kOhm, each change
* 3 ns after a clock rise: OFF, RELEASE, SOFT (8 cycles), RUN, en low, STOP,
* DISCHARGE (2 cycles), SETTLE, OFF. discharge comes half a cycle late, because the
* sequencer retimes it to the falling clock edge
vvdd vdd 0 {vdd}
xdut vdd 0 clk en reset_n vout run soft hold release discharge settle clkbuf lift_analog
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1
iload vout 0 10u
cclkbuf clkbuf 0 40f
vclk clk_src 0 PULSE(0 {vdd} 100n 5n 5n 245n 500n)
rclk clk_src clk 1k
vreset reset_src 0 {vdd}
rreset reset_src reset_n 1k
ven en_src 0 PWL(0 {vdd} 6850n {vdd} 6855n 0)
ren en_src en 1k
vhold hold_src 0 PWL(0 {vdd} 103n {vdd} 105n 0 9103n 0 9105n {vdd})
rhold hold_src hold 1k
vrelease release_src 0 PWL(0 0 103n 0 105n {vdd} 603n {vdd} 605n 0)
rrelease release_src release 1k
vsoft soft_src 0 PWL(0 0 603n 0 605n {vdd} 4603n {vdd} 4605n 0)
rsoft soft_src soft 1k
vrun run_src 0 PWL(0 0 603n 0 605n {vdd} 7103n {vdd} 7105n 0)
rrun run_src run 1k
vdischarge discharge_src 0 PWL(0 0 7853n 0 7855n {vdd} 9353n {vdd} 9355n 0)
rdischarge discharge_src discharge 1k
vsettle settle_src 0 PWL(0 0 8603n 0 8605n {vdd} 9103n {vdd} 9105n 0)
rsettle settle_src settle 1k

* between the edges most transistors do not move from one step to the next, so
* ngspice keeps the last evaluation of a device whose terminals have not moved
.options bypass=1
.tran 0.5n 9.45u
.control
set num_threads=1
save v(vdd) v(vout) v(xdut.v1) v(xdut.gp1) v(xdut.v2) v(xdut.gp2) v(xdut.ck1) v(xdut.cka) v(xdut.ck2) v(xdut.ckb)
run
* scripts/gaps.tcl measures the edges from this file after the run; seven
* digits keep the file near 3 MB and still resolve 1 ps at 9 us
set wr_singlescale
set wr_vecnames
set numdgt=7
wrdata gaps.data v(vdd) v(vout) v(xdut.v1) v(xdut.gp1) v(xdut.v2) v(xdut.gp2) v(xdut.ck1) v(xdut.cka) v(xdut.ck2) v(xdut.ckb)
.endc
