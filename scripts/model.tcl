#!/usr/bin/env tclsh

namespace eval model {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable fit_loads {2e-6 20e-6}
    variable compare_load 10e-6
    # a run whose rail still moves by more than this over its window is not settled
    variable drift_limit_mv 5.0
    # the simulator's command, which the tests replace with a stand-in
    variable ngspice ngspice
}

# figures

proc model::is_number {value} {
    variable number
    regexp $number $value
}

# "name = value" lines of a log for each of names; a name that is missing,
# printed twice or not a number fails
proc model::figures {text names} {
    set values {}
    foreach line [split $text "\n"] {
        if {![regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S*)\s*(.*?)\s*$} $line -> name value rest]} {
            continue
        }
        if {$name ni $names} {
            continue
        }

        # ngspice's own report of a measure carries its window after the value
        if {$rest ne "" && [model::is_number $value]} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$name printed twice"
        }
        if {$rest ne "" || ![model::is_number $value]} {
            error "$name is not a number: '[string trim "$value $rest"]'"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no figure $name"
        }
    }
    return $values
}

# wrdata samples as a flat list of time and value, the header line skipped
proc model::read_samples {path} {
    if {![file readable $path]} {
        error "no samples in $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set samples {}
    set last ""
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $samples] == 0 && ![model::is_number [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != 2 || ![model::is_number [lindex $fields 0]] || ![model::is_number [lindex $fields 1]]} {
            error "garbled sample line in $path: $line"
        }
        lassign $fields time value
        if {$last ne "" && $time < $last} {
            error "time runs backwards in $path at $time"
        }
        set last $time
        lappend samples $time $value
    }
    if {[llength $samples] < 20} {
        error "too few samples in $path"
    }
    return $samples
}

