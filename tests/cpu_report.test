package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests cpu_report]
file delete -force $work

# run folders with the given run.log texts, each beside its deck
proc folder {name logs} {
    set base [file join $::work $name]
    foreach {run text} $logs {
        file mkdir [file join $base $run]
        set handle [open [file join $base $run run.log] w]
        puts $handle $text
        close $handle
        close [open [file join $base $run run.sp] w]
    }
    return $base
}

proc report {args} {
    set status [catch {exec tclsh [file join $::root scripts cpu_report.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

test sum_of_runs {two runs at two depths add up} -body {
    set base [folder sum {spec/power/tt "iavdd_ua = 74.4\ncpu_s = 77.25" spec/cap/ss_sample_1 "cpu_s = 1.00\ncpu_s = 300.50"}]
    lassign [report $base] status output
    list $status [regexp -line -inline {^cpu_s_total = .*$} $output]
} -result {0 {{cpu_s_total = 377.8}}}

test over_budget {a sum over the budget fails} -body {
    set base [folder over {spec/convert/tt "cpu_s = 900"}]
    lindex [report -budget 800 $base] 0
} -result 1

test missing_figure {a run without its CPU line fails} -body {
    set base [folder missing {spec/power/tt "cpu_s = 10" spec/sleep/ff "Timestep too small"}]
    lassign [report $base] status output
    list $status [string match "*no CPU figure*" $output]
} -result {1 1}

test garbled_figure {a CPU line that is not a number is no figure} -body {
    set base [folder garbled {spec/power/tt "cpu_s = ten"}]
    lindex [report $base] 0
} -result 1

test tool_log {a log without a deck beside it is no simulation} -body {
    set base [folder tool {faults/slip/run/spec/sleep/ff "cpu_s = 11.0"}]
    set handle [open [file join $base faults slip run.log] w]
    puts $handle "SIGNOFF FAIL"
    close $handle
    lassign [report $base] status output
    list $status [regexp -line -inline {^cpu_s_total = .*$} $output]
} -result {0 {{cpu_s_total = 11.0}}}

test command_bench {a command bench's log counts, and its own runs below it do not} -body {
    set base [folder command {spec/convert/tt "cpu_s = 100"}]
    set bench [file join $base spec model tt]
    file mkdir [file join $bench characterise]
    set handle [open [file join $bench command.log] w]
    puts $handle "period_error_pct = 0.1\ncpu_s = 40.5"
    close $handle
    set handle [open [file join $bench characterise run.log] w]
    puts $handle "cpu_s = 30"
    close $handle
    close [open [file join $bench characterise run.sp] w]
    lassign [report $base] status output
    list $status [regexp -line -inline {^cpu_s_total = .*$} $output]
} -result {0 {{cpu_s_total = 140.5}}}

test command_bench_missing {a command bench without its CPU line fails} -body {
    set base [folder command_missing {spec/convert/tt "cpu_s = 100"}]
    file mkdir [file join $base spec logic tt]
    set handle [open [file join $base spec logic tt command.log] w]
    puts $handle "failures = 0"
    close $handle
    lindex [report $base] 0
} -result 1

test two_folders {the runs of two configurations add up} -body {
    set first [folder first {spec/convert/tt "cpu_s = 900.5"}]
    set second [folder second {spec/cint_value/ss "cpu_s = 0.5"}]
    lassign [report $first $second] status output
    list $status [regexp -line -inline {^cpu_s_total = .*$} $output]
} -result {0 {{cpu_s_total = 901.0}}}

test one_folder_empty {a second folder with no runs fails} -body {
    set first [folder full {spec/convert/tt "cpu_s = 9"}]
    file mkdir [file join $work hollow]
    lindex [report $first [file join $work hollow]] 0
} -result 1

test no_folder {no folder at all fails} -body {
    lindex [report] 0
} -result 1

test no_runs {a folder with no runs fails} -body {
    file mkdir [file join $work empty]
    lindex [report [file join $work empty]] 0
} -result 1

cleanupTests
