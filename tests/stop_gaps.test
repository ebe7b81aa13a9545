package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts stop_gaps.tcl]
source $script

# expected is a value and its tolerance
customMatch within {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

# every case deck runs once through ngspice in its own folder
proc simulated {name} {
    set folder [makeDirectory stop_gaps_$name]
    set deck [file join $::here cases stop_gaps $name.sp]
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > ngspice.log 2>@1} message]
    cd $previous
    if {$status} {
        error "ngspice failed on $name.sp: $message"
    }
    return [file join $folder stop_gaps.data]
}

proc text_of {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

foreach name {clean twice runt short refill droop sign against events_first events_second reset sweep no_en no_fall early quiet} {
    set data($name) [simulated $name]
}

proc measured {name {from 0}} {
    if {![info exists ::measured($name,$from)]} {
        set ::measured($name,$from) [stop_gaps::measure [gaps::read_data [text_of $::data($name)]] $from]
    }
    return $::measured($name,$from)
}

proc edges_of {name} {
    dict get [measured $name] edges
}

proc names_of {name} {
    lmap edge [edges_of $name] {gaps::name $edge}
}

proc edge_of {name which} {
    foreach edge [edges_of $name] {
        if {[gaps::name $edge] eq $which} {
            return $edge
        }
    }
    error "no $which edge in $name"
}

# a level to 10 mV, with no sign on zero
proc volts {edge key} {
    set value [dict get $edge $key]
    format %.2f [expr {abs($value) < 0.005 ? 0.0 : $value}]
}

proc ns {edge key} {
    expr {[dict get $edge $key] * 1e9}
}

# least gap in ns, where it begins in us, and the pair
proc least_of {name {from 0}} {
    set measured [measured $name $from]
    set edges [dict get $measured edges]
    set least [dict get $measured least]
    list [expr {[lindex $least 0] * 1e9}] [expr {[dict get [lindex $edges [lindex $least 1]] t90] * 1e6}] \
        [stop_gaps::describe $edges $least]
}

proc gap_of {name {from 0}} {
    lindex [least_of $name $from] 0
}

# least gap into the named edge
proc gap_into {name which} {
    set edges [edges_of $name]
    set links [dict get [measured $name] links]
    set index [lsearch -exact [lmap edge $edges {gaps::name $edge}] $which]
    expr {[lindex $links $index 0] * 1e9}
}

# kind, phase, delay and least gap of each event
proc events_of {name} {
    lmap event [dict get [measured $name] events] {
        set least [dict get $event least]
        set delay none
        if {[dict get $event delay] ne ""} {
            set delay [format %.2f [expr {[dict get $event delay] * 1e9}]]
        }
        set gap none
        if {$least ne ""} {
            set gap [format %.1f [expr {[lindex $least 0] * 1e9}]]
        }
        list [dict get $event kind] [dict get $event phase] $delay $gap
    }
}

# exit status and output, without the note that exec adds on a non-zero exit
proc script_output {arguments} {
    set status [catch {exec [info nameofexecutable] $::script {*}$arguments 2>@1} output]
    list $status [regsub {\nchild process exited abnormally$} $output ""]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "none"
    }
    return $value
}

proc figure_names {output} {
    lmap {-> name} [regexp -all -line -inline {^(\S+) = \S+$} $output] {set name}
}

# clean and doubled

test clean-gap {a clean nonoverlap reads its known gap} -body {
    gap_of clean
} -match within -result {3.4 0.01}

test clean-where {the least gap is placed at the end of v1's rise} -body {
    lindex [least_of clean] 1
} -match within -result {0.0138 0.00001}

test clean-pair {the least gap names the edge that ends and the edge that begins} -body {
    lindex [least_of clean] 2
} -match glob -result {v1 rise ending at 0.0138* us to gp1 fall starting at 0.0172* us}

test clean-count {every edge of the clean case is found} -body {
    names_of clean
} -result {{v1 rise} {gp1 fall} {gp1 rise} {v1 fall} {v2 rise} {gp2 fall} {gp2 rise} {v2 fall}}

test clean-start {an edge starts where its node leaves its level} -body {
    set edge [edge_of clean "v1 rise"]
    list [ns $edge start] [ns $edge t10] [ns $edge t90]
} -match glob -result {12.0* 12.2* 13.8*}

