* model fit: lift_analog powered down in OFF, clock stopped, unloaded
* The script puts the corner's header, the cells and the levels in front.

vvdd vdd 0 {vdd}
xanalog vdd 0 clk en reset_n vout run step0 step1 step2 bypass hold release discharge settle clkbuf lift_analog
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1

* pads through 1 kOhm, clock stopped low, en low
rreset vdd reset_n 1k
ren en 0 1k
rclk clk 0 1k

* OFF: hold and the steps high, every other sequencer output low
rhold vdd hold 1k
rrun run 0 1k
rstep0 vdd step0 1k
rstep1 vdd step1 1k
rstep2 vdd step2 1k
rbypass bypass 0 1k
rrelease release 0 1k
rdischarge discharge 0 1k
rsettle settle 0 1k

* wiring of the level above
cwire_clkbuf clkbuf 0 11f
cwire_run run 0 11f
cwire_step0 step0 0 11f
cwire_step1 step1 0 11f
cwire_step2 step2 0 11f
cwire_bypass bypass 0 11f
cwire_hold hold 0 11f
cwire_release release 0 11f
cwire_discharge discharge 0 11f
cwire_settle settle 0 11f

* a transient, because a failed operating point would pass for one
.tran 2n 10u
.control
set num_threads=1
save v(vout) v(vdd) i(vvdd)
run
meas tran supply_current avg i(vvdd) from=6u to=10u
meas tran first_current avg i(vvdd) from=6u to=8u
meas tran last_current avg i(vvdd) from=8u to=10u
meas tran vout_off avg v(vout) from=6u to=10u
meas tran supply avg v(vdd) from=6u to=10u
let idd_na = -supply_current * 1e9
let idd_change_na = (first_current - last_current) * 1e9
let vout_offset_mv = (vout_off - supply) * 1000
echo "idd_na = $&idd_na"
echo "idd_change_na = $&idd_change_na"
echo "vout_offset_mv = $&vout_offset_mv"
.endc
.end
