#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval stress {
    variable mos_pattern {^sky130_fd_pr__(special_)?([np])fet_}
    variable kit_pattern {^sky130_fd_pr__}
    variable cell_pattern {^(sky130_fd_sc_hd__|lift_hd_)}
    variable pairs {gs {g s} gd {g d} ds {d s}}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# every MOS device under the top level, as {path drain gate source body type};
# own leaves out those inside a standard cell, whether the kit's netlist or
# its extracted lift_hd_* copy
proc stress::devices {circuits {which all}} {
    variable cell_pattern
    if {$which ni {all own}} {
        error "unknown device set $which"
    }
    set found {}
    foreach element [dict get $circuits "" elements] {
        lassign $element name nodes model
        foreach device [stress::expand $circuits $name $nodes $model {}] {
            set above [lindex $device end]
            if {$which eq "own" && [lsearch -regexp $above $cell_pattern] >= 0} {
                continue
            }
            lappend found [lrange $device 0 end-1]
        }
    }
    return $found
}

proc stress::expand {circuits path nodes model above} {
    variable mos_pattern
    variable kit_pattern
    if {[regexp $mos_pattern $model -> special type]} {
        if {[llength $nodes] != 4} {
            error "$path: a $model needs 4 nodes, not [llength $nodes]"
        }
        return [list [list $path {*}$nodes $type $above]]
    }
    if {[regexp $kit_pattern $model]} {
        return {}
    }
    if {![dict exists $circuits $model]} {
        error "$path calls $model, which no file defines"
    }
    if {$model in $above} {
        error "$model holds itself"
    }
    set ports [dict get $circuits $model ports]
    if {[llength $ports] != [llength $nodes]} {
        error "$path: $model has [llength $ports] ports, the instance gives [llength $nodes]"
    }
    set map {}
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    set found {}
    foreach element [dict get $circuits $model elements] {
        lassign $element name inner child
        set outer {}
        foreach node $inner {
            if {[dict exists $map $node]} {
                lappend outer [dict get $map $node]
            } elseif {$node in {0 gnd}} {
                lappend outer 0
            } else {
                lappend outer $path.$node
            }
        }
        lappend found {*}[stress::expand $circuits $path.$name $outer $child [linsert $above end $model]]
    }
    return $found
}

# ngspice control lines

proc stress::voltage {node} {
    expr {$node eq "0" ? "0" : "v($node)"}
}

proc stress::difference {first second} {
    return "[stress::voltage $first]-[stress::voltage $second]"
}

# a source or drain is forward biased when it is below the p-type body or
# above the n-type one
proc stress::junction_lines {path drain source body type} {
    set lines {}
    foreach {side node} [list d $drain s $source] {
        if {$type eq "n"} {
            set bias [stress::difference $body $node]
        } else {
            set bias [stress::difference $node $body]
        }
        lappend lines "let junction_$side = vecmax($bias)"
    }
    lappend lines "echo junction $path \$&junction_d \$&junction_s"
    return $lines
}

proc stress::control {devices} {
    variable pairs
    set nodes {}
    foreach device $devices {
        foreach node [lrange $device 1 4] {
            if {$node ne "0"} {
                dict set nodes $node 1
            }
        }
    }
    set lines [list "save [join [lmap node [dict keys $nodes] {stress::voltage $node}] { }]" run]
    foreach device $devices {
        lassign $device path drain gate source body type
        set terminal [dict create d $drain g $gate s $source]
        dict for {pair ends} $pairs {
            lassign $ends first second
            set difference [stress::difference [dict get $terminal $first] [dict get $terminal $second]]
            lappend lines "let stress_hi = vecmax($difference)" "let stress_lo = vecmin($difference)"
            lappend lines "echo stress $path $pair \$&stress_hi \$&stress_lo"
        }
        lappend lines {*}[stress::junction_lines $path $drain $source $body $type]
    }
    return $lines
}

# ngspice lines for a bench of its own: the worst terminal pair and the worst
# source or drain junction of the devices under one top-level instance, each
# with its device, printed as NAME figures after the bench's own run
proc stress::instance_lines {devices instance name} {
    variable pairs
    set lines [list "let worst_pair = -1" "let worst_junction = -1"]
    set count 0
    foreach device $devices {
        lassign $device path drain gate source body type
        if {$path ne $instance && ![string match $instance.* $path]} {
            continue
        }
        incr count
        set terminal [dict create d $drain g $gate s $source]
        dict for {pair ends} $pairs {
            lassign $ends first second
            set difference [stress::difference [dict get $terminal $first] [dict get $terminal $second]]
            lappend lines "let stress = vecmax(abs($difference))" "if stress > worst_pair" \
                "let worst_pair = stress" "set worst_pair_device = \"$path $pair\"" end
        }
        foreach {side node} [list d $drain s $source] {
            if {$type eq "n"} {
                set bias [stress::difference $body $node]
            } else {
                set bias [stress::difference $node $body]
            }
            lappend lines "let forward = vecmax($bias)" "if forward > worst_junction" \
                "let worst_junction = forward" "set worst_junction_device = \"$path $side\"" end
        }
    }
    if {$count == 0} {
        error "no MOS device under $instance"
    }
    lappend lines "echo terminal_max_v_$name = \$&worst_pair" \
        "echo worst terminal pair of $name: \$worst_pair_device" \
        "echo junction_forward_max_v_$name = \$&worst_junction" \
        "echo worst junction of $name: \$worst_junction_device"
    return $lines
}

