#!/usr/bin/env tclsh
# Fits the weights of the counted CPU budget to the CPU seconds of runs on
# an idle machine, and writes scripts/cpu_weights.tcl.
#
# tclsh scripts/cpu_calibrate.tcl -run NAME -units FOLDER -constants FILE -out FILE FOLDER...
#
# The unit decks of char/cpu_units, each of many devices of one type, give
# each type's cost an iteration. Each ngspice log below the other folders is
# then one equation: what its CPU seconds leave after its iterations times
# those device costs, against its iterations times the matrix's non-zeros
# under each solver, its time points and one for the run. The weights of
# these are the non-negative least-squares fit, each equation weighed by
# the square root of its seconds.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts cpu_report.tcl]

namespace eval cpu_calibrate {
    # element types that the unit deck linear.sp prices together
    variable linear {Capacitor Resistor Vsource Isource Inductor VCVS VCCS CCVS CCCS ASRC}
}

# cost of one device of each type an iteration, from the unit decks
proc cpu_calibrate::unit_costs {folder} {
    variable linear
    set logs [cpu_report::simulations_below $folder]
    if {![llength $logs]} {
        error "no unit deck below $folder"
    }
    set parsed_logs {}
    foreach log $logs {
        lappend parsed_logs [cpu_report::parse_log $log]
    }
    # the linear elements first, since every other deck holds some
    set costs [dict create]
    foreach parsed $parsed_logs {
        set iterations [total_iterations $parsed]
        set count 0
        set other 0
        dict for {type number} [dict get $parsed inventory] {
            if {$type in $linear} {
                incr count $number
            } else {
                incr other $number
            }
        }
        if {$other == 0} {
            dict set costs linear [expr {[dict get $parsed seconds] / double($iterations * $count)}]
        }
    }
    if {![dict exists $costs linear]} {
        error "no unit deck of linear elements alone"
    }
    foreach parsed $parsed_logs {
        set iterations [total_iterations $parsed]
        set rest [dict get $parsed seconds]
        set main ""
        dict for {type number} [dict get $parsed inventory] {
            if {$type in $linear} {
                set rest [expr {$rest - $iterations * $number * [dict get $costs linear]}]
            } elseif {$main eq "" || $number > [dict get $parsed inventory $main]} {
                set main $type
            }
        }
        if {$main ne ""} {
            dict set costs $main [expr {$rest / double($iterations * [dict get $parsed inventory $main])}]
        }
    }
    return $costs
}

proc cpu_calibrate::total_iterations {parsed} {
    set iterations 0
    foreach analysis [dict get $parsed analyses] {
        incr iterations [dict get $analysis iterations]
    }
    return $iterations
}

# unit cost of a type: its own deck's, the linear price for elements, and
# the MOS price for XSPICE code models, which no unit deck prices
proc cpu_calibrate::unit_cost {costs type} {
    variable linear
    if {[dict exists $costs $type]} {
        return [dict get $costs $type]
    }
    if {$type in $linear} {
        return [dict get $costs linear]
    }
    if {[string match d_* $type] || [string match *_bridge $type]} {
        return [dict get $costs PSP103VA]
    }
    error "no unit deck prices the device type $type"
}

# device seconds, non-zeros by solver, points and runs of one parsed log
proc cpu_calibrate::features {parsed costs} {
    set devices 0.0
    dict for {type number} [dict get $parsed inventory] {
        set devices [expr {$devices + $number * [unit_cost $costs $type]}]
    }
    set values [dict create device 0.0 nonzero_sparse 0.0 nonzero_klu 0.0 point 0.0 run 1.0]
    foreach analysis [dict get $parsed analyses] {
        set iterations [dict get $analysis iterations]
        set nonzeros [expr {max([dict get $analysis original_nonzeros] + [dict get $analysis fill_nonzeros],
                                [dict get $analysis total_nonzeros])}]
        set key nonzero_[dict get $parsed solver]
        dict set values device [expr {[dict get $values device] + $iterations * $devices}]
        dict set values $key [expr {[dict get $values $key] + $iterations * $nonzeros}]
        dict set values point [expr {[dict get $values point] + [dict get $analysis points]}]
    }
    return [dict values $values]
}

# min |A w - y| over w >= 0, by cyclic coordinate descent
proc cpu_calibrate::fit {rows targets} {
    set columns [llength [lindex $rows 0]]
    set weights [lrepeat $columns 0.0]
    set residual $targets
    for {set sweep 0} {$sweep < 50000} {incr sweep} {
        set moved 0.0
        for {set j 0} {$j < $columns} {incr j} {
            set dot 0.0
            set norm 0.0
            foreach row $rows value $residual {
                set a [lindex $row $j]
                set dot [expr {$dot + $a * $value}]
                set norm [expr {$norm + $a * $a}]
            }
            if {$norm == 0} {
                continue
            }
            set old [lindex $weights $j]
            set new [expr {max(0.0, $old + $dot / $norm)}]
            set change [expr {$new - $old}]
            if {$change != 0} {
                lset weights $j $new
                set index 0
                foreach row $rows {
                    lset residual $index [expr {[lindex $residual $index] - $change * [lindex $row $j]}]
                    incr index
                }
                set moved [expr {max($moved, abs($change) / max(abs($new), 1e-30))}]
            }
        }
        if {$moved < 1e-12} {
            break
        }
    }
    return $weights
}

