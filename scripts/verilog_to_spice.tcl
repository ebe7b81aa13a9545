#!/usr/bin/env tclsh

set script_name scripts/verilog_to_spice.tcl
set supply_map {VPWR VDD VPB VDD VGND VSS VNB VSS}

# tie cells are placed with one pin only, so their other output may be missing
set open_pin_cells {sky130_fd_sc_hd__conb_*}

proc fail {message {line ""}} {
    global netlist_file
    if {$line ne ""} {
        puts stderr "verilog_to_spice: $netlist_file:$line: $message"
    } else {
        puts stderr "verilog_to_spice: $message"
    }
    exit 1
}

# kit cells

proc read_cells {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read cell library $path"
    }
    set text [read $channel]
    close $channel

    # join continuation lines
    regsub -all {\n\+} $text " " text

    set cells [dict create]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name pins]} {
            set pin_list {}
            foreach pin [regexp -all -inline {\S+} $pins] {
                if {[string first = $pin] >= 0} break
                lappend pin_list $pin
            }
            dict set cells $name $pin_list
        }
    }
    if {[dict size $cells] == 0} {
        fail "no .subckt in $path"
    }
    return $cells
}

# tokens

proc tokenize {text} {
    set tokens {}
    set line 1
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set rest [string range $text $position end]
        if {[regexp {^[ \t\r\f]+} $rest match]} {
        } elseif {[regexp {^\n} $rest match]} {
            incr line
        } elseif {[regexp {^//[^\n]*} $rest match]} {
        } elseif {[regexp {^/\*.*?\*/} $rest match]} {
            incr line [regexp -all {\n} $match]
        } elseif {[string match "/\\**" $rest]} {
            fail "unterminated comment" $line
        } elseif {[regexp {^\\[^ \t\r\n\f]+} $rest match]} {
            lappend tokens [list name [string range $match 1 end] $line]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_$]*} $rest match]} {
            lappend tokens [list name $match $line]
        } elseif {[regexp {^[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+} $rest match]} {
            lappend tokens [list constant $match $line]
        } elseif {[regexp {^[0-9]+} $rest match]} {
            lappend tokens [list number $match $line]
        } elseif {[regexp {^[(),;.=\[\]:]} $rest match]} {
            lappend tokens [list punct $match $line]
        } else {
            fail "unexpected character '[string index $rest 0]'" $line
        }
        incr position [string length $match]
    }
    return $tokens
}

# parser over the token list

proc peek {{offset 0}} {
    global tokens cursor
    set token [lindex $tokens [expr {$cursor + $offset}]]
    if {$token eq ""} {
        return [list end "" [last_line]]
    }
    return $token
}

proc last_line {} {
    global tokens
    return [lindex $tokens end 2]
}

proc next_token {} {
    global cursor
    set token [peek]
    incr cursor
    return $token
}

proc expect {text} {
    lassign [next_token] kind value line
    if {$kind eq "end"} {
        fail "unexpected end of file, expected '$text'" $line
    }
    if {$value ne $text || $kind ni {punct name}} {
        fail "expected '$text', found '$value'" $line
    }
}

proc expect_name {} {
    lassign [next_token] kind value line
    if {$kind ne "name"} {
        if {$kind eq "end"} {
            fail "unexpected end of file, expected a name" $line
        }
        fail "expected a name, found '$value'" $line
    }
    return $value
}

proc expect_number {} {
    lassign [next_token] kind value line
    if {$kind ne "number"} {
        fail "expected a number, found '$value'" $line
    }
    return $value
}

# optional [msb:lsb] range, returned as a list of bit indices, empty if none
proc parse_range {} {
    if {[lindex [peek] 1] ne "\["} {
        return {}
    }
    next_token
    set msb [expect_number]
    expect :
    set lsb [expect_number]
    expect "\]"
    set step [expr {$msb >= $lsb ? -1 : 1}]
    set bits {}
    for {set index $msb} {$index != $lsb + $step} {incr index $step} {
        lappend bits $index
    }
    return $bits
}

