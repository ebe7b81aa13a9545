package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts stress.tcl]

proc case_text {name} {
    netlist::read_file [file join $::here cases stress $name]
}

set devices [stress::devices [netlist::read_circuits [case_text two_level.sp]]]
set known [case_text worst_known.log]

# each number on the stress lines multiplied by factor
proc scaled {log factor} {
    join [lmap line [split $log "\n"] {
        if {[regexp {^(stress \S+ \S+) (\S+) (\S+)$} $line -> head high low]} {
            format "%s %.6g %.6g" $head [expr {$high * $factor}] [expr {$low * $factor}]
        } else {
            set line
        }
    }] "\n"
}

proc replaced {log old new} {
    set result [string map [list $old $new] $log]
    if {$result eq $log} {
        error "test case does not hold: $old"
    }
    return $result
}

test netlist-devices {hierarchy gives every MOS device with its nodes} -body {
    set devices
} -result {{xdut.xa.xm1 xdut.mid in 0 0 n} {xdut.xa.xm2 xdut.mid in vdd vdd p} {xdut.xb.xm1 out xdut.mid 0 0 n} {xdut.xb.xm2 out xdut.mid vdd vdd p}}

test netlist-standard-cell {transistors under a standard cell are counted like any other} -body {
    set text ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n"
    append text ".subckt wrap a y\nx1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1\nXM1 y a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends\nxdut in out wrap\n"
    stress::devices [netlist::read_circuits $text]
} -result {{xdut.x1.x0 out in 0 0 n} {xdut.xm1 out in 0 0 n}}

test netlist-unknown {an unknown subcircuit fails} -body {
    stress::devices [netlist::read_circuits "xdut a b nowhere\n"]
} -returnCodes error -match glob -result {*nowhere, which no file defines}

test netlist-ports {a port count that differs fails} -body {
    stress::devices [netlist::read_circuits ".subckt one a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends\nxdut n1 one\n"]
} -returnCodes error -match glob -result {*has 2 ports, the instance gives 1}