# the save line and the measure lines of NAME=INSTANCE pairs, each in a .control
# section of its own that a deck includes ahead of its run and after it
proc stress::bench_control {devices part instances} {
    set chosen {}
    foreach item $instances {
        if {![regexp {^([a-z][a-z0-9_]*)=(\S+)$} $item -> name instance]} {
            error "not NAME=INSTANCE: $item"
        }
        set instance [string tolower $instance]
        lappend chosen $name $instance
    }
    switch -- $part {
        save {
            set nodes {}
            foreach device $devices {
                foreach {name instance} $chosen {
                    set path [lindex $device 0]
                    if {$path eq $instance || [string match $instance.* $path]} {
                        foreach node [lrange $device 1 4] {
                            if {$node ne "0"} {
                                dict set nodes $node 1
                            }
                        }
                    }
                }
            }
            if {[dict size $nodes] == 0} {
                error "no MOS device under [join [dict values $chosen] {, }]"
            }
            set lines [list "save [join [lmap node [dict keys $nodes] {stress::voltage $node}] { }]"]
        }
        measure {
            set lines {}
            foreach {name instance} $chosen {
                lappend lines {*}[stress::instance_lines $devices $instance $name]
            }
        }
        default {
            error "unknown part $part: save or measure"
        }
    }
    return [list "* made by scripts/stress.tcl -control $part" .control {*}$lines .endc]
}

# the log back to figures

proc stress::numbers {line values} {
    variable number
    foreach value $values {
        if {![regexp $number $value]} {
            error "garbled line: $line"
        }
    }
}

# {path pair} -> largest magnitude, and path -> largest forward bias
proc stress::read_log {log} {
    set stress {}
    set junction {}
    foreach line [split $log "\n"] {
        if {[string match "stress *" $line]} {
            if {![regexp {^stress (\S+) (gs|gd|ds) (\S+) (\S+)\s*$} $line -> path pair high low]} {
                error "garbled line: $line"
            }
            stress::numbers $line [list $high $low]
            if {[dict exists $stress $path $pair]} {
                error "$path $pair printed twice"
            }
            dict set stress $path $pair [expr {max(abs($high), abs($low))}]
        } elseif {[string match "junction *" $line]} {
            if {![regexp {^junction (\S+) (\S+) (\S+)\s*$} $line -> path drain source]} {
                error "garbled line: $line"
            }
            stress::numbers $line [list $drain $source]
            if {[dict exists $junction $path]} {
                error "$path junction printed twice"
            }
            dict set junction $path [expr {max($drain, $source)}]
        }
    }
    return [list $stress $junction]
}

# {value path pair} of the worst terminal pair of devices; every pair must be in the log
proc stress::worst_pair {stress devices} {
    variable pairs
    set best {}
    foreach device $devices {
        set path [lindex $device 0]
        foreach pair [dict keys $pairs] {
            if {![dict exists $stress $path $pair]} {
                error "no stress line for $path $pair"
            }
            set value [dict get $stress $path $pair]
            if {$best eq "" || $value > [lindex $best 0]} {
                set best [list $value $path $pair]
            }
        }
    }
    return $best
}

# {value path pair} of the worst terminal pair and {value path} of the worst junction
proc stress::worst {log devices} {
    lassign [stress::read_log $log] stress junction
    set best [stress::worst_pair $stress $devices]
    set forward {}
    foreach device $devices {
        set path [lindex $device 0]
        if {![dict exists $junction $path]} {
            error "no junction line for $path"
        }
        set value [dict get $junction $path]
        if {$forward eq "" || $value > [lindex $forward 0]} {
            set forward [list $value $path]
        }
    }
    if {$best eq ""} {
        error "no MOS device was found"
    }
    foreach {name table} [list stress $stress junction $junction] {
        if {[dict size $table] != [llength $devices]} {
            error "the log holds [dict size $table] devices on $name lines, the netlist [llength $devices]"
        }
    }
    return [list $best $forward]
}

