#!/usr/bin/env tclsh
# CPU seconds of every simulation and command bench in the sign-off's
# folders, and their sum against the budget. Usage: tclsh scripts/cpu_report.tcl ?-budget S? FOLDER...

set budget 12000
if {[lindex $argv 0] eq "-budget"} {
    set argv [lassign $argv -> budget]
}
set folders $argv
if {![llength $folders]} {
    puts stderr "usage: cpu_report.tcl ?-budget S? FOLDER..."
    exit 2
}

# ngspice logs at any depth: a run.log beside its run.sp, since signoff's
# own logs (a fault's copy of the run) share the name. A command bench's
# command.log counts its children too, so its folder is not searched further.
proc logs_below {folder} {
    if {[file exists [file join $folder command.log]]} {
        return [list [file join $folder command.log]]
    }
    set found {}
    if {[file exists [file join $folder run.sp]]} {
        set found [glob -nocomplain -types f -directory $folder run.log]
    }
    foreach child [glob -nocomplain -types d -directory $folder *] {
        lappend found {*}[logs_below $child]
    }
    return $found
}

set total 0.0
set missing 0
foreach folder $folders {
    set logs [lsort [logs_below $folder]]
    if {![llength $logs]} {
        puts stderr "cpu_report: no simulation below $folder"
        exit 1
    }
    foreach log $logs {
        set handle [open $log]
        set text [read $handle]
        close $handle
        set run [file join [file tail $folder] [file dirname [string range $log [string length $folder/] end]]]
        set seconds [lindex [regexp -all -inline -line {^cpu_s = ([0-9.]+)$} $text] end]
        if {$seconds eq ""} {
            # a run that stopped before its CPU line still cost CPU: say so
            puts [format "%-60s no CPU figure" $run]
            incr missing
            continue
        }
        puts [format "%-60s %9.1f" $run $seconds]
        set total [expr {$total + $seconds}]
    }
}
puts [format "cpu_s_total = %.1f" $total]
puts [format "cpu_s_budget = %d" $budget]
if {$missing} {
    puts "cpu_report: $missing runs printed no CPU figure, so the sum is short"
    exit 1
}
if {$total > $budget} {
    puts "cpu_report: over the budget"
    exit 1
}
