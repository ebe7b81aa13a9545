package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow.tcl]

set cases [file join $here cases flow]

proc case_path {name} {
    file join $::cases $name
}

proc figures_of {folder} {
    set path [case_path $folder]
    flow::figures $path $path $path
}

test figures-clean {a clean route gives no violations and both worst slacks} -body {
    figures_of clean
} -result {violations 0 drc_errors 0 antenna_nets 0 unrouted_nets 0 setup_slack_ns 145.2230 hold_slack_ns 0.2153}

test figures-violations {DRC errors, antenna nets and unrouted nets add up} -body {
    dict get [figures_of fast_worse] violations
} -result 6

test figures-factor {the lesser of two setup slacks a factor of 2 apart is taken} -body {
    dict get [figures_of fast_worse] setup_slack_ns
} -result 2.5000

test figures-sign {a negative hold slack keeps its sign and is the worst} -body {
    dict get [figures_of fast_worse] hold_slack_ns
} -result -0.2000

test worst-orders {the worst slack is the same whichever corner comes first} -body {
    set first [flow::corner_report [case_path slow_worse.rpt]]
    set second [flow::corner_report [case_path swapped_order.rpt]]
    list [flow::worst [dict get $first setup]] [flow::worst [dict get $second setup]] \
        [flow::worst [dict get $first hold]] [flow::worst [dict get $second hold]]
} -result {-1.2500 -1.2500 0.1000 0.1000}

test worst-pairs {unequal values in both orders} -body {
    list [flow::worst {slow 1.0 fast 2.0}] [flow::worst {slow 2.0 fast 1.0}] \
        [flow::worst {slow -1.0 fast 1.0}] [flow::worst {slow 1.0 fast -1.0}]
} -result {1.0 1.0 -1.0 -1.0}

test worst-none {no slack fails} -body {
    flow::worst {}
} -returnCodes error -result {no slack to compare}

test report-garbled {a slack that is not a number fails} -body {
    flow::corner_report [case_path garbled.rpt]
} -returnCodes error -match glob -result {*not a slack*}

test report-one-corner {a report without the fast corner fails} -body {
    flow::corner_report [case_path one_corner.rpt]
} -returnCodes error -match glob -result {*has no fast corner}

test report-no-unrouted {a report without the unrouted count fails} -body {
    flow::corner_report [case_path no_unrouted.rpt]
} -returnCodes error -match glob -result {*has no count of unrouted nets}

test report-missing {a missing report fails} -body {
    flow::corner_report [case_path nowhere.rpt]
} -returnCodes error -match glob -result {*nowhere.rpt is missing}

test metric-missing-key {a route log without the DRC count fails} -body {
    flow::metric [case_path no_drc.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*has no detailedroute__route__drc_errors}

test metric-garbled {a truncated route log fails} -body {
    flow::metric [case_path garbled.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*garbled.json:*}

test derate-missing {final constraints without the late derate fail} -body {
    flow::derated [case_path not_derated.sdc]
} -returnCodes error -match glob -result {*does not derate -late by 1.05}

test derate-doubled {a 10% derate is not the 5% one} -body {
    flow::derated [case_path derate_doubled.sdc]
} -returnCodes error -match glob -result {*does not derate -early by 0.95}

cleanupTests
