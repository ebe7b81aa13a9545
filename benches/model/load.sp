* model fit: lift_core with lift_phases and lift_predriver at one load current
* The script puts the corner's header, the cells, the levels and .param iload in front.

* supply, load and clock
vvdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n 245n 500n)
rclk clk_src clk 1k
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1
iload vout 0 {iload}

* phases and predrivers running, soft start off (run high, every group enabled)
xphases vdd 0 clk vdd vdd vdd 0 ck1 ck2 cka ckb clkbuf lift_phases
xpre vdd 0 ck1 ck2 cka ckb vdd vdd vdd vdd 0 b1 b2
+ up1_n0 up1_n1 up1_n2 up1_n3 down1_0 down1_1 down1_2 down1_3 up2_n0 up2_n1 up2_n2 up2_n3 down2_0 down2_1 down2_2 down2_3
+ kick1_n kick2_n refill1_n refill2_n hold1_1 hold1_2 hold1_3 hold2_1 hold2_2 hold2_3 cka_n ckb_n lift_predriver
xcore vdd 0 vout up1_n0 up1_n1 up1_n2 up1_n3 down1_0 down1_1 down1_2 down1_3 up2_n0 up2_n1 up2_n2 up2_n3 down2_0 down2_1 down2_2 down2_3
+ cka_n ckb_n kick1_n kick2_n refill1_n refill2_n hold1_1 hold1_2 hold1_3 hold2_1 hold2_2 hold2_3 v1 v2 gp1 gp2 b1 b2 lift_core

* wiring between the blocks, by the rule of lift_analog
cwire_clkbuf clkbuf 0 11f
cwire_ck1 ck1 0 11f
cwire_ck2 ck2 0 11f
cwire_cka cka 0 11f
cwire_ckb ckb 0 11f
cwire_up1_n0 up1_n0 0 11f
cwire_up1_n1 up1_n1 0 11f
cwire_up1_n2 up1_n2 0 11f
cwire_up1_n3 up1_n3 0 11f
cwire_up2_n0 up2_n0 0 11f
cwire_up2_n1 up2_n1 0 11f
cwire_up2_n2 up2_n2 0 11f
cwire_up2_n3 up2_n3 0 11f
cwire_down1_0 down1_0 0 11f
cwire_down1_1 down1_1 0 11f
cwire_down1_2 down1_2 0 11f
cwire_down1_3 down1_3 0 11f
cwire_down2_0 down2_0 0 11f
cwire_down2_1 down2_1 0 11f
cwire_down2_2 down2_2 0 11f
cwire_down2_3 down2_3 0 11f
cwire_kick1_n kick1_n 0 11f
cwire_kick2_n kick2_n 0 11f
cwire_refill1_n refill1_n 0 11f
cwire_refill2_n refill2_n 0 11f
cwire_hold1_1 hold1_1 0 11f
cwire_hold1_2 hold1_2 0 11f
cwire_hold1_3 hold1_3 0 11f
cwire_hold2_1 hold2_1 0 11f
cwire_hold2_2 hold2_2 0 11f
cwire_hold2_3 hold2_3 0 11f
cwire_cka_n cka_n 0 11f
cwire_ckb_n ckb_n 0 11f
cwire_b1 b1 0 11f
cwire_b2 b2 0 11f
cwire_gp1 gp1 0 11f
cwire_gp2 gp2 0 11f

* start near the settled output so that a few cycles suffice
.ic v(vout)={2*vdd-0.02-6.5k*iload}

.tran 1n 6u 0 0.5n
.control
set num_threads=1
save v(vout) i(vvdd)
run
meas tran vout_mean avg v(vout) from=3u to=6u
meas tran vout_high max v(vout) from=5u to=6u
meas tran vout_low min v(vout) from=5u to=6u
meas tran supply_current avg i(vvdd) from=3u to=6u
meas tran vout_first avg v(vout) from=3u to=4u
meas tran vout_last avg v(vout) from=5u to=6u
let idd_ua = -supply_current * 1e6
let drift_mv = (vout_last - vout_first) * 1000
let ripple_mv = (vout_high - vout_low) * 1000
echo "vout_mean = $&vout_mean"
echo "idd_ua = $&idd_ua"
echo "drift_mv = $&drift_mv"
echo "ripple_mv = $&ripple_mv"
.endc
.end
