#!/usr/bin/env tclsh
# usage: tclsh scripts/crossing_deck.tcl [-unchecked] CASE DECK.sp > OUT.sp
#
# Copies a block bench written for tt, 1.8 V and 27 C and sets it to one
# crossing of the specification's ranges. The kit has no section that pairs
# slow or fast transistors with high or low resistors and capacitors, so the
# transistor section is copied in with its passive files swapped for those of
# the hh or ll section. With -unchecked the copy sets ng_nomodcheck, as the
# kit's own ngspice init does, so a model bin that fails BSIM4's parameter
# check is simulated all the same.

set script_name scripts/crossing_deck.tcl

# case: transistors, resistors and capacitors, supply, temperature
set cases {
    ss_hh_cold {ss high 1.71 -20}
    ff_ll_hot  {ff low  1.71 85}
    ss_ll_cold {ss low  1.71 -20}
    ff_hh_hot  {ff high 1.89 85}
}

# lines of a kit section that belong to the resistors and capacitors
set passive_pattern {parameters_(res|cap)_|rescap/}

proc fail {message} {
    puts stderr "crossing_deck: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# kit sections by name, each a list of lines
proc read_sections {path} {
    set sections [dict create]
    set name ""
    foreach line [split [read_text $path] "\n"] {
        if {[regexp -nocase {^\.lib\s+(\S+)\s*$} $line -> opened]} {
            set name $opened
            dict set sections $name {}
        } elseif {[regexp -nocase {^\.endl(\s|$)} $line]} {
            set name ""
        } elseif {$name ne ""} {
            dict lappend sections $name $line
        }
    }
    return $sections
}

# the transistor section with the passive lines of another section, and
# every include made absolute because the copy no longer sits beside them
proc model_lines {library process passives} {
    global passive_pattern
    set sections [read_sections $library]
    foreach name [list $process $passives] {
        if {![dict exists $sections $name]} {
            fail "no section $name in $library"
        }
    }

    set swap {}
    foreach line [dict get $sections $passives] {
        if {[regexp $passive_pattern $line]} {
            lappend swap $line
        }
    }

    set directory [file dirname $library]
    set lines {}
    set swapped 0
    foreach line [dict get $sections $process] {
        if {[regexp $passive_pattern $line]} {
            if {$swapped >= [llength $swap]} {
                fail "sections $process and $passives differ in their passive files"
            }
            set line [lindex $swap $swapped]
            incr swapped
        }
        if {[regexp -nocase {^(\.include\s+)(\S+)\s*$} $line -> command path]} {
            set line "$command[file join $directory $path]"
        }
        lappend lines $line
    }
    if {$swapped == 0 || $swapped != [llength $swap]} {
        fail "sections $process and $passives differ in their passive files"
    }
    return $lines
}

# index of the one line matching pattern
proc find_line {lines pattern what deck} {
    set found [lsearch -all -regexp $lines $pattern]
    if {[llength $found] != 1} {
        fail "$deck: [llength $found] lines for $what, expected exactly one"
    }
    return [lindex $found 0]
}

set unchecked 0
if {[lindex $argv 0] eq "-unchecked"} {
    set unchecked 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 2} {
    fail "usage: tclsh $script_name \[-unchecked\] CASE DECK.sp"
}
lassign $argv case deck
if {![dict exists $cases $case]} {
    fail "unknown case $case, known: [dict keys $cases]"
}
lassign [dict get $cases $case] process passive supply temperature
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set passives [string index $passive 0][string index $passive 0]

set lines [split [string trimright [read_text $deck] "\n"] "\n"]
set library_index [find_line $lines {^\.lib\s+\S*sky130\.lib\.spice\s+tt\s*$} "the kit's tt section" $deck]
set temperature_index [find_line $lines {^\.temp\s+27\s*$} ".temp 27" $deck]
set control_index [find_line $lines {^\.control\s*$} ".control" $deck]
set supply_index [find_line $lines {^\.param\s+\w+\s*=\s*1\.8\s*$} "a supply parameter of 1.8" $deck]

regexp {^\.param\s+(\w+)} [lindex $lines $supply_index] -> supply_name
set lines [lreplace $lines $supply_index $supply_index ".param $supply_name=$supply"]
set lines [lreplace $lines $temperature_index $temperature_index ".temp $temperature"]

# later line first, so that the other index still holds
set models [list "* kit section $process with the resistors and capacitors of section $passives" \
    {*}[model_lines $library $process $passives]]
set edits [list $library_index [list $library_index $library_index {*}$models]]
if {$unchecked} {
    lappend edits $control_index [list [expr {$control_index + 1}] $control_index "set ng_nomodcheck"]
}
foreach {index edit} [lsort -stride 2 -integer -decreasing $edits] {
    set lines [lreplace $lines {*}$edit]
}

# title line first, as ngspice reads it
set title "[lindex $lines 0] ($case: $process, $passive resistors and capacitors, $supply V, $temperature C[expr {$unchecked ? ", model check off" : ""}])"
puts $title
puts "* generated by $script_name from $deck"
puts [join [lrange $lines 1 end] "\n"]
