package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts sequencer_tb.tcl]

proc case_log {name} {
    set channel [open [file join $::here cases sequencer_tb $name]]
    set text [read $channel]
    close $channel
    return $text
}

test count-clean {a clean run counts zero} -body {
    sequencer_tb::count [case_log clean.log]
} -result 0

test count-failures {the count is read, not the reset test's share} -body {
    sequencer_tb::count [case_log two_failures.log]
} -result 2

test count-mismatch {a count that disagrees with the FAIL lines fails} -body {
    sequencer_tb::count [case_log mismatch.log]
} -returnCodes error -match glob -result {failure count 1, but 2 FAIL lines}

test count-missing {a run that ends without a count fails} -body {
    sequencer_tb::count [case_log missing.log]
} -returnCodes error -result {no failure count in the output}

test count-garbled {an unreadable count fails} -body {
    sequencer_tb::count [case_log garbled.log]
} -returnCodes error -match glob -result {unreadable failure count*}

test count-negative {a negative count fails} -body {
    sequencer_tb::count [case_log negative.log]
} -returnCodes error -match glob -result {unreadable failure count*}

test count-twice {two counts fail} -body {
    sequencer_tb::count [case_log twice.log]
} -returnCodes error -result {2 failure counts in the output}

test count-empty {an empty output fails} -body {
    sequencer_tb::count ""
} -returnCodes error -result {no failure count in the output}

test total-doubled {equal counts of both runs add to twice one of them} -body {
    sequencer_tb::total {2 2}
} -result 4

test total-orders {unequal counts give the same sum in both orders} -body {
    list [sequencer_tb::total {1 3}] [sequencer_tb::total {3 1}] [sequencer_tb::total {0 3}] [sequencer_tb::total {3 0}]
} -result {4 4 3 3}

test total-negative {a negative count fails} -body {
    sequencer_tb::total {2 -2}
} -returnCodes error -result {not a failure count: -2}

test total-none {no run fails} -body {
    sequencer_tb::total {}
} -returnCodes error -result {no run to add up}

cleanupTests
