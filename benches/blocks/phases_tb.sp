lift_phases block testbench

.include build/xschem/lift_inv.spice
.include build/xschem/lift_nand.spice
.include build/xschem/lift_nor.spice
.include build/xschem/lift_delay.spice
.include build/spice/lift_phases.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vsupply=1.8
.param vhigh='0.9*vsupply' vlow='0.1*vsupply' vmid='0.5*vsupply'
.param cpredriver=20f cwire=10f cclock=30f
.temp 27
.options klu method=gear

vdd VDD 0 {vsupply}
vss VSS 0 0

* 2 MHz clock, 24 periods, then stopped low
vclk clk_src 0 pulse(0 {vsupply} 100n 5n 5n 245n 500n 24)
rclk clk_src clk 1k

* run follows a rising clkbuf edge by 3 ns, as from the sequencer flip-flop.
* en falls once while clk is high (4250 ns) and once while it is low (6450 ns).
* settle covers the period from 7600 ns with en still low, as at the end of a
* disable. reset_n falls just after CK1 rises at 9128 ns, which cuts P1 short.
* run falls at a period boundary at 11100 ns, then the clock stops.
ven en_src 0 pwl(0 0 200n 0 205n {vsupply} 4250n {vsupply} 4255n 0 5300n 0 5305n {vsupply}
+ 6450n {vsupply} 6455n 0 8300n 0 8305n {vsupply} 12000n {vsupply} 12005n 0)
rven en_src en 1k
vreset reset_src 0 pwl(0 0 50n 0 55n {vsupply} 9128n {vsupply} 9133n 0 9700n 0 9705n {vsupply})
rreset reset_src reset_n 1k
vrun run_src 0 pwl(0 0 603n 0 608n {vsupply} 5103n {vsupply} 5108n 0 5603n 0 5608n {vsupply}
+ 7103n {vsupply} 7108n 0 8603n 0 8608n {vsupply} 9603n {vsupply} 9608n 0
+ 10103n 0 10108n {vsupply} 11103n {vsupply} 11108n 0)
rrun run_src run 1k
vsettle settle_src 0 pwl(0 0 7603n 0 7608n {vsupply} 8103n {vsupply} 8108n 0)
rsettle settle_src settle 1k

xph VDD VSS clk en reset_n run settle ck1 ck2 cka ckb clkbuf lift_phases

* predriver inputs and wiring
cck1 ck1 0 {cpredriver+cwire}
cck2 ck2 0 {cpredriver+cwire}
ccka cka 0 {cpredriver+cwire}
cckb ckb 0 {cpredriver+cwire}

* sequencer clock pins and wiring
cclkbuf clkbuf 0 {cclock}

.save v(VDD) v(clk) v(clkbuf) v(ck1) v(ck2) v(cka) v(ckb) i(vdd) v(xph.p1_n) v(xph.p1d_n)
.save v(xph.xhalt.stack) v(xph.xenable.stack) v(xph.xset1n.stack) v(xph.xset2n.stack) v(xph.xlatch1.stack) v(xph.xlatch2.stack) v(xph.xany1.stack) v(xph.xck1n.stack)
.save v(xph.xhold1.stack) v(xph.xany2.stack) v(xph.xck2n.stack) v(xph.xhold2.stack) v(xph.xrunning.stack) v(xph.xboth1.stack) v(xph.xboth2.stack) v(xph.xdelay1.pstack)
.save v(xph.xdelay1.nstack) v(xph.xdelay1d.pstack) v(xph.xdelay1d.nstack) v(xph.xdelay2.pstack) v(xph.xdelay2.nstack) v(xph.xdelay2d.pstack) v(xph.xdelay2d.nstack)
.save v(xph.xdelay1.mid) v(xph.xdelay1d.mid) v(xph.xdelay2.mid) v(xph.xdelay2d.mid)
.tran 0.1n 13u 0 0.5n

