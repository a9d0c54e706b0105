#!/usr/bin/env tclsh
# Counted CPU of the sign-off against the budget: every ngspice run is
# charged by what it counted, each step outside ngspice at its calibrated
# idle seconds. The measured CPU seconds are printed beside and gate nothing.
#
# tclsh scripts/cpu_report.tcl ?-budget S? ?-weights FILE? ?-steps LIST? FOLDER...

namespace eval cpu_report {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # lines of benches/include/counts.spice, in the order ngspice prints them
    variable count_keys {
        {Total iterations} iterations
        {Transient iterations} transient_iterations
        {Transient timepoints} points
        {Circuit Equations} equations
        {Circuit original non-zeroes} original_nonzeros
        {Circuit fill-in non-zeroes} fill_nonzeros
        {Circuit total non-zeroes} total_nonzeros
    }
}

proc cpu_report::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Every analysis's counts and the deck's inventory. A log without them, or
# with one of their lines garbled, is an error: its cost would be unknown.
proc cpu_report::parse_log {path} {
    variable count_keys
    set analyses {}
    set current {}
    set inventory {}
    set seconds ""
    set in_inventory 0
    set reloaded 0
    set solver ""
    foreach line [split [read_text $path] \n] {
        set line [string trimright $line]
        if {$in_inventory} {
            if {$line eq ""} {
                if {[dict size $inventory]} {
                    set in_inventory 0
                }
                continue
            }
            if {![regexp {^([A-Za-z_0-9]+): ([0-9]+)$} $line -> type count]} {
                error "$path: unparsed inventory line '$line'"
            }
            dict incr inventory $type $count
            continue
        }
        if {[regexp {^Using (KLU|SPARSE) } $line -> name]} {
            set solver [string tolower $name]
            continue
        }
        if {[string match "Reset re-loads circuit*" $line]} {
            set reloaded 1
            continue
        }
        if {$line eq "Circuit Inventory"} {
            # the deck's devices; a second inventory replaces the first
            set inventory {}
            set in_inventory 1
            continue
        }
        foreach {prefix key} $count_keys {
            if {[string match "$prefix = *" $line] || $line eq "$prefix ="} {
                if {![regexp "^$prefix = (\[0-9\]+)\$" $line -> value]} {
                    error "$path: unparsed count line '$line'"
                }
                if {$key eq "iterations"} {
                    if {[dict size $current]} {
                        lappend analyses $current
                    }
                    set current [dict create reloaded $reloaded]
                    set reloaded 0
                }
                dict set current $key $value
            }
        }
        if {[regexp {^(?:[a-z_]+_)?cpu_s = (.*)$} $line -> value]} {
            if {![string is double -strict $value]} {
                error "$path: unparsed CPU line '$line'"
            }
            set seconds $value
        }
    }
    if {[dict size $current]} {
        lappend analyses $current
    }
    if {![llength $analyses]} {
        error "$path: no simulator counts (benches/include/counts.spice)"
    }
    if {![dict size $inventory]} {
        error "$path: no device inventory (benches/include/inventory.spice)"
    }
    if {$solver eq ""} {
        error "$path: no line naming the linear solver"
    }
    # ngspice's counts run on until a reset re-loads the circuit, so an
    # analysis after another on the same load is charged the difference
    set charged {}
    set previous {}
    foreach analysis $analyses {
        foreach {prefix key} $count_keys {
            if {![dict exists $analysis $key]} {
                error "$path: an analysis without '$prefix'"
            }
        }
        set own $analysis
        if {[llength $previous] && ![dict get $analysis reloaded]} {
            foreach key {iterations transient_iterations points} {
                set difference [expr {[dict get $analysis $key] - [dict get $previous $key]}]
                if {$difference < 0} {
                    error "$path: '$key' fell from [dict get $previous $key] to [dict get $analysis $key] without a reset"
                }
                dict set own $key $difference
            }
        }
        set previous $analysis
        lappend charged $own
        # Sparse 1.3 prints its total as 0, KLU its fill-in as 0
        set nonzeros [expr {max([dict get $analysis original_nonzeros] + [dict get $analysis fill_nonzeros],
                                [dict get $analysis total_nonzeros])}]
        if {[dict get $analysis iterations] > 0 && $nonzeros == 0} {
            error "$path: the matrix reads 0 non-zeros after [dict get $analysis iterations] iterations"
        }
    }
    return [dict create analyses $charged inventory $inventory seconds $seconds solver $solver]
}

# counted seconds of one parsed log
proc cpu_report::charge {parsed weights} {
    set per_iteration 0.0
    dict for {type count} [dict get $parsed inventory] {
        if {![dict exists $weights device $type]} {
            error "no calibrated weight for device type $type"
        }
        set per_iteration [expr {$per_iteration + $count * [dict get $weights device $type]}]
    }
    set total [dict get $weights run]
    set nonzero_weight [dict get $weights nonzero [dict get $parsed solver]]
    foreach analysis [dict get $parsed analyses] {
        set nonzeros [expr {max([dict get $analysis original_nonzeros] + [dict get $analysis fill_nonzeros],
                                [dict get $analysis total_nonzeros])}]
        set iteration [expr {$per_iteration + $nonzeros * $nonzero_weight}]
        set total [expr {$total + [dict get $analysis iterations] * $iteration
                         + [dict get $analysis points] * [dict get $weights point]}]
    }
    return $total
}

