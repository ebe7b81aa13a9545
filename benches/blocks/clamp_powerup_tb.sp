lift_clamp power-up bench: VDD ramps in 1 us and 100 us with the sequencer stopped, and a reset in OFF

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/lift_clamp.spice

* supply, 1.8 V unless run with -D supply=1.89
.param vs=1.8
.temp 27

* fast ramp
vdd1 vdd1 0 pwl(0 0 1u {vs})
xclamp1 vdd1 0 vout1 gp1_1 hold1 release1 discharge1 gp1_1 lift_clamp
xcload1 vout1 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1 m=1
rgp1_1 vdd1 gp1_1 1k
rhold1 hold1 0 1k
rrelease1 release1 0 1k
rdischarge1 discharge1 0 1k

* slow ramp
vdd2 vdd2 0 pwl(0 0 100u {vs})
xclamp2 vdd2 0 vout2 gp1_2 hold2 release2 discharge2 gp1_2 lift_clamp
xcload2 vout2 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1 m=1
rgp1_2 vdd2 gp1_2 1k
rhold2 hold2 0 1k
rrelease2 release2 0 1k
rdischarge2 discharge2 0 1k

* reset in OFF, hold falls at 1 us and never returns
vdd3 vdd3 0 {vs}
xclamp3 vdd3 0 vout3 gp1_3 hold3 release3 discharge3 gp1_3 lift_clamp
xcload3 vout3 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1 m=1
rgp1_3 vdd3 gp1_3 1k
vhold3 holddrive3 0 pwl(0 {vs} 1u {vs} 1.005u 0)
rhold3 holddrive3 hold3 1k
rrelease3 release3 0 1k
rdischarge3 discharge3 0 1k

.save i(vdd1) v(vdd1) v(vout1) v(xclamp1.latched) v(xclamp1.latched_n) v(xclamp1.gh)
+ v(vdd2) v(vout2) v(xclamp2.latched) v(xclamp2.latched_n) v(xclamp2.gh)
+ v(vdd3) v(vout3) v(xclamp3.latched) v(xclamp3.latched_n) v(xclamp3.gh)

.control
set num_threads=1
if $?supply
  alterparam vs = $supply
  reset
end
tran 10n 301u

* samples 10 us and 200 us after each ramp ends
meas tran fast_vdd_10 find v(vdd1) at=11u
meas tran fast_vout_10 find v(vout1) at=11u
meas tran fast_vout_200 find v(vout1) at=201u
meas tran fast_latch_10 find v(xclamp1.latched) at=11u
meas tran fast_latch_n_10 find v(xclamp1.latched_n) at=11u
meas tran fast_latch_200 find v(xclamp1.latched) at=201u
meas tran fast_gh_200 find v(xclamp1.gh) at=201u
meas tran slow_vdd_10 find v(vdd2) at=110u
meas tran slow_vout_10 find v(vout2) at=110u
meas tran slow_vout_200 find v(vout2) at=300u
meas tran slow_latch_10 find v(xclamp2.latched) at=110u
meas tran slow_latch_n_10 find v(xclamp2.latched_n) at=110u
meas tran slow_latch_200 find v(xclamp2.latched) at=300u
meas tran slow_gh_200 find v(xclamp2.gh) at=300u
meas tran slow_latch_ramp_min min v(xclamp2.latched) from=50u to=100u
meas tran fast_idd avg i(vdd1) from=200u to=300u
meas tran reset_vout_200 find v(vout3) at=201u
meas tran reset_latch_200 find v(xclamp3.latched) at=201u
meas tran reset_gh_200 find v(xclamp3.gh) at=201u

* figures
let supply_v = fast_vdd_10
let half = supply_v/2
let fast_ok = (fast_latch_10 gt half) and (fast_latch_n_10 lt half) and (fast_latch_200 gt half)
let slow_ok = (slow_latch_10 gt half) and (slow_latch_n_10 lt half) and (slow_latch_200 gt half)
let reset_ok = reset_latch_200 gt half
let latch_powerup_ok = fast_ok and slow_ok
let fast_offset_10_mv = 1000*abs(fast_vout_10 - supply_v)
let fast_offset_200_mv = 1000*abs(fast_vout_200 - supply_v)
let slow_offset_10_mv = 1000*abs(slow_vout_10 - supply_v)
let slow_offset_200_mv = 1000*abs(slow_vout_200 - supply_v)
let reset_offset_200_mv = 1000*abs(reset_vout_200 - supply_v)
let offset = (fast_offset_10_mv + fast_offset_200_mv + abs(fast_offset_10_mv - fast_offset_200_mv))/2
let offset = (offset + slow_offset_10_mv + abs(offset - slow_offset_10_mv))/2
let vout_offset_mv = (offset + slow_offset_200_mv + abs(offset - slow_offset_200_mv))/2
echo "supply_v = $&supply_v"
echo "latch_powerup_ok = $&latch_powerup_ok"
echo "vout_offset_mv = $&vout_offset_mv"
let clamp_idd_na = -1e9*fast_idd
echo "clamp_idd_na = $&clamp_idd_na"
echo "ramp_1us_latch_ok = $&fast_ok"
echo "ramp_1us_vout_offset_10us_mv = $&fast_offset_10_mv"
echo "ramp_1us_vout_offset_200us_mv = $&fast_offset_200_mv"
echo "ramp_1us_gh_200us_v = $&fast_gh_200"
echo "ramp_100us_latch_ok = $&slow_ok"
echo "ramp_100us_vout_offset_10us_mv = $&slow_offset_10_mv"
echo "ramp_100us_vout_offset_200us_mv = $&slow_offset_200_mv"
echo "ramp_100us_gh_200us_v = $&slow_gh_200"
echo "ramp_100us_latch_min_late_ramp_v = $&slow_latch_ramp_min"
echo "reset_in_off_latch_ok = $&reset_ok"
echo "reset_in_off_vout_offset_200us_mv = $&reset_offset_200_mv"
echo "reset_in_off_gh_200us_v = $&reset_gh_200"
.endc

.end
