* makara_lift wake from OFF, steady state and disable to OFF, unloaded
vvdd vdd 0 {vdd}
xdut vdd 0 clk en reset_n ready vout makara_lift
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1
cready ready 0 20f

* reset, 16 cycles to OFF, en rises at 9.1 us and falls at 29.1 us, and the clock stops 16 cycles later
vreset reset_src 0 PWL(0 0 1u 0 1.005u {vdd})
rreset reset_src reset_n 1k
ven en_src 0 PWL(0 0 9.1u 0 9.105u {vdd} 29.1u {vdd} 29.105u 0)
ren en_src en 1k
vclk clk_src 0 PULSE(0 {vdd} 1u 5n 5n 245n 500n 73)
rclk clk_src clk 1k

* short steps where the sequencer switches
xsteps steps clock_steps start=1u

* no device bypass here, because it lost a kick onto a stack node of the sequencer worth 0.14 V of terminal stress
.tran 1n 37.5u
