#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] gaps.tcl]

namespace eval stop_gaps {
    variable swing $::gaps::swing
    variable hold $::gaps::hold

    # pairs and event windows
    variable reach 200e-9
    variable lead 5e-9
    variable lag 60e-9

    # Delays are compared with the coverage bounds to 1 ps, because the crossing
    # times of a seven-digit data file carry no finer resolution.
    variable slack 1e-3

    variable columns {time vdd vout v1 gp1 v2 gp2 ck1 cka ck2 ckb en}
    variable kinds {en reset_n}
    variable phases {cka ckb}
}

# crossings of a column through half of vdd from index first on, as time and direction
proc stop_gaps::switches {times values supply first} {
    set found {}
    set last [expr {[llength $times] - 1}]
    set before [expr {[lindex $values $first] - 0.5 * [lindex $supply $first]}]
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set after [expr {[lindex $values $i] - 0.5 * [lindex $supply $i]}]
        if {($before < 0) != ($after < 0)} {
            set t0 [lindex $times $i-1]
            set t1 [lindex $times $i]
            lappend found [expr {$t0 + ($t1 - $t0) * $before / ($before - $after)}] \
                [expr {$after > $before ? 1 : -1}]
        }
        set before $after
    }
    return $found
}

# index of the last of the sorted times at or before t (strictly before with
# strict set), or -1
proc stop_gaps::last_at {sorted t {strict 0}} {
    set low 0
    set high [llength $sorted]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        set value [lindex $sorted $middle]
        if {$value < $t || (!$strict && $value == $t)} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return [expr {$low - 1}]
}

# turning points by hysteresis of swing
proc stop_gaps::turns {values first last} {
    variable swing
    set turns {}
    set high $first
    set low $first
    set seeking 0
    for {set i $first} {$i <= $last} {incr i} {
        set value [lindex $values $i]
        if {$seeking >= 0 && $value > [lindex $values $high]} {
            set high $i
        }
        if {$seeking <= 0 && $value < [lindex $values $low]} {
            set low $i
        }
        if {$seeking >= 0 && $value <= [lindex $values $high] - $swing} {
            lappend turns $high
            set seeking -1
            set low $i
        } elseif {$seeking <= 0 && $value >= [lindex $values $low] + $swing} {
            lappend turns $low
            set seeking 1
            set high $i
        }
    }
    return $turns
}

# levels and times of one move of node from index a to index b
proc stop_gaps::edge {times relative a b direction node} {
    variable hold
    set last [expr {[llength $times] - 1}]
    set half [expr {([lindex $relative $a] + [lindex $relative $b]) / 2.0}]
    gaps::crossing $times $relative $a $b $half $direction beyond

    # start level
    set start $a
    for {set i [expr {$beyond - 1}]} {$i > $a} {incr i -1} {
        if {[gaps::still $times $relative $i $last -1]} {
            set start $i
            break
        }
    }
    set from [lindex $relative $start]

    # end level
    set settled ""
    for {set i $beyond} {$i <= $b} {incr i} {
        if {[gaps::still $times $relative $i $last]} {
            set settled $i
            break
        }
    }
    if {$settled eq ""} {
        set to [lindex $relative $b]
    } else {
        set through [gaps::index $times [expr {[lindex $times $settled] + $hold}]]
        set through [expr {min($through, $b)}]
        set to [lindex $relative $beyond]
        foreach value [lrange $relative $beyond $through] {
            if {$direction * ($value - $to) > 0} {
                set to $value
            }
        }
        set settled [lindex $times $settled]
    }

    set low [expr {$from + 0.1 * ($to - $from)}]
    set high [expr {$from + 0.9 * ($to - $from)}]
    set t10 [gaps::crossing $times $relative $start $b $low $direction next]
    if {$t10 eq ""} {
        error "the move of $node at [gaps::us [lindex $times $a]] us never reaches 10% of its edge"
    }
    set t90 [gaps::crossing $times $relative [expr {$next - 1}] $b $high $direction]
    if {$t90 eq ""} {
        error "the move of $node at [gaps::us [lindex $times $a]] us never reaches 90% of its edge"
    }
    dict create start [lindex $times $start] t10 $t10 t90 $t90 from $from to $to settled $settled
}

