* makara_lift gate-drive edges over two periods in steady state, written out for the datasheet plot
.include ../../build/spice/lift_phases.spice
.include ../../build/spice/makara_lift.spice
.param vdd=1.8

* the analog blocks with the sequencer's outputs driven through 1 kOhm, each change
* 3 ns after a clock rise: OFF, RELEASE, SOFT (16 cycles, step = count[3:1] and
* bypass high below a count of 8), then RUN to the end
vvdd vdd 0 {vdd}
xdut vdd 0 clk en reset_n vout run step0 step1 step2 bypass hold release discharge settle clkbuf lift_analog
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1
iload vout 0 10u
cclkbuf clkbuf 0 40f
vclk clk_src 0 PULSE(0 {vdd} 100n 5n 5n 245n 500n)
rclk clk_src clk 1k
vreset reset_src 0 {vdd}
rreset reset_src reset_n 1k
ven en_src 0 {vdd}
ren en_src en 1k
vhold hold_src 0 PWL(0 {vdd} 103n {vdd} 105n 0)
rhold hold_src hold 1k
vrelease release_src 0 PWL(0 0 103n 0 105n {vdd} 603n {vdd} 605n 0)
rrelease release_src release 1k
vstep0 step0_src 0 PWL(0 {vdd} 603n {vdd} 605n 0 1603n 0 1605n {vdd} 2603n {vdd} 2605n 0 3603n 0 3605n {vdd}
+ 4603n {vdd} 4605n 0 5603n 0 5605n {vdd} 6603n {vdd} 6605n 0 7603n 0 7605n {vdd})
rstep0 step0_src step0 1k
vstep1 step1_src 0 PWL(0 {vdd} 603n {vdd} 605n 0 2603n 0 2605n {vdd} 4603n {vdd} 4605n 0 6603n 0 6605n {vdd})
rstep1 step1_src step1 1k
vstep2 step2_src 0 PWL(0 {vdd} 603n {vdd} 605n 0 4603n 0 4605n {vdd})
rstep2 step2_src step2 1k
vbypass bypass_src 0 PWL(0 0 603n 0 605n {vdd} 4603n {vdd} 4605n 0)
rbypass bypass_src bypass 1k
vrun run_src 0 PWL(0 0 603n 0 605n {vdd})
rrun run_src run 1k
vdischarge discharge 0 0
vsettle settle 0 0

* the two periods start 50 ns before the clock rise at 15.1 us, where no node moves
.options bypass=1
.tran 0.5n 16.1u 14.9u
.control
save v(vdd) v(vout) v(xdut.v1) v(xdut.v2) v(xdut.gp1) v(xdut.gp2)
run
set numdgt=6
let first = 15.05e-6
let last = 16.05e-6

* v1 and v2 are read from VDD to their own top, gp1 and gp2 from VDD to vout,
* so each edge runs from 10% to 90% of its own swing
meas tran top_v1 max v(xdut.v1) from=$&first to=$&last
meas tran top_v2 max v(xdut.v2) from=$&first to=$&last
let d_v1 = (v(xdut.v1) - v(vdd)) / (top_v1 - v(vdd))
let d_v2 = (v(xdut.v2) - v(vdd)) / (top_v2 - v(vdd))
let d_gp1 = (v(xdut.gp1) - v(vdd)) / (v(vout) - v(vdd))
let d_gp2 = (v(xdut.gp2) - v(vdd)) / (v(vout) - v(vdd))

* two rising and two falling edges a node
foreach node v1 gp1 v2 gp2
  foreach k 1 2
    unlet a b
    meas tran a when d_$node=0.1 rise=$k from=$&first to=$&last
    meas tran b when d_$node=0.9 rise=$k from=$&first to=$&last
    let start_{$node}_r{$k} = a
    let end_{$node}_r{$k} = b
    unlet a b
    meas tran a when d_$node=0.9 fall=$k from=$&first to=$&last
    meas tran b when d_$node=0.1 fall=$k from=$&first to=$&last
    let start_{$node}_f{$k} = a
    let end_{$node}_f{$k} = b
  end
end
foreach edge v1_r1 v1_r2 v1_f1 v1_f2 gp1_r1 gp1_r2 gp1_f1 gp1_f2 v2_r1 v2_r2 v2_f1 v2_f2 gp2_r1 gp2_r2 gp2_f1 gp2_f2
  let from = (start_$edge - 15.1e-6) * 1e9
  let to = (end_$edge - 15.1e-6) * 1e9
  echo "edge $edge $&from $&to"
end

* from the end of each edge to the start of the next edge of any node
let found = 0
foreach a v1_r1 v1_r2 v1_f1 v1_f2 gp1_r1 gp1_r2 gp1_f1 gp1_f2 v2_r1 v2_r2 v2_f1 v2_f2 gp2_r1 gp2_r2 gp2_f1 gp2_f2
  let next = last
  foreach b v1_r1 v1_r2 v1_f1 v1_f2 gp1_r1 gp1_r2 gp1_f1 gp1_f2 v2_r1 v2_r2 v2_f1 v2_f2 gp2_r1 gp2_r2 gp2_f1 gp2_f2
    if (start_$b gt start_$a) and (start_$b lt next)
      let next = start_$b
    end
  end
  if next lt last
    let gap = (next - end_$a) * 1e9
    let from = (end_$a - 15.1e-6) * 1e9
    let to = (next - 15.1e-6) * 1e9
    echo "gap $a $&from $&to $&gap"
    if found eq 0
      let min_gap_ns = gap
      let found = 1
    else
      if gap lt min_gap_ns
        let min_gap_ns = gap
      end
    end
  end
end
echo "min_gap_ns = $&min_gap_ns"

* one row each 0.5 ns, time in ns from the clock rise at 15.1 us
linearize v(vdd) v(vout) v(xdut.v1) v(xdut.gp1) v(xdut.v2) v(xdut.gp2)
let time_ns = (time - 15.1e-6) * 1e9
set wr_singlescale
set wr_vecnames
wrdata gate_drive.txt time_ns v(vdd) v(vout) v(xdut.v1) v(xdut.gp1) v(xdut.v2) v(xdut.gp2)
.endc
