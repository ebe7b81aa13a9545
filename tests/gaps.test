package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts gaps.tcl]
set script [file join $here .. scripts gaps.tcl]

# expected is a value and its tolerance
customMatch within {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

# every case deck runs once through ngspice in its own folder
proc simulated {name} {
    set folder [makeDirectory gaps_$name]
    set deck [file join $::here cases gaps $name.sp]
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > ngspice.log 2>@1} message]
    cd $previous
    if {$status} {
        error "ngspice failed on $name.sp: $message"
    }
    return [file join $folder gaps.data]
}

proc text_of {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

foreach name {clean follow overlap slow_overlap order_first order_second moving_vdd twice missing_node no_edge stuck float refill} {
    set data($name) [simulated $name]
}

proc edges_of {name {width 100e-9}} {
    gaps::edges [gaps::read_data [text_of $::data($name)]] 0 $width
}

proc least_of {name {width 100e-9}} {
    set best [gaps::least [gaps::pairs [edges_of $name $width]]]
    list [expr {[lindex $best 0] * 1e9}] [expr {[lindex $best 1] * 1e6}] [gaps::describe $best]
}

proc gap_of {name {width 100e-9}} {
    lindex [least_of $name $width] 0
}

proc edge_time {name node direction key} {
    foreach edge [edges_of $name] {
        if {[gaps::name $edge] eq "$node $direction"} {
            return [expr {[dict get $edge $key] * 1e9}]
        }
    }
    error "no $node $direction edge in $name"
}

proc script_output {arguments} {
    set status [catch {exec [info nameofexecutable] $::script {*}$arguments 2>@1} output]
    list $status $output
}

test clean-gap {a clean nonoverlap reads its known gap} -body {
    gap_of clean
} -match within -result {3.4 0.005}

test clean-where {the least gap is placed at the end of v1's rise} -body {
    lindex [least_of clean] 1
} -match within -result {0.0138 0.000005}

test clean-pair {the least gap names the edge that ends and the edge that begins} -body {
    lindex [least_of clean] 2
} -result {v1 rise from 0.0121 us to 0.0138 us, then gp1 fall from 0.0172 us}

test clean-count {every edge of the clean case is found} -body {
    llength [edges_of clean]
} -result 8

test follow-gap {a gp node that follows vout after its edge does not shorten the gap} -body {
    gap_of follow
} -match within -result {4.4 0.005}

test follow-high {gp1's rise ends where it reaches vout, though vout then rises 0.3 V} -body {
    edge_time follow gp1 rise t90
} -match within -result {113.8 0.005}

test follow-low {gp1's fall ends where it reaches VDD, though vout then rises 0.3 V} -body {
    edge_time follow gp1 fall t90
} -match within -result {20.8 0.005}

test follow-next {the gap after gp1's fall is read against the edge's own end} -body {
    set groups [gaps::spread [edges_of follow] -Inf Inf]
    expr {[dict get $groups "gp1 fall to v2 rise"] * 1e9}
} -match within -result {4.8 0.005}

test overlap-negative {an edge that starts before another has ended reads negative} -body {
    gap_of overlap
} -match within -result {-0.6 0.005}

test overlap-slow {a slow rise of gp1 under v1's fall reads its whole overlap} -body {
    gap_of slow_overlap
} -match within -result {-64.0 0.005}

test overlap-float {gp1 kicked away from vout and floating before its rise reads its whole overlap} -body {
    gap_of float
} -match within -result {-59.1 0.005}

test order-first {the lesser of two gaps is picked when it comes first} -body {
    lindex [least_of order_first] 0
} -match within -result {2.0 0.005}

test order-first-where {the lesser gap comes first in time} -body {
    lindex [least_of order_first] 1
} -match within -result {0.0138 0.000005}

test order-second {the lesser of two gaps is picked when it comes second} -body {
    lindex [least_of order_second] 0
} -match within -result {2.0 0.005}

test order-second-where {the lesser gap comes second in time} -body {
    lindex [least_of order_second] 1
} -match within -result {0.1138 0.000005}

test vdd-rise {v1's rise is read against VDD, which rises after it} -body {
    gap_of moving_vdd
} -match within -result {3.4 0.005}

test vdd-fall {v1's fall is read against VDD, which falls after it} -body {
    set groups [gaps::spread [edges_of moving_vdd] -Inf Inf]
    expr {[dict get $groups "v1 fall to v2 rise"] * 1e9}
} -match within -result {4.4 0.005}

test twice-gap {the clean case with every time doubled reads twice the gap} -body {
    gap_of twice 200e-9
} -match within -result {6.8 0.005}

test twice-ratio {the doubled gap is twice the clean one} -body {
    expr {[gap_of twice 200e-9] / [gap_of clean]}
} -match within -result {2.0 0.001}

test states {a state takes the gaps whose later edge's phase switches in it} -body {
    set pairs [gaps::pairs [edges_of order_second]]
    list [format %.2f [expr {[lindex [gaps::least $pairs 0 100e-9] 0] * 1e9}]] \
        [format %.2f [expr {[lindex [gaps::least $pairs 100e-9 200e-9] 0] * 1e9}]]
} -result {3.00 2.00}

test missing-node {a node missing from the data file fails} -body {
    edges_of missing_node
} -returnCodes error -result {the data file has no column for gp2}

test missing-edge {a phase switch whose node moves and falls back fails} -body {
    edges_of no_edge
} -returnCodes error -match glob -result {1 of 3 edges not measured: v1 after the phase switch at 0.0100 us makes no edge*}

test refill-fall {a top plate that rests after its fall and is then refilled to VDD makes a fall to its resting level} -body {
    list [edge_time refill v1 fall t10] [edge_time refill v1 fall t90]
} -match glob -result {112.2* 113.8*}

test refill-gap {the gap after a refilled fall is read from the end of the fall} -body {
    gap_of refill
} -match within -result {7.4 0.005}

test refill-count {a refilled fall is one edge, and the refill none} -body {
    llength [edges_of refill]
} -result 3

test missing-rise {a gp node kicked away from vout that never rises fails, and is not read as a short fall} -body {
    edges_of stuck
} -returnCodes error -match glob -result {1 of 4 edges not measured: gp1 after the phase switch at 0.110* us makes no edge: vout - gp1 goes from 1.800 to 2.100 V by the end of its window at 0.2000 us}

test garbled-number {a value that is no number fails} -body {
    set lines [split [text_of $data(clean)] "\n"]
    lset lines 40 [regsub {\S+\s*$} [lindex $lines 40] "1.2.3"]
    gaps::read_data [join $lines "\n"]
} -returnCodes error -result {garbled line 41: 1.2.3 is no number}

test garbled-short {a line cut short fails} -body {
    set lines [split [text_of $data(clean)] "\n"]
    lset lines 40 [regsub {\S+\s*$} [lindex $lines 40] ""]
    gaps::read_data [join $lines "\n"]
} -returnCodes error -result {garbled line 41: 10 values where the header has 11}

test garbled-time {time that runs back fails} -body {
    set lines [split [text_of $data(clean)] "\n"]
    lset lines 40 [regsub {^\s*\S+} [lindex $lines 40] "0.0"]
    gaps::read_data [join $lines "\n"]
} -returnCodes error -result {garbled line 41: time runs back to 0.0}

test empty {an empty data file fails} -body {
    gaps::read_data ""
} -returnCodes error -result {the data file is empty}

test header-only {a data file with no samples fails} -body {
    gaps::read_data [lindex [split [text_of $data(clean)] "\n"] 0]
} -returnCodes error -result {the data file holds no waveform}

test script-figures {the script prints each figure once and exits 0} -body {
    lassign [script_output [list -window 0 100e-9 -state first 0 100e-9 -edges 8 $data(clean)]] status output
    list $status [regexp -all -line {^min_gap_ns = 3\.4000$} $output] [regexp -all -line {^min_gap_first_ns = 3\.4000$} $output] \
        [regexp -all -line {^edges_expected = 8$} $output] [regexp -all -line {^edges_measured = 8$} $output]
} -result {0 1 1 1 1}

test script-missing-file {a missing data file exits non-zero} -body {
    script_output [list -window 0 100e-9 [file join [temporaryDirectory] nowhere.data]]
} -match glob -result {1 {gaps: no data file *nowhere.data*}}

test script-no-edge {an edge that is not found exits non-zero and prints no gap} -body {
    lassign [script_output [list -window 0 100e-9 $data(no_edge)]] status output
    list $status [regexp {min_gap_ns} $output] [regexp -line {^edges_measured = 2$} $output]
} -result {1 0 1}

test script-too-few {fewer edges than the stimulus makes exits non-zero} -body {
    lindex [script_output [list -window 0 100e-9 -edges 9 $data(clean)]] 0
} -result 1

test script-empty-state {a state with no gap exits non-zero} -body {
    lindex [script_output [list -window 0 100e-9 -state late 1e-6 2e-6 $data(clean)]] 0
} -result 1

cleanupTests
