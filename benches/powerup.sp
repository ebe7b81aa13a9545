* makara_lift output held at VDD after power-up with the clock stopped
.include ../build/spice/lift_phases.spice
.include ../build/spice/makara_lift.spice
.include ../build/sequencer/lift_sequencer.spice
.param vdd=1.8

* VDD ramps from 0 in 1 us, reset_n and en low, clock stopped
vvdd vdd 0 PWL(0 0 1u {vdd})
xdut vdd 0 clk en reset_n ready vout makara_lift
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1
cready ready 0 20f
vreset reset_src 0 0
rreset reset_src reset_n 1k
ven en_src 0 0
ren en_src en 1k
vclk clk_src 0 0
rclk clk_src clk 1k

.tran 2n 11u uic
.meas tran vout_end find v(vout) at=11u
.meas tran vdd_end find v(vdd) at=11u
.meas tran vout_offset_mv param='abs(vout_end - vdd_end) * 1000'
.end