# edges of one node from index first on
proc stop_gaps::node_edges {times relative switches first node sign} {
    variable swing
    set last [expr {[llength $times] - 1}]
    set switch_times {}
    set switch_directions {}
    foreach {time direction} $switches {
        lappend switch_times $time
        lappend switch_directions $direction
    }

    set bounds [list $first {*}[stop_gaps::turns $relative $first $last] $last]
    set used -Inf
    set edges {}
    foreach a [lrange $bounds 0 end-1] b [lrange $bounds 1 end] {
        set move [expr {[lindex $relative $b] - [lindex $relative $a]}]
        if {abs($move) < $swing} {
            continue
        }
        set direction [expr {$move > 0 ? 1 : -1}]

        # A move is an edge only with a switch of its own phase behind it that no
        # earlier edge of the node has taken. This keeps the refill of a top plate
        # out and lets both moves of a runt in. Switches alternate in direction, so
        # the latest one of this direction is the last or the one before it.
        set k [stop_gaps::last_at $switch_times [lindex $times $b]]
        if {$k >= 0 && [lindex $switch_directions $k] != $direction} {
            incr k -1
        }
        if {$k < 0 || [lindex $switch_times $k] <= $used} {
            continue
        }
        set used [lindex $switch_times $k]

        set edge [stop_gaps::edge $times $relative $a $b $direction $node]
        dict set edge node $node
        dict set edge sign $sign
        dict set edge direction $direction
        dict set edge switch $used
        lappend edges $edge
    }
    return $edges
}

proc stop_gaps::first {times from} {
    if {$from > [lindex $times end]} {
        error "the data file ends at [gaps::us [lindex $times end]] us, before the span from [gaps::us $from] us"
    }
    gaps::index $times $from
}

proc stop_gaps::check {data} {
    variable columns
    foreach name $columns {
        gaps::column $data $name
    }
}

# every edge of the four drive nodes from time from on, by start
proc stop_gaps::edges {data from} {
    stop_gaps::check $data
    set times [gaps::column $data time]
    set supply [gaps::column $data vdd]
    set first [stop_gaps::first $times $from]
    set edges {}
    dict for {node settings} $::gaps::drives {
        set sign [dict get $settings sign]
        set rail [gaps::column $data [dict get $settings rail]]
        set relative [lmap value [gaps::column $data $node] reference $rail {
            expr {$sign * ($value - $reference)}
        }]
        set switches [stop_gaps::switches $times [gaps::column $data [dict get $settings phase]] $supply $first]
        lappend edges {*}[stop_gaps::node_edges $times $relative $switches $first $node $sign]
    }
    gaps::ordered $edges
}

# least gap into each edge from an edge that starts up to reach before it, as
# gap and index of the first edge, or empty
proc stop_gaps::links {edges} {
    variable reach
    set links {}
    set count [llength $edges]
    for {set j 0} {$j < $count} {incr j} {
        set second [lindex $edges $j]
        set best {}
        for {set i [expr {$j - 1}]} {$i >= 0} {incr i -1} {
            set first [lindex $edges $i]
            if {[dict get $second start] - [dict get $first start] > $reach} {
                break
            }
            set gap [expr {[dict get $second t10] - [dict get $first t90]}]
            if {$best eq "" || $gap < [lindex $best 0]} {
                set best [list $gap $i]
            }
        }
        lappend links $best
    }
    return $links
}

# least gap into an edge that starts from..to, as gap, first index and second index
proc stop_gaps::least {edges links {from -Inf} {to Inf}} {
    set best {}
    set j 0
    foreach edge $edges link $links {
        set start [dict get $edge start]
        if {$link ne "" && $start >= $from && $start <= $to
                && ($best eq "" || [lindex $link 0] < [lindex $best 0])} {
            set best [list {*}$link $j]
        }
        incr j
    }
    return $best
}

# every fall of en and reset_n from time from on, with its phase and delay
proc stop_gaps::events {data from} {
    variable kinds
    variable phases
    set times [gaps::column $data time]
    set supply [gaps::column $data vdd]
    set first [stop_gaps::first $times $from]
    foreach phase $phases {
        set rises($phase) {}
        foreach {time direction} [stop_gaps::switches $times [gaps::column $data $phase] $supply 0] {
            if {$direction > 0} {
                lappend rises($phase) $time
            }
        }
    }

    set events {}
    foreach kind $kinds {
        if {![dict exists $data $kind]} {
            continue
        }
        foreach {time direction} [stop_gaps::switches $times [dict get $data $kind] $supply $first] {
            if {$direction > 0} {
                continue
            }
            set event [dict create kind $kind time $time phase "" rise "" delay ""]
            foreach phase $phases {
                set k [stop_gaps::last_at $rises($phase) $time 1]
                if {$k < 0} {
                    continue
                }
                set rise [lindex $rises($phase) $k]
                if {[dict get $event rise] eq "" || $rise > [dict get $event rise]} {
                    dict set event phase $phase
                    dict set event rise $rise
                    dict set event delay [expr {$time - $rise}]
                }
            }
            lappend events [list $time $event]
        }
    }
    lmap item [lsort -real -index 0 $events] {lindex $item 1}
}

