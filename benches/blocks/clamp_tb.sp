lift_clamp block bench: OFF, RELEASE, running, STOP, DISCHARGE, SETTLE, OFF

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/lift_clamp.spice

* supply, 1.8 V unless run with -D supply=1.89
.param vs=1.8
.param vpumped={2*vs}
.temp 27

vdd vdd 0 {vs}
xclamp vdd 0 vout gp1 hold release discharge gp2 lift_clamp

* gp2 through the core's output inverter, its lower device off with va at VDD
xgp2up vout vdd gp2 vout sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cgp2 gp2 0 30f

* load, and one flying capacitor's worth left on vout
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1 m=1
xcshare vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=22 m=22

* pump stand-in, disconnected from STOP on
vpump pump 0 pwl(0 {vs} 2.5u {vs} 6.5u {vpumped})
spump pump pumpout pumpon 0 pumpswitch
.model pumpswitch sw vt=0.5 vh=0.1 ron=10k roff=1e12
vpumpon pumpon 0 pwl(0 0 2.5u 0 2.505u 1 14u 1 14.005u 0)
rpump pumpout vout 1

* gp1 is vout while high and VDD while low, 2 MHz while running,
* left at vout through STOP and DISCHARGE and brought to VDD in SETTLE
vselect select 0 pwl(0 0 2.5u 0
+ 2.505u 1 2.75u 1 2.755u 0 3u 0 3.005u 1 3.25u 1 3.255u 0 3.5u 0 3.505u 1 3.75u 1 3.755u 0 4u 0
+ 4.005u 1 4.25u 1 4.255u 0 4.5u 0 4.505u 1 4.75u 1 4.755u 0 5u 0 5.005u 1 5.25u 1 5.255u 0 5.5u 0
+ 5.505u 1 5.75u 1 5.755u 0 6u 0 6.005u 1 6.25u 1 6.255u 0 6.5u 0 6.505u 1 6.75u 1 6.755u 0 7u 0
+ 7.005u 1 7.25u 1 7.255u 0 7.5u 0 7.505u 1 7.75u 1 7.755u 0 8u 0 8.005u 1 8.25u 1 8.255u 0 8.5u 0
+ 8.505u 1 8.75u 1 8.755u 0 9u 0 9.005u 1 9.25u 1 9.255u 0 9.5u 0 9.505u 1 9.75u 1 9.755u 0 10u 0
+ 10.005u 1 10.25u 1 10.255u 0 10.5u 0 10.505u 1 10.75u 1 10.755u 0 11u 0 11.005u 1 11.25u 1 11.255u 0 11.5u 0
+ 11.505u 1 11.75u 1 11.755u 0 12u 0 12.005u 1 12.25u 1 12.255u 0 12.5u 0 12.505u 1 12.75u 1 12.755u 0 13u 0
+ 13.005u 1 13.25u 1 13.255u 0 13.5u 0 13.505u 1 18.5u 1 18.505u 0)
bgp1 gp1drive 0 v=v(vdd)+v(select)*(v(vout)-v(vdd))
rgp1 gp1drive gp1 1k

* sequencer outputs
vhold holddrive 0 pwl(0 {vs} 2u {vs} 2.005u 0 19u 0 19.005u {vs})
vrelease releasedrive 0 pwl(0 0 2u 0 2.005u {vs} 2.5u {vs} 2.505u 0)
vdischarge dischargedrive 0 pwl(0 0 14.5u 0 14.505u {vs} 19.25u {vs} 19.255u 0)
rhold holddrive hold 1k
rrelease releasedrive release 1k
rdischarge dischargedrive discharge 1k

.save v(vdd) v(vout) v(gp1) v(gp2) v(hold) v(release) v(discharge) i(vdd)
+ v(xclamp.gh) v(xclamp.gs) v(xclamp.gd) v(xclamp.gdb) v(xclamp.kick)
+ v(xclamp.hold_n) v(xclamp.release_n) v(xclamp.discharge_n)
+ v(xclamp.latched) v(xclamp.latched_n)

