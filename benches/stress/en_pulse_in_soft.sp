* makara_lift en low for 0.2 us in soft step 6, between two rising clock edges, unloaded
vvdd vdd 0 {vdd}
xdut vdd 0 clk en reset_n ready vout makara_lift
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1
cready ready 0 20f

* en low from 9.1 to 9.3 us (SOFT count 10). The sequencer stops at 10 us and
* restarts SOFT at count 0 at 12 us with the rail still boosted; RUN from 20 us.
vreset reset_src 0 PWL(0 0 1u 0 1.005u {vdd})
rreset reset_src reset_n 1k
ven en_src 0 PWL(0 0 2u 0 2.005u {vdd} 9.1u {vdd} 9.105u 0 9.3u 0 9.305u {vdd})
ren en_src en 1k
vclk clk_src 0 PULSE(0 {vdd} 2u 5n 5n 245n 500n)
rclk clk_src clk 1k

* short steps where the sequencer switches
xsteps steps clock_steps start=2u

.tran 1n 21u
