#!/usr/bin/env tclsh

namespace eval results {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable begin_mark "<!-- results table, made by make results: begin -->"
    variable end_mark "<!-- results table, made by make results: end -->"
}

proc results::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# name -> about, and the names of stretch rows, from the [[spec]] blocks of limits files
proc results::read_rows {texts} {
    set abouts {}
    set order {}
    set stretch {}
    foreach text $texts {
        set name ""
        foreach line [split $text "\n"] {
            if {[regexp {^\s*\[\[spec\]\]} $line]} {
                set name ""
            } elseif {[regexp {^\s*\[} $line]} {
                set name "-"
            } elseif {$name ne "-" && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> value]} {
                set name $value
                lappend order $name
            } elseif {$name ni {"" -} && [regexp {^\s*about\s*=\s*"([^"]+)"} $line -> value]} {
                dict set abouts $name $value
            } elseif {$name ni {"" -} && [regexp {^\s*stretch\s*=\s*true} $line]} {
                lappend stretch $name
            }
        }
    }
    foreach name $order {
        if {![dict exists $abouts $name]} {
            error "row $name has no about"
        }
    }
    return [list $order $abouts $stretch]
}

# about -> {limit status} from signoff's spec/table.md
proc results::read_table {text} {
    set rows {}
    set header 0
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\|(.*)\|$} [string trim $line] -> inner]} {
            error "not a table line: $line"
        }
        set cells [lmap cell [split [string map {\\| \x01} $inner] |] {
            string trim [string map {\x01 |} $cell]
        }]
        if {!$header} {
            if {[lrange $cells 0 1] ne {Row Limit} || [lindex $cells end] ne "Status"} {
                error "table header not understood: $line"
            }
            set header 1
            continue
        }
        if {[regexp {^-+$} [lindex $cells 0]]} {
            continue
        }
        if {[llength $cells] != 8} {
            error "table line with [llength $cells] cells: $line"
        }
        dict set rows [lindex $cells 0] [list [lindex $cells 1] [lindex $cells 7] [lindex $cells 3]]
    }
    if {!$header} {
        error "no table in spec/table.md"
    }
    return $rows
}

# name -> corner -> list of values, from signoff's spec/values.csv
proc results::read_values {text} {
    variable number
    set values {}
    set lines [split [string trim $text] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values header not understood: [lindex $lines 0]"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "values line not understood: $line"
        }
        lassign $fields name where value
        if {![regexp $number $value]} {
            error "not a number in values line: $line"
        }
        set corner [lindex [split $where] 0]
        set found {}
        if {[dict exists $values $name $corner]} {
            set found [dict get $values $name $corner]
        }
        dict set values $name $corner [linsert $found end $value]
    }
    return $values
}

# the worst of values against a limit text, and its margin
proc results::worst {limit values} {
    variable number
    if {[regexp {^at least (\S+)$} $limit -> bound] && [regexp $number $bound]} {
        set value [tcl::mathfunc::min {*}$values]
        return [list $value [expr {$value - $bound}]]
    }
    if {[regexp {^at most (\S+)$} $limit -> bound] && [regexp $number $bound]} {
        set value [tcl::mathfunc::max {*}$values]
        return [list $value [expr {$bound - $value}]]
    }
    error "limit not understood: $limit"
}

proc results::figure {value} {
    format %.4g $value
}

proc results::cell {limit values} {
    if {[llength $values] == 0} {
        return ""
    }
    lassign [results::worst $limit $values] value margin
    set text [results::figure $value]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {[llength $values] > 1 && $low != $high} {
        set text "[results::figure $low] to [results::figure $high]"
    }
    return "$text ([format %+.4g $margin])"
}

# limit, status and unit of one row from signoff's table, a stretch row marked so
proc results::row_entry {name abouts stretch table} {
    set about [dict get $abouts $name]
    if {![dict exists $table $about]} {
        error "row $name is not in spec/table.md"
    }
    lassign [dict get $table $about] limit status unit
    if {$name in $stretch && ![string match *stretch* $status]} {
        append status " (stretch)"
    }
    return [list $limit $status $unit]
}