test twice-gap {the clean case with every time doubled reads twice the gap} -body {
    gap_of twice
} -match within -result {6.8 0.02}

test twice-ratio {the doubled gap is exactly twice the clean one} -body {
    expr {[gap_of twice] / [gap_of clean]}
} -match within -result {2.0 1e-6}

test twice-delay {the doubled case's en falls twice as long after cka} -body {
    list [lindex [events_of clean] 0 2] [lindex [events_of twice] 0 2]
} -result {0.50 1.00}

# short phase pulses

test runt-edges {gp1 moving 0.36 V down and back in a 0.3 ns cka pulse makes two edges} -body {
    lmap edge [edges_of runt] {
        list [gaps::name $edge] [volts $edge from] [volts $edge to]
    }
} -result {{{gp1 fall} 0.00 0.36} {{gp1 rise} 0.36 0.00}}

test runt-gap {the two moves of the runt are 0.12 ns apart} -body {
    gap_of runt
} -match within -result {0.12 0.005}

test runt-switches {each move of the runt takes its own switch of cka} -body {
    lmap edge [edges_of runt] {format %.2f [ns $edge switch]}
} -result {10.00 10.30}

test short-times {a full 1.8 V pulse of gp1, 0.7 ns wide, reads both its edges} -body {
    set fall [edge_of short "gp1 fall"]
    set rise [edge_of short "gp1 rise"]
    lmap value [list [ns $fall t10] [ns $fall t90] [ns $rise t10] [ns $rise t90]] {format %.2f $value}
} -result {10.22 10.38 10.92 11.08}

test short-gap {the gap across the short pulse runs from the end of the fall to the start of the rise} -body {
    gap_of short
} -match within -result {0.54 0.005}

test short-levels {a pulse too short to settle ends at its turning point} -body {
    lmap edge [edges_of short] {
        list [volts $edge from] [volts $edge to] [expr {[dict get $edge settled] ne ""}]
    }
} -result {{0.00 1.80 0} {1.80 0.00 1}}

# refill and droop of a top plate

test refill-count {a refilled fall is one edge, and neither the refill nor the later discharge is one} -body {
    names_of refill
} -result {{v1 rise} {v1 fall} {v2 rise}}

test refill-fall {the fall runs to the bottom of the undershoot} -body {
    set edge [edge_of refill "v1 fall"]
    list [format %.2f [ns $edge t10]] [format %.2f [ns $edge t90]] [volts $edge to]
} -result {118.20 119.80 -0.29}

test refill-gap {the gap after a refilled fall is read from the end of the fall} -body {
    gap_of refill
} -match within -result {5.4 0.01}

test droop-start {a slow droop before a fall stays out of the fall} -body {
    set edge [edge_of droop "v1 fall"]
    list [format %.1f [ns $edge start]] [volts $edge from]
} -result {220.0 1.69}

test droop-t10 {the fall's 10% point lies at its fast part} -body {
    ns [edge_of droop "v1 fall"] t10
} -match within -result {220.2 0.02}

test droop-gap {the gap before the fall is read to its fast part} -body {
    gap_into droop "v1 fall"
} -match within -result {4.4 0.02}

# sign and direction

test sign-edges {gp1 falling as cka rises is read against vout with sign -1 and makes an edge} -body {
    lmap edge [edges_of sign] {list [gaps::name $edge] [dict get $edge direction]}
} -result {{{gp1 fall} 1} {{gp1 rise} -1}}

test sign-levels {the relative waveform of gp1 rises by its full swing} -body {
    set edge [edge_of sign "gp1 fall"]
    expr {[dict get $edge to] - [dict get $edge from]}
} -match within -result {1.8 0.01}

test against-none {a node moving against its phase makes no edge} -body {
    edges_of against
} -result {}

test against-script {with no edge there is no pair and the script fails} -body {
    script_output [list -from 0 $data(against)]
} -result {1 {stop_gaps: no pair of edges to measure a gap between}}

# events

test events-first {the worse of two events is picked when it comes first} -body {
    lassign [script_output [list -from 0 $data(events_first)]] status output
    list $status [figure $output event_min_gap_ns] [figure $output event_min_gap_delay_ns]
} -match glob -result {0 2.0* 0.5000}