# ngspice logs at any depth: NAME.log beside the NAME.sp it ran. signoff's
# own logs (a fault's copy of the run keeps one named run.log) have no deck.
proc cpu_report::simulations_below {folder} {
    set found {}
    foreach log [glob -nocomplain -types f -directory $folder *.log] {
        if {[file exists "[file rootname $log].sp"]} {
            lappend found $log
        }
    }
    foreach child [glob -nocomplain -types d -directory $folder *] {
        lappend found {*}[simulations_below $child]
    }
    return [lsort $found]
}

# command benches: FOLDER/spec/BENCH/CORNER/command.log, also in a fault's copy
proc cpu_report::commands_below {folder} {
    set found {}
    if {[file exists [file join $folder command.log]]} {
        lappend found [file join $folder command.log]
    }
    foreach child [glob -nocomplain -types d -directory $folder *] {
        lappend found {*}[commands_below $child]
    }
    return [lsort $found]
}

proc cpu_report::main {argv} {
    variable root
    set budget ""
    set weights_file [file join $root scripts cpu_weights.tcl]
    set steps {}
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -budget {set budget $value}
            -weights {set weights_file $value}
            -steps {set steps $value}
            default {error "unknown option $option"}
        }
    }
    set folders $argv
    if {![llength $folders]} {
        error "usage: cpu_report.tcl ?-budget S? ?-weights FILE? ?-steps LIST? FOLDER..."
    }
    uplevel #0 [list source $weights_file]
    set weights $::cpu_weights
    if {$budget eq ""} {
        set budget [dict get $weights budget]
    }

    set counted_total 0.0
    set measured_total 0.0
    puts [format "%-64s %10s %10s" run counted cpu_s]
    foreach step $steps {
        if {![dict exists $weights step $step]} {
            error "no calibrated cost for the step $step"
        }
        set cost [dict get $weights step $step]
        puts [format "%-64s %10.1f %10s" "step $step" $cost -]
        set counted_total [expr {$counted_total + $cost}]
    }
    foreach folder $folders {
        if {![file isdirectory $folder]} {
            error "no run folder $folder"
        }
        set configuration [file tail $folder]
        if {![dict exists $weights configuration $configuration]} {
            error "no calibrated cost for the checks of configuration $configuration"
        }
        set cost [dict get $weights configuration $configuration]
        puts [format "%-64s %10.1f %10s" "$configuration: signoff's own checks" $cost -]
        set counted_total [expr {$counted_total + $cost}]

        set logs [simulations_below $folder]
        set commands [commands_below $folder]
        if {![llength $logs] && ![llength $commands]} {
            error "no simulation below $folder"
        }
        foreach log $logs {
            set parsed [parse_log $log]
            set counted [charge $parsed $weights]
            set seconds [dict get $parsed seconds]
            set run [file join $configuration [string range $log [string length $folder/] end]]
            puts [format "%-64s %10.1f %10s" $run $counted [expr {$seconds eq "" ? "none" : $seconds}]]
            set counted_total [expr {$counted_total + $counted}]
            if {$seconds ne ""} {
                set measured_total [expr {$measured_total + $seconds}]
            }
        }
        # The part of a command bench outside ngspice: its tools, or all of
        # it. A planted fault's own test runs in a copy outside the run
        # folder, on the patched and on a clean project, so it is charged
        # whole, both runs together.
        foreach log $commands {
            set parent [file dirname $log]
            if {[file tail [file dirname $parent]] eq "faults"} {
                set kind fault
                set bench [file tail $parent]
            } else {
                set kind command
                set bench [file tail [file dirname $parent]]
            }
            if {![dict exists $weights $kind $bench]} {
                error "no calibrated cost for the $kind $bench"
            }
            set cost [dict get $weights $kind $bench]
            set seconds [lindex [regexp -all -inline -line {^cpu_s = ([0-9.]+)$} [read_text $log]] end]
            set run [file join $configuration [string range $log [string length $folder/] end]]
            puts [format "%-64s %10.1f %10s" "$run, outside ngspice" $cost [expr {$seconds eq "" ? "none" : $seconds}]]
            set counted_total [expr {$counted_total + $cost}]
        }
    }
    puts [format "counted_total = %.1f" $counted_total]
    puts [format "counted_budget = %.1f" $budget]
    puts [format "cpu_s_simulations = %.1f" $measured_total]
    if {$counted_total > $budget} {
        error "counted CPU over the budget"
    }
}

# scripts/cpu_calibrate.tcl uses the procedures above
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cpu_report::main $argv} message]} {
        puts "cpu_report: $message"
        exit 1
    }
}