# value at a time, by linear interpolation
proc model::value_at {samples time} {
    set previous_time ""
    foreach {t v} $samples {
        if {$t >= $time} {
            if {$previous_time eq "" || $t == $previous_time} {
                if {$t > $time} {
                    error "no sample before [format %g $time]"
                }
                return $v
            }
            return [expr {$previous_value + ($v - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
    error "no sample after [format %g $time]"
}

# time average over a window, trapezoidal over the samples inside it
proc model::average {samples from to} {
    if {$to <= $from} {
        error "empty window [format %g $from] to [format %g $to]"
    }
    set area 0.0
    set previous_time $from
    set previous_value [model::value_at $samples $from]
    foreach {t v} $samples {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        set area [expr {$area + ($t - $previous_time) * ($v + $previous_value) / 2.0}]
        set previous_time $t
        set previous_value $v
    }
    set end [model::value_at $samples $to]
    set area [expr {$area + ($to - $previous_time) * ($end + $previous_value) / 2.0}]
    return [expr {$area / ($to - $from)}]
}

# time from start until the signal has gone 1 - 1/e of the way from its
# value at start to final, in either direction
proc model::time_constant {samples start final} {
    set initial [model::value_at $samples $start]
    set step [expr {$final - $initial}]
    if {abs($step) < 0.01} {
        error "no step: [format %.4f $initial] V to [format %.4f $final] V"
    }
    set level [expr {$initial + (1.0 - exp(-1.0)) * $step}]
    set previous_time ""
    foreach {t v} $samples {
        if {$t < $start} {
            continue
        }
        if {$previous_time ne "" && ($v - $level) * $step >= 0.0} {
            set crossing [expr {$previous_time + ($t - $previous_time) * ($level - $previous_value) / ($v - $previous_value)}]
            return [expr {$crossing - $start}]
        }
        set previous_time $t
        set previous_value $v
    }
    error "the signal never reaches [format %.4f $level] V"
}

# fitted parameters

# open-circuit level and output resistance from {current vout} points, by least
# squares
proc model::line_fit {points} {
    if {[llength $points] < 2} {
        error "a line needs two points"
    }
    set n [llength $points]
    set sum_i 0.0
    set sum_v 0.0
    foreach point $points {
        lassign $point current vout
        set sum_i [expr {$sum_i + $current}]
        set sum_v [expr {$sum_v + $vout}]
    }
    set mean_i [expr {$sum_i / $n}]
    set mean_v [expr {$sum_v / $n}]
    set spread 0.0
    set product 0.0
    foreach point $points {
        lassign $point current vout
        set spread [expr {$spread + ($current - $mean_i) ** 2}]
        set product [expr {$product + ($current - $mean_i) * ($vout - $mean_v)}]
    }
    if {$spread == 0.0} {
        error "the points share one load current"
    }
    set resistance [expr {-$product / $spread}]
    if {$resistance <= 0.0} {
        error "the output does not fall with load current"
    }
    return [list [expr {$mean_v + $resistance * $mean_i}] $resistance]
}

# overhead current, the mean of what each point draws beyond twice its load
proc model::overhead {points} {
    if {[llength $points] < 1} {
        error "no points"
    }
    set sum 0.0
    foreach point $points {
        lassign $point current supply
        if {$current < 0.0 || $supply <= 2.0 * $current} {
            error "a supply current of [format %g $supply] A at [format %g $current] A is under twice the load"
        }
        set sum [expr {$sum + $supply - 2.0 * $current}]
    }
    return [expr {$sum / [llength $points]}]
}

# capacitance behind the ripple, I T/2 / ripple, fitted through the origin
# over {current ripple} points
proc model::ripple_capacitance {points half_period} {
    set product 0.0
    set square 0.0
    foreach point $points {
        lassign $point current ripple
        if {$ripple <= 0.0 || $current <= 0.0} {
            error "ripple of [format %g $ripple] V at [format %g $current] A"
        }
        set product [expr {$product + $current * $ripple}]
        set square [expr {$square + $current * $current}]
    }
    if {$product == 0.0} {
        error "no points"
    }
    return [expr {$half_period * $square / $product}]
}

proc model::hold_resistance {supply level current} {
    set resistance [expr {($supply - $level) / $current}]
    if {$resistance <= 0.0} {
        error "the held rail is not below VDD under load"
    }
    return $resistance
}

# runs

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this as a signoff command bench"
    }
    return $::env($name)
}

proc model::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# one deck of benches/model in the run folder, with the corner's header, the
# cells and levels in front
proc model::write_deck {name template includes folder parameters} {
    variable root
    set body [split [model::read_file [file join $root benches model $template]] "\n"]
    set deck [list "* [lindex $body 0]"]
    foreach path $includes {
        lappend deck ".include \"$path\""
    }
    dict for {parameter value} $parameters {
        lappend deck ".param $parameter=$value"
    }
    lappend deck {*}[lrange $body 1 end]
    set channel [open $folder/$name.sp w]
    puts $channel [join $deck "\n"]
    close $channel
}

# the log of one finished deck, or an error when ngspice exited non-zero,
# left no exit status, or wrote an error into its log or its notes
proc model::finished {name folder} {
    if {![file readable $folder/$name.status]} {
        error "ngspice on $name left no exit status; see $folder/$name.log"
    }
    set status [string trim [model::read_file $folder/$name.status]]
    set log [model::read_file $folder/$name.log]
    set notes [model::read_file $folder/$name.err]
    if {$status ne "0"} {
        error "ngspice failed on $name with exit status $status; see $folder/$name.log"
    }
    foreach pattern {{(?m)^\s*Error} {Timestep too small} {simulation\(s\) aborted} {(?m)^\s*doAnalyses:} {checkvalid}} {
        foreach text [list $log $notes] {
            if {[regexp -- $pattern $text line]} {
                error "ngspice on $name: $line; see $folder/$name.log"
            }
        }
    }
    return $log
}

# the decks of jobs, each a list of name, template and parameters, run side
# by side as one single-thread ngspice process each, since none needs
# another's figures; returns a dict of each name's log. They run at the
# lowest priority, so that beside the other runs of a spec check they take
# only the cores that those leave idle.
proc model::simulate {jobs includes folder} {
    variable ngspice
    set commands {}
    foreach job $jobs {
        lassign $job name template parameters
        if {[dict exists $commands $name]} {
            error "deck $name is listed twice"
        }
        model::write_deck $name $template $includes $folder $parameters
        file delete $folder/$name.status
        dict set commands $name "( OMP_NUM_THREADS=1 nice -n 19 $ngspice -b $name.sp > $name.log 2> $name.err; echo \$? > $name.status ) &"
    }
    exec sh -c "cd '$folder' || exit 1; [join [dict values $commands] { }] wait"
    set logs {}
    foreach name [dict keys $commands] {
        dict set logs $name [model::finished $name $folder]
    }
    return $logs
}

proc model::settled {name values} {
    variable drift_limit_mv
    set drift [dict get $values drift_mv]
    if {abs($drift) > $drift_limit_mv} {
        error "$name is not settled: the rail moved by $drift mV over its window"
    }
}

proc model::includes {arguments} {
    set includes [list [model::environment SIGNOFF_HEADER] [model::environment SIGNOFF_NETLIST]]
    foreach path $arguments {
        if {![file readable $path]} {
            error "no level file $path"
        }
        lappend includes [file normalize $path]
    }
    return $includes
}

# the model at one load current in Icarus, parameters as a dict of the
# testbench's parameters
proc model::run_model {folder parameters supply load} {
    variable root
    set sources [list $root/rtl/lift_sequencer.sv $root/model/makara_lift_model.sv $root/benches/model/makara_lift_model_tb.sv]
    set options {}
    dict for {name value} [dict merge $parameters [dict create VDD_V $supply]] {
        lappend options -Pmakara_lift_model_tb.$name=$value
    }
    exec iverilog -g2012 -s makara_lift_model_tb {*}$options -o $folder/model.vvp {*}$sources
    set log [exec vvp -n $folder/model.vvp +load_ua=[expr {$load * 1e6}]]
    return [model::figures $log {vout_mean ripple_mv idd_ua efficiency_pct ready_us step_level_v}]
}

# the fit at one corner

# the decks that the fit needs, as jobs for model::simulate
proc model::fit_jobs {} {
    variable fit_loads
    set jobs {}
    foreach load $fit_loads {
        lappend jobs [list [model::load_name load $load] load.sp [dict create iload $load]]
    }
    lappend jobs {wake wake.sp {}} {discharge discharge.sp {}} {leakage leakage.sp {}}
    return $jobs
}

proc model::load_name {kind load} {
    return ${kind}_[format %g [expr {$load * 1e6}]]ua
}

# the parameters from the logs of the fit's decks
proc model::fit {logs folder supply} {
    variable fit_loads

    set level_points {}
    set supply_points {}
    set ripple_points {}
    foreach load $fit_loads {
        set name [model::load_name load $load]
        set values [model::figures [dict get $logs $name] {vout_mean idd_ua drift_mv ripple_mv}]
        model::settled $name $values
        lappend level_points [list $load [dict get $values vout_mean]]
        lappend supply_points [list $load [expr {[dict get $values idd_ua] * 1e-6}]]
        lappend ripple_points [list $load [expr {[dict get $values ripple_mv] * 1e-3}]]
    }
    lassign [model::line_fit $level_points] open_level resistance
    set overhead [model::overhead $supply_points]
    set ripple_capacitance [model::ripple_capacitance $ripple_points 250e-9]

    # wake from OFF at 10 uA: the held level before RELEASE, and the rise from
    # the last soft step, which the model repeats at every step
    set start [expr {[dict get [model::figures [dict get $logs wake] last_step_us] last_step_us] * 1e-6}]
    set samples [model::read_samples $folder/wake.data]
    set held [model::average $samples 1.0e-6 1.5e-6]
    set hold_resistance [model::hold_resistance $supply $held 10e-6]
    set wake_final [model::average $samples 13e-6 14e-6]
    set wake_time_constant [model::time_constant $samples $start $wake_final]

    # discharge from a boosted rail
    set start [expr {[dict get [model::figures [dict get $logs discharge] discharge_start_us] discharge_start_us] * 1e-6}]
    set samples [model::read_samples $folder/discharge.data]
    set discharge_time_constant [model::time_constant $samples $start $supply]

    # OFF with the clock stopped
    set values [model::figures [dict get $logs leakage] {idd_na idd_change_na vout_offset_mv}]
    set leakage [expr {[dict get $values idd_na] * 1e-9}]
    if {$leakage <= 0.0} {
        error "the powered-down supply current is [dict get $values idd_na] nA, not a leakage"
    }
    if {abs([dict get $values idd_change_na]) > 0.1 * [dict get $values idd_na] + 0.05} {
        error "the powered-down current still moves by [dict get $values idd_change_na] nA"
    }

    return [dict create \
        OPEN_LEVEL_V $open_level \
        OUTPUT_RESISTANCE_OHM $resistance \
        OVERHEAD_CURRENT_A $overhead \
        WAKE_TIME_CONSTANT_S $wake_time_constant \
        LEAKAGE_CURRENT_A $leakage \
        HOLD_RESISTANCE_OHM $hold_resistance \
        DISCHARGE_TIME_CONSTANT_S $discharge_time_constant \
        RIPPLE_CAPACITANCE_F $ripple_capacitance]
}

# transistor point of lift_analog, released and running as in READY: its job
# for model::simulate, and its figures from the log
proc model::compare_job {load} {
    return [list [model::load_name compare $load] compare.sp [dict create iload $load]]
}

proc model::compare {logs load} {
    set name [model::load_name compare $load]
    set values [model::figures [dict get $logs $name] {vout_mean idd_ua drift_mv ripple_mv}]
    model::settled $name $values
    return $values
}

proc model::print_parameters {parameters} {
    foreach {name key scale format} {
        open_level_v OPEN_LEVEL_V 1 %.5f
        output_resistance_ohm OUTPUT_RESISTANCE_OHM 1 %.1f
        overhead_current_ua OVERHEAD_CURRENT_A 1e6 %.4f
        wake_time_constant_us WAKE_TIME_CONSTANT_S 1e6 %.4f
        leakage_current_na LEAKAGE_CURRENT_A 1e9 %.4f
        hold_resistance_ohm HOLD_RESISTANCE_OHM 1 %.1f
        discharge_time_constant_us DISCHARGE_TIME_CONSTANT_S 1e6 %.4f
        ripple_capacitance_pf RIPPLE_CAPACITANCE_F 1e12 %.2f
    } {
        puts "$name = [format $format [expr {[dict get $parameters $key] * $scale}]]"
    }
}

proc model::main {arguments} {
    variable compare_load
    set points {}
    if {[lindex $arguments 0] eq "-points"} {
        set points [split [lindex $arguments 1] ,]
        set arguments [lrange $arguments 2 end]
        if {[llength $points] == 0} {
            error "-points needs load currents"
        }
    }
    if {[llength $arguments] < 1} {
        error "usage: model.tcl ?-points LOADS? LEVEL_FILE ..."
    }
    set folder [model::environment SIGNOFF_DIR]
    set supply [model::environment SIGNOFF_VDD]
    set includes [model::includes $arguments]

    if {[llength $points] > 0} {
        set loads {}
        foreach point $points {
            if {![regexp {^([0-9.]+)u$} $point -> microamps]} {
                error "a load current is written as 10u, not $point"
            }
            lappend loads $microamps
        }
        set logs [model::simulate [lmap microamps $loads {model::compare_job [expr {$microamps * 1e-6}]}] $includes $folder]
        foreach microamps $loads {
            set values [model::compare $logs [expr {$microamps * 1e-6}]]
            set tag [string map {. p} $microamps]ua
            set efficiency [expr {100.0 * [dict get $values vout_mean] * $microamps / ($supply * [dict get $values idd_ua])}]
            puts "vout_mean_$tag = [dict get $values vout_mean]"
            puts "ripple_mv_$tag = [dict get $values ripple_mv]"
            puts "idd_ua_$tag = [dict get $values idd_ua]"
            puts "efficiency_pct_$tag = [format %.3f $efficiency]"
        }
        return
    }

    set logs [model::simulate [linsert [model::fit_jobs] end [model::compare_job $compare_load]] $includes $folder]
    set parameters [model::fit $logs $folder $supply]
    set model [model::run_model $folder $parameters $supply $compare_load]
    set transistors [model::compare $logs $compare_load]

    model::print_parameters $parameters
    set model_vout [dict get $model vout_mean]
    set transistor_vout [dict get $transistors vout_mean]
    set transistor_efficiency [expr {100.0 * $transistor_vout * $compare_load * 1e6 / ($supply * [dict get $transistors idd_ua])}]
    puts "model_vout_mean_v = [format %.5f $model_vout]"
    puts "transistor_vout_mean_v = [format %.5f $transistor_vout]"
    puts "model_efficiency_pct = [format %.3f [dict get $model efficiency_pct]]"
    puts "transistor_efficiency_pct = [format %.3f $transistor_efficiency]"
    puts "model_ripple_mv = [format %.3f [dict get $model ripple_mv]]"
    puts "transistor_ripple_mv = [format %.3f [dict get $transistors ripple_mv]]"
    puts "model_ready_us = [format %.3f [dict get $model ready_us]]"
    puts "vout_error_mv = [format %.3f [expr {abs($model_vout - $transistor_vout) * 1000.0}]]"
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[catch {model::main $::argv} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