proc cpu_calibrate::main {argv} {
    set run ""
    set units ""
    set constants ""
    set out ""
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -run {set run $value}
            -units {set units $value}
            -constants {set constants $value}
            -out {set out $value}
            default {error "unknown option $option"}
        }
    }
    if {$run eq "" || $units eq "" || $constants eq "" || $out eq "" || ![llength $argv]} {
        error "usage: cpu_calibrate.tcl -run NAME -units FOLDER -constants FILE -out FILE FOLDER..."
    }
    set costs [unit_costs $units]
    dict for {type cost} $costs {
        puts [format "unit %-12s %.4f us an iteration" $type [expr {$cost * 1e6}]]
    }

    set names {device nonzero_sparse nonzero_klu point run}
    set rows {}
    set targets {}
    set raw {}
    set labels {}
    set seen_types {}
    foreach folder $argv {
        foreach log [cpu_report::simulations_below $folder] {
            set parsed [cpu_report::parse_log $log]
            set seconds [dict get $parsed seconds]
            if {$seconds eq "" || $seconds <= 0} {
                error "$log: no CPU seconds"
            }
            set row [features $parsed $costs]
            # each equation weighed by 1/sqrt(seconds), between the relative
            # fit that favours short runs and the absolute one that favours long
            set scale [expr {1.0 / sqrt($seconds)}]
            set scaled {}
            foreach value [lrange $row 1 end] {
                lappend scaled [expr {$value * $scale}]
            }
            lappend rows $scaled
            lappend targets [expr {($seconds - [lindex $row 0]) * $scale}]
            lappend raw $row
            lappend labels [list $log $seconds]
            foreach type [dict keys [dict get $parsed inventory]] {
                if {$type ni $seen_types} {
                    lappend seen_types $type
                }
            }
        }
    }
    if {[llength $rows] < 2 * [llength $names]} {
        error "[llength $rows] runs for [llength $names] factors"
    }
    set factors [list 1.0 {*}[fit $rows $targets]]

    # each run's counted seconds against its measured ones
    set worst 0.0
    set measured_sum 0.0
    set counted_sum 0.0
    foreach row $raw label $labels {
        lassign $label log seconds
        set counted 0.0
        foreach value $row factor $factors {
            set counted [expr {$counted + $value * $factor}]
        }
        set error [expr {($counted - $seconds) / $seconds * 100.0}]
        set worst [expr {max($worst, abs($error))}]
        set measured_sum [expr {$measured_sum + $seconds}]
        set counted_sum [expr {$counted_sum + $counted}]
        puts [format "%-78s %8.1f %8.1f %+6.1f%%" $log $seconds $counted $error]
    }
    puts [format "runs %d, measured %.1f s, counted %.1f s, worst run %.1f%%" \
        [llength $raw] $measured_sum $counted_sum $worst]
    foreach name $names factor $factors {
        puts [format "factor %-14s %.6e" $name $factor]
    }

    set handle [open $constants]
    set constant_text [read $handle]
    close $handle
    set device_factor [lindex $factors 0]
    set handle [open $out w]
    puts $handle "# Weights of the counted CPU budget, in idle CPU seconds. Generated by"
    puts $handle "# scripts/cpu_calibrate.tcl from $run,"
    puts $handle "# with the steps outside ngspice from scripts/[file tail $constants]; do not edit by hand."
    puts $handle "set cpu_weights \[dict create\]"
    puts $handle "dict set cpu_weights budget 11000"
    # every linear type, since the unit deck prices them together and a
    # later run may hold one that the calibration runs did not
    variable linear
    foreach type [lsort [concat $seen_types [dict keys $costs] $linear]] {
        if {$type eq "linear" || [info exists written($type)]} {
            continue
        }
        set written($type) 1
        puts $handle [format "dict set cpu_weights device %s %.6e" $type [expr {$device_factor * [unit_cost $costs $type]}]]
    }
    foreach solver {sparse klu} {
        puts $handle [format "dict set cpu_weights nonzero %s %.6e" $solver [lindex $factors [lsearch $names nonzero_$solver]]]
    }
    foreach name {point run} {
        puts $handle [format "dict set cpu_weights %s %.6e" $name [lindex $factors [lsearch $names $name]]]
    }
    puts $handle [string trim $constant_text]
    close $handle
}

if {[catch {cpu_calibrate::main $argv} message]} {
    puts stderr "cpu_calibrate: $message"
    exit 1
}
