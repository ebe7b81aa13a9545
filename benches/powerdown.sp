* makara_lift supply current while powered down, after reset and after a disable
.include ../build/spice/lift_phases.spice
.include ../build/spice/makara_lift.spice
.include ../build/sequencer/lift_sequencer.spice
.param vdd=1.8

* supply, no load current
vvdd vdd 0 {vdd}
xdut vdd 0 clk en reset_n ready vout makara_lift
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1
cready ready 0 20f

* reset and 16 cycles to OFF, clock stopped from 8.25 us
* en high from 10.6 to 18.6 us, through SOFT into RUN, then 16 cycles to OFF and the clock stops
vreset reset_src 0 PWL(0 0 0.5u 0 0.505u {vdd})
rreset reset_src reset_n 1k
ven en_src 0 PWL(0 0 10.6u 0 10.605u {vdd} 18.6u {vdd} 18.605u 0)
ren en_src en 1k
vclk_reset clk_src clk_mid PULSE(0 {vdd} 0.5u 5n 5n 245n 500n 16)
vclk_wake clk_mid 0 PULSE(0 {vdd} 10.5u 5n 5n 245n 500n 33)
rclk clk_src clk 1k

.tran 2n 29u 0 0.2n
.meas tran current_reset avg i(vvdd) from=8.5u to=10.5u
.meas tran current_disable avg i(vvdd) from=27u to=29u
.meas tran idd_reset_na param='-current_reset * 1e9'
.meas tran idd_disable_na param='-current_disable * 1e9'
.meas tran idd_na param='max(idd_reset_na, idd_disable_na)'
.meas tran vout_offset_mv avg par('abs(v(vout) - v(vdd)) * 1000') from=27u to=29u

* rail when hold rises after the disable, and gp1 and gp2 as SETTLE ends
.meas tran vout_at_hold find v(vout) when v(xdut.hold)='vdd/2' rise=1 td=20u
.meas tran vout_at_hold_mv param='(vout_at_hold - vdd) * 1000'
.meas tran gp1_settled find v(xdut.xanalog.gp1) when v(xdut.settle)='vdd/2' fall=1 td=20u
.meas tran gp2_settled find v(xdut.xanalog.gp2) when v(xdut.settle)='vdd/2' fall=1 td=20u
.meas tran gp1_settle_offset_mv param='(gp1_settled - vdd) * 1000'
.meas tran gp2_settle_offset_mv param='(gp2_settled - vdd) * 1000'
.end
