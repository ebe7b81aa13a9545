* makara_lift supply current while powered down
.include ../build/spice/lift_phases.spice
.include ../build/spice/makara_lift.spice
.include ../build/sequencer/lift_sequencer.spice
.param vdd=1.8

* supply, no load current
vvdd vdd 0 {vdd}
xdut vdd 0 clk en reset_n ready vout makara_lift
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1
cready ready 0 20f

* the clock runs 8 cycles after reset so that the sequencer reaches OFF, then stops low
vreset reset_src 0 PWL(0 0 0.5u 0 0.505u {vdd})
rreset reset_src reset_n 1k
ven en_src 0 0
ren en_src en 1k
vclk clk_src 0 PULSE(0 {vdd} 0.5u 5n 5n 245n 500n 8)
rclk clk_src clk 1k

.tran 2n 10u 0 0.2n
.meas tran supply_current avg i(vvdd) from=8u to=10u
.meas tran idd_na param='-supply_current * 1e9'
.meas tran vout_offset_mv avg par('abs(v(vout) - v(vdd)) * 1000') from=8u to=10u
.end
