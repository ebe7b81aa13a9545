namespace eval netlist {}

proc netlist::logical_lines {text} {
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
proc netlist::tokens {line} {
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
proc netlist::leading_words {words} {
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
proc netlist::instance {line} {
    set words [netlist::tokens $line]
    set name [string tolower [lindex $words 0]]
    set plain [netlist::leading_words [lrange $words 1 end]]
    if {[llength $plain] < 2} {
        error "instance with no nodes or no subcircuit: $line"
    }
    return [list $name [lrange $plain 0 end-1] [lindex $plain end]]
}

# subcircuits, and the X instances at the top, of some spice text
proc netlist::read_circuits {text {circuits {}}} {
    set inside ""
    foreach line [netlist::logical_lines $text] {
        set words [netlist::tokens $line]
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
                set ports [netlist::leading_words [lrange $words 2 end]]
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
                    lappend elements [netlist::instance $line]
                }
            }
        }
    }
    if {$inside ne "" && $inside ne ".control"} {
        error ".subckt $inside has no .ends"
    }
    return $circuits
}

# subcircuits as name -> their logical lines, from .subckt to .ends
proc netlist::subckt_lines {text} {
    set blocks {}
    set name ""
    foreach line [netlist::logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
        }
        if {$name ne ""} {
            dict lappend blocks $name $line
        }
        if {[string match .ends* $first]} {
            set name ""
        }
    }
    return $blocks
}

proc netlist::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
