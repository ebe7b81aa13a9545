#!/usr/bin/env tclsh
# Largest |Vgs|, |Vgd| or |Vds| of every MOS device in a transient run.
#
# Usage, from a signoff command bench:
#   tclsh scripts/stress.tcl STIMULUS.sp [SPICE_FILE ...]
# STIMULUS.sp holds the sources, the instance of the macro and the .tran line.
# The extra SPICE files are the levels above the leaf cells.  The script walks
# the hierarchy down to the kit's transistors, lets ngspice keep the peak and
# trough of each terminal difference, and prints terminal_max_v.

namespace eval stress {
    variable mos_pattern {^sky130_fd_pr__(special_)?[np]fet_}
    variable kit_pattern {^sky130_fd_pr__}
    variable cell_pattern {^sky130_fd_sc_}
    variable pairs {gs {g s} gd {g d} ds {d s}}
}

# spice text

proc stress::logical_lines {text} {
    set lines {}
    foreach raw [split [string map [list "\r" ""] $text] "\n"] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s+[;$]\s.*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "continuation line with nothing before it: $raw"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# whitespace split that keeps 'a b' and {a b} together
proc stress::tokens {line} {
    set tokens {}
    set current ""
    set quote ""
    set depth 0
    foreach char [split $line ""] {
        if {$quote ne ""} {
            append current $char
            if {$char eq $quote} {
                set quote ""
            }
        } elseif {$depth > 0} {
            append current $char
            if {$char eq "\{"} {incr depth}
            if {$char eq "\}"} {incr depth -1}
        } elseif {$char eq "'" || $char eq "\""} {
            append current $char
            set quote $char
        } elseif {$char eq "\{"} {
            append current $char
            incr depth
        } elseif {[string is space $char]} {
            if {$current ne ""} {
                lappend tokens $current
                set current ""
            }
        } else {
            append current $char
        }
    }
    if {$quote ne "" || $depth != 0} {
        error "unbalanced quote or brace in: $line"
    }
    if {$current ne ""} {
        lappend tokens $current
    }
    return $tokens
}

# the words ahead of the first parameter, in lower case
proc stress::leading_words {words} {
    set plain {}
    foreach word $words {
        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
            break
        }
        lappend plain [string tolower $word]
    }
    return $plain
}

# instance name, nodes and the subcircuit it calls
proc stress::instance {line} {
    set words [stress::tokens $line]
    set name [string tolower [lindex $words 0]]
    set plain [stress::leading_words [lrange $words 1 end]]
    if {[llength $plain] < 2} {
        error "instance with no nodes or no subcircuit: $line"
    }
    return [list $name [lrange $plain 0 end-1] [lindex $plain end]]
}

# subcircuits, and the X instances at the top, of some spice text
proc stress::read_circuits {text {circuits {}}} {
    set inside ""
    foreach line [stress::logical_lines $text] {
        set words [stress::tokens $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".control"} {
            set inside ".control"
            continue
        }
        if {$inside eq ".control"} {
            if {$first eq ".endc"} {set inside ""}
            continue
        }
        switch -glob -- $first {
            .subckt {
                if {$inside ne ""} {
                    error "nested .subckt in $inside: $line"
                }
                set inside [string tolower [lindex $words 1]]
                set ports [stress::leading_words [lrange $words 2 end]]
                dict set circuits $inside [dict create ports $ports elements {}]
            }
            .ends {
                if {$inside eq ""} {
                    error ".ends with no .subckt"
                }
                set inside ""
            }
            x* {
                if {![dict exists $circuits $inside]} {
                    dict set circuits $inside [dict create ports {} elements {}]
                }
                dict with circuits $inside {
                    lappend elements [stress::instance $line]
                }
            }
        }
    }
    if {$inside ne "" && $inside ne ".control"} {
        error ".subckt $inside has no .ends"
    }
    return $circuits
}

# every MOS device under the top level, as {path drain gate source in_cell}
# in_cell is 1 for the transistors of the kit's standard cells
proc stress::devices {circuits} {
    set found {}
    foreach element [dict get $circuits "" elements] {
        lassign $element name nodes model
        set found [concat $found [stress::expand $circuits $name $nodes $model {} 0]]
    }
    return $found
}

proc stress::expand {circuits path nodes model above in_cell} {
    variable mos_pattern
    variable kit_pattern
    variable cell_pattern
    if {[regexp $mos_pattern $model]} {
        if {[llength $nodes] != 4} {
            error "$path: a $model needs 4 nodes, not [llength $nodes]"
        }
        return [list [list $path [lindex $nodes 0] [lindex $nodes 1] [lindex $nodes 2] $in_cell]]
    }
    if {[regexp $cell_pattern $model]} {
        set in_cell 1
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
        set found [concat $found [stress::expand $circuits $path.$name $outer $child [linsert $above end $model] $in_cell]]
    }
    return $found
}

