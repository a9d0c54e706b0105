#!/usr/bin/env tclsh
# Fits the weights of the counted CPU budget to the CPU seconds of runs on
# an idle machine, and writes scripts/cpu_weights.tcl.
#
# tclsh scripts/cpu_calibrate.tcl -run NAME -constants FILE -out FILE FOLDER...
#
# Each ngspice log below the folders is one equation: its CPU seconds against
# its iterations times the devices of each group it loads, its iterations
# times the matrix's non-zeros, and its time points. The weights are the
# non-negative least-squares fit in relative error, so that short runs count
# as much as long ones.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts cpu_report.tcl]

namespace eval cpu_calibrate {
    # device groups: ngspice's inventory names
    variable groups {
        mos {PSP103VA}
        osdi_resistor {r3_cmc}
        junction {BJT Diode}
        linear {Capacitor Resistor Vsource Isource Inductor VCVS VCCS CCVS CCCS ASRC}
    }
    # every other type is an XSPICE code model, charged in the group event
}

proc cpu_calibrate::group_of {type} {
    variable groups
    dict for {group types} $groups {
        if {$type in $types} {
            return $group
        }
    }
    return event
}

# features of one parsed log, in the order of names
proc cpu_calibrate::features {parsed names} {
    set values [dict create]
    foreach name $names {
        dict set values $name 0.0
    }
    foreach analysis [dict get $parsed analyses] {
        set iterations [dict get $analysis iterations]
        dict for {type count} [dict get $parsed inventory] {
            dict set values [group_of $type] [expr {[dict get $values [group_of $type]] + $iterations * $count}]
        }
        set nonzeros [expr {max([dict get $analysis original_nonzeros] + [dict get $analysis fill_nonzeros],
                                [dict get $analysis total_nonzeros])}]
        set key nonzero_[dict get $parsed solver]
        dict set values $key [expr {[dict get $values $key] + $iterations * $nonzeros}]
        dict set values point [expr {[dict get $values point] + [dict get $analysis points]}]
    }
    dict set values run 1.0
    set row {}
    foreach name $names {
        lappend row [dict get $values $name]
    }
    return $row
}

# min |A w - y| over w >= 0, by cyclic coordinate descent
proc cpu_calibrate::fit {rows targets} {
    set columns [llength [lindex $rows 0]]
    set weights [lrepeat $columns 0.0]
    set residual $targets
    for {set sweep 0} {$sweep < 20000} {incr sweep} {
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
        if {$moved < 1e-10} {
            break
        }
    }
    return $weights
}

proc cpu_calibrate::main {argv} {
    variable groups
    set run ""
    set constants ""
    set out ""
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -run {set run $value}
            -constants {set constants $value}
            -out {set out $value}
            default {error "unknown option $option"}
        }
    }
    if {$run eq "" || $constants eq "" || $out eq "" || ![llength $argv]} {
        error "usage: cpu_calibrate.tcl -run NAME -constants FILE -out FILE FOLDER..."
    }
    set names [list {*}[dict keys $groups] event nonzero_sparse nonzero_klu point run]
    set rows {}
    set targets {}
    set labels {}
    set raw {}
    set seen_types {}
    foreach folder $argv {
        foreach log [cpu_report::simulations_below $folder] {
            set parsed [cpu_report::parse_log $log]
            set seconds [dict get $parsed seconds]
            if {$seconds eq "" || $seconds <= 0} {
                error "$log: no CPU seconds"
            }
            set row [features $parsed $names]
            # relative error: each equation divided by its own seconds
            set scaled {}
            foreach value $row {
                lappend scaled [expr {$value / $seconds}]
            }
            lappend rows $scaled
            lappend targets 1.0
            lappend raw $row
            lappend labels [list $log $seconds]
            foreach type [dict keys [dict get $parsed inventory]] {
                if {$type ni $seen_types} {
                    lappend seen_types $type
                }
            }
        }
    }
    if {[llength $rows] < [llength $names]} {
        error "[llength $rows] runs for [llength $names] weights"
    }
    set weights [fit $rows $targets]

    # each run's counted seconds against its measured ones
    set worst 0.0
    foreach row $raw label $labels {
        lassign $label log seconds
        set counted 0.0
        foreach value $row weight $weights {
            set counted [expr {$counted + $value * $weight}]
        }
        set error [expr {($counted - $seconds) / $seconds * 100.0}]
        set worst [expr {max($worst, abs($error))}]
        puts [format "%-70s %9.1f %9.1f %+6.1f%%" $log $seconds $counted $error]
    }
    puts [format "worst fit error = %.1f%%" $worst]

    set handle [open $constants]
    set constant_text [read $handle]
    close $handle

    set handle [open $out w]
    puts $handle "# Weights of the counted CPU budget, in idle CPU seconds. Generated by"
    puts $handle "# scripts/cpu_calibrate.tcl from $run, with the steps outside ngspice"
    puts $handle "# from [file tail $constants]; do not edit by hand."
    puts $handle "set cpu_weights \[dict create\]"
    puts $handle "dict set cpu_weights budget 11000"
    foreach type [lsort $seen_types] {
        set group [group_of $type]
        puts $handle [format "dict set cpu_weights device %s %.6e" $type [lindex $weights [lsearch $names $group]]]
    }
    foreach solver {sparse klu} {
        puts $handle [format "dict set cpu_weights nonzero %s %.6e" $solver [lindex $weights [lsearch $names nonzero_$solver]]]
    }
    foreach name {point run} {
        puts $handle [format "dict set cpu_weights %s %.6e" $name [lindex $weights [lsearch $names $name]]]
    }
    puts $handle [string trim $constant_text]
    close $handle
    foreach name $names weight $weights {
        puts [format "%-14s %.6e" $name $weight]
    }
}

if {[catch {cpu_calibrate::main $argv} message]} {
    puts stderr "cpu_calibrate: $message"
    exit 1
}
