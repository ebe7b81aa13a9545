* makara_lift en falls while the clock is stopped high, unloaded
vvdd vdd 0 {vdd}
xdut vdd 0 clk en reset_n ready vout makara_lift
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1
cready ready 0 20f

* the clock stops high from 24.0 us, en falls at 24.3 us, the clock returns at 26 us for 16 cycles
vreset reset_src 0 PWL(0 0 1u 0 1.005u {vdd})
rreset reset_src reset_n 1k
ven en_src 0 PWL(0 0 2u 0 2.005u {vdd} 24.3u {vdd} 24.305u 0)
ren en_src en 1k
vclkrun clk_a 0 PULSE(0 {vdd} 2u 5n 5n 245n 500n 45)
vclkheld clk_b clk_a PWL(0 0 24.25u 0 24.255u {vdd} 26u {vdd} 26.005u 0)
vclkback clk_src clk_b PULSE(0 {vdd} 26u 5n 5n 245n 500n 16)
rclk clk_src clk 1k

* short steps where the sequencer switches
xsteps steps clock_steps start=2u

.tran 1n 36u
