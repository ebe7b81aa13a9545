* model fit: lift_analog discharged from a boosted rail in DISCHARGE, clock stopped, unloaded
* The script puts the corner's header, the cells and the levels in front.

vvdd vdd 0 {vdd}
xanalog vdd 0 clk en reset_n vout run step0 step1 step2 bypass hold release discharge settle clkbuf lift_analog
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1

* pads through 1 kOhm, clock stopped low, en low
rreset vdd reset_n 1k
ren en 0 1k
rclk clk 0 1k

* STOP, then DISCHARGE from 0.5 us, with the steps high as outside SOFT
vdischarge discharge_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
rdischarge discharge_src discharge 1k
rhold hold 0 1k
rrun run 0 1k
rstep0 vdd step0 1k
rstep1 vdd step1 1k
rstep2 vdd step2 1k
rbypass bypass 0 1k
rrelease release 0 1k
rsettle settle 0 1k

* wiring of the level above
cwire_clkbuf clkbuf 0 11f
cwire_run run 0 11f
cwire_step0 step0 0 11f
cwire_step1 step1 0 11f
cwire_step2 step2 0 11f
cwire_bypass bypass 0 11f
cwire_hold hold 0 11f
cwire_release release 0 11f
cwire_discharge discharge 0 11f
cwire_settle settle 0 11f

* the rail as a running doubler leaves it, with the hold latch cleared by
* release and gh refreshed to vout. The top plates start at VDD as a disable
* leaves them, because the operating point would otherwise leave them near vout.
.ic v(vout)={2*vdd-0.06} v(xanalog.xclamp.gh)={2*vdd-0.06}
+ v(xanalog.xclamp.latched)=0 v(xanalog.xclamp.latched_n)={vdd}
+ v(xanalog.v1)={vdd} v(xanalog.v2)={vdd}

.tran 2n 3u
.control
set num_threads=1
save v(vout)
run
set wr_singlescale
set wr_vecnames
wrdata discharge.data v(vout)
echo "discharge_start_us = 0.501"
.endc
.end