# a net reference, a scalar name or one bit of a bus
proc parse_net {} {
    global nets buses
    lassign [peek] kind value line
    if {$kind eq "constant" || $kind eq "number"} {
        fail "constant '$value' in a connection (tie cells expected)" $line
    }
    if {$value eq "\{"} {
        fail "concatenation not supported" $line
    }
    set name [expect_name]
    if {[lindex [peek] 1] eq "\["} {
        next_token
        set index [expect_number]
        expect "\]"
        set name "$name\[$index\]"
    } elseif {[dict exists $buses $name]} {
        fail "whole bus '$name' used as one net" $line
    }
    if {![dict exists $nets $name]} {
        fail "undeclared net '$name'" $line
    }
    return $name
}

proc declare {name bits line} {
    global nets buses
    if {[llength $bits] == 0} {
        dict set nets $name $line
        return [list $name]
    }
    dict set buses $name $bits
    set names {}
    foreach index $bits {
        dict set nets "$name\[$index\]" $line
        lappend names "$name\[$index\]"
    }
    return $names
}

# union of nets joined by assign statements
proc find {name} {
    global parent
    while {[dict exists $parent $name] && [dict get $parent $name] ne $name} {
        set name [dict get $parent $name]
    }
    return $name
}

proc join_nets {left right line} {
    global parent port_bits
    set a [find $left]
    set b [find $right]
    if {$a eq $b} return
    set a_port [expr {$a in $port_bits}]
    set b_port [expr {$b in $port_bits}]
    if {$a_port && $b_port} {
        fail "assign joins ports '$a' and '$b', which a subcircuit cannot express" $line
    }
    if {$b_port} {
        dict set parent $a $b
    } else {
        dict set parent $b $a
    }
}

# legal, unique SPICE names; SPICE ignores case, so clashes are checked in lower case
proc legal_name {name used_var} {
    upvar $used_var used
    regsub -all {[^A-Za-z0-9_]} $name _ base
    if {$base eq ""} {
        set base net
    }
    set candidate $base
    set suffix 0
    while {[dict exists $used [string tolower $candidate]]} {
        incr suffix
        set candidate ${base}_$suffix
    }
    dict set used [string tolower $candidate] 1
    return $candidate
}

# main

if {$argc != 2} {
    puts stderr "usage: tclsh $script_name NETLIST.v CELLS.spice"
    exit 2
}
lassign $argv netlist_file cells_file

set cells [read_cells $cells_file]

if {[catch {open $netlist_file r} channel]} {
    fail "cannot read netlist $netlist_file"
}
set text [read $channel]
close $channel

set tokens [tokenize $text]
set cursor 0
set nets [dict create]
set buses [dict create]
set parent [dict create]
set port_names {}
set directions [dict create]
set instances {}

