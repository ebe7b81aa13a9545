* lift_core as drawn: mean output at 10 uA in steady state
.include ../build/spice/lift_phases.spice
.include ../build/xschem/lift_inv.spice
.include ../build/xschem/lift_nand.spice
.include ../build/xschem/lift_nor.spice
.include ../build/xschem/lift_delay.spice
.include ../build/xschem/lift_predriver.spice
.param vdd=1.8

* supply, load and clock
vvdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n 245n 500n)
rclk clk_src clk 1k
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1
iload vout 0 10u

* phases and predrivers from the schematic, running, soft start off
xphases vdd 0 clk vdd vdd vdd 0 ck1 ck2 cka ckb clkbuf lift_phases
xpre vdd 0 ck1 ck2 cka ckb vdd vdd vdd vdd 0 b1 b2
+ up1_n0 up1_n1 up1_n2 up1_n3 down1_0 down1_1 down1_2 down1_3 up2_n0 up2_n1 up2_n2 up2_n3 down2_0 down2_1 down2_2 down2_3
+ kick1_n kick2_n refill1_n refill2_n hold1_1 hold1_2 hold1_3 hold2_1 hold2_2 hold2_3 cka_n ckb_n lift_predriver
xcore vdd 0 vout up1_n0 up1_n1 up1_n2 up1_n3 down1_0 down1_1 down1_2 down1_3 up2_n0 up2_n1 up2_n2 up2_n3 down2_0 down2_1 down2_2 down2_3
+ cka_n ckb_n kick1_n kick2_n refill1_n refill2_n hold1_1 hold1_2 hold1_3 hold2_1 hold2_2 hold2_3 v1 v2 gp1 gp2 b1 b2 lift_core

* wiring between the blocks, by the rule of the level above
cwire_clkbuf clkbuf 0 11f
cwire_ck1 ck1 0 11f
cwire_ck2 ck2 0 11f
cwire_cka cka 0 11f
cwire_ckb ckb 0 11f
cwire_up1_n0 up1_n0 0 11f
cwire_up1_n1 up1_n1 0 11f
cwire_up1_n2 up1_n2 0 11f
cwire_up1_n3 up1_n3 0 11f
cwire_down1_0 down1_0 0 11f
cwire_down1_1 down1_1 0 11f
cwire_down1_2 down1_2 0 11f
cwire_down1_3 down1_3 0 11f
cwire_up2_n0 up2_n0 0 11f
cwire_up2_n1 up2_n1 0 11f
cwire_up2_n2 up2_n2 0 11f
cwire_up2_n3 up2_n3 0 11f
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

* start near the settled output so that a few cycles suffice
.ic v(vout)={2*vdd-0.07}

.tran 1n 6u 0 0.5n
.meas tran vout_mean avg v(vout) from=3u to=6u
.meas tran vout_first avg v(vout) from=3u to=3.5u
.meas tran vout_last avg v(vout) from=5.5u to=6u
.meas tran vout_drift_mv param='1000 * (vout_last - vout_first)'
.end
