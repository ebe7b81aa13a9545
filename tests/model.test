package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model.tcl]

proc case_text {name} {
    model::read_file [file join $::here cases model $name]
}

set load_names {vout_mean idd_ua drift_mv ripple_mv}

testConstraint iverilog [expr {[auto_execok iverilog] ne ""}]

# a step from 1.8 V at 1 us towards final with time constant tau, as time and value
proc step_samples {tau final {points 400} {stop 5e-6}} {
    set samples {}
    for {set i 0} {$i <= $points} {incr i} {
        set t [expr {$i * $stop / $points}]
        set v [expr {$t < 1e-6 ? 1.8 : $final + (1.8 - $final) * exp(-($t - 1e-6) / $tau)}]
        lappend samples $t $v
    }
    return $samples
}

proc samples_file {name samples} {
    set lines [list " time            v(vout)        "]
    foreach {t v} $samples {
        lappend lines [format " %.8e  %.8e " $t $v]
    }
    makeFile [join $lines "\n"] $name
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# figures of a log

test figures-known {figures of a good log} -body {
    model::figures [case_text load_good.log] $load_names
} -result {vout_mean 3.53922 idd_ua 28.3015 drift_mv -0.568 ripple_mv 15.291}

test figures-failed {a measure that failed is no figure} -body {
    model::figures [case_text load_failed.log] $load_names
} -returnCodes error -result {vout_mean is not a number: 'failed'}

test figures-missing {a figure that is missing fails} -body {
    model::figures [case_text load_missing.log] $load_names
} -returnCodes error -result {no figure idd_ua}

test figures-twice {a figure printed twice fails} -body {
    model::figures [case_text load_twice.log] $load_names
} -returnCodes error -result {idd_ua printed twice}

# samples

test samples-read {wrdata samples after the header} -body {
    samples_file rise.data [step_samples 0.5e-6 3.5 40 4e-6]
    set samples [model::read_samples [file join [temporaryDirectory] rise.data]]
    list [llength $samples] [lrange $samples 0 1] [format %.4f [lindex $samples end]]
} -result {82 {0.00000000e+00 1.80000000e+00} 3.4958}

test samples-garbled {a garbled sample line fails} -body {
    samples_file garbled.data [step_samples 0.5e-6 3.5 40 4e-6]
    set path [file join [temporaryDirectory] garbled.data]
    set lines [split [model::read_file $path] "\n"]
    lset lines 16 " 1.50000000e-06  3.1x "
    makeFile [join $lines "\n"] garbled.data
    model::read_samples [file join [temporaryDirectory] garbled.data]
} -returnCodes error -match glob -result {garbled sample line in *garbled.data:*3.1x*}

test samples-missing {a missing file fails} -body {
    model::read_samples [file join [temporaryDirectory] nowhere.data]
} -returnCodes error -match glob -result {no samples in *nowhere.data}

test samples-short {a cut-off file fails} -body {
    samples_file short.data [lrange [step_samples 0.5e-6 3.5 40 4e-6] 0 17]
    model::read_samples [file join [temporaryDirectory] short.data]
} -returnCodes error -match glob -result {too few samples in *short.data}

test average-ramp {time average of a ramp is its middle value} -body {
    format %.6f [model::average {0 0 1e-6 1 2e-6 2} 0.5e-6 1.5e-6]
} -result 1.000000

# time constant

test time-constant-known {a step with a 0.5 us time constant} -body {
    near [model::time_constant [step_samples 0.5e-6 3.5] 1e-6 3.5] 0.5e-6 0.01e-6
} -result 1

test time-constant-double {twice the time constant reads twice as long} -body {
    near [model::time_constant [step_samples 1e-6 3.5] 1e-6 3.5] 1e-6 0.02e-6
} -result 1

test time-constant-falling {a falling step of the same time constant reads the same} -body {
    near [model::time_constant [step_samples 0.5e-6 0.1] 1e-6 0.1] 0.5e-6 0.01e-6
} -result 1

test time-constant-start {the time counts from the start given} -body {
    near [model::time_constant [step_samples 0.5e-6 3.5] 0.8e-6 3.5] 0.7e-6 0.01e-6
} -result 1

test time-constant-no-step {a flat signal has no time constant} -body {
    model::time_constant [step_samples 0.5e-6 1.805] 1e-6 1.805
} -returnCodes error -match glob -result {no step:*}

test time-constant-never {a signal that stops short fails} -body {
    model::time_constant [step_samples 0.5e-6 2.5] 1e-6 3.5
} -returnCodes error -match glob -result {the signal never reaches *}

# fitted parameters

test line-known {open level and resistance through two points} -body {
    lassign [model::line_fit {{2e-6 3.5} {20e-6 3.38}}] open resistance
    format "%.5f %.1f" $open $resistance
} -result {3.51333 6666.7}

test line-order {the points in the other order give the same line} -body {
    lassign [model::line_fit {{20e-6 3.38} {2e-6 3.5}}] open resistance
    format "%.5f %.1f" $open $resistance
} -result {3.51333 6666.7}

test line-double {twice the drop gives twice the resistance} -body {
    lassign [model::line_fit {{2e-6 3.5} {20e-6 3.26}}] open resistance
    format "%.5f %.1f" $open $resistance
} -result {3.52667 13333.3}

test line-sign {an output that rises with load fails} -body {
    model::line_fit {{2e-6 3.38} {20e-6 3.5}}
} -returnCodes error -result {the output does not fall with load current}

test line-one-current {two points at one current fail} -body {
    model::line_fit {{10e-6 3.5} {10e-6 3.4}}
} -returnCodes error -result {the points share one load current}

test line-one-point {one point fails} -body {
    model::line_fit {{10e-6 3.5}}
} -returnCodes error -result {a line needs two points}

test overhead-known {overhead beyond twice the load, averaged} -body {
    format %.3g [model::overhead {{2e-6 12e-6} {20e-6 50e-6}}]
} -result 9e-06

test overhead-order {the other order gives the same overhead} -body {
    format %.3g [model::overhead {{20e-6 50e-6} {2e-6 12e-6}}]
} -result 9e-06

test overhead-sign {a supply current with the source's sign fails} -body {
    model::overhead {{2e-6 -12e-6} {20e-6 -50e-6}}
} -returnCodes error -match glob -result {a supply current of -1.2e-05 A*}

test ripple-known {ripple of 25 mV at 10 uA over 250 ns is 100 pF} -body {
    format %.4g [model::ripple_capacitance {{10e-6 0.025}} 250e-9]
} -result 1e-10

test ripple-double {twice the ripple is half the capacitance} -body {
    format %.4g [model::ripple_capacitance {{10e-6 0.05} {20e-6 0.1}} 250e-9]
} -result 5e-11

test ripple-none {no ripple fails} -body {
    model::ripple_capacitance {{10e-6 0.0}} 250e-9
} -returnCodes error -match glob -result {ripple of 0 V*}

test hold-known {hold resistance from the held level} -body {
    format %.1f [model::hold_resistance 1.8 1.744 10e-6]
} -result 5600.0

test hold-sign {a held level above VDD fails} -body {
    model::hold_resistance 1.8 1.856 10e-6
} -returnCodes error -result {the held rail is not below VDD under load}

# the model in Icarus

set run_folder [makeDirectory model_run]
set parameters [dict create OPEN_LEVEL_V 3.6 OUTPUT_RESISTANCE_OHM 5000.0 OVERHEAD_CURRENT_A 8e-6 \
    WAKE_TIME_CONSTANT_S 0.8e-6 LEAKAGE_CURRENT_A 1e-9 HOLD_RESISTANCE_OHM 5600.0 \
    DISCHARGE_TIME_CONSTANT_S 0.3e-6 RIPPLE_CAPACITANCE_F 100e-12]

test model-level {settled model output is the open level less I R} -constraints iverilog -body {
    set values [model::run_model $run_folder $parameters 1.8 10e-6]
    list [near [dict get $values vout_mean] 3.55 0.0002] [near [dict get $values efficiency_pct] [expr {100 * 3.55 * 10 / (1.8 * 28)}] 0.02]
} -result {1 1}

test model-resistance {twice the resistance drops twice as far} -constraints iverilog -body {
    set values [model::run_model $run_folder [dict replace $parameters OUTPUT_RESISTANCE_OHM 10000.0] 1.8 10e-6]
    near [dict get $values vout_mean] 3.5 0.0002
} -result 1

test model-ripple {ripple is I T/2 over the ripple capacitance} -constraints iverilog -body {
    set values [model::run_model $run_folder $parameters 1.8 20e-6]
    near [dict get $values ripple_mv] 50.0 0.5
} -result 1

test model-ready {ready rises 32 cycles after SOFT begins, 18 us after en} -constraints iverilog -body {
    set values [model::run_model $run_folder $parameters 1.8 10e-6]
    near [dict get $values ready_us] 18.0 0.01
} -result 1

test model-soft-step {the level before the last soft step stands VDD / 8 under the running one} -constraints iverilog -body {
    set values [model::run_model $run_folder [dict replace $parameters WAKE_TIME_CONSTANT_S 20e-9] 1.8 10e-6]
    near [dict get $values step_level_v] 3.325 0.001
} -result 1

test model-soft-step-supply {the soft step scales with the supply} -constraints iverilog -body {
    set values [model::run_model $run_folder [dict replace $parameters WAKE_TIME_CONSTANT_S 20e-9] 1.71 10e-6]
    near [dict get $values step_level_v] 3.33625 0.001
} -result 1


# decks run side by side, with a stand-in for ngspice that follows the
# deck's "* standin" lines (tests/cases/model/ngspice_standin.tcl)

set saved_root $model::root
set saved_ngspice $model::ngspice
set model::root [file join $here cases model root]
set model::ngspice "[info nameofexecutable] [file join $here cases model ngspice_standin.tcl]"

proc run_folder {name} {
    file delete -force [file join [temporaryDirectory] $name]
    makeDirectory $name
}

test simulate-side-by-side {two decks that each wait for the other both meet} -body {
    set folder [run_folder side]
    set logs [model::simulate {{meet_a meet_a.sp {}} {meet_b meet_b.sp {}}} {} $folder]
    list [dict keys $logs] [model::figures [dict get $logs meet_a] {met figure}] [model::figures [dict get $logs meet_b] {met figure}]
} -result {{meet_a meet_b} {met 1 figure 1.5} {met 1 figure 2.5}}

test simulate-deck {the deck has its title, includes and parameters in front} -body {
    set folder [run_folder deck]
    model::simulate {{load_2ua plain.sp {iload 2e-06}}} {/kit/header.spice /build/cells.spice} $folder
    lrange [split [model::read_file $folder/load_2ua.sp] "\n"] 0 4
} -result {{* stand-in deck that prints its load} {.include "/kit/header.spice"} {.include "/build/cells.spice"} {.param iload=2e-06} {* standin print figure = 3.5}}

test simulate-exit {a deck whose simulator exits non-zero fails, by name} -body {
    set folder [run_folder exits]
    model::simulate {{good plain.sp {}} {bad exits.sp {}}} {} $folder
} -returnCodes error -match glob -result {ngspice failed on bad with exit status 3; see */bad.log}

test simulate-exit-other-ran {the other deck of a failing batch still ran} -body {
    set folder [run_folder exits_other]
    catch {model::simulate {{bad exits.sp {}} {good plain.sp {}}} {} $folder}
    model::figures [model::read_file $folder/good.log] figure
} -result {figure 3.5}

test simulate-error-line {an error line in the log fails} -body {
    set folder [run_folder error_log]
    model::simulate {{broken error_log.sp {}}} {} $folder
} -returnCodes error -match glob -result {ngspice on broken: Error; see */broken.log}

test simulate-step-note {a step failure in the notes fails} -body {
    set folder [run_folder step_note]
    model::simulate {{stepped step_note.sp {}}} {} $folder
} -returnCodes error -match glob -result {ngspice on stepped: Timestep too small*}

test simulate-twice {a deck listed twice fails before any run} -body {
    set folder [run_folder twice]
    model::simulate {{same plain.sp {}} {same plain.sp {}}} {} $folder
} -returnCodes error -result {deck same is listed twice}

test simulate-missing-template {a missing template fails} -body {
    set folder [run_folder missing]
    model::simulate {{lost no_such_deck.sp {}}} {} $folder
} -returnCodes error -match glob -result {*no_such_deck.sp*}

test fit-jobs {the fit runs both load points, the wake, the discharge and the leakage} -body {
    lmap job [model::fit_jobs] {lrange $job 0 1}
} -result {{load_2ua load.sp} {load_20ua load.sp} {wake wake.sp} {discharge discharge.sp} {leakage leakage.sp}}

test compare-job {the compare deck's name and load} -body {
    model::compare_job 10e-6
} -result {compare_10ua compare.sp {iload 10e-6}}

set model::root $saved_root
set model::ngspice $saved_ngspice

removeDirectory model_run
cleanupTests