# markdown table, one line a row in the order of the limits files
proc results::table {limits_texts table_text values_text corners} {
    lassign [results::read_rows $limits_texts] order abouts stretch
    set table [results::read_table $table_text]
    set values [results::read_values $values_text]
    set lines [list "| Row | Limit | Unit | [join $corners { | }] | Status |"]
    lappend lines "|---|---|---|[string repeat ---| [llength $corners]]---|"
    foreach name $order {
        lassign [results::row_entry $name $abouts $stretch $table] limit status unit
        set cells {}
        foreach corner $corners {
            set found {}
            if {[dict exists $values $name $corner]} {
                set found [dict get $values $name $corner]
            }
            lappend cells [results::cell $limit $found]
        }
        lappend lines "| $name | $limit | $unit | [join $cells { | }] | $status |"
    }
    return [join $lines "\n"]
}

# datasheet table: typical, least and greatest over the corners, the worst margin and the netlist
proc results::datasheet {limits_texts table_text values_text} {
    lassign [results::read_rows $limits_texts] order abouts stretch
    set table [results::read_table $table_text]
    set values [results::read_values $values_text]
    set netlists [results::read_netlists $values_text]
    set lines [list "| Row | Limit | Unit | Typical | Least | Greatest | Margin | Netlist | Status |"]
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    foreach name $order {
        lassign [results::row_entry $name $abouts $stretch $table] limit status unit
        set all {}
        set typical ""
        if {[dict exists $values $name]} {
            dict for {corner found} [dict get $values $name] {
                lappend all {*}$found
            }
            if {[dict exists $values $name tt]} {
                set typical [results::figure [lindex [results::worst $limit [dict get $values $name tt]] 0]]
            }
        }
        if {[llength $all] == 0} {
            lappend lines "| $name | $limit | $unit | | | | | | $status |"
            continue
        }
        set margin [format %+.4g [lindex [results::worst $limit $all] 1]]
        set least [results::figure [tcl::mathfunc::min {*}$all]]
        set greatest [results::figure [tcl::mathfunc::max {*}$all]]
        set netlist [join [lsort -unique [dict get $netlists $name]] ", "]
        lappend lines "| $name | $limit | $unit | $typical | $least | $greatest | $margin | $netlist | $status |"
    }
    return [join $lines "\n"]
}

# name -> netlists that its values came from
proc results::read_netlists {text} {
    set netlists {}
    foreach line [lrange [split [string trim $text] "\n"] 1 end] {
        lassign [split $line ,] name where value unit netlist
        dict lappend netlists $name $netlist
    }
    return $netlists
}

# text with the part between the marks of the given label replaced
proc results::replace {text label block} {
    variable begin_mark
    variable end_mark
    set begin [string map [list "results table" "results table $label"] $begin_mark]
    set end [string map [list "results table" "results table $label"] $end_mark]
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "no marks for $label in the document"
    }
    set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
    set tail [string range $text $last end]
    return "$head\n$block\n$tail"
}

proc results::main {arguments} {
    set format corners
    if {[lindex $arguments 0] eq "-datasheet"} {
        set format datasheet
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] < 5} {
        error "usage: results_table.tcl \[-datasheet\] DOCUMENT LABEL RUN_NAME RUN_FOLDER LIMITS.toml ..."
    }
    lassign $arguments document label run folder
    set limits_texts [lmap path [lrange $arguments 4 end] {results::read_file $path}]
    set table_text [results::read_file [file join $folder spec table.md]]
    set values_text [results::read_file [file join $folder spec values.csv]]
    if {$format eq "datasheet"} {
        set block [results::datasheet $limits_texts $table_text $values_text]
    } else {
        set block [results::table $limits_texts $table_text $values_text {tt slow fast}]
    }
    set block "Run: $run.\n\n$block"
    set text [results::replace [results::read_file $document] $label $block]
    set channel [open $document.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $document.tmp $document
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {results::main $argv} message]} {
        puts stderr "results_table: $message"
        exit 1
    }
}