test netlist-unbalanced {an unbalanced quote fails} -body {
    netlist::tokens {XM1 a b c d sky130_fd_pr__nfet_01v8 ad='int(1}
} -returnCodes error -match glob -result {unbalanced*}

test control-lines {ngspice lines cover three pairs and the junctions of each device} -body {
    set lines [stress::control [lrange $devices 0 0]]
    list [lindex $lines 0] [llength [lsearch -all -glob $lines echo*]] [lindex $lines 2]
} -result {{save v(xdut.mid) v(in)} 4 {let stress_hi = vecmax(v(in)-0)}}

test worst-known {the known worst pair is found} -body {
    lindex [stress::worst $known $devices] 0
} -result {1.93 xdut.xb.xm1 gd}

test worst-doubled {a factor of two shows in the figure} -body {
    lindex [stress::worst [scaled $known 2] $devices] 0 0
} -result 3.86

test worst-halved {a factor of one half shows in the figure} -body {
    lindex [stress::worst [scaled $known 0.5] $devices] 0 0
} -result 0.965

test worst-negative {a negative trough counts by its size} -body {
    lindex [stress::worst [replaced $known "xb.xm2 ds 0.3 -1.4" "xb.xm2 ds 0.3 -2.05"] $devices] 0
} -result {2.05 xdut.xb.xm2 ds}

test worst-sign-swapped {the same peak with its sign swapped gives the same figure} -body {
    lindex [stress::worst [replaced $known "xb.xm2 ds 0.3 -1.4" "xb.xm2 ds 2.05 -0.3"] $devices] 0
} -result {2.05 xdut.xb.xm2 ds}

test worst-order-first {the larger of two close values wins when it comes first} -body {
    set log [replaced $known "xa.xm1 gd 1.5 -1.7" "xa.xm1 gd 1.5 -1.97"]
    lindex [stress::worst [replaced $log "xb.xm1 gd 1.93 -0.2" "xb.xm1 gd 1.95 -0.2"] $devices] 0
} -result {1.97 xdut.xa.xm1 gd}

test worst-order-second {the larger of two close values wins when it comes second} -body {
    set log [replaced $known "xa.xm1 gd 1.5 -1.7" "xa.xm1 gd 1.5 -1.95"]
    lindex [stress::worst [replaced $log "xb.xm1 gd 1.93 -0.2" "xb.xm1 gd 1.97 -0.2"] $devices] 0
} -result {1.97 xdut.xb.xm1 gd}

test worst-missing {a device pair with no line fails} -body {
    stress::worst [replaced $known "stress xdut.xa.xm2 gd 1.0 -1.0\n" ""] $devices
} -returnCodes error -result {no stress line for xdut.xa.xm2 gd}

test worst-garbled-number {a value that is no number fails} -body {
    stress::worst [replaced $known "xa.xm2 gd 1.0 -1.0" "xa.xm2 gd 1.0 nan"] $devices
} -returnCodes error -match glob -result {garbled line*}

test worst-garbled-line {a line cut short fails} -body {
    stress::worst [replaced $known "xa.xm2 gd 1.0 -1.0" "xa.xm2 gd 1.0"] $devices
} -returnCodes error -match glob -result {garbled line*}

test worst-twice {a pair printed twice fails} -body {
    stress::worst "$known\nstress xdut.xa.xm1 gs 0.1 0" $devices
} -returnCodes error -match glob -result {*printed twice}

test worst-empty {an empty log fails} -body {
    stress::worst "" $devices
} -returnCodes error -match glob -result {no stress line*}

test worst-extra {a device that the netlist lacks fails} -body {
    stress::worst "$known\nstress xdut.xc.xm1 gs 0.1 0\nstress xdut.xc.xm1 gd 0.1 0\nstress xdut.xc.xm1 ds 0.1 0" $devices
} -returnCodes error -match glob -result {the log holds 5 devices on stress lines*}

test junction-known {the known worst forward bias is found} -body {
    lindex [stress::worst $known $devices] 1
} -result {0.35 xdut.xb.xm2}

test junction-order-first {the larger of two close forward biases wins when it comes first} -body {
    set log [replaced $known "junction xdut.xa.xm2 0.25 -0.3" "junction xdut.xa.xm2 0.37 -0.3"]
    lindex [stress::worst [replaced $log "xdut.xb.xm2 -0.6 0.35" "xdut.xb.xm2 -0.6 0.36"] $devices] 1
} -result {0.37 xdut.xa.xm2}

test junction-order-second {the larger of two close forward biases wins when it comes second} -body {
    set log [replaced $known "junction xdut.xa.xm2 0.25 -0.3" "junction xdut.xa.xm2 0.36 -0.3"]
    lindex [stress::worst [replaced $log "xdut.xb.xm2 -0.6 0.35" "xdut.xb.xm2 -0.6 0.37"] $devices] 1
} -result {0.37 xdut.xb.xm2}

test junction-missing {a device with no junction line fails} -body {
    stress::worst [replaced $known "junction xdut.xa.xm2 0.25 -0.3\n" ""] $devices
} -returnCodes error -result {no junction line for xdut.xa.xm2}

test junction-garbled {a junction value that is no number fails} -body {
    stress::worst [replaced $known "junction xdut.xa.xm2 0.25 -0.3" "junction xdut.xa.xm2 0.25 x"] $devices
} -returnCodes error -match glob -result {garbled line*}

test junction-lines {an nmos is forward where the body is above, a pmos where it is below} -body {
    list [stress::junction_lines xn d s b n] [stress::junction_lines xp d s b p]
} -result {{{let junction_d = vecmax(v(b)-v(d))} {let junction_s = vecmax(v(b)-v(s))} {echo junction xn $&junction_d $&junction_s}} {{let junction_d = vecmax(v(d)-v(b))} {let junction_s = vecmax(v(s)-v(b))} {echo junction xp $&junction_d $&junction_s}}}

test measures-known {a stimulus measure is read back by name} -body {
    stress::measures "vout_at_hold_v      =  1.900000e+00 at= 2.1e-05\nother = 3" {vout_at_hold_v}
} -result {vout_at_hold_v 1.900000e+00}

test measures-missing {a measure that did not print fails} -body {
    stress::measures "vout_at_hold_v      =  1.9\n" {vout_at_hold_v gp1_settle_v}
} -returnCodes error -result {measure gp1_settle_v failed or is missing}

test measures-failed {a measure that printed no number fails} -body {
    stress::measures "gp1_settle_v = failed\n" {gp1_settle_v}
} -returnCodes error -result {measure gp1_settle_v failed or is missing}

test measure-names {the stimulus's measure names are found} -body {
    stress::measure_names "* title\n.meas tran vout_at_hold_v find v(vout) when v(hold)=0.9 rise=1\n.MEASURE TRAN Gp1 max v(a)\n.tran 1n 2n\n"
} -result {vout_at_hold_v gp1}

# own devices beside standard cells
set cell_circuits [netlist::read_circuits [case_text with_cells.sp]]
set cell_devices [stress::devices $cell_circuits]
set own_devices [stress::devices $cell_circuits own]
set cell_log [case_text with_cells.log]

test own-devices {devices inside a kit cell or a lift_hd_ copy are left out} -body {
    list [lmap device $cell_devices {lindex $device 0}] $own_devices
} -result {{xdut.x1.x0 xdut.x1.x1 xdut.x2.x0 xdut.x2.x1 xdut.xm1 xm2} {{xdut.xm1 out in 0 0 n} {xm2 out in vdd vdd p}}}

test own-device-set {an unknown device set fails} -body {
    stress::devices $cell_circuits mine
} -returnCodes error -result {unknown device set mine}

test own-cell-larger {a cell device with the larger stress leads terminal_max_v but not the own figure} -body {
    list [lindex [stress::worst $cell_log $cell_devices] 0] [stress::own_worst $cell_log $own_devices]
} -result {{2.15 xdut.x2.x0 ds} {1.93 xdut.xm1 gd}}

test own-device-larger {an own device above every cell device leads both figures} -body {
    set log [replaced $cell_log "xdut.xm1 gd 1.93 -0.2" "xdut.xm1 gd 1.93 -2.2"]
    list [lindex [stress::worst $log $cell_devices] 0] [stress::own_worst $log $own_devices]
} -result {{2.2 xdut.xm1 gd} {2.2 xdut.xm1 gd}}

test own-kit-cell-larger {a kit cell device with the larger stress is left out as well} -body {
    set log [replaced $cell_log "xdut.x1.x1 ds 0 -1.8" "xdut.x1.x1 ds 0 -2.3"]
    list [lindex [stress::worst $log $cell_devices] 0] [stress::own_worst $log $own_devices]
} -result {{2.3 xdut.x1.x1 ds} {1.93 xdut.xm1 gd}}

test own-order-first {the larger of two close own values wins when it comes first} -body {
    set log [replaced $cell_log "xdut.xm1 gd 1.93 -0.2" "xdut.xm1 gd 1.97 -0.2"]
    stress::own_worst [replaced $log "xm2 ds 0.3 -1.87" "xm2 ds 0.3 -1.95"] $own_devices
} -result {1.97 xdut.xm1 gd}

test own-order-second {the larger of two close own values wins when it comes second} -body {
    set log [replaced $cell_log "xdut.xm1 gd 1.93 -0.2" "xdut.xm1 gd 1.95 -0.2"]
    stress::own_worst [replaced $log "xm2 ds 0.3 -1.87" "xm2 ds 0.3 -1.97"] $own_devices
} -result {1.97 xm2 ds}

test own-doubled {a factor of two shows in the own figure} -body {
    lindex [stress::own_worst [scaled $cell_log 2] $own_devices] 0
} -result 3.86

test own-missing {an own device with no line fails} -body {
    stress::own_worst [replaced $cell_log "stress xm2 gd 1.1 -1.2\n" ""] $own_devices
} -returnCodes error -result {no stress line for xm2 gd}

test own-none {a netlist with no device outside the standard cells fails} -body {
    set text ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n"
    append text "xdut in 0 0 vdd vdd out sky130_fd_sc_hd__inv_1\n"
    set circuits [netlist::read_circuits $text]
    list [llength [stress::devices $circuits]] [catch {stress::own_worst $cell_log [stress::devices $circuits own]} message] $message
} -result {1 1 {no MOS device outside the standard cells was found}}

test own-none-script {the script stops on a netlist of standard cells alone} -body {
    set folder [makeDirectory cells_only]
    set channel [open $folder/netlist.spice w]
    puts $channel ".subckt lift_hd_inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends"
    close $channel
    set channel [open $folder/stimulus.sp w]
    puts $channel "* one cell\nxdut in 0 0 vdd vdd out lift_hd_inv_1\n.tran 1n 2n"
    close $channel
    set channel [open $folder/header.spice w]
    close $channel
    set ::env(SIGNOFF_HEADER) $folder/header.spice
    set ::env(SIGNOFF_NETLIST) $folder/netlist.spice
    set ::env(SIGNOFF_DIR) $folder
    list [catch {exec [info nameofexecutable] [file join $::here .. scripts stress.tcl] $folder/stimulus.sp} message] $message [file exists $folder/stress.log]
} -result {1 {stress: no MOS device outside the standard cells was found} 0}

# ngspice on two devices with known peaks; computing gd as g - s, ds as d - g,
# a trough with vecmax or a pmos junction with the sign swapped each fails here
proc simulated_case {} {
    set folder [makeDirectory simulated]
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set channel [open $folder/header.spice w]
    puts $channel ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $channel ".option method=gear"
    close $channel
    set channel [open $folder/netlist.spice w]
    puts $channel "* no subcircuits"
    close $channel
    set ::env(SIGNOFF_HEADER) $folder/header.spice
    set ::env(SIGNOFF_NETLIST) $folder/netlist.spice
    set ::env(SIGNOFF_DIR) $folder
    set output [exec [info nameofexecutable] [file join $::here .. scripts stress.tcl] [file join $::here cases stress pwl_devices.sp] 2>@1]
    set tables [stress::read_log [netlist::read_file $folder/stress.log]]
    return [list $output {*}$tables]
}

proc rounded {values} {
    lmap value $values {format %.3f $value}
}

set simulated [simulated_case]

test simulated-pairs {each pair of the nmos has its own known peak} -body {
    set stress [lindex $simulated 1]
    rounded [lmap pair {gs gd ds} {dict get $stress xn $pair}]
} -result {1.300 1.600 1.500}

test simulated-junctions {each device has its known forward bias} -body {
    set junction [lindex $simulated 2]
    rounded [list [dict get $junction xn] [dict get $junction xp]]
} -result {0.350 0.300}

test simulated-figures {the figures and the stimulus measure are printed} -body {
    set output [lindex $simulated 0]
    lmap name {terminal_max_v junction_forward_max_v gate_peak} {lindex [regexp -inline -line "^$name = .*\$" $output] 0}
} -match glob -result {{terminal_max_v = 1.6000} {junction_forward_max_v = 0.3500} {gate_peak = 1*}}

test simulated-own {both devices are the project's own, so the own figure and its device follow} -body {
    set output [lindex $simulated 0]
    list [lindex [regexp -inline -line {^own_terminal_max_v = .*$} $output] 0] [lindex [regexp -inline -line {^worst own terminal pair: .*$} $output] 0]
} -result {{own_terminal_max_v = 1.6000} {worst own terminal pair: xn gd of 2 devices outside the standard cells}}

test bench-control-save {the save line holds the nodes of the chosen instance alone} -body {
    set text "[case_text two_level.sp]\nxother a b c d outer\n"
    set devices [stress::devices [netlist::read_circuits $text]]
    lindex [stress::bench_control $devices save {dut=xdut}] 2
} -result {save v(xdut.mid) v(in) v(vdd) v(out)}

test bench-control-measure {each device of the instance is compared for three pairs and two junctions} -body {
    set lines [stress::bench_control $devices measure {dut=xdut}]
    list [llength [lsearch -all -glob $lines {if stress*}]] [llength [lsearch -all -glob $lines {if forward*}]] [lsearch -inline -glob $lines {echo terminal*}]
} -result {12 8 {echo terminal_max_v_dut = $&worst_pair}}

test bench-control-name {an item that is not NAME=INSTANCE fails} -body {
    stress::bench_control $devices measure {xdut}
} -returnCodes error -result {not NAME=INSTANCE: xdut}

test bench-control-empty {an instance with no device fails} -body {
    stress::bench_control $devices measure {dut=xnone}
} -returnCodes error -result {no MOS device under xnone}

# the bench's own run, with the save lines included ahead of it and the measure lines after it
proc bench_case {} {
    set folder [makeDirectory bench_control]
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set deck [case_text pwl_devices.sp]
    set devices [stress::devices [netlist::read_circuits $deck]]
    foreach part {save measure} {
        set channel [open $folder/$part.sp w]
        puts $channel [join [stress::bench_control $devices $part {n=xn p=xp}] "\n"]
        close $channel
    }
    set channel [open $folder/bench.sp w]
    puts $channel "* bench\n.lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.option method=gear"
    puts $channel [join [lrange [split $deck "\n"] 1 end] "\n"]
    puts $channel ".control\nset num_threads=1\n.endc\n.include $folder/save.sp\n.control\nrun\n.endc\n.include $folder/measure.sp\n.end"
    close $channel
    exec ngspice -b $folder/bench.sp 2>@1
}

set bench [bench_case]

test bench-simulated-pair {the known worst pair of the nmos is found with its device} -body {
    list [format %.3f [lindex [regexp -inline -line {^terminal_max_v_n = (\S+)} $bench] 1]] [lindex [regexp -inline -line {^worst terminal pair of n: .*$} $bench] 0]
} -result {1.600 {worst terminal pair of n: xn gd}}

test bench-simulated-junction {the known forward bias of each device is found with its side} -body {
    lmap name {n p} {
        list [format %.3f [lindex [regexp -inline -line "^junction_forward_max_v_$name = (\\S+)" $bench] 1]] [lindex [regexp -inline -line "^worst junction of $name: .*\$" $bench] 0]
    }
} -result {{0.350 {worst junction of n: xn d}} {0.300 {worst junction of p: xp d}}}

cleanupTests
