* model comparison: lift_analog, clamp included, released and running as in READY at one load current
* The script puts the corner's header, the cells, the levels and .param iload in front.

* supply and load
vvdd vdd 0 {vdd}
xanalog vdd 0 clk en reset_n vout run step0 step1 step2 bypass hold release discharge settle clkbuf lift_analog
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1
iload vout 0 {iload}

* pads through 1 kOhm
vreset reset_src 0 {vdd}
rreset reset_src reset_n 1k
ven en_src 0 pwl(0 0 0.3u 0 0.305u {vdd})
ren en_src en 1k
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 245n 500n)
rclk clk_src clk 1k

* OFF, one cycle of RELEASE from 0.5 us, then run without soft start as in READY,
* with the steps high as outside SOFT
vhold hold_src 0 pwl(0 {vdd} 0.502u {vdd} 0.503u 0)
vrelease release_src 0 pwl(0 0 0.502u 0 0.503u {vdd} 1.002u {vdd} 1.003u 0)
vrun run_src 0 pwl(0 0 1.002u 0 1.003u {vdd})
rhold hold_src hold 1k
rrelease release_src release 1k
rrun run_src run 1k
rstep0 vdd step0 1k
rstep1 vdd step1 1k
rstep2 vdd step2 1k
rbypass bypass 0 1k
rdischarge discharge 0 1k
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

.tran 1n 9u
.control
set num_threads=1
save v(vout) i(vvdd)
run
meas tran vout_mean avg v(vout) from=7u to=9u
meas tran supply_current avg i(vvdd) from=7u to=9u
meas tran vout_first avg v(vout) from=7u to=8u
meas tran vout_last avg v(vout) from=8u to=9u
meas tran vout_high max v(vout) from=7u to=9u
meas tran vout_low min v(vout) from=7u to=9u
let idd_ua = -supply_current * 1e6
let drift_mv = (vout_last - vout_first) * 1000
let ripple_mv = (vout_high - vout_low) * 1000
echo "vout_mean = $&vout_mean"
echo "idd_ua = $&idd_ua"
echo "drift_mv = $&drift_mv"
echo "ripple_mv = $&ripple_mv"
.endc
.end