.control
set num_threads=1
if $?supply
  alterparam vs = $supply
  reset
end
tran 1n 33u

let discharged_level = v(vdd)[0] + 0.05
let half_supply = v(vdd)[0]/2

meas tran vout_off_first find v(vout) at=1.9u
meas tran vout_off_high max v(vout) from=23u to=33u
meas tran vout_off_low min v(vout) from=23u to=33u
meas tran vout_discharged find v(vout) at=18.5u
meas tran vout_at_hold find v(vout) when v(hold)=half_supply rise=1 td=14u
meas tran discharged_at when v(vout)=discharged_level fall=1 td=14.5u
meas tran idd_off avg i(vdd) from=28u to=33u
meas tran gd_running_low min v(xclamp.gd) from=3u to=14u
meas tran gd_running_high max v(xclamp.gd) from=3u to=14u
meas tran gd_boot max v(xclamp.gd) from=14.5u to=18.5u
meas tran gd_rest find v(xclamp.gd) at=33u
meas tran latch_before find v(xclamp.latched) at=1.9u
meas tran latch_running_max max v(xclamp.latched) from=2.6u to=19u
meas tran latch_after find v(xclamp.latched) at=33u
meas tran gp2_settled find v(gp2) at=19u
meas tran release_n_low min v(xclamp.release_n) from=2.5u to=3.5u
meas tran release_n_high max v(xclamp.release_n) from=2.5u to=3.5u
meas tran gs_low min v(xclamp.gs) from=2.5u to=3.5u
meas tran gs_high max v(xclamp.gs) from=2.5u to=3.5u
meas tran vout_release find v(vout) at=3.5u

* figures
let supply_v = v(vdd)[0]
let offset = abs(vout_off_first - supply_v)
let offset = (offset + abs(vout_off_high - supply_v) + abs(offset - abs(vout_off_high - supply_v)))/2
let offset = (offset + abs(vout_off_low - supply_v) + abs(offset - abs(vout_off_low - supply_v)))/2
let vout_hold_offset_mv = 1000*offset
let discharge_final_mv = 1000*abs(vout_discharged - supply_v)
let discharge_time_ns = 1e9*(discharged_at - 14.5u)
let clamp_idd_na = -1e9*idd_off
let gd_low = abs(gd_running_low - supply_v)
let gd_high = abs(gd_running_high - supply_v)
let gd_running_offset_mv = 500*(gd_low + gd_high + abs(gd_low - gd_high))
let gd_boost_v = gd_boot - supply_v
let gd_rest_offset_mv = 1000*abs(gd_rest - supply_v)
echo "supply_v = $&supply_v"
echo "vout_hold_offset_mv = $&vout_hold_offset_mv"
echo "discharge_final_mv = $&discharge_final_mv"
echo "discharge_time_ns = $&discharge_time_ns"
let vout_at_hold_mv = 1000*(vout_at_hold - supply_v)
echo "vout_at_hold_mv = $&vout_at_hold_mv"
echo "clamp_idd_na = $&clamp_idd_na"
echo "gd_running_offset_mv = $&gd_running_offset_mv"
echo "gd_boost_v = $&gd_boost_v"
echo "gd_rest_offset_mv = $&gd_rest_offset_mv"
echo "latch_off_v = $&latch_before"
echo "latch_running_max_v = $&latch_running_max"
echo "latch_off_after_disable_v = $&latch_after"
let gp2_settle_offset_mv = 1000*(gp2_settled - supply_v)
echo "gp2_settle_offset_mv = $&gp2_settle_offset_mv"

* release_n and gs against their rails after RELEASE, positive when outside
let release_n_below_v = -release_n_low
let release_n_above_v = release_n_high - supply_v
let gs_below_v = -gs_low
let gs_above_v = gs_high - vout_release
echo "release_n_below_v = $&release_n_below_v"
echo "release_n_above_v = $&release_n_above_v"
echo "gs_below_v = $&gs_below_v"
echo "gs_above_v = $&gs_above_v"