# edges, events and least gaps of a data file from time from on
proc stop_gaps::measure {data from} {
    variable lead
    variable lag
    set edges [stop_gaps::edges $data $from]
    set links [stop_gaps::links $edges]
    set events {}
    foreach event [stop_gaps::events $data $from] {
        set time [dict get $event time]
        dict set event least [stop_gaps::least $edges $links [expr {$time - $lead}] [expr {$time + $lag}]]
        lappend events $event
    }
    dict create edges $edges links $links events $events least [stop_gaps::least $edges $links $from]
}

# a message where the delays of kind after phase miss from..to ns or step
# further than step ns, else empty
proc stop_gaps::coverage {events kind phase from to step} {
    variable slack
    set delays {}
    foreach event $events {
        if {[dict get $event kind] eq $kind && [dict get $event phase] eq $phase} {
            lappend delays [expr {[dict get $event delay] * 1e9}]
        }
    }
    set delays [lsort -real $delays]
    set where "coverage of $kind after $phase from $from to $to ns"
    if {[llength $delays] == 0} {
        return "$where: no $kind fall after a $phase rise"
    }

    set low ""
    set high ""
    foreach delay $delays {
        if {$delay <= $from + $slack} {
            set low $delay
        }
        if {$high eq "" && $delay >= $to - $slack} {
            set high $delay
        }
    }
    if {$low eq ""} {
        return [format "%s: no delay at or below %s ns, the least is %.3f ns" $where $from [lindex $delays 0]]
    }
    if {$high eq ""} {
        return [format "%s: no delay at or above %s ns, the greatest is %.3f ns" $where $to [lindex $delays end]]
    }

    set previous $low
    set widest {}
    foreach delay $delays {
        if {$delay <= $low || $delay > $high} {
            continue
        }
        set width [expr {$delay - $previous}]
        if {$widest eq "" || $width > [lindex $widest 0]} {
            set widest [list $width $previous $delay]
        }
        set previous $delay
    }
    if {$widest ne "" && [lindex $widest 0] > $step + $slack} {
        return [format "%s: a step of %.3f ns from %.3f to %.3f ns, wider than %s ns" $where {*}$widest $step]
    }
    return ""
}

proc stop_gaps::us {t} {
    format %.6f [expr {$t * 1e6}]
}

proc stop_gaps::describe {edges pair} {
    lassign $pair gap first second
    set first [lindex $edges $first]
    set second [lindex $edges $second]
    format "%s ending at %s us to %s starting at %s us" \
        [gaps::name $first] [stop_gaps::us [dict get $first t90]] \
        [gaps::name $second] [stop_gaps::us [dict get $second t10]]
}

proc stop_gaps::write_list {path measured} {
    set edges [dict get $measured edges]
    set channel [open $path w]
    foreach event [dict get $measured events] {
        set least [dict get $event least]
        if {[dict get $event phase] eq ""} {
            set after "after none"
        } else {
            set after [format "after %-3s %9.3f ns" [dict get $event phase] [expr {[dict get $event delay] * 1e9}]]
        }
        if {$least eq ""} {
            set gap "least gap none"
        } else {
            lassign $least gap first second
            set gap [format "least gap %9.3f ns, %s to %s" [expr {$gap * 1e9}] \
                [gaps::name [lindex $edges $first]] [gaps::name [lindex $edges $second]]]
        }
        puts $channel [format "%-7s fall %12s us  %s  %s" [dict get $event kind] \
            [stop_gaps::us [dict get $event time]] $after $gap]
    }
    foreach edge $edges {
        puts $channel [format "%-9s switch %12.4f start %12.4f t10 %12.4f t90 %12.4f ns, from %7.4f to %7.4f V" \
            [gaps::name $edge] {*}[lmap key {switch start t10 t90} {expr {[dict get $edge $key] * 1e9}}] \
            [dict get $edge from] [dict get $edge to]]
    }
    close $channel
}

