* makara_lift wake-up from reset at 10 uA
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

* pads through 1 kOhm, clock starts with en after reset
vreset reset_src 0 PWL(0 0 1u 0 1.005u {vdd})
rreset reset_src reset_n 1k
ven en_src 0 PWL(0 0 2u 0 2.005u {vdd})
ren en_src en 1k
vclk clk_src 0 PULSE(0 {vdd} 2u 5n 5n 245n 500n)
rclk clk_src clk 1k

* short steps where the sequencer switches
.include clock_steps.spice
xsteps steps clock_steps start=2u

* most of the sequencer's transistors do not move from one step to the next, so
* ngspice keeps the last evaluation of a device whose terminals have not moved
.options bypass=1
.tran 1n 24.5u
.control
save v(vout) v(ready) v(vdd)
run
meas tran supply find v(vdd) at=1u
let half = supply / 2
meas tran tready when v(ready)=$&half rise=1
let ready_us = (tready - 2.0025e-6) * 1e6
echo "ready_us = $&ready_us"
let cycle_start = tready - 500n
meas tran vout_at_ready avg v(vout) from=$&cycle_start to=$&tready
meas tran vout_mean avg v(vout) from=20.5u to=24.5u
let ready_error_mv = abs(vout_at_ready - vout_mean) * 1000
echo "ready_error_mv = $&ready_error_mv"
.endc