* largest difference between any two terminals of each device, over the whole run
let worst = 0
let dev = 0
let dev = (dev + vecmax(abs(v(vout)-v(xclamp.gh))) + abs(dev - vecmax(abs(v(vout)-v(xclamp.gh)))))/2
let dev = (dev + vecmax(abs(v(vout)-v(vdd))) + abs(dev - vecmax(abs(v(vout)-v(vdd)))))/2
let dev = (dev + vecmax(abs(v(xclamp.gh)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.gh)-v(vdd)))))/2
echo "clamp_terminal_max_v_mh = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.gh)-v(gp1))) + abs(dev - vecmax(abs(v(xclamp.gh)-v(gp1)))))/2
let dev = (dev + vecmax(abs(v(xclamp.gh)-v(vout))) + abs(dev - vecmax(abs(v(xclamp.gh)-v(vout)))))/2
let dev = (dev + vecmax(abs(v(gp1)-v(vout))) + abs(dev - vecmax(abs(v(gp1)-v(vout)))))/2
echo "clamp_terminal_max_v_mr = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.gh)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.gh)-v(vdd)))))/2
let dev = (dev + vecmax(abs(v(xclamp.gh)-v(xclamp.hold_n))) + abs(dev - vecmax(abs(v(xclamp.gh)-v(xclamp.hold_n)))))/2
let dev = (dev + vecmax(abs(v(vdd)-v(xclamp.hold_n))) + abs(dev - vecmax(abs(v(vdd)-v(xclamp.hold_n)))))/2
echo "clamp_terminal_max_v_mc = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.hold_n)-v(xclamp.latched))) + abs(dev - vecmax(abs(v(xclamp.hold_n)-v(xclamp.latched)))))/2
let dev = (dev + vecmax(abs(v(xclamp.hold_n)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.hold_n)-v(vdd)))))/2
let dev = (dev + vecmax(abs(v(xclamp.latched)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.latched)-v(vdd)))))/2
echo "clamp_terminal_max_v_mph = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.hold_n)-v(xclamp.latched))) + abs(dev - vecmax(abs(v(xclamp.hold_n)-v(xclamp.latched)))))/2
let dev = (dev + vecmax(abs(v(xclamp.hold_n))) + abs(dev - vecmax(abs(v(xclamp.hold_n)))))/2
let dev = (dev + vecmax(abs(v(xclamp.latched))) + abs(dev - vecmax(abs(v(xclamp.latched)))))/2
echo "clamp_terminal_max_v_mnh = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.gh)-v(xclamp.gs))) + abs(dev - vecmax(abs(v(xclamp.gh)-v(xclamp.gs)))))/2
let dev = (dev + vecmax(abs(v(xclamp.gh)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.gh)-v(vdd)))))/2
let dev = (dev + vecmax(abs(v(xclamp.gh)-v(vout))) + abs(dev - vecmax(abs(v(xclamp.gh)-v(vout)))))/2
let dev = (dev + vecmax(abs(v(xclamp.gs)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.gs)-v(vdd)))))/2
let dev = (dev + vecmax(abs(v(xclamp.gs)-v(vout))) + abs(dev - vecmax(abs(v(xclamp.gs)-v(vout)))))/2
let dev = (dev + vecmax(abs(v(vdd)-v(vout))) + abs(dev - vecmax(abs(v(vdd)-v(vout)))))/2
echo "clamp_terminal_max_v_ms = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.gs)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.gs)-v(vdd)))))/2
let dev = (dev + vecmax(abs(v(xclamp.gs)-v(vout))) + abs(dev - vecmax(abs(v(xclamp.gs)-v(vout)))))/2
let dev = (dev + vecmax(abs(v(vdd)-v(vout))) + abs(dev - vecmax(abs(v(vdd)-v(vout)))))/2
echo "clamp_terminal_max_v_msu = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.gs)-v(xclamp.gh))) + abs(dev - vecmax(abs(v(xclamp.gs)-v(xclamp.gh)))))/2
let dev = (dev + vecmax(abs(v(xclamp.gs)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.gs)-v(vdd)))))/2
let dev = (dev + vecmax(abs(v(xclamp.gs)-v(vout))) + abs(dev - vecmax(abs(v(xclamp.gs)-v(vout)))))/2
let dev = (dev + vecmax(abs(v(xclamp.gh)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.gh)-v(vdd)))))/2
let dev = (dev + vecmax(abs(v(xclamp.gh)-v(vout))) + abs(dev - vecmax(abs(v(xclamp.gh)-v(vout)))))/2
let dev = (dev + vecmax(abs(v(vdd)-v(vout))) + abs(dev - vecmax(abs(v(vdd)-v(vout)))))/2
echo "clamp_terminal_max_v_msb = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.gs)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.gs)-v(vdd)))))/2
let dev = (dev + vecmax(abs(v(xclamp.gs)-v(xclamp.release_n))) + abs(dev - vecmax(abs(v(xclamp.gs)-v(xclamp.release_n)))))/2
let dev = (dev + vecmax(abs(v(vdd)-v(xclamp.release_n))) + abs(dev - vecmax(abs(v(vdd)-v(xclamp.release_n)))))/2
echo "clamp_terminal_max_v_mrc = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.release_n)-v(release))) + abs(dev - vecmax(abs(v(xclamp.release_n)-v(release)))))/2
let dev = (dev + vecmax(abs(v(xclamp.release_n)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.release_n)-v(vdd)))))/2
let dev = (dev + vecmax(abs(v(release)-v(vdd))) + abs(dev - vecmax(abs(v(release)-v(vdd)))))/2
echo "clamp_terminal_max_v_mpr = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.release_n)-v(release))) + abs(dev - vecmax(abs(v(xclamp.release_n)-v(release)))))/2
let dev = (dev + vecmax(abs(v(xclamp.release_n))) + abs(dev - vecmax(abs(v(xclamp.release_n)))))/2
let dev = (dev + vecmax(abs(v(release))) + abs(dev - vecmax(abs(v(release)))))/2
echo "clamp_terminal_max_v_mnr = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.discharge_n)-v(discharge))) + abs(dev - vecmax(abs(v(xclamp.discharge_n)-v(discharge)))))/2
let dev = (dev + vecmax(abs(v(xclamp.discharge_n)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.discharge_n)-v(vdd)))))/2
let dev = (dev + vecmax(abs(v(discharge)-v(vdd))) + abs(dev - vecmax(abs(v(discharge)-v(vdd)))))/2
echo "clamp_terminal_max_v_mpd1 = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.discharge_n)-v(discharge))) + abs(dev - vecmax(abs(v(xclamp.discharge_n)-v(discharge)))))/2
let dev = (dev + vecmax(abs(v(xclamp.discharge_n))) + abs(dev - vecmax(abs(v(xclamp.discharge_n)))))/2
let dev = (dev + vecmax(abs(v(discharge))) + abs(dev - vecmax(abs(v(discharge)))))/2
echo "clamp_terminal_max_v_mnd1 = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.kick)-v(xclamp.discharge_n))) + abs(dev - vecmax(abs(v(xclamp.kick)-v(xclamp.discharge_n)))))/2
let dev = (dev + vecmax(abs(v(xclamp.kick)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.kick)-v(vdd)))))/2
let dev = (dev + vecmax(abs(v(xclamp.discharge_n)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.discharge_n)-v(vdd)))))/2
echo "clamp_terminal_max_v_mpd2 = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.kick)-v(xclamp.discharge_n))) + abs(dev - vecmax(abs(v(xclamp.kick)-v(xclamp.discharge_n)))))/2
let dev = (dev + vecmax(abs(v(xclamp.kick))) + abs(dev - vecmax(abs(v(xclamp.kick)))))/2
let dev = (dev + vecmax(abs(v(xclamp.discharge_n))) + abs(dev - vecmax(abs(v(xclamp.discharge_n)))))/2
echo "clamp_terminal_max_v_mnd2 = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.gd)-v(xclamp.gdb))) + abs(dev - vecmax(abs(v(xclamp.gd)-v(xclamp.gdb)))))/2
let dev = (dev + vecmax(abs(v(xclamp.gd)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.gd)-v(vdd)))))/2
let dev = (dev + vecmax(abs(v(xclamp.gdb)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.gdb)-v(vdd)))))/2
echo "clamp_terminal_max_v_mg1 = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.gdb)-v(xclamp.gd))) + abs(dev - vecmax(abs(v(xclamp.gdb)-v(xclamp.gd)))))/2
let dev = (dev + vecmax(abs(v(xclamp.gdb)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.gdb)-v(vdd)))))/2
let dev = (dev + vecmax(abs(v(xclamp.gd)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.gd)-v(vdd)))))/2
echo "clamp_terminal_max_v_mg2 = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.gdb)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.gdb)-v(vdd)))))/2
let dev = (dev + vecmax(abs(v(xclamp.gdb)-v(vout))) + abs(dev - vecmax(abs(v(xclamp.gdb)-v(vout)))))/2
let dev = (dev + vecmax(abs(v(vdd)-v(vout))) + abs(dev - vecmax(abs(v(vdd)-v(vout)))))/2
echo "clamp_terminal_max_v_mgr = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(vout)-v(xclamp.gd))) + abs(dev - vecmax(abs(v(vout)-v(xclamp.gd)))))/2
let dev = (dev + vecmax(abs(v(vout)-v(vdd))) + abs(dev - vecmax(abs(v(vout)-v(vdd)))))/2
let dev = (dev + vecmax(abs(v(xclamp.gd)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.gd)-v(vdd)))))/2
echo "clamp_terminal_max_v_md = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.latched)-v(xclamp.latched_n))) + abs(dev - vecmax(abs(v(xclamp.latched)-v(xclamp.latched_n)))))/2
let dev = (dev + vecmax(abs(v(xclamp.latched)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.latched)-v(vdd)))))/2
let dev = (dev + vecmax(abs(v(xclamp.latched_n)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.latched_n)-v(vdd)))))/2
echo "clamp_terminal_max_v_mlp1 = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.latched)-v(xclamp.latched_n))) + abs(dev - vecmax(abs(v(xclamp.latched)-v(xclamp.latched_n)))))/2
let dev = (dev + vecmax(abs(v(xclamp.latched))) + abs(dev - vecmax(abs(v(xclamp.latched)))))/2
let dev = (dev + vecmax(abs(v(xclamp.latched_n))) + abs(dev - vecmax(abs(v(xclamp.latched_n)))))/2
echo "clamp_terminal_max_v_mln1 = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.latched_n)-v(xclamp.latched))) + abs(dev - vecmax(abs(v(xclamp.latched_n)-v(xclamp.latched)))))/2
let dev = (dev + vecmax(abs(v(xclamp.latched_n)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.latched_n)-v(vdd)))))/2
let dev = (dev + vecmax(abs(v(xclamp.latched)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.latched)-v(vdd)))))/2
echo "clamp_terminal_max_v_mlp2 = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.latched_n)-v(xclamp.latched))) + abs(dev - vecmax(abs(v(xclamp.latched_n)-v(xclamp.latched)))))/2
let dev = (dev + vecmax(abs(v(xclamp.latched_n))) + abs(dev - vecmax(abs(v(xclamp.latched_n)))))/2
let dev = (dev + vecmax(abs(v(xclamp.latched))) + abs(dev - vecmax(abs(v(xclamp.latched)))))/2
echo "clamp_terminal_max_v_mln2 = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.latched_n)-v(hold))) + abs(dev - vecmax(abs(v(xclamp.latched_n)-v(hold)))))/2
let dev = (dev + vecmax(abs(v(xclamp.latched_n)-v(release))) + abs(dev - vecmax(abs(v(xclamp.latched_n)-v(release)))))/2
let dev = (dev + vecmax(abs(v(xclamp.latched_n))) + abs(dev - vecmax(abs(v(xclamp.latched_n)))))/2
let dev = (dev + vecmax(abs(v(hold)-v(release))) + abs(dev - vecmax(abs(v(hold)-v(release)))))/2
let dev = (dev + vecmax(abs(v(release))) + abs(dev - vecmax(abs(v(release)))))/2
echo "clamp_terminal_max_v_mset = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(xclamp.latched)-v(release))) + abs(dev - vecmax(abs(v(xclamp.latched)-v(release)))))/2
let dev = (dev + vecmax(abs(v(xclamp.latched))) + abs(dev - vecmax(abs(v(xclamp.latched)))))/2
let dev = (dev + vecmax(abs(v(release))) + abs(dev - vecmax(abs(v(release)))))/2
echo "clamp_terminal_max_v_mclr = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(gp1)-v(xclamp.gd))) + abs(dev - vecmax(abs(v(gp1)-v(xclamp.gd)))))/2
let dev = (dev + vecmax(abs(v(gp1)-v(vdd))) + abs(dev - vecmax(abs(v(gp1)-v(vdd)))))/2
let dev = (dev + vecmax(abs(v(xclamp.gd)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.gd)-v(vdd)))))/2
echo "clamp_terminal_max_v_mdp1 = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
let dev = 0
let dev = (dev + vecmax(abs(v(gp2)-v(xclamp.gd))) + abs(dev - vecmax(abs(v(gp2)-v(xclamp.gd)))))/2
let dev = (dev + vecmax(abs(v(gp2)-v(vdd))) + abs(dev - vecmax(abs(v(gp2)-v(vdd)))))/2
let dev = (dev + vecmax(abs(v(xclamp.gd)-v(vdd))) + abs(dev - vecmax(abs(v(xclamp.gd)-v(vdd)))))/2
echo "clamp_terminal_max_v_mdp2 = $&dev"
let worst = (worst + dev + abs(worst - dev))/2
echo "clamp_terminal_max_v = $&worst"