proc stop_gaps::main {arguments} {
    variable kinds
    variable phases
    set from ""
    set covers {}
    set listing ""
    while {[llength $arguments] > 1} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -from {set arguments [lassign $arguments from]}
            -cover {
                set arguments [lassign $arguments kind phase low high step]
                lappend covers [list $kind $phase $low $high $step]
            }
            -list {set arguments [lassign $arguments listing]}
            default {error "unknown option $option"}
        }
    }
    if {[llength $arguments] != 1 || $from eq ""} {
        error "usage: stop_gaps.tcl -from T \[-cover KIND PHASE FROM TO STEP\]... \[-list FILE\] DATA"
    }

    # options
    if {![string is double -strict $from]} {
        error "$from is no number"
    }
    foreach cover $covers {
        lassign $cover kind phase low high step
        if {$kind ni $kinds} {
            error "-cover takes an event kind of [join $kinds { or }], not $kind"
        }
        if {$phase ni $phases} {
            error "-cover takes a phase of [join $phases { or }], not $phase"
        }
        foreach value [list $low $high $step] {
            if {![string is double -strict $value]} {
                error "$value is no number"
            }
        }
        if {$low > $high || $step <= 0} {
            error "-cover $kind $phase $low $high $step needs FROM at most TO and a positive STEP"
        }
    }

    # data
    set data [gaps::load [lindex $arguments 0]]
    set measured [stop_gaps::measure $data $from]
    set edges [dict get $measured edges]
    set events [dict get $measured events]
    if {$listing ne ""} {
        stop_gaps::write_list $listing $measured
    }

    # failures
    set failures {}
    if {[llength $events] == 0} {
        set present {}
        foreach kind $kinds {
            if {[dict exists $data $kind]} {
                lappend present $kind
            }
        }
        if {[llength $present] > 1} {
            lappend failures "no event: neither [join $present { nor }] falls from [stop_gaps::us $from] us on"
        } else {
            lappend failures "no event: [lindex $present 0] never falls from [stop_gaps::us $from] us on"
        }
    }
    foreach event $events {
        if {[dict get $event phase] eq ""} {
            lappend failures "the [dict get $event kind] fall at [stop_gaps::us [dict get $event time]] us\
                comes before any rise of [join $phases { or }]"
        }
    }
    foreach cover $covers {
        set message [stop_gaps::coverage $events {*}$cover]
        if {$message ne ""} {
            lappend failures $message
        }
    }
    set least [dict get $measured least]
    if {$least eq ""} {
        lappend failures "no pair of edges to measure a gap between"
    } else {
        foreach event $events {
            if {[dict get $event phase] ne "" && [dict get $event least] eq ""} {
                lappend failures "no pair of edges from 5 ns before to 60 ns after the\
                    [dict get $event kind] fall at [stop_gaps::us [dict get $event time]] us"
            }
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }

    # worst event
    set worst ""
    foreach event $events {
        if {$worst eq "" || [lindex [dict get $event least] 0] < [lindex [dict get $worst least] 0]} {
            set worst $event
        }
    }

    # figures
    set counts [dict create en 0 reset_n 0]
    foreach event $events {
        dict incr counts [dict get $event kind]
    }
    puts [format "min_gap_ns = %.4f" [expr {[lindex $least 0] * 1e9}]]
    puts [format "min_gap_at_us = %.6f" [expr {[dict get [lindex $edges [lindex $least 1]] t90] * 1e6}]]
    puts "events_en = [dict get $counts en]"
    puts "events_reset_n = [dict get $counts reset_n]"
    puts [format "event_min_gap_ns = %.4f" [expr {[lindex [dict get $worst least] 0] * 1e9}]]
    puts [format "event_min_gap_delay_ns = %.4f" [expr {[dict get $worst delay] * 1e9}]]
    puts "least gap: [stop_gaps::describe $edges $least]"
    puts [format "worst event: the %s fall at %s us, %.3f ns after %s rises, least gap from %s" \
        [dict get $worst kind] [stop_gaps::us [dict get $worst time]] [expr {[dict get $worst delay] * 1e9}] \
        [dict get $worst phase] [stop_gaps::describe $edges [dict get $worst least]]]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[catch {stop_gaps::main $::argv} message]} {
        puts stderr "stop_gaps: $message"
        exit 1
    }
}