# {value path pair} of the worst terminal pair over the devices outside the
# standard cells
proc stress::own_worst {log own} {
    if {[llength $own] == 0} {
        error "no MOS device outside the standard cells was found"
    }
    return [stress::worst_pair [lindex [stress::read_log $log] 0] $own]
}

# names of the stimulus's own measures
proc stress::measure_names {text} {
    set names {}
    foreach line [netlist::logical_lines $text] {
        if {[regexp -nocase {^\.meas(ure)?\s+\S+\s+(\S+)} $line -> - name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# each named measure's value from the log; one that failed or is missing fails
proc stress::measures {log names} {
    variable number
    set values {}
    foreach name $names {
        set found ""
        foreach line [split $log "\n"] {
            if {[regexp -nocase "^\\s*$name\\s*=\\s*(\\S+)" $line -> value]} {
                set found $value
                break
            }
        }
        if {$found eq "" || ![regexp $number $found]} {
            error "measure $name failed or is missing"
        }
        lappend values $name $found
    }
    return $values
}

# the signoff command

proc stress::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this as a signoff command bench"
    }
    return $::env($name)
}

proc stress::main {arguments} {
    if {[lindex $arguments 0] eq "-control"} {
        if {[llength $arguments] < 4} {
            error "usage: stress.tcl -control save|measure NAME=INSTANCE\[,NAME=INSTANCE\] SPICE_FILE ..."
        }
        lassign $arguments - part instances
        set text ""
        foreach path [lrange $arguments 3 end] {
            append text [netlist::read_file $path] "\n"
        }
        set devices [stress::devices [netlist::read_circuits $text]]
        puts [join [stress::bench_control $devices $part [split $instances ,]] "\n"]
        return
    }
    if {[llength $arguments] < 1} {
        error "usage: stress.tcl STIMULUS.sp \[SPICE_FILE ...\]"
    }
    set stimulus [file normalize [lindex $arguments 0]]
    set header [stress::environment SIGNOFF_HEADER]
    set netlist [stress::environment SIGNOFF_NETLIST]
    set folder [stress::environment SIGNOFF_DIR]
    set files [list $netlist {*}[lmap path [lrange $arguments 1 end] {file normalize $path}]]

    set text ""
    foreach path [list {*}$files $stimulus] {
        append text [netlist::read_file $path] "\n"
    }
    set circuits [netlist::read_circuits $text]
    set devices [stress::devices $circuits]
    set own [stress::devices $circuits own]
    if {[llength $own] == 0} {
        error "no MOS device outside the standard cells was found"
    }
    set stimulus_text [netlist::read_file $stimulus]
    set measures [stress::measure_names $stimulus_text]

    # the stimulus's first line is the title ngspice skips
    set deck [list "* terminal stress" ".include \"$header\""]
    foreach path $files {
        lappend deck ".include \"$path\""
    }
    lappend deck {*}[lrange [split $stimulus_text "\n"] 1 end]
    lappend deck .control "set num_threads=1" {*}[stress::control $devices] .endc .end
    set channel [open $folder/stress.sp w]
    puts $channel [join $deck "\n"]
    close $channel

    # ngspice's notes go to stderr unbuffered and would split the buffered
    # result lines, so the two streams are kept apart
    set status [catch {exec ngspice -b $folder/stress.sp > $folder/stress.log 2> $folder/stress.err} message]
    set log [netlist::read_file $folder/stress.log]
    set notes [netlist::read_file $folder/stress.err]
    if {$status} {
        error "ngspice failed: $message; see $folder/stress.log and stress.err"
    }
    foreach pattern {{(?m)^\s*Error} {Timestep too small} {simulation\(s\) aborted} {(?m)^\s*doAnalyses:}} {
        foreach text [list $log $notes] {
            if {[regexp -- $pattern $text line]} {
                error "ngspice: $line; see $folder/stress.log and stress.err"
            }
        }
    }
    lassign [stress::worst $log $devices] best forward
    set own_best [stress::own_worst $log $own]
    set values [stress::measures $log $measures]
    lassign $best value path pair
    lassign $own_best own_value own_path own_pair
    puts "worst terminal pair: $path $pair of [llength $devices] devices"
    puts "worst own terminal pair: $own_path $own_pair of [llength $own] devices outside the standard cells"
    puts "worst junction: [lindex $forward 1]"
    puts [format "terminal_max_v = %.4f" $value]
    puts [format "own_terminal_max_v = %.4f" $own_value]
    puts [format "junction_forward_max_v = %.4f" [lindex $forward 0]]
    foreach {name value} $values {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[catch {stress::main $::argv} message]} {
        puts stderr "stress: $message"
        exit 1
    }
}
