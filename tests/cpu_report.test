package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests cpu_report]
set weights [file join $root tests cases cpu_weights.tcl]
file delete -force $work

# the lines that benches/include/counts.spice makes ngspice print
proc counts {iterations points nonzeros {fill 0} {total 0}} {
    return [join [list \
        "Total iterations = $iterations" "" \
        "Transient iterations = $iterations" "" \
        "Transient timepoints = $points" "" \
        "Circuit Equations = 100" "" \
        "Circuit original non-zeroes = $nonzeros" "" \
        "Circuit fill-in non-zeroes = $fill" "" \
        "Circuit total non-zeroes = $total"] \n]
}

proc inventory {mos {capacitors 0}} {
    set lines [list "Circuit Inventory" ""]
    if {$capacitors} {
        lappend lines "Capacitor: $capacitors"
    }
    lappend lines "PSP103VA: $mos" ""
    return [join $lines \n]
}

# a configuration's run folder, with each NAME.log beside its NAME.sp
proc folder {name logs} {
    set base [file join $::work $name]
    file delete -force $base
    foreach {run text} $logs {
        file mkdir [file join $base [file dirname $run]]
        set handle [open [file join $base $run.log] w]
        puts $handle $text
        close $handle
        close [open [file join $base $run.sp] w]
    }
    return $base
}

proc report {args} {
    set status [catch {exec tclsh [file join $::root scripts cpu_report.tcl] -weights $::weights {*}$args 2>@1} output]
    return [list $status $output]
}

proc total {output} {
    regexp -line {^counted_total = (.*)$} $output -> value
    return $value
}

# 1 for the run, 1000 iterations of 10 MOS (0.01) and 1000 non-zeros
# (0.001), and 500 points (0.5)
set one_run "Using SPARSE 1.3 as Direct Linear Solver\n[counts 1000 500 1000]\n[inventory 10]\ncpu_s = 12.0"

test known_charge {one run and the configuration's checks add up to the known charge} -body {
    set base [folder first [list spec/power/tt/run $one_run]]
    lassign [report $base] status output
    list $status [total $output]
} -result {0 14.5}

test devices_double {a run that loads twice the devices costs more at the same iteration count} -body {
    set doubled "Using SPARSE 1.3 as Direct Linear Solver\n[counts 1000 500 1000]\n[inventory 20]\ncpu_s = 12.0"
    set base [folder second [list spec/power/tt/run $doubled]]
    lassign [report $base] status output
    # 3 for the checks, 1 + 1000 * (0.02 + 0.001) + 0.5 for the run
    list $status [total $output]
} -result {0 25.5}

test klu_total {under KLU the total non-zeros are read, and weighed as KLU's} -body {
    set text "Using KLU as Direct Linear Solver\n[counts 1000 500 1000 0 2000]\n[inventory 10]\ncpu_s = 10.0"
    set base [folder first [list spec/power/tt/run $text]]
    lassign [report $base] status output
    list $status [total $output]
} -result {0 14.5}

test same_load {a second analysis on the same load is charged its difference, one after a reset in full} -body {
    set text [join [list "Using SPARSE 1.3 as Direct Linear Solver" \
        [counts 1000 500 1000] [counts 3000 1500 1000] \
        "Reset re-loads circuit * deck" [counts 1000 500 1000] [inventory 10] "cpu_s = 30"] \n]
    set base [folder first [list spec/cap/tt/run $text]]
    lassign [report $base] status output
    # 1 + (1000 + 2000 + 1000) * 0.011 + (500 + 1000 + 500) * 0.001, and 2
    list $status [total $output]
} -result {0 49.0}

test no_statistics {a log without the simulator's counts fails} -body {
    set base [folder first [list spec/power/tt/run "Using SPARSE 1.3 as Direct Linear Solver\n[inventory 10]\ncpu_s = 12.0"]]
    lassign [report $base] status output
    list $status [string match "*no simulator counts*" $output]
} -result {1 1}

test no_inventory {a log without the device inventory fails} -body {
    set base [folder first [list spec/power/tt/run "Using SPARSE 1.3 as Direct Linear Solver\n[counts 1000 500 1000]\ncpu_s = 12.0"]]
    lindex [report $base] 0
} -result 1

