#!/usr/bin/env tclsh

namespace eval sequencer_tb {
    variable bench benches/sequencer/lift_sequencer_tb.sv
    variable rtl rtl/lift_sequencer.sv
    variable netlist build/sequencer/lift_sequencer.v
    variable cells {primitives.v sky130_fd_sc_hd.v}
}

# failed checks that a run's output reports; the count must be the last one
# printed and agree with the FAIL lines above it
proc sequencer_tb::count {output} {
    set lines [split $output "\n"]
    set counts [lsearch -all -regexp $lines {^\s*failures\s*=}]
    if {[llength $counts] == 0} {
        error "no failure count in the output"
    }
    if {[llength $counts] > 1} {
        error "[llength $counts] failure counts in the output"
    }
    set line [string trim [lindex $lines [lindex $counts 0]]]
    if {![regexp {^failures = (0|[1-9][0-9]*)$} $line -> value]} {
        error "unreadable failure count: $line"
    }
    set listed [llength [lsearch -all -regexp $lines {^FAIL }]]
    if {$listed != $value} {
        error "failure count $value, but $listed FAIL lines"
    }
    return $value
}

proc sequencer_tb::total {counts} {
    if {[llength $counts] == 0} {
        error "no run to add up"
    }
    set sum 0
    foreach value $counts {
        if {![string is integer -strict $value] || $value < 0} {
            error "not a failure count: $value"
        }
        incr sum $value
    }
    return $sum
}

proc sequencer_tb::run {name sources defines work} {
    set image [file join $work $name.vvp]
    set log [file join $work $name.log]
    set command [list iverilog -g2012 {*}$defines -o $image {*}$sources]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "$name: compile failed: $message"
    }
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        error "$name: simulation failed: $message"
    }
    set channel [open $log]
    set output [read $channel]
    close $channel
    if {[catch {count $output} value]} {
        error "$name: $value ($log)"
    }
    return $value
}

proc sequencer_tb::main {arguments} {
    variable bench
    variable rtl
    variable netlist
    variable cells
    global env

    if {[llength $arguments] > 1} {
        error "usage: tclsh scripts/sequencer_tb.tcl \[WORK_FOLDER\]"
    }
    if {[llength $arguments] == 1} {
        set work [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set work [file join $env(SIGNOFF_DIR) sequencer_tb]
    } else {
        set work build/sequencer/tb
    }
    file mkdir $work

    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    foreach file [list $bench $rtl $netlist {*}[lmap cell $cells {file join $library $cell}]] {
        if {![file exists $file]} {
            error "$file is missing"
        }
    }
    if {[file mtime $netlist] < [file mtime $rtl]} {
        error "$netlist is older than $rtl: run make synth"
    }

    # the cell models have no delay unless UNIT_DELAY is given, and the
    # functional ones leave out the timing checks that need delays
    set gates [list -DFUNCTIONAL -DUNIT_DELAY=#1]
    set rtl_failures [run rtl [list $bench $rtl] {} $work]
    set netlist_failures [run netlist [list $bench $netlist {*}[lmap cell $cells {file join $library $cell}]] $gates $work]

    puts "rtl_failures = $rtl_failures"
    puts "netlist_failures = $netlist_failures"
    puts "failures = [total [list $rtl_failures $netlist_failures]]"
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[catch {sequencer_tb::main $::argv} message]} {
        puts stderr "sequencer_tb: $message"
        exit 1
    }
}