test events-second {the worse of two events is picked when it comes second} -body {
    lassign [script_output [list -from 0 $data(events_second)]] status output
    list $status [figure $output event_min_gap_ns] [figure $output event_min_gap_delay_ns]
} -match glob -result {0 2.0* 1.0000}

test events-phases {each event is timed from the later of the last cka and ckb rises} -body {
    events_of events_first
} -result {{en cka 0.50 2.0} {en ckb 1.00 3.0}}

test events-reset {falls of reset_n are events of their own kind} -body {
    events_of reset
} -result {{en cka 0.50 3.4} {reset_n ckb 0.80 5.4}}

test events-counts {the script counts the events of each kind} -body {
    lassign [script_output [list -from 0 $data(reset)]] status output
    list $status [figure $output events_en] [figure $output events_reset_n]
} -result {0 1 1}

test events-no-reset {without a reset_n column its count is 0} -body {
    lassign [script_output [list -from 0 $data(clean)]] status output
    list $status [figure $output events_en] [figure $output events_reset_n]
} -result {0 1 0}

test events-from {edges and events before the span are left out} -body {
    lassign [script_output [list -from 100e-9 $data(events_first)]] status output
    list $status [figure $output min_gap_ns] [figure $output events_en] [figure $output event_min_gap_delay_ns]
} -match glob -result {0 3.0* 1 1.0000}

# coverage

test cover-pass {a sweep that covers its range passes} -body {
    lindex [script_output [list -from 0 -cover en cka 0.5 2 0.8 $data(sweep)]] 0
} -result 0

test cover-bounds {the ends and the step are inclusive} -body {
    lindex [script_output [list -from 0 -cover en cka 0.2 2.2 0.7 $data(sweep)]] 0
} -result 0

test cover-wide {a step wider than allowed fails and names it} -body {
    script_output [list -from 0 -cover en cka 0.5 2 0.6 $data(sweep)]
} -result {1 {stop_gaps: coverage of en after cka from 0.5 to 2 ns: a step of 0.700 ns from 1.200 to 1.900 ns, wider than 0.6 ns}}

test cover-short {a sweep that stops short of its range fails} -body {
    script_output [list -from 0 -cover en cka 0.5 3 0.8 $data(sweep)]
} -result {1 {stop_gaps: coverage of en after cka from 0.5 to 3 ns: no delay at or above 3 ns, the greatest is 2.200 ns}}

test cover-late {a sweep that starts late fails} -body {
    script_output [list -from 0 -cover en cka 0.1 2 0.8 $data(sweep)]
} -result {1 {stop_gaps: coverage of en after cka from 0.1 to 2 ns: no delay at or below 0.1 ns, the least is 0.200 ns}}

test cover-phase {events after the other phase do not count} -body {
    script_output [list -from 0 -cover en ckb 0.5 2 0.8 $data(sweep)]
} -result {1 {stop_gaps: coverage of en after ckb from 0.5 to 2 ns: no en fall after a ckb rise}}

test cover-repeat {every -cover is checked} -body {
    script_output [list -from 0 -cover en cka 0.5 2 0.8 -cover reset_n cka 0.5 2 0.8 $data(sweep)]
} -result {1 {stop_gaps: coverage of reset_n after cka from 0.5 to 2 ns: no reset_n fall after a cka rise}}

test cover-list {a failing run still writes its list, and prints no figure} -body {
    set listing [file join [temporaryDirectory] sweep.list]
    lassign [script_output [list -from 0 -cover en cka 0.5 3 0.8 -list $listing $data(sweep)]] status output
    set lines [split [string trim [text_of $listing]] "\n"]
    list $status [figure_names $output] [llength [lsearch -all -regexp $lines {^en +fall}]] [llength $lines]
} -cleanup {
    file delete $listing
} -result {1 {} 5 25}

test cover-bad-kind {an unknown event kind is refused} -body {
    script_output [list -from 0 -cover clk cka 0.5 2 0.8 $data(sweep)]
} -result {1 {stop_gaps: -cover takes an event kind of en or reset_n, not clk}}

# script output

