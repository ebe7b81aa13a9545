package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts stress.tcl]

proc case_text {name} {
    stress::read_file [file join $::here cases stress $name]
}

set devices [stress::devices [stress::read_circuits [case_text two_level.sp]]]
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
} -result {{xdut.xa.xm1 xdut.mid in 0 0} {xdut.xa.xm2 xdut.mid in vdd 0} {xdut.xb.xm1 out xdut.mid 0 0} {xdut.xb.xm2 out xdut.mid vdd 0}}

test netlist-standard-cell {transistors under a kit standard cell are marked} -body {
    set text ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n"
    append text ".subckt wrap a y\nx1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1\nXM1 y a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends\nxdut in out wrap\n"
    stress::devices [stress::read_circuits $text]
} -result {{xdut.x1.x0 out in 0 1} {xdut.xm1 out in 0 0}}

test netlist-unknown {an unknown subcircuit fails} -body {
    stress::devices [stress::read_circuits "xdut a b nowhere\n"]
} -returnCodes error -match glob -result {*nowhere, which no file defines}

test netlist-ports {a port count that differs fails} -body {
    stress::devices [stress::read_circuits ".subckt one a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends\nxdut n1 one\n"]
} -returnCodes error -match glob -result {*has 2 ports, the instance gives 1}

test netlist-unbalanced {an unbalanced quote fails} -body {
    stress::tokens {XM1 a b c d sky130_fd_pr__nfet_01v8 ad='int(1}
} -returnCodes error -match glob -result {unbalanced*}

test control-lines {ngspice lines cover three pairs of each device} -body {
    set lines [stress::control [lrange $devices 0 0]]
    list [lindex $lines 0] [llength [lsearch -all -glob $lines echo*]] [lindex $lines 2]
} -result {{save v(xdut.mid) v(in)} 3 {let stress_hi = vecmax(v(in)-0)}}

test worst-known {the known worst pair is found} -body {
    stress::worst $known $devices
} -result {1.93 xdut.xb.xm1 gd}

test worst-doubled {a factor of two shows in the figure} -body {
    lindex [stress::worst [scaled $known 2] $devices] 0
} -result 3.86

test worst-halved {a factor of one half shows in the figure} -body {
    lindex [stress::worst [scaled $known 0.5] $devices] 0
} -result 0.965

test worst-negative {a negative trough counts by its size} -body {
    stress::worst [replaced $known "xb.xm2 ds 0.3 -1.4" "xb.xm2 ds 0.3 -2.05"] $devices
} -result {2.05 xdut.xb.xm2 ds}

test worst-sign-swapped {the same peak with its sign swapped gives the same figure} -body {
    stress::worst [replaced $known "xb.xm2 ds 0.3 -1.4" "xb.xm2 ds 2.05 -0.3"] $devices
} -result {2.05 xdut.xb.xm2 ds}

test worst-order-first {the larger of two close values wins when it comes first} -body {
    set log [replaced $known "xa.xm1 gd 1.5 -1.7" "xa.xm1 gd 1.5 -1.97"]
    stress::worst [replaced $log "xb.xm1 gd 1.93 -0.2" "xb.xm1 gd 1.95 -0.2"] $devices
} -result {1.97 xdut.xa.xm1 gd}

test worst-order-second {the larger of two close values wins when it comes second} -body {
    set log [replaced $known "xa.xm1 gd 1.5 -1.7" "xa.xm1 gd 1.5 -1.95"]
    stress::worst [replaced $log "xb.xm1 gd 1.93 -0.2" "xb.xm1 gd 1.97 -0.2"] $devices
} -result {1.97 xdut.xb.xm1 gd}

test worst-missing {a device pair with no line fails} -body {
    stress::worst [replaced $known "stress xdut.xa.xm2 gd 1.0 -1.0\n" ""] $devices
} -returnCodes error -result {no stress line for xdut.xa.xm2 gd}

test worst-garbled-number {a value that is no number fails} -body {
    stress::worst [replaced $known "xa.xm2 gd 1.0 -1.0" "xa.xm2 gd 1.0 nan"] $devices
} -returnCodes error -match glob -result {garbled stress line*}

test worst-garbled-line {a line cut short fails} -body {
    stress::worst [replaced $known "xa.xm2 gd 1.0 -1.0" "xa.xm2 gd 1.0"] $devices
} -returnCodes error -match glob -result {garbled stress line*}

test worst-twice {a pair printed twice fails} -body {
    stress::worst "$known\nstress xdut.xa.xm1 gs 0.1 0" $devices
} -returnCodes error -match glob -result {*printed twice}

test worst-empty {an empty log fails} -body {
    stress::worst "" $devices
} -returnCodes error -match glob -result {no stress line*}

test worst-extra {a device that the netlist lacks fails} -body {
    stress::worst "$known\nstress xdut.xc.xm1 gs 0.1 0\nstress xdut.xc.xm1 gd 0.1 0\nstress xdut.xc.xm1 ds 0.1 0" $devices
} -returnCodes error -match glob -result {the log holds 5 devices*}

cleanupTests
