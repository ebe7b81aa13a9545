#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval records {
    variable corners {tt slow fast}
    # printed figure, model parameter, scale from the printed unit
    variable parameters {
        open_level_v OPEN_LEVEL_V 1
        output_resistance_ohm OUTPUT_RESISTANCE_OHM 1
        overhead_current_ua OVERHEAD_CURRENT_A 1e-6
        wake_time_constant_us WAKE_TIME_CONSTANT_S 1e-6
        leakage_current_na LEAKAGE_CURRENT_A 1e-9
        hold_resistance_ohm HOLD_RESISTANCE_OHM 1
        discharge_time_constant_us DISCHARGE_TIME_CONSTANT_S 1e-6
        ripple_capacitance_pf RIPPLE_CAPACITANCE_F 1e-12
    }
    variable point_loads {2 10 40}
}

# supply of each corner from the locked limits file
proc records::supplies {limits} {
    set supplies {}
    set name ""
    foreach line [split [model::read_file $limits] "\n"] {
        if {[regexp {^\s*\[\[} $line]} {
            set name ""
        }
        if {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> found]} {
            set name $found
        }
        if {$name ne "" && [regexp {^\s*vdd\s*=\s*([0-9.]+)\s*$} $line -> vdd]} {
            dict set supplies $name $vdd
        }
    }
    return $supplies
}

proc records::command_log {folder bench corner} {
    set path [file join $folder spec $bench $corner command.log]
    if {![file readable $path]} {
        error "no run of $bench at $corner in $folder"
    }
    return [model::read_file $path]
}

# model parameters of one corner, from the bench's printed figures
proc records::corner_parameters {folder corner} {
    variable parameters
    set names [lmap {name key scale} $parameters {set name}]
    set values [model::figures [records::command_log $folder model $corner] [concat $names vout_error_mv]]
    set result {}
    foreach {name key scale} $parameters {
        dict set result $key [expr {[dict get $values $name] * $scale}]
    }
    return [list $result [dict get $values vout_error_mv]]
}

proc records::commit {} {
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc records::write {path text} {
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

proc records::sweep {fit_folder points_folder command} {
    variable corners
    variable point_loads
    set supplies [records::supplies signoff/makara_lift.limits.toml]
    set work build/model-records
    file mkdir $work

    # model from 1 to 40 uA at every corner
    set rows {}
    set data {}
    foreach corner $corners {
        lassign [records::corner_parameters $fit_folder $corner] parameters error
        set supply [dict get $supplies $corner]
        dict set errors $corner $error
        dict set fitted $corner $parameters
        set lines {}
        for {set load 1} {$load <= 40} {incr load} {
            set values [model::run_model $work $parameters $supply [expr {$load * 1e-6}]]
            dict set rows $corner $load $values
            lappend lines [format "%d %.5f %.3f %.3f" $load [dict get $values vout_mean] [dict get $values efficiency_pct] [dict get $values ripple_mv]]
        }
        records::write $work/sweep_$corner.dat [join $lines "\n"]\n
    }

    # transistor points of lift_analog at tt
    set names {}
    foreach load $point_loads {
        lappend names vout_mean_${load}ua ripple_mv_${load}ua efficiency_pct_${load}ua
    }
    set points [model::figures [records::command_log $points_folder model_points tt] $names]
    set lines {}
    foreach load $point_loads {
        lappend lines [format "%d %.5f %.3f" $load [dict get $points vout_mean_${load}ua] [dict get $points efficiency_pct_${load}ua]]
    }
    records::write $work/points_tt.dat [join $lines "\n"]\n

    # plot
    exec gnuplot doc/plots/load_sweep.gp

    # record
    set text "# Load sweep\n\n"
    append text "Mean output, ripple and efficiency of the real-number model from 1 to 40 uA at each corner's own supply, "
    append text "with three points of the transistors (lift_analog with the extracted lift_core, sequencer outputs driven as in READY) at tt. "
    append text "The model's parameters come from the model bench at each corner. "
    append text "Efficiency leaves out the sequencer, which neither the model's overhead nor the transistor points contain.\n\n"
    append text "Made by `$command` at commit [records::commit].\n\n"
    append text {![Mean output and efficiency against load](load_sweep.png)} "\n\n"
    append text "## Model against transistors at tt\n\n"
    append text "| Load | Model vout | Transistor vout | Difference | Model ripple | Transistor ripple | Model efficiency | Transistor efficiency |\n"
    append text "|---|---|---|---|---|---|---|---|\n"
    foreach load $point_loads {
        set model [dict get $rows tt $load]
        append text [format "| %d uA | %.4f V | %.4f V | %+.1f mV | %.1f mV | %.1f mV | %.2f %% | %.2f %% |\n" \
            $load [dict get $model vout_mean] [dict get $points vout_mean_${load}ua] \
            [expr {([dict get $model vout_mean] - [dict get $points vout_mean_${load}ua]) * 1000}] \
            [dict get $model ripple_mv] [dict get $points ripple_mv_${load}ua] \
            [dict get $model efficiency_pct] [dict get $points efficiency_pct_${load}ua]]
    }
    append text "\nThe model bench's own comparison at 10 uA gave "
    append text [join [lmap corner $corners {format "%s mV at %s" [dict get $errors $corner] $corner}] ", "]
    append text " in the same runs.\n\n"
    append text "## Model\n\n"
    append text "| Load | [join [lmap corner $corners {format "%s vout" $corner}] { | }] | [join [lmap corner $corners {format "%s ripple" $corner}] { | }] | [join [lmap corner $corners {format "%s efficiency" $corner}] { | }] |\n"
    append text "|---|[string repeat ---| 9]\n"
    foreach load {1 2 5 10 15 20 25 30 35 40} {
        set cells [list "$load uA"]
        foreach corner $corners {
            lappend cells [format "%.4f V" [dict get $rows $corner $load vout_mean]]
        }
        foreach corner $corners {
            lappend cells [format "%.1f mV" [dict get $rows $corner $load ripple_mv]]
        }
        foreach corner $corners {
            lappend cells [format "%.2f %%" [dict get $rows $corner $load efficiency_pct]]
        }
        append text "| [join $cells { | }] |\n"
    }
    append text "\n## Parameters\n\n"
    append text "| Corner | VDD | Open level | Output resistance | Overhead | Ripple capacitance |\n|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set parameters [dict get $fitted $corner]
        append text [format "| %s | %.2f V | %.4f V | %.0f Ohm | %.3f uA | %.1f pF |\n" $corner [dict get $supplies $corner] \
            [dict get $parameters OPEN_LEVEL_V] [dict get $parameters OUTPUT_RESISTANCE_OHM] \
            [expr {[dict get $parameters OVERHEAD_CURRENT_A] * 1e6}] [expr {[dict get $parameters RIPPLE_CAPACITANCE_F] * 1e12}]]
    }
    records::write doc/load_sweep.md $text
}

proc records::frames {fit_folder command} {
    variable corners
    set supplies [records::supplies signoff/makara_lift.limits.toml]
    set work build/model-records
    file mkdir $work
    set sources [list rtl/lift_sequencer.sv model/makara_lift_model.sv benches/model/model_frames_tb.sv]
    set fields {ready_us vout_at_ready_v vout_settled_v ready_error_mv vout_dark_v dark_current_na frame_energy_nj}

    set text "# Wake records\n\n"
    append text "Five frames of the real-number model at each corner's own supply: a power-on reset, then en high for 30 us at 10 uA "
    append text "and powered down for 40 us with no load, the clock stopping 16 cycles after en falls. "
    append text "The sequencer in the model is the RTL itself. The parameters come from the model bench at each corner. "
    append text "vout at ready is the mean over the clock cycle before ready rises, and the settled level the mean over the last 2 us of the frame. "
    append text "The dark current is the model's supply current over the last 4 us of the powered-down time, and the frame energy is taken from en rising to the next en.\n\n"
    append text "Made by `$command` at commit [records::commit].\n\n"
    append text "| Corner | Frame | ready from en | vout at ready | Settled vout | Difference | vout powered down | Dark current | Frame energy |\n"
    append text "|---|---|---|---|---|---|---|---|---|\n"
    foreach corner $corners {
        lassign [records::corner_parameters $fit_folder $corner] parameters
        set options {}
        dict for {name value} [dict merge $parameters [dict create VDD_V [dict get $supplies $corner]]] {
            lappend options -Pmodel_frames_tb.$name=$value
        }
        exec iverilog -g2012 -s model_frames_tb {*}$options -o $work/frames.vvp {*}$sources
        set log [exec vvp -n $work/frames.vvp -none]
        set count 0
        foreach line [split $log "\n"] {
            if {![regexp {^frame (\d+) (.*)$} $line -> frame rest]} {
                continue
            }
            set values [model::figures [join [regexp -all -inline {\S+ = \S+} $rest] "\n"] $fields]
            append text [format "| %s | %d | %.3f us | %.4f V | %.4f V | %.2f mV | %.4f V | %.3f nA | %.3f nJ |\n" \
                $corner $frame [dict get $values ready_us] [dict get $values vout_at_ready_v] \
                [dict get $values vout_settled_v] [dict get $values ready_error_mv] [dict get $values vout_dark_v] \
                [dict get $values dark_current_na] [dict get $values frame_energy_nj]]
            incr count
        }
        if {$count != 5} {
            error "$count frames at $corner, not 5"
        }
    }
    records::write doc/wake_records.md $text
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    set arguments $::argv
    if {[catch {
        switch -- [lindex $arguments 0] {
            sweep {
                if {[llength $arguments] != 4} {
                    error "usage: model_records.tcl sweep FIT_FOLDER POINTS_FOLDER COMMAND"
                }
                records::sweep {*}[lrange $arguments 1 end]
            }
            frames {
                if {[llength $arguments] != 3} {
                    error "usage: model_records.tcl frames FIT_FOLDER COMMAND"
                }
                records::frames {*}[lrange $arguments 1 end]
            }
            default {
                error "usage: model_records.tcl sweep|frames ..."
            }
        }
    } message]} {
        puts stderr "model_records: $message"
        exit 1
    }
}