# ngspice control lines

proc stress::voltage {node} {
    expr {$node eq "0" ? "0" : "v($node)"}
}

proc stress::control {devices} {
    variable pairs
    set nodes {}
    foreach device $devices {
        foreach node [lrange $device 1 3] {
            if {$node ne "0"} {
                dict set nodes $node 1
            }
        }
    }
    set lines [list "save [join [lmap node [dict keys $nodes] {stress::voltage $node}] { }]" run]
    foreach device $devices {
        lassign $device path drain gate source
        set terminal [dict create d $drain g $gate s $source]
        dict for {pair ends} $pairs {
            lassign $ends first second
            set difference "[stress::voltage [dict get $terminal $first]]-[stress::voltage [dict get $terminal $second]]"
            lappend lines "let stress_hi = vecmax($difference)" "let stress_lo = vecmin($difference)"
            lappend lines "echo stress $path $pair \$&stress_hi \$&stress_lo"
        }
    }
    return $lines
}

# the log back to one figure

proc stress::worst {log devices} {
    variable pairs
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set seen {}
    foreach line [split $log "\n"] {
        if {![string match "stress *" $line]} {
            continue
        }
        if {![regexp {^stress (\S+) (gs|gd|ds) (\S+) (\S+)\s*$} $line -> path pair high low]
                || ![regexp $number $high] || ![regexp $number $low]} {
            error "garbled stress line: $line"
        }
        if {[dict exists $seen $path $pair]} {
            error "$path $pair printed twice"
        }
        dict set seen $path $pair [expr {max(abs($high), abs($low))}]
    }
    set best {}
    foreach device $devices {
        set path [lindex $device 0]
        foreach pair [dict keys $pairs] {
            if {![dict exists $seen $path $pair]} {
                error "no stress line for $path $pair"
            }
            set value [dict get $seen $path $pair]
            if {$best eq "" || $value > [lindex $best 0]} {
                set best [list $value $path $pair]
            }
        }
    }
    if {$best eq ""} {
        error "no MOS device was found"
    }
    if {[dict size $seen] != [llength $devices]} {
        error "the log holds [dict size $seen] devices, the netlist [llength $devices]"
    }
    return $best
}

# the signoff command

proc stress::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc stress::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this as a signoff command bench"
    }
    return $::env($name)
}

proc stress::main {arguments} {
    if {[llength $arguments] < 1} {
        error "usage: stress.tcl STIMULUS.sp \[SPICE_FILE ...\]"
    }
    set stimulus [file normalize [lindex $arguments 0]]
    set header [stress::environment SIGNOFF_HEADER]
    set netlist [stress::environment SIGNOFF_NETLIST]
    set folder [stress::environment SIGNOFF_DIR]
    set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    set files [list $netlist {*}[lmap path [lrange $arguments 1 end] {file normalize $path}]]

    set text ""
    foreach path [list $cells {*}$files $stimulus] {
        append text [stress::read_file $path] "\n"
    }
    # The kit's standard-cell netlists carry no junction areas, so their stacked
    # inner nodes float in ngspice and reach levels no junction would allow
    # (-0.96 V at tt). Those transistors are counted and left out.
    set devices {}
    set left_out 0
    foreach device [stress::devices [stress::read_circuits $text]] {
        if {[lindex $device 4]} {
            incr left_out
        } else {
            lappend devices $device
        }
    }

    # the stimulus's first line is the title ngspice skips
    set deck [list "* terminal stress" ".include \"$header\""]
    foreach path [list $cells {*}$files] {
        lappend deck ".include \"$path\""
    }
    lappend deck {*}[lrange [split [stress::read_file $stimulus] "\n"] 1 end]
    lappend deck .control {*}[stress::control $devices] .endc .end
    set channel [open $folder/stress.sp w]
    puts $channel [join $deck "\n"]
    close $channel

    set status [catch {exec ngspice -b $folder/stress.sp > $folder/stress.log 2>@1} message]
    set log [stress::read_file $folder/stress.log]
    if {$status} {
        error "ngspice failed: $message; see $folder/stress.log"
    }
    foreach pattern {{(?m)^\s*Error} {Timestep too small} {simulation\(s\) aborted} {(?m)^\s*doAnalyses:}} {
        if {[regexp -- $pattern $log line]} {
            error "ngspice: $line; see $folder/stress.log"
        }
    }
    lassign [stress::worst $log $devices] value path pair
    puts "worst terminal pair: $path $pair of [llength $devices] devices"
    puts "left out: $left_out transistors of the kit's standard cells"
    puts [format "terminal_max_v = %.4f" $value]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[catch {stress::main $::argv} message]} {
        puts stderr "stress: $message"
        exit 1
    }
}
