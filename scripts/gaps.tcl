#!/usr/bin/env tclsh

namespace eval gaps {
    # each drive node with its phase, the rail it is measured against, and the
    # sign that makes node minus rail rise with the phase
    variable drives {
        v1  {phase ck1 rail vdd sign 1}
        gp1 {phase cka rail vout sign -1}
        v2  {phase ck2 rail vdd sign 1}
        gp2 {phase ckb rail vout sign -1}
    }
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # An edge is counted where the phase switches and the node moves by swing or
    # more. It starts once the node has left its level by start_step against both
    # ground and its rail. It has settled once it stays within band for hold
    # against either, so a gp node resting at VDD while vout rises has settled.
    variable swing 0.2
    variable start_step 0.05
    variable band 0.01
    variable hold 2e-9
}

# columns of a wrdata file with one time scale, keyed by node name
proc gaps::read_data {text} {
    variable number
    set text [string trim [string map [list "\r" ""] $text]]
    if {$text eq ""} {
        error "the data file is empty"
    }
    set lines [split $text "\n"]
    if {[llength $lines] < 3} {
        error "the data file holds no waveform"
    }

    set names {}
    foreach word [lindex $lines 0] {
        if {[regexp -nocase {^v\(([^)]+)\)$} $word -> path]} {
            set word [lindex [split $path .] end]
        }
        set word [string tolower $word]
        if {$word in $names} {
            error "the data file has two columns for $word"
        }
        lappend names $word
    }
    if {[lindex $names 0] ne "time"} {
        error "the data file does not start with a time column: [lindex $lines 0]"
    }

    set columns [lrepeat [llength $names] {}]
    set count [llength $names]
    set previous -Inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} {
            error "garbled line $row: [llength $words] values where the header has $count"
        }
        foreach word $words {
            if {![regexp $number $word]} {
                error "garbled line $row: $word is no number"
            }
        }
        set time [lindex $words 0]
        if {$time < $previous} {
            error "garbled line $row: time runs back to $time"
        }
        set previous $time
        set index 0
        foreach word $words {
            lset columns $index end+1 [expr {double($word)}]
            incr index
        }
    }

    set data {}
    foreach name $names column $columns {
        dict set data $name $column
    }
    return $data
}