* one delay cell
.meas tran delay_fall trig v(xph.p1_n) val=vmid fall=5 targ v(xph.p1d_n) val=vmid fall=5
.meas tran delay_rise trig v(xph.p1_n) val=vmid rise=5 targ v(xph.p1d_n) val=vmid rise=5
.meas tran delay_fall_ns param='delay_fall*1e9'
.meas tran delay_rise_ns param='delay_rise*1e9'
.meas tran delay_ns param='(delay_rise_ns+delay_fall_ns)/2'

* eight gaps in the period from 2600 ns, 90% of one edge to 10% of the next
.meas tran t_ckb_fall10 when v(ckb)=vlow fall=1 from=2590n
.meas tran t_ck2_fall90 when v(ck2)=vhigh fall=1 from=2590n
.meas tran t_ck2_fall10 when v(ck2)=vlow fall=1 from=2590n
.meas tran t_ck1_rise10 when v(ck1)=vlow rise=1 from=2590n
.meas tran t_ck1_rise90 when v(ck1)=vhigh rise=1 from=2590n
.meas tran t_cka_rise10 when v(cka)=vlow rise=1 from=2590n
.meas tran t_cka_rise90 when v(cka)=vhigh rise=1 from=2590n
.meas tran t_cka_fall90 when v(cka)=vhigh fall=1 from=2590n
.meas tran t_cka_fall10 when v(cka)=vlow fall=1 from=2590n
.meas tran t_ck1_fall90 when v(ck1)=vhigh fall=1 from=2590n
.meas tran t_ck1_fall10 when v(ck1)=vlow fall=1 from=2590n
.meas tran t_ck2_rise10 when v(ck2)=vlow rise=1 from=2590n
.meas tran t_ck2_rise90 when v(ck2)=vhigh rise=1 from=2590n
.meas tran t_ckb_rise10 when v(ckb)=vlow rise=1 from=2590n
.meas tran t_ckb_rise90 when v(ckb)=vhigh rise=1 from=2590n
.meas tran t_ckb_fall90 when v(ckb)=vhigh fall=1 from=2700n
.meas tran gap_ckb_ck2_ns param='(t_ck2_fall90-t_ckb_fall10)*1e9'
.meas tran gap_ck2_ck1_ns param='(t_ck1_rise10-t_ck2_fall10)*1e9'
.meas tran gap_ck1_cka_ns param='(t_cka_rise10-t_ck1_rise90)*1e9'
.meas tran gap_cka_pulse_ns param='(t_cka_fall90-t_cka_rise90)*1e9'
.meas tran gap_cka_ck1_ns param='(t_ck1_fall90-t_cka_fall10)*1e9'
.meas tran gap_ck1_ck2_ns param='(t_ck2_rise10-t_ck1_fall10)*1e9'
.meas tran gap_ck2_ckb_ns param='(t_ckb_rise10-t_ck2_rise90)*1e9'
.meas tran gap_ckb_pulse_ns param='(t_ckb_fall90-t_ckb_rise90)*1e9'
.meas tran min_gap_ns param='min(min(min(gap_ckb_ck2_ns,gap_ck2_ck1_ns),min(gap_ck1_cka_ns,gap_cka_pulse_ns)),min(min(gap_cka_ck1_ns,gap_ck1_ck2_ns),min(gap_ck2_ckb_ns,gap_ckb_pulse_ns)))'

* buffered clock for the sequencer
.meas tran clkbuf_delay trig v(clk) val=vmid rise=5 targ v(clkbuf) val=vmid rise=5
.meas tran clkbuf_rise trig v(clkbuf) val=vlow rise=5 targ v(clkbuf) val=vhigh rise=5
.meas tran clkbuf_fall trig v(clkbuf) val=vhigh fall=5 targ v(clkbuf) val=vlow fall=5
.meas tran clkbuf_delay_ns param='clkbuf_delay*1e9'
.meas tran clkbuf_edge_ns param='max(clkbuf_rise,clkbuf_fall)*1e9'

