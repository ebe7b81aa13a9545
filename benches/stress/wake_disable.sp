* makara_lift wake-up, steady state and disable to OFF, unloaded
vvdd vdd 0 {vdd}
xdut vdd 0 clk en reset_n ready vout makara_lift
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1
cready ready 0 20f

* reset, then en and the clock together; en falls at 22 us and the clock runs 10 more cycles, past OFF
vreset reset_src 0 PWL(0 0 1u 0 1.005u {vdd})
rreset reset_src reset_n 1k
ven en_src 0 PWL(0 0 2u 0 2.005u {vdd} 22u {vdd} 22.005u 0)
ren en_src en 1k
vclk clk_src 0 PULSE(0 {vdd} 2u 5n 5n 245n 500n 50)
rclk clk_src clk 1k

.tran 1n 27u 0 0.2n