# columns of the wrdata file at path
proc gaps::load {path} {
    if {![file exists $path]} {
        error "no data file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    gaps::read_data $text
}

proc gaps::column {data name} {
    if {![dict exists $data $name]} {
        error "the data file has no column for $name"
    }
    return [dict get $data $name]
}

# value of a sampled column at time t, by linear interpolation from index i on
proc gaps::at {times values i t} {
    set last [expr {[llength $times] - 1}]
    while {$i < $last && [lindex $times $i+1] < $t} {
        incr i
    }
    if {$i >= $last} {
        return [lindex $values $last]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    if {$t1 <= $t0 || $t <= $t0} {
        return $v0
    }
    expr {$v0 + ([lindex $values $i+1] - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# first time from index i on at which values cross level going in direction,
# with the index of the sample after the crossing put in the variable next
proc gaps::crossing {times values i last level direction {next ""}} {
    set before [expr {$direction * ([lindex $values $i] - $level)}]
    for {incr i} {$i <= $last} {incr i} {
        set after [expr {$direction * ([lindex $values $i] - $level)}]
        if {$before < 0 && $after >= 0} {
            if {$next ne ""} {
                upvar 1 $next found
                set found $i
            }
            set t0 [lindex $times $i-1]
            set t1 [lindex $times $i]
            return [expr {$t0 + ($t1 - $t0) * (-$before) / ($after - $before)}]
        }
        set before $after
    }
    return ""
}

# index of the first sample at or after time t, or the last sample
proc gaps::index {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# true when values stay within band of their value at i for hold seconds,
# forward for step 1 and back for step -1
proc gaps::still {times values i last {step 1}} {
    variable band
    variable hold
    set reference [lindex $values $i]
    set until [expr {[lindex $times $i] + $step * $hold}]
    for {set j [expr {$i + $step}]} {$j >= 0 && $j <= $last} {incr j $step} {
        if {abs([lindex $values $j] - $reference) > $band} {
            return 0
        }
        if {$step * ([lindex $times $j] - $until) >= 0} {
            return 1
        }
    }
    return 0
}

# the edge of one node in the window from..to, or "" where there is none
proc gaps::edge {times node rail sign own relative phase supply from to} {
    variable swing
    variable start_step
    variable hold
    set last [expr {[llength $times] - 1}]
    set i0 [gaps::index $times $from]
    set i1 [gaps::index $times $to]
    if {$i1 - $i0 < 2} {
        error "the window [gaps::us $from] to [gaps::us $to] us holds too few samples"
    }

    set window [lrange $phase $i0 $i1]
    set half [expr {0.5 * [tcl::mathfunc::max {*}[lrange $supply $i0 $i1]]}]
    if {[tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window] <= $half} {
        return ""
    }
    set window [lrange $relative $i0 $i1]
    if {[tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window] < $swing} {
        return ""
    }

    # phase switch at half the supply
    set switch ""
    for {set i $i0} {$i < $i1} {incr i} {
        set before [expr {[lindex $phase $i] - 0.5 * [lindex $supply $i]}]
        set after [expr {[lindex $phase $i+1] - 0.5 * [lindex $supply $i+1]}]
        if {($before < 0) != ($after < 0)} {
            set t0 [lindex $times $i]
            set t1 [lindex $times $i+1]
            set switch [expr {$t0 + ($t1 - $t0) * $before / ($before - $after)}]
            set direction [expr {$after > $before ? 1 : -1}]
            set ip $i
            break
        }
    }
    if {$switch eq ""} {
        error "the phase of $node never crosses half the supply from [gaps::us $from] to [gaps::us $to] us"
    }
    set where "$node after the phase switch at [gaps::us $switch] us"
    set quantity [expr {$sign > 0 ? "$node - $rail" : "$rail - $node"}]

    set level [gaps::at $times $relative $ip $switch]
    set own_level [gaps::at $times $own $ip $switch]
    set far [lindex $relative $i1]
    set own_far [lindex $own $i1]

    # A node that rests at its new level and is then brought back (a top plate
    # refilled to VDD after a small soft-start stroke) still made its edge, so
    # the move is taken to its extreme. Whether it rested there is checked once
    # its edge has settled.
    set returned [expr {$direction * ($far - $level) < $swing / 2}]
    if {$returned} {
        set extreme $ip
        for {set i $ip} {$i <= $i1} {incr i} {
            if {$direction * ([lindex $relative $i] - [lindex $relative $extreme]) > 0} {
                set extreme $i
            }
        }
        set far [lindex $relative $extreme]
        set own_far [lindex $own $extreme]
    }
    # the node follows its phase, so a move the other way is no edge
    set no_edge [format "%s makes no edge: %s goes from %.3f to %.3f V by the end of its window at %s us" \
        $where $quantity $level [lindex $relative $i1] [gaps::us $to]]
    if {$direction * ($far - $level) < $swing / 2} {
        error $no_edge
    }
    set own_direction [expr {$own_far > $own_level ? 1 : -1}]
    set own_moves [expr {abs($own_far - $own_level) >= $swing / 2}]
    set middle [expr {($level + $far) / 2}]
    set own_middle [expr {($own_level + $own_far) / 2}]

    # leaves its level against both ground and rail
    set start ""
    for {set i [expr {$ip + 1}]} {$i <= $i1} {incr i} {
        if {abs([lindex $relative $i] - $level) > $start_step && abs([lindex $own $i] - $own_level) > $start_step} {
            set start $i
            break
        }
    }
    if {$start eq ""} {
        error "$where never leaves its level"
    }

    # past half its move, then still against ground or rail
    set middle_at ""
    for {set i $start} {$i <= $i1} {incr i} {
        if {$direction * ([lindex $relative $i] - $middle) >= 0
                || ($own_moves && $own_direction * ([lindex $own $i] - $own_middle) >= 0)} {
            set middle_at $i
            break
        }
    }
    if {$middle_at eq ""} {
        error "$where never makes half its move"
    }
    set settled $i1
    set through $i1
    for {set i $middle_at} {$i < $i1} {incr i} {
        if {[gaps::still $times $relative $i $last]} {
            # the end level takes in the hold time, so the band does not cut a slow edge short
            set settled $i
            set through [gaps::index $times [expr {[lindex $times $i] + $hold}]]
            break
        }
        if {[gaps::still $times $own $i $last]} {
            set settled $i
            set through $i
            break
        }
    }
    set end [lindex $relative $start]
    foreach value [lrange $relative $start $through] {
        if {$direction * ($value - $end) > 0} {
            set end $value
        }
    }
    if {$direction * ($end - $level) < $swing / 2} {
        error [format "%s makes no edge: %s moves %.3f V before it settles" $where $quantity [expr {$end - $level}]]
    }
    # a spike that falls back without resting at its extreme is no edge
    if {$returned && abs([lindex $relative $settled] - $end) > 0.1 * abs($end - $level)} {
        error $no_edge
    }

    set low [expr {$level + 0.1 * ($end - $level)}]
    set high [expr {$level + 0.9 * ($end - $level)}]
    set t10 [gaps::crossing $times $relative $ip $i1 $low $direction next]
    if {$t10 eq ""} {
        error "$where never reaches 10% of its edge"
    }
    set t90 [gaps::crossing $times $relative [expr {$next - 1}] $i1 $high $direction]
    if {$t90 eq ""} {
        error "$where never reaches 90% of its edge"
    }
    return [dict create node $node switch $switch start [lindex $times $start] \
        t10 $t10 t90 $t90 from $level to $end settled [lindex $times $settled] direction $direction]
}

proc gaps::us {t} {
    if {$t eq ""} {
        return "?"
    }
    format %.4f [expr {$t * 1e6}]
}

# the windows that should hold an edge, the edges measured and the failures
proc gaps::measure {data first width} {
    variable drives
    set times [gaps::column $data time]
    set supply [gaps::column $data vdd]
    set signals {}
    dict for {node settings} $drives {
        set own [gaps::column $data $node]
        set rail [gaps::column $data [dict get $settings rail]]
        set phase [gaps::column $data [dict get $settings phase]]
        set sign [dict get $settings sign]
        set relative [lmap value $own reference $rail {expr {$sign * ($value - $reference)}}]
        lappend signals $node [dict get $settings rail] $sign $own $relative $phase
    }

    set stop [lindex $times end]
    set count [expr {int(floor(($stop - $first) / $width + 1e-9))}]
    if {$count < 1} {
        error "the data file ends at [gaps::us $stop] us, before the first window closes"
    }
    set found {}
    set expected 0
    set failures {}
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {$first + $k * $width}]
        set to [expr {$from + $width}]
        foreach {node rail sign own relative phase} $signals {
            if {[catch {gaps::edge $times $node $rail $sign $own $relative $phase $supply $from $to} edge]} {
                incr expected
                lappend failures $edge
                continue
            }
            if {$edge ne ""} {
                incr expected
                dict set edge sign [dict get $drives $node sign]
                lappend found $edge
            }
        }
    }
    return [list $expected $found $failures]
}

proc gaps::failed {expected failures} {
    error "[llength $failures] of $expected edges not measured: [join $failures {; }]"
}

# every edge of the four drive nodes
proc gaps::edges {data first width} {
    lassign [gaps::measure $data $first $width] expected found failures
    if {[llength $failures] > 0} {
        gaps::failed $expected $failures
    }
    return $found
}

# edges by start; lsort is stable, so edges that start together keep the order of their ends
proc gaps::ordered {edges} {
    set ordered [lmap edge $edges {list [dict get $edge start] [dict get $edge t90] $edge}]
    set ordered [lsort -real -index 0 [lsort -real -index 1 $ordered]]
    lmap item $ordered {lindex $item 2}
}

# every pair of edges in which the second starts later, as {gap_s at_s first second}
proc gaps::pairs {edges} {
    set ordered [gaps::ordered $edges]
    set pairs {}
    set count [llength $ordered]
    for {set i 0} {$i < $count} {incr i} {
        set first [lindex $ordered $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set second [lindex $ordered $j]
            lappend pairs [list [expr {[dict get $second t10] - [dict get $first t90]}] \
                [dict get $first t90] $first $second]
        }
    }
    return $pairs
}

# least gap among the pairs whose second edge's phase switches from..to
proc gaps::least {pairs {from -Inf} {to Inf}} {
    set best ""
    foreach pair $pairs {
        lassign $pair gap at first second
        set switch [dict get $second switch]
        if {$switch >= $from && $switch < $to && ($best eq "" || $gap < [lindex $best 0])} {
            set best $pair
        }
    }
    return $best
}

# rise or fall of the node itself, whatever its rail
proc gaps::name {edge} {
    set direction [expr {[dict get $edge direction] * [dict get $edge sign]}]
    return "[dict get $edge node] [expr {$direction > 0 ? "rise" : "fall"}]"
}

proc gaps::describe {pair} {
    lassign $pair gap at first second
    format "%s from %s us to %s us, then %s from %s us" [gaps::name $first] \
        [gaps::us [dict get $first start]] [gaps::us [dict get $first t90]] \
        [gaps::name $second] [gaps::us [dict get $second t10]]
}

# gap from each edge to the next one to start, by the two edges' names
proc gaps::spread {edges from to} {
    set ordered [gaps::ordered $edges]
    set groups {}
    foreach first [lrange $ordered 0 end-1] second [lrange $ordered 1 end] {
        set switch [dict get $second switch]
        if {$switch >= $from && $switch < $to} {
            dict lappend groups "[gaps::name $first] to [gaps::name $second]" \
                [expr {[dict get $second t10] - [dict get $first t90]}]
        }
    }
    return $groups
}

proc gaps::main {arguments} {
    set first ""
    set states {}
    set least_edges 1
    set listing ""
    while {[llength $arguments] > 1} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -window {set arguments [lassign $arguments first width]}
            -state {
                set arguments [lassign $arguments name from to]
                lappend states $name $from $to
            }
            -edges {set arguments [lassign $arguments least_edges]}
            -list {set arguments [lassign $arguments listing]}
            default {error "unknown option $option"}
        }
    }
    if {[llength $arguments] != 1 || $first eq ""} {
        error "usage: gaps.tcl -window FIRST WIDTH \[-state NAME FROM TO\]... \[-edges N\] \[-list FILE\] DATA"
    }
    set numbers [list $first $width $least_edges]
    foreach {name from to} $states {
        lappend numbers $from $to
    }
    foreach value $numbers {
        if {![string is double -strict $value]} {
            error "$value is no number"
        }
    }

    set data [gaps::load [lindex $arguments 0]]

    lassign [gaps::measure $data $first $width] expected edges failures
    puts "edges_expected = $expected"
    puts "edges_measured = [llength $edges]"
    # the list is written before any failure, to show the edges that were found
    if {$listing ne ""} {
        set channel [open $listing w]
        foreach edge [lsort -real -index 0 [lmap edge $edges {list [dict get $edge start] $edge}]] {
            set edge [lindex $edge 1]
            puts $channel [format "%-9s switch %10.4f start %10.4f t10 %10.4f t90 %10.4f settled %10.4f ns, from %7.4f to %7.4f V" \
                [gaps::name $edge] {*}[lmap key {switch start t10 t90 settled} {expr {[dict get $edge $key] * 1e9}}] \
                [dict get $edge from] [dict get $edge to]]
        }
        close $channel
    }

    if {[llength $failures] > 0} {
        gaps::failed $expected $failures
    }
    if {[llength $edges] < $least_edges} {
        error "[llength $edges] edges measured, fewer than the $least_edges the stimulus makes"
    }

    set pairs [gaps::pairs $edges]
    set best [gaps::least $pairs]
    if {$best eq ""} {
        error "no pair of edges to measure a gap between"
    }
    puts [format "min_gap_ns = %.4f" [expr {[lindex $best 0] * 1e9}]]
    puts [format "min_gap_at_us = %.4f" [expr {[lindex $best 1] * 1e6}]]
    puts "least gap: [gaps::describe $best]"

    foreach {name from to} $states {
        set best [gaps::least $pairs $from $to]
        if {$best eq ""} {
            error "no gap in $name from [gaps::us $from] to [gaps::us $to] us"
        }
        puts [format "min_gap_%s_ns = %.4f" $name [expr {[lindex $best 0] * 1e9}]]
        puts [format "min_gap_%s_at_us = %.4f" $name [expr {[lindex $best 1] * 1e6}]]
        puts "least gap in $name: [gaps::describe $best]"
        dict for {kind values} [gaps::spread $edges $from $to] {
            set values [lsort -real $values]
            puts [format "  %s: %d gaps, %.3f to %.3f ns" $kind [llength $values] \
                [expr {[lindex $values 0] * 1e9}] [expr {[lindex $values end] * 1e9}]]
        }
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[catch {gaps::main $::argv} message]} {
        puts stderr "gaps: $message"
        exit 1
    }
}
