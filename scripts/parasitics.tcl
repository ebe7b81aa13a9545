#!/usr/bin/env tclsh
# usage: tclsh scripts/parasitics.tcl [-cells KIT.spice] [-drawn CELL,...] IN.spice > OUT.spice
#
# Copies a netlist of subcircuit instances and adds an estimated wire load to
# every inner net of each subcircuit. With -cells, every kit standard cell
# that it calls is replaced by a copy with estimated junction areas and
# inner-node capacitance. Nets that only drawn cells touch are left alone,
# because their extraction carries their wiring.

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval parasitics {
    # typical distance between two pins of a net, by level, in um
    variable span {lift_sequencer 20 lift_phases 20 lift_analog 100 makara_lift 100}

    # met1 and met2 over field with fringe, and one via and pin landing
    variable farads_per_um 0.1e-15
    variable farads_per_pin 0.5e-15

    # an inner node of a standard cell: local interconnect and a contact
    variable cell_node_farads 0.5e-15

    # diffusion beside a gate: 0.29 um to the next gate or the contact
    variable diffusion_um 0.29

    variable cell_pattern {^sky130_fd_sc_hd__(\S+)$}
    variable copy_prefix lift_hd_
}

# the rule for every net
proc parasitics::wire_farads {pins span_um} {
    variable farads_per_um
    variable farads_per_pin
    expr {$pins * $farads_per_pin + ($pins - 1) * $span_um * $farads_per_um}
}

# the share of one diffusion strip that a terminal takes when k terminals of
# devices of its type touch the node
proc parasitics::diffusion {width shared} {
    variable diffusion_um
    set area [expr {$width * $diffusion_um / $shared}]
    set perimeter [expr {2.0 * ($width + $diffusion_um) / $shared}]
    list $area $perimeter
}

proc parasitics::format_farads {value} {
    format "%.3gf" [expr {$value * 1e15}]
}

# a kit length such as 420000u or 1e+06u in um
proc parasitics::um {text} {
    if {![regexp {^([-+0-9.eE]+)u$} $text -> value] || ![string is double -strict $value]} {
        error "length not in u: $text"
    }
    expr {$value * 1e-6}
}

# inner nets of one subcircuit with their pin counts
proc parasitics::inner_nets {ports elements drawn} {
    set pins {}
    set others {}
    foreach element $elements {
        lassign $element name nodes model
        foreach node $nodes {
            dict incr pins $node
            if {$model ni $drawn} {
                dict set others $node 1
            }
        }
    }
    set nets {}
    dict for {node count} $pins {
        if {$node in $ports || [string tolower $node] in {0 gnd vdd vss}} {
            continue
        }
        if {![dict exists $others $node]} {
            continue
        }
        lappend nets $node $count
    }
    return $nets
}

# the load lines of one subcircuit
proc parasitics::load_lines {name ports elements drawn} {
    variable span
    if {![dict exists $span $name]} {
        error "no wire span for level $name"
    }
    set ground [expr {"vss" in $ports ? "VSS" : "0"}]
    set lines {}
    foreach {net count} [parasitics::inner_nets $ports $elements $drawn] {
        set value [parasitics::wire_farads $count [dict get $span $name]]
        lappend lines "cwire_$net $net $ground [parasitics::format_farads $value]"
    }
    return $lines
}

# one kit cell's text with junction areas and node capacitors
proc parasitics::cell_copy {kit name} {
    variable copy_prefix
    variable cell_node_farads
    variable cell_pattern
    if {![dict exists $kit $name]} {
        error "no cell $name in the kit's netlist"
    }
    regexp $cell_pattern $name -> short
    lassign [dict get $kit $name] ports devices

    # terminals of each type on each node
    set touches {}
    set nodes {}
    foreach device $devices {
        lassign $device instance drain gate source body model
        set type [string match *pfet* $model]
        dict incr touches [list $drain $type]
        dict incr touches [list $source $type]
        foreach node [list $drain $gate $source] {
            dict set nodes $node 1
        }
    }

    set lines [list ".subckt $copy_prefix$short [join $ports { }]"]
    foreach device $devices {
        lassign $device instance drain gate source body model parameters
        set width ""
        foreach parameter $parameters {
            if {[regexp -nocase {^w=(\S+)$} $parameter -> value]} {
                set width [parasitics::um $value]
            }
        }
        if {$width eq ""} {
            error "$name $instance has no width"
        }
        set type [string match *pfet* $model]
        lassign [parasitics::diffusion $width [dict get $touches [list $drain $type]]] drain_area drain_perimeter
        lassign [parasitics::diffusion $width [dict get $touches [list $source $type]]] source_area source_perimeter
        lappend lines [format "%s %s %s %s %s %s %s ad=%.4g as=%.4g pd=%.4g ps=%.4g" \
            $instance $drain $gate $source $body $model [join $parameters { }] \
            $drain_area $source_area $drain_perimeter $source_perimeter]
    }
    set index 0
    foreach node [lsort [dict keys $nodes]] {
        if {$node in $ports} {
            continue
        }
        lappend lines "Cnode[incr index] $node VGND [parasitics::format_farads $cell_node_farads]"
    }
    lappend lines ".ends"
    return $lines
}

# kit cells as name -> {ports devices}
proc parasitics::read_kit {text} {
    set kit {}
    set name ""
    foreach line [netlist::logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            dict set kit $name [list [lrange $words 2 end] {}]
        } elseif {[string match .ends* $first]} {
            set name ""
        } elseif {$name ne "" && [string match x* $first]} {
            if {[llength $words] < 6} {
                error "device line too short in $name: $line"
            }
            set device [list {*}[lrange $words 0 5] [lrange $words 6 end]]
            dict with kit {
                lset $name 1 end+1 $device
            }
        } elseif {$name ne ""} {
            error "unexpected line in $name: $line"
        }
    }
    return $kit
}

proc parasitics::main {arguments} {
    variable cell_pattern
    variable copy_prefix
    set kit_file ""
    set drawn {}
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -cells {set kit_file $value}
            -drawn {set drawn [split $value ,]}
            default {error "unknown option $option"}
        }
    }
    if {[llength $arguments] != 1} {
        error "usage: parasitics.tcl \[-cells KIT.spice\] \[-drawn CELL,...\] IN.spice"
    }
    set input [lindex $arguments 0]
    set text [netlist::read_file $input]
    set circuits [netlist::read_circuits $text]
    set kit {}
    if {$kit_file ne ""} {
        set kit [parasitics::read_kit [netlist::read_file $kit_file]]
    }

    set output [list "* generated by scripts/parasitics.tcl from [file tail $input]"]
    set inside ""
    set used {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string tolower [lindex $words 1]]
        } elseif {[string match .ends* $first]} {
            lappend output {*}[parasitics::load_lines $inside \
                [dict get $circuits $inside ports] [dict get $circuits $inside elements] $drawn]
            set inside ""
        } elseif {$kit_file ne "" && [string match x* $first] && [regexp $cell_pattern [lindex $words end] -> short]} {
            dict set used [lindex $words end] 1
            set line [join [lreplace $words end end $copy_prefix$short] " "]
        }
        lappend output $line
    }
    foreach name [lsort [dict keys $used]] {
        lappend output "" "* $name with estimated junction areas and node capacitance"
        lappend output {*}[parasitics::cell_copy $kit $name]
    }
    puts [join $output "\n"]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[catch {parasitics::main $::argv} message]} {
        puts stderr "parasitics: $message"
        exit 1
    }
}