test script-figures {the script prints each figure once, in order, and exits 0} -body {
    lassign [script_output [list -from 0 $data(clean)]] status output
    list $status [figure_names $output] [figure $output min_gap_ns] [figure $output min_gap_at_us]
} -match glob -result {0 {min_gap_ns min_gap_at_us events_en events_reset_n event_min_gap_ns event_min_gap_delay_ns} 3.4* 0.0138*}

test script-words {the least pair and the worst event are named in plain words} -body {
    lassign [script_output [list -from 0 $data(events_second)]] status output
    list [regexp -all -line {^least gap: v2 rise ending at .* to gp2 fall starting at .*$} $output] \
        [regexp -all -line {^worst event: the en fall at 0\.211000 us, 1\.000 ns after ckb rises, least gap from v2 rise .*$} $output] \
        [regexp -all { = } [join [lsearch -all -inline -not -regexp [split $output "\n"] {^\S+ = \S+$}] "\n"]]
} -result {1 1 0}

test script-list {the list holds a line for each event and each edge} -body {
    set listing [file join [temporaryDirectory] events.list]
    script_output [list -from 0 -list $listing $data(events_first)]
    set lines [split [string trim [text_of $listing]] "\n"]
    list [llength $lines] [regexp -all -line {^en +fall +0\.211000 us +after ckb +1\.000 ns +least gap +3\.0\d\d ns, v2 rise to gp2 fall$} [join $lines "\n"]] \
        [regexp -all -line {^gp1 fall +switch +10\.0000 start} [join $lines "\n"]]
} -cleanup {
    file delete $listing
} -result {10 1 1}

test script-usage {the script needs -from} -body {
    script_output [list $data(clean)]
} -match glob -result {1 {stop_gaps: usage: *}}

# failures

test missing-column {a data file without en fails} -body {
    measured no_en
} -returnCodes error -result {the data file has no column for en}

test missing-column-script {a data file without en exits non-zero} -body {
    script_output [list -from 0 $data(no_en)]
} -result {1 {stop_gaps: the data file has no column for en}}

test garbled-number {a value that is no number fails} -body {
    set lines [split [text_of $data(clean)] "\n"]
    lset lines 40 [regsub {\S+\s*$} [lindex $lines 40] "1.2.3"]
    set path [makeFile [join $lines "\n"] garbled.data]
    script_output [list -from 0 $path]
} -cleanup {
    removeFile garbled.data
} -result {1 {stop_gaps: garbled line 41: 1.2.3 is no number}}

test garbled-short {a line cut short fails} -body {
    set lines [split [text_of $data(clean)] "\n"]
    lset lines 40 [regsub {\S+\s*$} [lindex $lines 40] ""]
    set path [makeFile [join $lines "\n"] short.data]
    script_output [list -from 0 $path]
} -cleanup {
    removeFile short.data
} -result {1 {stop_gaps: garbled line 41: 11 values where the header has 12}}

test missing-file {a missing data file exits non-zero} -body {
    script_output [list -from 0 [file join [temporaryDirectory] nowhere.data]]
} -match glob -result {1 {stop_gaps: no data file *nowhere.data}}

test no-fall {a data file in which en never falls fails} -body {
    script_output [list -from 0 $data(no_fall)]
} -result {1 {stop_gaps: no event: en never falls from 0.000000 us on}}

test early-event {an en fall before any rise of cka or ckb has no phase} -body {
    lindex [events_of early] 0 1
} -result {}

test early-script {an en fall before any rise of cka or ckb exits non-zero} -body {
    script_output [list -from 0 $data(early)]
} -result {1 {stop_gaps: the en fall at 0.005000 us comes before any rise of cka or ckb}}

test quiet-event {an event with no pair of edges around it has no least gap} -body {
    events_of quiet
} -result {{en cka 0.50 3.4} {en ckb 140.50 none}}

test quiet-script {an event with no pair of edges around it exits non-zero} -body {
    script_output [list -from 0 $data(quiet)]
} -result {1 {stop_gaps: no pair of edges from 5 ns before to 60 ns after the en fall at 0.350500 us}}

test late-span {a span that starts after the data ends fails} -body {
    script_output [list -from 1e-6 $data(clean)]
} -result {1 {stop_gaps: the data file ends at 0.4000 us, before the span from 1.0000 us}}

cleanupTests
