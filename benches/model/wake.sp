* model fit: wake-up of lift_analog from OFF at 10 uA, sequencer ports driven as the sequencer drives them
* The script puts the corner's header, the cells and the levels in front.

* supply and load
vvdd vdd 0 {vdd}
xanalog vdd 0 clk en reset_n vout run step0 step1 step2 bypass hold release discharge settle clkbuf lift_analog
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1
iload vout 0 10u

* pads through 1 kOhm, en before the first clock edge at 0.5 us
vreset reset_src 0 {vdd}
rreset reset_src reset_n 1k
ven en_src 0 pwl(0 0 0.3u 0 0.305u {vdd})
ren en_src en 1k
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 245n 500n)
rclk clk_src clk 1k

* sequencer outputs 2 ns after the rising clock edges: en is synchronised on
* the edges at 0.5 and 1 us, RELEASE is the cycle from 1.5 us, SOFT the sixteen
* cycles from 2 us, then RUN. step is count[3:1] in SOFT and high outside it,
* and bypass is high over the first eight SOFT cycles.
vhold hold_src 0 pwl(0 {vdd} 1.502u {vdd} 1.503u 0)
vrelease release_src 0 pwl(0 0 1.502u 0 1.503u {vdd} 2.002u {vdd} 2.003u 0)
vstep0 step0_src 0 pwl(0 {vdd} 2.002u {vdd} 2.003u 0 3.002u 0 3.003u {vdd} 4.002u {vdd} 4.003u 0
+ 5.002u 0 5.003u {vdd} 6.002u {vdd} 6.003u 0 7.002u 0 7.003u {vdd} 8.002u {vdd} 8.003u 0 9.002u 0 9.003u {vdd})
vstep1 step1_src 0 pwl(0 {vdd} 2.002u {vdd} 2.003u 0 4.002u 0 4.003u {vdd} 6.002u {vdd} 6.003u 0 8.002u 0 8.003u {vdd})
vstep2 step2_src 0 pwl(0 {vdd} 2.002u {vdd} 2.003u 0 6.002u 0 6.003u {vdd})
vbypass bypass_src 0 pwl(0 0 2.002u 0 2.003u {vdd} 6.002u {vdd} 6.003u 0)
vrun run_src 0 pwl(0 0 2.002u 0 2.003u {vdd})
rhold hold_src hold 1k
rrelease release_src release 1k
rstep0 step0_src step0 1k
rstep1 step1_src step1 1k
rstep2 step2_src step2 1k
rbypass bypass_src bypass 1k
rrun run_src run 1k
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

.tran 1n 14u
.control
set num_threads=1
save v(vout)
run
set wr_singlescale
set wr_vecnames
wrdata wake.data v(vout)
echo "last_step_us = 9.003"
.endc
.end
