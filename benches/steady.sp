* makara_lift mean output and efficiency at 10 uA in steady state
.include ../build/spice/lift_phases.spice
.include ../build/spice/makara_lift.spice
.include ../build/sequencer/lift_sequencer.spice
.param vdd=1.8

* supply and load
vvdd vdd 0 {vdd}
xdut vdd 0 clk en reset_n ready vout makara_lift
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1
iload vout 0 10u
cready ready 0 20f

* pads through 1 kOhm
vreset reset_src 0 PWL(0 0 0.5u 0 0.505u {vdd})
rreset reset_src reset_n 1k
ven en_src 0 PWL(0 0 0.5u 0 0.505u {vdd})
ren en_src en 1k
vclk clk_src 0 PULSE(0 {vdd} 0.5u 5n 5n 245n 500n)
rclk clk_src clk 1k

* the sequencer is in RUN from about 10.5 us, and vout is settled in the last 4 whole cycles
* while the counter still counts, so the sequencer's share of the input power depends on the bits that toggle
* short steps where the sequencer switches
.include clock_steps.spice
xsteps steps clock_steps start=0.5u

* most of the sequencer's transistors do not move from one step to the next, so
* ngspice keeps the last evaluation of a device whose terminals have not moved
.options bypass=1
.tran 1n 16u
.meas tran vout_mean avg v(vout) from=14u to=16u
.meas tran output_power avg par('v(vout) * 10u') from=14u to=16u
.meas tran input_power avg par('-v(vdd) * i(vvdd)') from=14u to=16u
.meas tran efficiency_pct param='100 * output_power / input_power'
.meas tran input_power_uw param='input_power * 1e6'
.end
