package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts results_table.tcl]

set cases [file join $here cases results]

proc case_text {name} {
    results::read_file [file join $::cases $name]
}

set limits [list [case_text limits.toml] [case_text own.toml]]

test worst-least {a lower bound picks the least value and a positive margin above it} -body {
    lmap value [results::worst "at least 3.1" {3.3 3.2 3.6}] {format %.6g $value}
} -result {3.2 0.1}

test worst-greatest {an upper bound picks the greatest value, in either order} -body {
    list [results::worst "at most 300" {9 18}] [results::worst "at most 300" {18 9}]
} -result {{18 282} {18 282}}

test worst-least-order {a lower bound picks the least value in either order} -body {
    list [lindex [results::worst "at least 1" {2 4}] 0] [lindex [results::worst "at least 1" {4 2}] 0]
} -result {2 2}

test worst-missed-sign {a missed bound gives a negative margin} -body {
    lmap value [concat [results::worst "at most 1.98" {2.24}] [results::worst "at least 1" {-66.7}]] {
        format %.6g $value
    }
} -result {2.24 -0.26 -66.7 -67.7}

test cell-factor-two {a value twice as large doubles in the cell} -body {
    list [results::cell "at most 300" {9}] [results::cell "at most 300" {18}]
} -result {{9 (+291)} {18 (+282)}}

test cell-range {several values at one corner show their range and the worst margin} -body {
    results::cell "at least 3.1" {3.6 3.3}
} -result {3.3 to 3.6 (+0.2)}

test table-rows {rows come in the order of the limits files with their own corners} -body {
    results::table $limits [case_text run/spec/table.md] [case_text run/spec/values.csv] {tt slow fast}
} -result {| Row | Limit | Unit | tt | slow | fast | Status |
|---|---|---|---|---|---|---|
| output | at least 3.1 | V | 3.3 to 3.6 (+0.2) | 3.2 (+0.1) | 3.25 (+0.15) | met on the schematic |
| current | at most 300 | nA |  |  | 9 (+291) | met |
| reach | at least 3.45 | V | 3.4 (-0.05) |  |  | missed (stretch) |}

test datasheet-rows {the datasheet gives typical, least, greatest, worst margin and netlist} -body {
    results::datasheet $limits [case_text run/spec/table.md] [case_text run/spec/values.csv]
} -result {| Row | Limit | Unit | Typical | Least | Greatest | Margin | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| output | at least 3.1 | V | 3.3 | 3.2 | 3.6 | +0.1 | layout | met on the schematic |
| current | at most 300 | nA |  | 9 | 9 | +291 | layout | met |
| reach | at least 3.45 | V | 3.4 | 3.4 | 3.4 | -0.05 | layout | missed (stretch) |}

test main-run-name {the block names its run and replaces the marks of its label alone} -setup {
    set folder [makeDirectory results_main]
    file copy -force [file join $cases document.md] [file join $folder document.md]
} -body {
    results::main [list [file join $folder document.md] macro "a named run" [file join $cases run] \
        [file join $cases limits.toml] [file join $cases own.toml]]
    lrange [split [results::read_file [file join $folder document.md]] "\n"] 2 6
} -cleanup {
    removeDirectory results_main
} -result {{<!-- results table macro, made by make results: begin -->} {Run: a named run.} {} {| Row | Limit | Unit | tt | slow | fast | Status |} |---|---|---|---|---|---|---|}

test stretch-marked {a stretch row whose status does not say so is marked} -body {
    set table [string map {"missed (stretch)" "met"} [case_text run/spec/table.md]]
    lindex [split [results::table $limits $table [case_text run/spec/values.csv] {tt}] "\n"] end
} -result {| reach | at least 3.45 | V | 3.4 (-0.05) | met (stretch) |}

test replace-block {the block between the marks is replaced and the rest kept} -body {
    results::replace [case_text document.md] macro "new"
} -result "# Title\n\n<!-- results table macro, made by make results: begin -->\nnew\n<!-- results table macro, made by make results: end -->\n\nAfter.\n"

test missing-marks {a document without the marks fails} -returnCodes error -body {
    results::replace "# Title\n" macro "new"
} -match glob -result {no marks for macro*}

test missing-file {a run folder without its table fails} -returnCodes error -body {
    results::read_file [file join $cases run spec nothing.md]
} -match glob -result {cannot read*}

test missing-row {a row of the limits that the table lacks fails} -returnCodes error -body {
    set table [join [lrange [split [case_text run/spec/table.md] "\n"] 0 2] "\n"]
    results::table $limits $table [case_text run/spec/values.csv] {tt}
} -result {row current is not in spec/table.md}

test garbled-value {a value that is not a number fails} -returnCodes error -body {
    results::read_values "row,where,value,unit,netlist\noutput,tt,3.3V,V,layout\n"
} -match glob -result {not a number*}

test garbled-table {a line that is not a table line fails} -returnCodes error -body {
    results::read_table "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\nsome text\n"
} -match glob -result {not a table line*}

test garbled-limit {a limit that is not a bound fails} -returnCodes error -body {
    results::worst "between 1 and 2" {1.5}
} -match glob -result {limit not understood*}

cleanupTests
