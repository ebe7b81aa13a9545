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
* en high from 10.6 to 18.6 us, through SOFT into RUN, then 16 cycles to OFF and the clock stops after 26.75 us
* the top plates of C1 and C2 are left about 0.1 V above VDD and bleed into it for tens of us,
* so the after-disable window reads a return of charge until they have settled
vreset reset_src 0 PWL(0 0 0.5u 0 0.505u {vdd})
rreset reset_src reset_n 1k
ven en_src 0 PWL(0 0 10.6u 0 10.605u {vdd} 18.6u {vdd} 18.605u 0)
ren en_src en 1k
vclk_reset clk_src clk_mid PULSE(0 {vdd} 0.5u 5n 5n 245n 500n 16)
vclk_wake clk_mid 0 PULSE(0 {vdd} 10.5u 5n 5n 245n 500n 33)
rclk clk_src clk 1k

* short steps where the sequencer switches
.include clock_steps.spice
xsteps steps clock_steps start=0.5u

* no device bypass here, because it moved the powered-down current by 0.6 nA
.tran 2n 33u
.meas tran current_reset avg i(vvdd) from=8.5u to=10.5u
.meas tran current_disable avg i(vvdd) from=31u to=33u
.meas tran idd_reset_na param='-current_reset * 1e9'
.meas tran idd_disable_na param='-current_disable * 1e9'
.meas tran idd_na param='max(idd_reset_na, idd_disable_na)'
.meas tran v1_disable_mv find par('(v(xdut.xanalog.v1) - v(vdd)) * 1000') at=32u
.meas tran v2_disable_mv find par('(v(xdut.xanalog.v2) - v(vdd)) * 1000') at=32u
.meas tran vout_offset_mv avg par('abs(v(vout) - v(vdd)) * 1000') from=31u to=33u

* rail when hold rises after the disable
.meas tran vout_at_hold find v(vout) when v(xdut.hold)='vdd/2' rise=1 td=20u
.meas tran vout_at_hold_mv param='(vout_at_hold - vdd) * 1000'

* gp1 and gp2 in OFF after SETTLE, which ends at 25 us, as the largest distance from VDD
.meas tran gp1_low min v(xdut.xanalog.gp1) from=25.1u to=26.5u
.meas tran gp1_high max v(xdut.xanalog.gp1) from=25.1u to=26.5u
.meas tran gp2_low min v(xdut.xanalog.gp2) from=25.1u to=26.5u
.meas tran gp2_high max v(xdut.xanalog.gp2) from=25.1u to=26.5u
.meas tran gp1_settle_offset_mv param='1000 * (vdd - gp1_low > gp1_high - vdd ? gp1_low - vdd : gp1_high - vdd)'
.meas tran gp2_settle_offset_mv param='1000 * (vdd - gp2_low > gp2_high - vdd ? gp2_low - vdd : gp2_high - vdd)'
.end
