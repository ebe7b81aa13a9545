* makara_lift short en low pulse in READY at 10 uA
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

* pads through 1 kOhm. READY from about 20 us, then en low for 150 ns from 30 ns
* after the rising clock edge of 21.0 us (midpoints 21.0325 and 21.1825 us)
vreset reset_src 0 PWL(0 0 1u 0 1.005u {vdd})
rreset reset_src reset_n 1k
ven en_src 0 PWL(0 0 2u 0 2.005u {vdd} 21.030u {vdd} 21.035u 0 21.180u 0 21.185u {vdd})
ren en_src en 1k
vclk clk_src 0 PULSE(0 {vdd} 2u 5n 5n 245n 500n)
rclk clk_src clk 1k

* short steps where the sequencer switches
.include clock_steps.spice
xsteps steps clock_steps start=2u

.options bypass=1
.tran 1n 43.5u
.control
save v(vout) v(ready) v(vdd) v(en)
run
meas tran supply find v(vdd) at=1u
let half = supply / 2

* first wake
meas tran tready when v(ready)=$&half rise=1
let ready_us = (tready - 2.0025e-6) * 1e6
echo "ready_us = $&ready_us"

* ready against the fall of en
meas tran tfall when v(ready)=$&half fall=1 td=21u
let ready_fall_ns = (tfall - 21.0325e-6) * 1e9
echo "ready_fall_ns = $&ready_fall_ns"

* the last rise of ready is the wake after the pulse; anything above VSS
* between the pulse and 1 us before that rise is a false ready
meas tran treturn when v(ready)=$&half rise=last
let ready_return_us = (treturn - 21.1825e-6) * 1e6
echo "ready_return_us = $&ready_return_us"
let false_end = treturn - 1u
meas tran false_ready_max_v max v(ready) from=21.06u to=$&false_end

* the rail through the stop and at the second ready
meas tran vout_before avg v(vout) from=20.5u to=21u
meas tran vout_min min v(vout) from=21u to=$&treturn
let vout_drop_v = vout_before - vout_min
echo "vout_drop_v = $&vout_drop_v"
let cycle_start = treturn - 500n
meas tran vout_at_return avg v(vout) from=$&cycle_start to=$&treturn
meas tran vout_mean avg v(vout) from=41.5u to=43.5u
let ready_error_mv = abs(vout_at_return - vout_mean) * 1000
echo "ready_error_mv = $&ready_error_mv"
.endc