* output edges into the predriver load
.meas tran ck1_rise trig v(ck1) val=vlow rise=5 targ v(ck1) val=vhigh rise=5
.meas tran ck1_fall trig v(ck1) val=vhigh fall=5 targ v(ck1) val=vlow fall=5
.meas tran cka_rise trig v(cka) val=vlow rise=5 targ v(cka) val=vhigh rise=5
.meas tran cka_fall trig v(cka) val=vhigh fall=5 targ v(cka) val=vlow fall=5
.meas tran output_edge_ns param='max(max(ck1_rise,ck1_fall),max(cka_rise,cka_fall))*1e9'

* supply power over five whole periods
.meas tran idd_avg avg i(vdd) from=1600n to=4100n
.meas tran phases_power_uw param='-idd_avg*vsupply*1e6'

* first CK1 pulse after run rises, against a steady one
.meas tran t_first_rise when v(ck1)=vmid rise=1 from=600n
.meas tran t_first_fall when v(ck1)=vmid fall=1 from=600n
.meas tran first_ck1_width_ns param='(t_first_fall-t_first_rise)*1e9'
.meas tran t_steady_rise when v(ck1)=vmid rise=1 from=2590n
.meas tran t_steady_fall when v(ck1)=vmid fall=1 from=2590n
.meas tran steady_ck1_width_ns param='(t_steady_fall-t_steady_rise)*1e9'

* en falls while clk is high
.meas tran t_stophigh_cka when v(cka)=vlow fall=1 from=4250n
.meas tran t_stophigh_ck1 when v(ck1)=vhigh fall=1 from=4250n
.meas tran stop_high_gap_ns param='(t_stophigh_ck1-t_stophigh_cka)*1e9'
.meas tran stophigh_ck2_max max v(ck2) from=4250n to=5100n
.meas tran stophigh_ckb_max max v(ckb) from=4250n to=5100n
.meas tran stophigh_ck1_end max v(ck1) from=4900n to=5100n
.meas tran stophigh_cka_end max v(cka) from=4900n to=5100n
.meas tran stop_high_end_max_v param='max(max(stophigh_ck1_end,stophigh_cka_end),max(stophigh_ck2_max,stophigh_ckb_max))'

* en falls while clk is low
.meas tran t_stoplow_ckb when v(ckb)=vlow fall=1 from=6450n
.meas tran t_stoplow_ck2 when v(ck2)=vhigh fall=1 from=6450n
.meas tran stop_low_gap_ns param='(t_stoplow_ck2-t_stoplow_ckb)*1e9'
.meas tran stoplow_ck1_max max v(ck1) from=6450n to=7100n
.meas tran stoplow_cka_max max v(cka) from=6450n to=7100n
.meas tran stoplow_ck2_end max v(ck2) from=6900n to=7100n
.meas tran stoplow_ckb_end max v(ckb) from=6900n to=7100n
.meas tran stop_low_end_max_v param='max(max(stoplow_ck1_max,stoplow_cka_max),max(stoplow_ck2_end,stoplow_ckb_end))'

* settle with run low
.meas tran settle_ck1_max_v max v(ck1) from=7590n to=8400n
.meas tran settle_ck2_max_v max v(ck2) from=7590n to=8400n
.meas tran settle_cka_width trig v(cka) val=vmid rise=1 from=7590n targ v(cka) val=vmid fall=1 from=7590n
.meas tran settle_ckb_width trig v(ckb) val=vmid rise=1 from=7590n targ v(ckb) val=vmid fall=1 from=7590n
.meas tran settle_cka_width_ns param='settle_cka_width*1e9'
.meas tran settle_ckb_width_ns param='settle_ckb_width*1e9'

* reset_n cuts P1 short
.meas tran reset_ck1_end max v(ck1) from=9300n to=9600n
.meas tran reset_cka_max max v(cka) from=9300n to=9600n
.meas tran reset_ck2_max max v(ck2) from=9128n to=9600n
.meas tran reset_ckb_max max v(ckb) from=9128n to=9600n
.meas tran reset_end_max_v param='max(max(reset_ck1_end,reset_cka_max),max(reset_ck2_max,reset_ckb_max))'

