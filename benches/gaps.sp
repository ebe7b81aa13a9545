* makara_lift gaps between the gate-drive edges in steady state
.include ../spice/lift_phases.spice
.include ../spice/makara_lift.spice
.param vdd=1.8

* the analog blocks with the sequencer's outputs held as in READY, through 1 kOhm
vvdd vdd 0 {vdd}
xdut vdd 0 clk en reset_n vout run soft hold release discharge settle clkbuf lift_analog
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1
iload vout 0 10u
cclkbuf clkbuf 0 40f
vhigh high_src 0 {vdd}
rrun high_src run 1k
ren high_src en 1k
rreset high_src reset_n 1k
rsoft soft 0 1k
rhold hold 0 1k
rrelease release 0 1k
rdischarge discharge 0 1k
rsettle settle 0 1k
vclk clk_src 0 PULSE(0 {vdd} 100n 5n 5n 245n 500n)
rclk clk_src clk 1k

* the output starts near its settled level with the clamp released as in RUN, so a
* few periods reach steady state; the hold latch would otherwise settle set
.ic v(vout)=3.5 v(xdut.xclamp.gh)=3.5 v(xdut.xclamp.latched)=0
.tran 0.5n 2.7u
.control
save v(xdut.v1) v(xdut.v2) v(xdut.gp1) v(xdut.gp2)
run

* levels of each node over one period
meas tran v1_high max v(xdut.v1) from=2.05u to=2.65u
meas tran v1_low min v(xdut.v1) from=2.05u to=2.65u
meas tran v2_high max v(xdut.v2) from=2.05u to=2.65u
meas tran v2_low min v(xdut.v2) from=2.05u to=2.65u
meas tran gp1_high max v(xdut.gp1) from=2.05u to=2.65u
meas tran gp1_low min v(xdut.gp1) from=2.05u to=2.65u
meas tran gp2_high max v(xdut.gp2) from=2.05u to=2.65u
meas tran gp2_low min v(xdut.gp2) from=2.05u to=2.65u
let v1_10 = v1_low + 0.1 * (v1_high - v1_low)
let v1_90 = v1_low + 0.9 * (v1_high - v1_low)
let v2_10 = v2_low + 0.1 * (v2_high - v2_low)
let v2_90 = v2_low + 0.9 * (v2_high - v2_low)
let gp1_10 = gp1_low + 0.1 * (gp1_high - gp1_low)
let gp1_90 = gp1_low + 0.9 * (gp1_high - gp1_low)
let gp2_10 = gp2_low + 0.1 * (gp2_high - gp2_low)
let gp2_90 = gp2_low + 0.9 * (gp2_high - gp2_low)

* edges of one period from just before a clock rise
* V2 and GP2 start the period in their active state, so their second edge of
* that kind is the one in this period
meas tran e1_start when v(xdut.v1)=$&v1_10 rise=1 td=2.05u
meas tran e1_end when v(xdut.v1)=$&v1_90 rise=1 td=2.05u
meas tran e2_start when v(xdut.gp1)=$&gp1_90 fall=1 td=2.05u
meas tran e2_end when v(xdut.gp1)=$&gp1_10 fall=1 td=2.05u
meas tran e3_start when v(xdut.gp1)=$&gp1_10 rise=1 td=2.05u
meas tran e3_end when v(xdut.gp1)=$&gp1_90 rise=1 td=2.05u
meas tran e4_start when v(xdut.v1)=$&v1_90 fall=1 td=2.05u
meas tran e4_end when v(xdut.v1)=$&v1_10 fall=1 td=2.05u
meas tran e5_start when v(xdut.v2)=$&v2_10 rise=1 td=2.05u
meas tran e5_end when v(xdut.v2)=$&v2_90 rise=1 td=2.05u
meas tran e6_start when v(xdut.gp2)=$&gp2_90 fall=1 td=2.05u
meas tran e6_end when v(xdut.gp2)=$&gp2_10 fall=1 td=2.05u
meas tran e7_start when v(xdut.gp2)=$&gp2_10 rise=2 td=2.05u
meas tran e7_end when v(xdut.gp2)=$&gp2_90 rise=2 td=2.05u
meas tran e8_start when v(xdut.v2)=$&v2_90 fall=2 td=2.05u
meas tran e8_end when v(xdut.v2)=$&v2_10 fall=2 td=2.05u
meas tran e9_start when v(xdut.v1)=$&v1_10 rise=2 td=2.05u

* gaps from the 90% point of one edge to the 10% point of the next
let gap1_ns = (e2_start - e1_end) * 1e9
let gap2_ns = (e3_start - e2_end) * 1e9
let gap3_ns = (e4_start - e3_end) * 1e9
let gap4_ns = (e5_start - e4_end) * 1e9
let gap5_ns = (e6_start - e5_end) * 1e9
let gap6_ns = (e7_start - e6_end) * 1e9
let gap7_ns = (e8_start - e7_end) * 1e9
let gap8_ns = (e9_start - e8_end) * 1e9
let gaps = vector(8)
let gaps[0] = gap1_ns
let gaps[1] = gap2_ns
let gaps[2] = gap3_ns
let gaps[3] = gap4_ns
let gaps[4] = gap5_ns
let gaps[5] = gap6_ns
let gaps[6] = gap7_ns
let gaps[7] = gap8_ns
let min_gap_ns = vecmin(gaps)
echo "gap1_ns = $&gap1_ns"
echo "gap2_ns = $&gap2_ns"
echo "gap3_ns = $&gap3_ns"
echo "gap4_ns = $&gap4_ns"
echo "gap5_ns = $&gap5_ns"
echo "gap6_ns = $&gap6_ns"
echo "gap7_ns = $&gap7_ns"
echo "gap8_ns = $&gap8_ns"
echo "min_gap_ns = $&min_gap_ns"
.endc
