package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_records.tcl]

test supplies-known {supply of each corner, in the order written} -body {
    records::supplies [file join $here cases model corners.toml]
} -result {fast 1.89 slow 1.71}

test parameters-missing {a corner that the bench did not run fails} -body {
    records::corner_parameters [file join $here cases model] tt
} -returnCodes error -match glob -result {no run of model at tt in *}

test parameters-known {parameters from a bench log, back in the model's units} -setup {
    set folder [makeDirectory records_run]
    file mkdir [file join $folder spec model tt]
    set channel [open [file join $folder spec model tt command.log] w]
    puts $channel "open_level_v = 3.6\noutput_resistance_ohm = 5600\noverhead_current_ua = 8.3\nwake_time_constant_us = 0.85"
    puts $channel "leakage_current_na = 0.29\nhold_resistance_ohm = 5566\ndischarge_time_constant_us = 0.29\nripple_capacitance_pf = 168\nvout_error_mv = 0.335"
    close $channel
} -body {
    lassign [records::corner_parameters $folder tt] parameters error
    list [format %.3g [dict get $parameters OVERHEAD_CURRENT_A]] [format %.3g [dict get $parameters LEAKAGE_CURRENT_A]] \
        [format %.3g [dict get $parameters RIPPLE_CAPACITANCE_F]] $error
} -cleanup {
    removeDirectory records_run
} -result {8.3e-06 2.9e-10 1.68e-10 0.335}

test parameters-garbled {a parameter that is not a number fails} -setup {
    set folder [makeDirectory records_run]
    file mkdir [file join $folder spec model tt]
    set channel [open [file join $folder spec model tt command.log] w]
    puts $channel "open_level_v = 3.6\noutput_resistance_ohm = nan\noverhead_current_ua = 8.3\nwake_time_constant_us = 0.85"
    puts $channel "leakage_current_na = 0.29\nhold_resistance_ohm = 5566\ndischarge_time_constant_us = 0.29\nripple_capacitance_pf = 168\nvout_error_mv = 0.335"
    close $channel
} -body {
    records::corner_parameters $folder tt
} -cleanup {
    removeDirectory records_run
} -returnCodes error -result {output_resistance_ohm is not a number: 'nan'}

cleanupTests