* run falls at the period end
.meas tran runstop_ck1_max max v(ck1) from=11300n to=11600n
.meas tran runstop_cka_max max v(cka) from=11300n to=11600n
.meas tran runstop_ck2_max max v(ck2) from=11300n to=11600n
.meas tran runstop_ckb_max max v(ckb) from=11300n to=11600n
.meas tran run_stop_end_max_v param='max(max(runstop_ck1_max,runstop_cka_max),max(runstop_ck2_max,runstop_ckb_max))'

* clock and en stopped
.meas tran idd_rest avg i(vdd) from=12600n to=13000n
.meas tran rest_current_na param='-idd_rest*1e9'

.control
set num_threads=1
run

* edges in order: CKA above 10% only while CK1 is above 90% (CKB and CK2
* alike, settle window excepted), and CK1 and CK2 never both above 10%
let vs = v(vdd)[0]
let hi = 0.9*vs
let lo = 0.1*vs
let outside = (time lt 7.59e-6) or (time gt 8.4e-6)
let bad = ((v(cka) gt lo) and (v(ck1) lt hi) and outside) or ((v(ckb) gt lo) and (v(ck2) lt hi) and outside) or ((v(ck1) gt lo) and (v(ck2) gt lo))
let order_violations = mean(bad)*length(bad)
print order_violations

* pulses in the settle window, counted as rising crossings of 50%
let n = length(time)
let now = time[1,n-1]
let window = (now gt 7.59e-6) and (now lt 8.4e-6)
let above = v(cka) gt 0.5*vs
let rising = (above[1,n-1] gt above[0,n-2]) and window
let settle_cka_pulses = mean(rising)*length(rising)
let above = v(ckb) gt 0.5*vs
let rising = (above[1,n-1] gt above[0,n-2]) and window
let settle_ckb_pulses = mean(rising)*length(rising)
let above = v(ck1) gt 0.5*vs
let rising = (above[1,n-1] gt above[0,n-2]) and window
let settle_ck1_pulses = mean(rising)*length(rising)
let above = v(ck2) gt 0.5*vs
let rising = (above[1,n-1] gt above[0,n-2]) and window
let settle_ck2_pulses = mean(rising)*length(rising)
print settle_cka_pulses settle_ckb_pulses settle_ck1_pulses settle_ck2_pulses

* stacked nodes of every gate, distance outside the rails
let stack_excursion_v = 0
foreach node xph.xhalt.stack xph.xenable.stack xph.xset1n.stack xph.xset2n.stack xph.xlatch1.stack xph.xlatch2.stack xph.xany1.stack xph.xck1n.stack xph.xhold1.stack xph.xany2.stack xph.xck2n.stack xph.xhold2.stack xph.xrunning.stack xph.xboth1.stack xph.xboth2.stack xph.xdelay1.pstack xph.xdelay1.nstack xph.xdelay1d.pstack xph.xdelay1d.nstack xph.xdelay2.pstack xph.xdelay2.nstack xph.xdelay2d.pstack xph.xdelay2d.nstack
  let above = vecmax(v($node)) - vs
  let below = -vecmin(v($node))
  let stack_excursion_v = max(stack_excursion_v, max(above, below))
  echo "$node $&above $&below"
end
print stack_excursion_v

* slow node of every delay cell, distance outside the rails
let delay_mid_excursion_v = 0
foreach node xph.xdelay1.mid xph.xdelay1d.mid xph.xdelay2.mid xph.xdelay2d.mid
  let above = vecmax(v($node)) - vs
  let below = -vecmin(v($node))
  let delay_mid_excursion_v = max(delay_mid_excursion_v, max(above, below))
  echo "$node $&above $&below"
end
print delay_mid_excursion_v
quit
.endc

.end
