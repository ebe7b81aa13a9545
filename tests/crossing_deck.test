package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set writer [file join [file dirname $here] scripts crossing_deck.tcl]
set cases [file join $here cases crossing]

# returns {exit_code output}
proc write_deck {args} {
    global writer
    set code [catch {exec [info nameofexecutable] $writer {*}$args 2>@1} output]
    list $code $output
}

# the small bench with one line replaced
proc variant {old new} {
    global cases
    set channel [open [file join $cases small_tb.sp]]
    set text [read $channel]
    close $channel
    set changed [string map [list $old $new] $text]
    if {$changed eq $text} {
        error "test case does not hold: $old"
    }
    set path [makeFile $changed variant_tb.sp]
    return $path
}

test slow_cold {ss transistors with high passives, 1.71 V and -20 C} -body {
    lassign [write_deck ss_hh_cold [file join $cases small_tb.sp]] code output
    list $code \
        [regexp -line {^\.param vs=1\.71$} $output] \
        [regexp -line {^\.param vhigh=\{2\*vs\}$} $output] \
        [regexp -line {^\.temp -20$} $output] \
        [regexp -line {^\.include \S+/combined/continuous/parameters_fet_ss\.spice$} $output] \
        [regexp -line {^\.include \S+/combined/continuous/parameters_res_high\.spice$} $output] \
        [regexp -line {^\.include \S+/combined/continuous/parameters_cap_high\.spice$} $output] \
        [regexp -line {^\.include \S+/combined/corners/ss\.spice$} $output] \
        [regexp -line {^\.include \S+/combined/rescap/res_high__cap_high\.spice$} $output] \
        [regexp {_nom\.spice|typical|_tt\.spice|\.lib\s} $output] \
        [regexp -line {ng_nomodcheck} $output]
} -result {0 1 1 1 1 1 1 1 1 0 0}

test fast_low_passives {ff transistors with low passives keep the ff transistor files} -body {
    lassign [write_deck ff_ll_hot [file join $cases small_tb.sp]] code output
    list $code \
        [regexp -line {^\.param vs=1\.71$} $output] \
        [regexp -line {^\.temp 85$} $output] \
        [regexp -line {parameters_fet_ff\.spice$} $output] \
        [regexp -line {corners/ff\.spice$} $output] \
        [regexp -line {parameters_res_low\.spice$} $output] \
        [regexp -line {rescap/res_low__cap_low__lin\.spice$} $output] \
        [regexp {_high|high__} $output]
} -result {0 1 1 1 1 1 1 0}

test fast_high_supply {ff against high passives runs at 1.89 V} -body {
    lassign [write_deck ff_hh_hot [file join $cases small_tb.sp]] code output
    list $code [regexp -line {^\.param vs=1\.89$} $output] [regexp -line {parameters_fet_ff\.spice$} $output] \
        [regexp -line {parameters_cap_high\.spice$} $output]
} -result {0 1 1 1}

test slow_hot {ss transistors at 1.71 V and 85 C} -body {
    lassign [write_deck ss_hh_hot [file join $cases small_tb.sp]] code output
    list $code [regexp -line {^\.param vs=1\.71$} $output] [regexp -line {^\.temp 85$} $output] \
        [regexp -line {parameters_fet_ss\.spice$} $output] [regexp -line {parameters_res_high\.spice$} $output]
} -result {0 1 1 1 1}

test fast_cold {ff transistors at 1.89 V and -20 C} -body {
    lassign [write_deck ff_hh_cold [file join $cases small_tb.sp]] code output
    list $code [regexp -line {^\.param vs=1\.89$} $output] [regexp -line {^\.temp -20$} $output] \
        [regexp -line {parameters_fet_ff\.spice$} $output] [regexp -line {parameters_cap_high\.spice$} $output]
} -result {0 1 1 1 1}

test title {the title line stays first and names the case} -body {
    lassign [write_deck ss_ll_cold [file join $cases small_tb.sp]] code output
    lindex [split $output "\n"] 0
} -result {small block bench (ss_ll_cold: ss, low resistors and capacitors, 1.71 V, -20 C)}

test unchecked {-unchecked sets ng_nomodcheck first in the control block} -body {
    lassign [write_deck -unchecked ss_hh_cold [file join $cases small_tb.sp]] code output
    list $code [regexp -line {^\.control\nset ng_nomodcheck\nset num_threads=1$} $output]
} -result {0 1}

test unknown_case {a case that is not in the table fails} -body {
    lassign [write_deck ss_cold [file join $cases small_tb.sp]] code output
    list $code [string match "*unknown case ss_cold*" $output]
} -result {1 1}

test missing_deck {a deck that cannot be read fails} -body {
    lassign [write_deck ss_hh_cold [file join $cases no_such_tb.sp]] code output
    list $code [string match "*cannot read*" $output]
} -result {1 1}

test two_supplies {a second parameter at 1.8 fails rather than guessing} -body {
    lassign [write_deck ss_hh_cold [variant ".param vhigh=\{2*vs\}" ".param vref=1.8"]] code output
    list $code [string match "*2 lines for a supply parameter*" $output]
} -result {1 1}

test other_temperature {a bench not at 27 C fails} -body {
    lassign [write_deck ff_ll_hot [variant ".temp 27" ".temp 25"]] code output
    list $code [string match "*0 lines for .temp 27*" $output]
} -result {1 1}

test other_corner {a bench not on the tt section fails} -body {
    lassign [write_deck ff_ll_hot [variant "sky130.lib.spice tt" "sky130.lib.spice ss"]] code output
    list $code [string match "*the kit's tt section*" $output]
} -result {1 1}

cleanupTests