test unparsed_count {a count line that is not a number fails} -body {
    set text [string map {"Total iterations = 1000" "Total iterations = many"} $one_run]
    set base [folder first [list spec/power/tt/run $text]]
    lassign [report $base] status output
    list $status [string match "*unparsed count line*" $output]
} -result {1 1}

test unparsed_inventory {an inventory line that is not a count fails} -body {
    set text [string map {"PSP103VA: 10" "PSP103VA: ten"} $one_run]
    set base [folder first [list spec/power/tt/run $text]]
    lindex [report $base] 0
} -result 1

test zero_nonzeros {a transient whose matrix reads no non-zeros fails} -body {
    set text "Using SPARSE 1.3 as Direct Linear Solver\n[counts 1000 500 0]\n[inventory 10]\ncpu_s = 12.0"
    set base [folder first [list spec/power/tt/run $text]]
    lassign [report $base] status output
    list $status [string match "*0 non-zeros*" $output]
} -result {1 1}

test unknown_device {a device type with no weight fails} -body {
    set text [string map {"PSP103VA: 10" "PSP103VA: 10\nBJT: 4"} $one_run]
    set base [folder first [list spec/power/tt/run $text]]
    lindex [report $base] 0
} -result 1

test no_solver {a log that names no solver fails} -body {
    set text [string map {"Using SPARSE 1.3 as Direct Linear Solver" ""} $one_run]
    set base [folder first [list spec/power/tt/run $text]]
    lindex [report $base] 0
} -result 1

test missing_folder {a run folder that is not there fails} -body {
    set base [folder first [list spec/power/tt/run $one_run]]
    lassign [report $base [file join $work second_missing]] status output
    list $status [string match "*no run folder*" $output]
} -result {1 1}

test empty_folder {a run folder with no simulation fails} -body {
    file delete -force [file join $work second]
    file mkdir [file join $work second]
    lindex [report [file join $work second]] 0
} -result 1

test unknown_configuration {a configuration with no calibrated checks fails} -body {
    set base [folder third [list spec/power/tt/run $one_run]]
    lindex [report $base] 0
} -result 1

test over_budget {a counted total over the budget fails} -body {
    set base [folder first [list spec/power/tt/run $one_run]]
    lindex [report -budget 14 $base] 0
} -result 1

test steps {a step outside ngspice is charged its calibrated seconds, an unknown one fails} -body {
    set base [folder first [list spec/power/tt/run $one_run]]
    lassign [report -steps build $base] status output
    list $status [total $output] [lindex [report -steps lint $base] 0]
} -result {0 22.5 1}

test command_bench {a command bench is charged its own runs and its calibrated rest} -body {
    set base [folder first [list spec/model/tt/static $one_run]]
    set handle [open [file join $base spec model tt command.log] w]
    puts $handle "period_error_pct = 0.1\ncpu_s = 40.5"
    close $handle
    lassign [report $base] status output
    list $status [total $output]
} -result {0 16.0}

test unknown_command {a command bench with no calibrated cost fails} -body {
    set base [folder first [list spec/power/tt/run $one_run]]
    file mkdir [file join $base spec logic tt]
    set handle [open [file join $base spec logic tt command.log] w]
    puts $handle "failures = 0\ncpu_s = 4"
    close $handle
    lindex [report $base] 0
} -result 1

test fault_command {a planted fault's own test is charged its calibrated cost, an unknown one fails} -body {
    set base [folder first [list spec/power/tt/run $one_run]]
    file mkdir [file join $base faults slip_test]
    set handle [open [file join $base faults slip_test command.log] w]
    puts $handle "trip_ratio = 0.8\ncpu_s = 20"
    close $handle
    lassign [report $base] status output
    file mkdir [file join $base faults other_slip]
    close [open [file join $base faults other_slip command.log] w]
    list $status [total $output] [lindex [report $base] 0]
} -result {0 54.5 1}

test signoff_log {a log with no deck beside it is no simulation} -body {
    set base [folder first [list spec/power/tt/run $one_run]]
    file mkdir [file join $base faults slip]
    set handle [open [file join $base faults slip run.log] w]
    puts $handle "SIGNOFF FAIL"
    close $handle
    lassign [report $base] status output
    list $status [total $output]
} -result {0 14.5}

test no_folder {no folder at all fails} -body {
    lindex [report] 0
} -result 1

cleanupTests
