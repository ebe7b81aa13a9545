* makara_lift clock stopped high for 10 us while en is high, unloaded
vvdd vdd 0 {vdd}
xdut vdd 0 clk en reset_n ready vout makara_lift
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1
cready ready 0 20f

* the clock is held high from 22.0 us to 32.25 us, then runs again
vreset reset_src 0 PWL(0 0 1u 0 1.005u {vdd})
rreset reset_src reset_n 1k
ven en_src 0 PWL(0 0 2u 0 2.005u {vdd})
ren en_src en 1k
vclkrun clk_a 0 PULSE(0 {vdd} 2u 5n 5n 245n 500n 41)
vclkheld clk_b clk_a PWL(0 0 22.25u 0 22.255u {vdd} 32u {vdd} 32.005u 0)
vclkback clk_src clk_b PULSE(0 {vdd} 32u 5n 5n 245n 500n 8)
rclk clk_src clk 1k

* short steps where the sequencer switches
xsteps steps clock_steps start=2u

.tran 1n 36u
