#!/usr/bin/env tclsh

package require json

namespace eval flow {
    variable design lift_sequencer
    variable platform sky130hd
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable corners {slow fast}
}

proc flow::read_text {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# an integer metric of a stage's JSON log
proc flow::metric {path key} {
    if {[catch {json::json2dict [read_text $path]} metrics]} {
        error "$path: $metrics"
    }
    if {![dict exists $metrics $key]} {
        error "$path has no $key"
    }
    set value [dict get $metrics $key]
    if {![string is integer -strict $value] || $value < 0} {
        error "$path: $key is not a count: $value"
    }
    return $value
}

# the corner report written by flow/corner_report.tcl, as a dict of
# setup and hold slack by corner and the count of unrouted nets
proc flow::corner_report {path} {
    variable number
    variable corners
    set report {}
    foreach line [split [read_text $path] "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^corner (\S+) setup (\S+) hold (\S+)$} $line -> corner setup hold]} {
            foreach value [list $setup $hold] {
                if {![regexp $number $value]} {
                    error "$path: not a slack: $line"
                }
            }
            if {[dict exists $report setup $corner]} {
                error "$path: corner $corner given twice"
            }
            dict set report setup $corner $setup
            dict set report hold $corner $hold
        } elseif {[regexp {^unrouted_nets (0|[1-9][0-9]*)$} $line -> count]} {
            dict set report unrouted $count
        } else {
            error "$path: unreadable line: $line"
        }
    }
    foreach corner $corners {
        if {![dict exists $report setup $corner]} {
            error "$path has no $corner corner"
        }
    }
    if {![dict exists $report unrouted]} {
        error "$path has no count of unrouted nets"
    }
    return $report
}

proc flow::worst {slacks} {
    if {[dict size $slacks] == 0} {
        error "no slack to compare"
    }
    set least {}
    dict for {corner slack} $slacks {
        if {$least eq "" || $slack < $least} {
            set least $slack
        }
    }
    return $least
}

# the final constraints must still carry the 5% derate
proc flow::derated {path} {
    set text [read_text $path]
    foreach {edge factor} {early 0.95 late 1.05} {
        if {![regexp "set_timing_derate -$edge (\\S+)" $text -> value] || $value != $factor} {
            error "$path does not derate -$edge by $factor"
        }
    }
}

# figures from a finished flow's logs, reports and results
proc flow::figures {logs reports results} {
    set route [file join $logs 5_2_route.json]
    set drc [metric $route detailedroute__route__drc_errors]
    set antenna [metric $route detailedroute__antenna__violating__nets]
    set report [corner_report [file join $reports 6_corner_report.rpt]]
    derated [file join $results 6_final.sdc]
    return [list \
        violations [expr {$drc + $antenna + [dict get $report unrouted]}] \
        drc_errors $drc \
        antenna_nets $antenna \
        unrouted_nets [dict get $report unrouted] \
        setup_slack_ns [worst [dict get $report setup]] \
        hold_slack_ns [worst [dict get $report hold]]]
}

proc flow::main {arguments} {
    variable design
    variable platform
    global env

    if {[llength $arguments] > 1} {
        error "usage: tclsh scripts/flow.tcl \[WORK_FOLDER\]"
    }
    if {[llength $arguments] == 1} {
        set work [file normalize [lindex $arguments 0]]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set work [file normalize [file join $env(SIGNOFF_DIR) flow]]
    } else {
        set work [file normalize build/flow]
    }
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }

    # the flow's make skips any step whose result exists, so start afresh
    foreach folder {logs reports results objects} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work
    set log [file join $work flow.log]
    set config [file normalize flow/config.mk]
    if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 > $log 2>@1}]} {
        error "the flow failed, see $log"
    }

    set stage [list $platform $design base]
    set figures [figures [file join $work logs {*}$stage] [file join $work reports {*}$stage] \
        [file join $work results {*}$stage]]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[catch {flow::main $::argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