# module header
lassign [peek] kind value line
if {$value ne "module"} {
    fail "expected 'module', found '$value'" $line
}
next_token
set module_name [expect_name]
expect (
if {[lindex [peek] 1] ne ")"} {
    while 1 {
        lappend port_names [expect_name]
        lassign [next_token] kind value line
        if {$value eq ")"} break
        if {$value ne ","} {
            fail "expected ',' or ')' in the port list, found '$value'" $line
        }
    }
} else {
    next_token
}
expect ";"

# module body
while 1 {
    lassign [peek] kind value line
    if {$kind eq "end"} {
        fail "missing endmodule" $line
    }
    if {$kind ne "name"} {
        fail "unexpected '$value'" $line
    }
    next_token
    switch -- $value {
        endmodule {
            break
        }
        input - output - inout - wire {
            set bits [parse_range]
            while 1 {
                set name [expect_name]
                set bit_names [declare $name $bits $line]
                if {$value ne "wire"} {
                    if {$name ni $port_names} {
                        fail "'$name' declared $value but not in the port list" $line
                    }
                    dict set directions $name $bit_names
                }
                lassign [next_token] kind separator separator_line
                if {$separator eq ";"} break
                if {$separator ne ","} {
                    fail "expected ',' or ';', found '$separator'" $separator_line
                }
            }
        }
        assign {
            set left [parse_net]
            expect =
            set right [parse_net]
            expect ";"
            lappend assigns [list $left $right $line]
        }
        module - reg - always - initial - parameter - localparam - supply0 - supply1 -
        tri - wand - wor - generate - function - task - specify - defparam {
            fail "'$value' not supported in a gate-level netlist" $line
        }
        default {
            set cell $value
            if {![dict exists $cells $cell]} {
                fail "unknown cell '$cell'" $line
            }
            set instance [expect_name]
            expect (
            set connections [dict create]
            if {[lindex [peek] 1] ne ")"} {
                while 1 {
                    lassign [next_token] kind dot pin_line
                    if {$dot ne "."} {
                        fail "positional connection on '$instance' not supported" $pin_line
                    }
                    set pin [expect_name]
                    expect (
                    if {[lindex [peek] 1] eq ")"} {
                        fail "pin '$pin' of '$instance' left unconnected" $pin_line
                    }
                    set net [parse_net]
                    expect )
                    if {[dict exists $connections $pin]} {
                        fail "pin '$pin' of '$instance' connected twice" $pin_line
                    }
                    dict set connections $pin $net
                    lassign [next_token] kind separator separator_line
                    if {$separator eq ")"} break
                    if {$separator ne ","} {
                        fail "expected ',' or ')', found '$separator'" $separator_line
                    }
                }
            } else {
                next_token
            }
            expect ";"
            lappend instances [list $cell $instance $connections $line]
        }
    }
}
lassign [peek] kind value line
if {$kind ne "end"} {
    fail "text after endmodule: '$value'" $line
}

# ports
set port_bits {}
foreach name $port_names {
    if {![dict exists $directions $name]} {
        fail "port '$name' has no direction"
    }
    lappend port_bits {*}[dict get $directions $name]
}

if {[info exists assigns]} {
    foreach item $assigns {
        join_nets {*}$item
    }
}

# SPICE names
set used [dict create 0 1 vdd 1 vss 1 gnd 1]
set spice_net [dict create]
foreach name $port_bits {
    dict set spice_net $name [legal_name $name used]
}
foreach name [dict keys $nets] {
    set root [find $name]
    if {![dict exists $spice_net $root]} {
        dict set spice_net $root [legal_name $root used]
    }
}

set used_instances [dict create]
set lines {}
foreach item $instances {
    lassign $item cell instance connections line
    set fields [list X[legal_name $instance used_instances]]
    foreach pin [dict get $cells $cell] {
        if {[dict exists $supply_map $pin]} {
            if {[dict exists $connections $pin]} {
                fail "supply pin '$pin' of '$instance' connected in the netlist" $line
            }
            lappend fields [dict get $supply_map $pin]
        } elseif {[dict exists $connections $pin]} {
            lappend fields [dict get $spice_net [find [dict get $connections $pin]]]
            dict unset connections $pin
        } else {
            set open_allowed 0
            foreach pattern $open_pin_cells {
                if {[string match $pattern $cell]} {
                    set open_allowed 1
                }
            }
            if {!$open_allowed} {
                fail "pin '$pin' of '$instance' ($cell) missing" $line
            }
            lappend fields [legal_name "${instance}_${pin}_open" used]
        }
    }
    if {[dict size $connections] > 0} {
        fail "'$instance' connects [join [dict keys $connections] {, }], which $cell does not have" $line
    }
    lappend fields $cell
    lappend lines [join $fields " "]
}

set ports {}
foreach name $port_bits {
    lappend ports [dict get $spice_net $name]
}

puts "* generated by $script_name from [file tail $netlist_file]"
regsub -all {[^A-Za-z0-9_]} $module_name _ subckt_name
puts ".subckt $subckt_name [join $ports { }] VDD VSS"
foreach line $lines {
    puts $line
}
puts ".ends"
