* makara_lift gaps between the gate-drive edges over wake-up, steady state and disable
.include ../build/spice/lift_phases.spice
.include ../build/spice/makara_lift.spice
.param vdd=1.8

* the analog blocks with the sequencer's outputs driven through 1 kOhm, each change
* 3 ns after a clock rise: OFF, RELEASE, SOFT (8 cycles), RUN, en low, STOP,
* DISCHARGE (2 cycles), SETTLE, OFF. discharge comes half a cycle late, because the
* sequencer retimes it to the falling clock edge
vvdd vdd 0 {vdd}
xdut vdd 0 clk en reset_n vout run soft hold release discharge settle clkbuf lift_analog
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250 MF=1
iload vout 0 10u
cclkbuf clkbuf 0 40f
vclk clk_src 0 PULSE(0 {vdd} 100n 5n 5n 245n 500n)
rclk clk_src clk 1k
vreset reset_src 0 {vdd}
rreset reset_src reset_n 1k
ven en_src 0 PWL(0 {vdd} 6850n {vdd} 6855n 0)
ren en_src en 1k
vhold hold_src 0 PWL(0 {vdd} 103n {vdd} 105n 0 9103n 0 9105n {vdd})
rhold hold_src hold 1k
vrelease release_src 0 PWL(0 0 103n 0 105n {vdd} 603n {vdd} 605n 0)
rrelease release_src release 1k
vsoft soft_src 0 PWL(0 0 603n 0 605n {vdd} 4603n {vdd} 4605n 0)
rsoft soft_src soft 1k
vrun run_src 0 PWL(0 0 603n 0 605n {vdd} 7103n {vdd} 7105n 0)
rrun run_src run 1k
vdischarge discharge_src 0 PWL(0 0 7853n 0 7855n {vdd} 9353n {vdd} 9355n 0)
rdischarge discharge_src discharge 1k
vsettle settle_src 0 PWL(0 0 8603n 0 8605n {vdd} 9103n {vdd} 9105n 0)
rsettle settle_src settle 1k

* between the edges most transistors do not move from one step to the next, so
* ngspice keeps the last evaluation of a device whose terminals have not moved
.options bypass=1
.tran 0.5n 9.45u
.control
save v(vdd) v(xdut.v1) v(xdut.v2) v(xdut.gp1) v(xdut.gp2) v(xdut.ck1) v(xdut.ck2) v(xdut.cka) v(xdut.ckb)
run

let drive_v1 = v(xdut.v1)
let drive_v2 = v(xdut.v2)
let drive_gp1 = v(xdut.gp1)
let drive_gp2 = v(xdut.gp2)
let phase_v1 = v(xdut.ck1)
let phase_gp1 = v(xdut.cka)
let phase_v2 = v(xdut.ck2)
let phase_gp2 = v(xdut.ckb)
let supply = v(vdd)[0]

* Every edge sits in a window from 50 ns before to 200 ns after a clock edge, so
* the windows are cut where no node moves. A node has an edge in a window when its
* phase (ck1, cka, ck2 or ckb) switches there and the node moves by 0.2 V or more,
* so the slow fall of the rail in DISCHARGE is not taken for an edge. Each edge
* runs from 10% to 90% of its window's swing.
let first = 50e-9
let width = 250e-9
let expected = 0
let measured = 0
let found = 0
foreach node v1 gp1 v2 gp2
  let new_has_$node = 0
  let new_from_$node = 0
  let new_to_$node = 0
end

let k = 0
repeat 37
  let ta = first + k * width
  let tb = ta + width
  foreach node v1 gp1 v2 gp2
    let old_has_$node = new_has_$node
    let old_from_$node = new_from_$node
    let old_to_$node = new_to_$node
    let new_has_$node = 0
    meas tran top max drive_$node from=$&ta to=$&tb
    meas tran bottom min drive_$node from=$&ta to=$&tb
    meas tran before find drive_$node at=$&ta
    meas tran after find drive_$node at=$&tb
    meas tran phase_top max phase_$node from=$&ta to=$&tb
    meas tran phase_bottom min phase_$node from=$&ta to=$&tb
    let swing = top - bottom
    let switched = (phase_top - phase_bottom) gt 0.5 * supply
    if (swing ge 0.2) and (switched gt 0)
      let expected = expected + 1
      let low = bottom + 0.1 * swing
      let high = bottom + 0.9 * swing
      let t10 = 0
      let t90 = 0
      unlet t10 t90
      if after gt before
        meas tran t10 when drive_$node=$&low rise=1 from=$&ta to=$&tb
        meas tran t90 when drive_$node=$&high rise=1 from=$&ta to=$&tb
        let new_from_$node = t10
        let new_to_$node = t90
      else
        meas tran t90 when drive_$node=$&high fall=1 from=$&ta to=$&tb
        meas tran t10 when drive_$node=$&low fall=1 from=$&ta to=$&tb
        let new_from_$node = t90
        let new_to_$node = t10
      end
      let measured = measured + (t10 * 0 + 1) * (t90 * 0 + 1)
      let new_has_$node = 1
    end
  end

  * from the end of an edge to the start of any later edge in this or the last
  * window; an edge that starts before another has ended gives a negative gap
  foreach a v1 gp1 v2 gp2
    foreach b v1 gp1 v2 gp2
      if (old_has_$a gt 0) and (new_has_$b gt 0)
        if (old_from_$a lt new_from_$b) or ((old_from_$a eq new_from_$b) and (new_to_$b gt old_to_$a))
          let gap = (new_from_$b - old_to_$a) * 1e9
          if found eq 0
            let min_gap_ns = gap
            let min_gap_at_us = old_to_$a * 1e6
            let found = 1
          else
            if gap lt min_gap_ns
              let min_gap_ns = gap
              let min_gap_at_us = old_to_$a * 1e6
            end
          end
        end
      end
      if (new_has_$a gt 0) and (new_has_$b gt 0)
        if (new_from_$a lt new_from_$b) or ((new_from_$a eq new_from_$b) and (new_to_$b gt new_to_$a))
          let gap = (new_from_$b - new_to_$a) * 1e9
          if found eq 0
            let min_gap_ns = gap
            let min_gap_at_us = new_to_$a * 1e6
            let found = 1
          else
            if gap lt min_gap_ns
              let min_gap_ns = gap
              let min_gap_at_us = new_to_$a * 1e6
            end
          end
        end
      end
    end
  end
  let k = k + 1
end

* ten whole periods at least, 80 edges, must have been found
echo "edges_expected = $&expected"
echo "edges_measured = $&measured"
if (measured eq expected) and (expected ge 80) and (found gt 0)
  echo "min_gap_ns = $&min_gap_ns"
  echo "min_gap_at_us = $&min_gap_at_us"
else
  echo "gap measures failed, so min_gap_ns is not printed"
end
.endc
