#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval extract {
    variable cell_pattern {^sky130_fd_sc_hd__(\S+)$}
    variable copy_prefix lift_hd_
}

# kit cells as name -> {ports devices}, a device as {model width length}
proc extract::read_kit {text} {
    set kit {}
    dict for {name lines} [netlist::subckt_lines $text] {
        set ports [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end]
        set devices {}
        foreach line [lrange $lines 1 end] {
            set words [regexp -all -inline {\S+} $line]
            if {[string match -nocase x* [lindex $words 0]]} {
                lappend devices [extract::device_key $words 1e-6]
            }
        }
        dict set kit $name [list $ports $devices]
    }
    return $kit
}

# model, width and length in um; the kit writes 650000u, Magic writes 0.65,
# and a device without both, such as a diode, is its model alone
proc extract::device_key {words factor} {
    set model [lindex [netlist::leading_words [lrange $words 1 end]] end]
    set size {}
    foreach word $words {
        if {[regexp -nocase {^([wl])=([-+0-9.eE]+)u?$} $word -> key value]} {
            dict set size [string tolower $key] [format %.4f [expr {$value * $factor}]]
        }
    }
    if {![dict exists $size w] || ![dict exists $size l]} {
        return [list $model]
    }
    list $model [dict get $size w] [dict get $size l]
}

# the cells that a netlist calls
proc extract::called_cells {text} {
    variable cell_pattern
    set cells {}
    foreach line [netlist::logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [regexp $cell_pattern [lindex $words end]]} {
            dict set cells [lindex $words end] 1
        }
    }
    return [lsort [dict keys $cells]]
}

# one Magic session extracts them all, capacitance only
proc extract::run_magic {cells layouts magicrc work} {
    set commands [list "drc off" "extract path ." "extract do capacitance" "extract do coupling" \
        "extract no resistance" "extract no length"]
    lappend commands "ext2spice format ngspice" "ext2spice scale off" "ext2spice merge none" \
        "ext2spice hierarchy off" "ext2spice subcircuits top on" "ext2spice cthresh 0" "ext2spice rthresh infinite"
    foreach cell $cells {
        set layout [file join $layouts $cell.mag]
        if {![file readable $layout]} {
            error "no layout $layout"
        }
        file delete -force [file join $work $cell.spice]
        lappend commands "load $layout" "select top cell" "extract all" "ext2spice -o $cell.spice"
    }
    lappend commands "quit -noprompt"
    set channel [open [file join $work extract.tcl] w]
    puts $channel [join $commands "\n"]
    close $channel

    set here [pwd]
    cd $work
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc extract.tcl > magic.log 2>@1} message]
    cd $here
    if {$status} {
        error "magic failed: $message; see $work/magic.log"
    }
}

# one extracted cell as a lift_hd_* subcircuit, checked against the kit
proc extract::cell_copy {kit name path} {
    variable cell_pattern
    variable copy_prefix
    if {![file readable $path]} {
        error "Magic wrote no $path"
    }
    regexp $cell_pattern $name -> short
    lassign [dict get $kit $name] kit_ports kit_devices

    set ports ""
    set devices {}
    set body {}
    set couplings {}
    foreach line [netlist::logical_lines [netlist::read_file $path]] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                if {[lindex $words 1] ne $name} {
                    error "$path holds [lindex $words 1], not $name"
                }
                set ports [lrange $words 2 end]
            }
            .ends {}
            x* {
                lappend devices [extract::device_key $words 1.0]
                lappend body $line
            }
            c* {
                # zero couplings carry nothing
                if {[regexp {^0+(\.0*)?f?$} [lindex $words 3]]} {
                    continue
                }
                lappend couplings [list {*}[lsort [lrange $words 1 2]] [lindex $words 3]]
            }
            default {
                error "unexpected line in $path: $line"
            }
        }
    }
    if {[lsort $ports] ne [lsort $kit_ports]} {
        error "$name: extracted ports {$ports}, kit ports {$kit_ports}"
    }
    if {[lsort $devices] ne [lsort $kit_devices]} {
        error "$name: extracted devices differ from the kit's netlist"
    }

    # Magic writes its couplings in hash order, so they are sorted to keep the
    # netlist the same from one build to the next
    set index 0
    foreach coupling [lsort $couplings] {
        lappend body "C[incr index] [join $coupling { }]"
    }
    list ".subckt $copy_prefix$short [join $kit_ports { }]" {*}$body ".ends"
}

proc extract::main {arguments} {
    set options {-kit "" -layouts "" -magicrc "" -work ""}
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        if {![dict exists $options $option]} {
            error "unknown option $option"
        }
        dict set options $option $value
    }
    if {[llength $arguments] != 1 || "" in [dict values $options]} {
        error "usage: extract_cells.tcl -kit KIT.spice -layouts MAG_DIR -magicrc RC -work DIR NETLIST.spice"
    }
    set input [lindex $arguments 0]
    set work [file normalize [dict get $options -work]]
    file mkdir $work

    set kit [extract::read_kit [netlist::read_file [dict get $options -kit]]]
    set cells [extract::called_cells [netlist::read_file $input]]
    if {[llength $cells] == 0} {
        error "$input calls no kit cell"
    }
    foreach cell $cells {
        if {![dict exists $kit $cell]} {
            error "no cell $cell in the kit's netlist"
        }
    }
    extract::run_magic $cells [file normalize [dict get $options -layouts]] \
        [file normalize [dict get $options -magicrc]] $work

    set output [list "* generated by scripts/extract_cells.tcl from [file tail $input]"]
    foreach cell $cells {
        lappend output "" "* $cell extracted from its layout, capacitance only"
        lappend output {*}[extract::cell_copy $kit $cell [file join $work $cell.spice]]
    }
    puts [join $output "\n"]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[catch {extract::main $::argv} message]} {
        puts stderr "extract_cells: $message"
        exit 1
    }
}