* largest forward bias of a source or drain against its body, over the whole run
let forward = 0
let fb = vecmax(-v(xclamp.latched))
echo "forward_latched_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
let fb = vecmax(-v(xclamp.latched_n))
echo "forward_latched_n_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
let fb = vecmax(-v(xclamp.hold_n))
echo "forward_hold_n_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
let fb = vecmax(-v(xclamp.release_n))
echo "forward_release_n_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
let fb = vecmax(-v(xclamp.discharge_n))
echo "forward_discharge_n_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
let fb = vecmax(-v(xclamp.kick))
echo "forward_kick_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
let fb = vecmax(v(vdd)-v(xclamp.gd))
echo "forward_gd_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
let fb = vecmax(v(vdd)-v(xclamp.gdb))
echo "forward_gdb_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
let fb = vecmax(-v(xclamp.gh))
echo "forward_gh_low_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
let fb = vecmax(-v(xclamp.gs))
echo "forward_gs_low_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
let fb = vecmax(v(xclamp.latched)-v(vdd))
echo "forward_latched_p_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
let fb = vecmax(v(xclamp.latched_n)-v(vdd))
echo "forward_latched_n_p_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
let fb = vecmax(v(xclamp.hold_n)-v(vdd))
echo "forward_hold_n_p_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
let fb = vecmax(v(xclamp.release_n)-v(vdd))
echo "forward_release_n_p_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
let fb = vecmax(v(xclamp.discharge_n)-v(vdd))
echo "forward_discharge_n_p_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
let fb = vecmax(v(xclamp.kick)-v(vdd))
echo "forward_kick_p_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
let fb = vecmax(v(vdd)-v(vout))
echo "forward_vdd_mh_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
let fb = vecmax(v(xclamp.gh)-v(vout))
echo "forward_gh_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
let fb = vecmax(v(xclamp.gs)-v(vout))
echo "forward_gs_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
let fb = vecmax(v(xclamp.gdb)-v(vout))
echo "forward_gdb_p_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
let fb = vecmax(v(vdd)-v(gp1))
echo "forward_gp1_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
let fb = vecmax(v(vdd)-v(gp2))
echo "forward_gp2_v = $&fb"
let forward = (forward + fb + abs(forward - fb))/2
echo "clamp_forward_max_v = $&forward"
.endc

.end
