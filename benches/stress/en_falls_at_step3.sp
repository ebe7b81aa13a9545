* makara_lift en falls in soft step 3 and stays low, unloaded
vvdd vdd 0 {vdd}
xdut vdd 0 clk en reset_n ready vout makara_lift
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1
cready ready 0 20f

* SOFT begins at 4 us and step 3 at 6 us (count 4); en falls 0.1 us later,
* and the run ends in OFF
vreset reset_src 0 PWL(0 0 1u 0 1.005u {vdd})
rreset reset_src reset_n 1k
ven en_src 0 PWL(0 0 2u 0 2.005u {vdd} 6.1u {vdd} 6.105u 0)
ren en_src en 1k
vclk clk_src 0 PULSE(0 {vdd} 2u 5n 5n 245n 500n)
rclk clk_src clk 1k

* short steps where the sequencer switches
xsteps steps clock_steps start=2u

.tran 1n 14u
