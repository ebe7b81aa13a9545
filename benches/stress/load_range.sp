* makara_lift wake-up from reset into steady state at a load current of iload
vvdd vdd 0 {vdd}
xdut vdd 0 clk en reset_n ready vout makara_lift
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1
iload vout 0 {iload}
cready ready 0 20f

* pads through 1 kOhm, clock starts with en after reset, 8 cycles of steady state after ready
vreset reset_src 0 PWL(0 0 1u 0 1.005u {vdd})
rreset reset_src reset_n 1k
ven en_src 0 PWL(0 0 2u 0 2.005u {vdd})
ren en_src en 1k
vclk clk_src 0 PULSE(0 {vdd} 2u 5n 5n 245n 500n)
rclk clk_src clk 1k

* short steps where the sequencer switches
xsteps steps clock_steps start=2u

.tran 1n 24u
.meas tran vout_mean avg v(vout) from=20u to=24u
