package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts convergence.tcl]

set work [file join $root build tests convergence]
file delete -force $work
file mkdir $work

set options ".options method=gear reltol=1e-4"

# a run folder with a given status and log; "" leaves the file out
proc run_folder {name status log {options ""}} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    if {$options eq ""} {
        set options $::options
    }
    convergence::write_file [file join $folder run.sp] "* title\n* ss_1p08V_m40C\n$options\n.end\n"
    if {$status ne ""} {
        convergence::write_file [file join $folder status.txt] "$status\n"
    }
    if {$log ne ""} {
        convergence::write_file [file join $folder run.log] $log
    }
    return $folder
}

proc state_of {folder} {
    set result [convergence::classify $folder $::options]
    return [list [dict get $result state] [dict get $result cpu]]
}

set clean_log "Note: Simulation executed from .control section\ncpu_s = 281.30\n"
set stop_log "doAnalyses: TRAN:  Timestep too small; time = 3.1204e-05, timestep = 1.25e-19: trouble with node \"xdut.x1.net3\"\n\ntran simulation(s) aborted\ncpu_s = 150.10\n"

test load_steps {load steps of 0.01 fF about 50 fF, both signs} -body {
    list [convergence::load_of -5] [convergence::load_of 0] [convergence::load_of 10]
} -result {49.95f 50.00f 50.10f}

test folder_names {one folder a step, sign kept} -body {
    lmap step {-10 0 7} {file tail [convergence::folder_of $work cap50 $step]}
} -result {k-10 k+00 k+07}

test step_count {21 steps from -10 to 10} -body {
    set steps [convergence::steps]
    list [llength $steps] [lindex $steps 0] [lindex $steps end]
} -result {21 -10 10}

test variant_before_control {the load line comes after the includes, before .control} -body {
    set deck "* title\n.include benches/include/macro.spice\n\n.control\ntran 1n 1u\n.endc\n.end"
    lrange [split [convergence::variant $deck 49.95f] \n] 1 4
} -result {{.include benches/include/macro.spice} {} {.param load_out=49.95f} .control}

test variant_without_control {a deck without .control fails} -body {
    convergence::variant "* title\n.end" 50.00f
} -returnCodes error -match glob -result {no .control line*}

test passed_run {exit 0 and one CPU line pass} -body {
    state_of [run_folder passed "exit 0" $clean_log]
} -result {passed 281.30}

test stopped_run {a stop counts as stopped, with its CPU seconds} -body {
    state_of [run_folder stopped "exit 1" $stop_log]
} -result {stopped 150.10}

test stopped_any_case {lower case, exit 0 and no CPU line still stopped} -body {
    state_of [run_folder stopped_lower "exit 0" "Error: timestep too small at 3e-05\n"]
} -result {stopped {}}

test failed_exit {a non-zero exit without a stop fails} -body {
    state_of [run_folder failed_exit "exit 1" $clean_log]
} -result {failed 281.30}

test failed_error_line {an ngspice error with exit 0 fails} -body {
    state_of [run_folder failed_error "exit 0" "Error: unknown subckt: xdut\n$clean_log"]
} -result {failed 281.30}

test failed_aborted {an aborted simulation fails} -body {
    state_of [run_folder failed_aborted "exit 0" "tran simulation(s) aborted\n$clean_log"]
} -result {failed 281.30}

test failed_no_cpu {a clean log without a CPU line fails} -body {
    state_of [run_folder failed_no_cpu "exit 0" "Note: Simulation executed from .control section\n"]
} -result {failed {}}

test failed_garbled_cpu {a CPU line that is not a number fails} -body {
    state_of [run_folder failed_garbled_cpu "exit 0" "cpu_s = 2x1.3\n"]
} -result {failed {}}

test failed_two_cpu {two CPU lines fail} -body {
    state_of [run_folder failed_two_cpu "exit 0" "cpu_s = 1.00\ncpu_s = 2.00\n"]
} -result {failed {}}

test failed_no_status {a run without an exit status fails} -body {
    state_of [run_folder failed_no_status "" $clean_log]
} -result {failed {}}

test failed_garbled_status {an unreadable exit status fails} -body {
    state_of [run_folder failed_garbled_status "exit zero" $clean_log]
} -result {failed {}}

test failed_no_log {a run without a log fails} -body {
    state_of [run_folder failed_no_log "exit 0" ""]
} -result {failed {}}

test failed_other_options {a clean run with other options fails} -body {
    state_of [run_folder other_options "exit 0" $clean_log ".options method=gear reltol=1e-3"]
} -result {failed 281.30}

test failed_other_options_stopped {a stop with other options fails, and says it stopped} -body {
    set result [convergence::classify [run_folder other_stopped "exit 1" $stop_log ".options method=gear reltol=1e-3"] $options]
    list [dict get $result state] [dict get $result reason]
} -match glob -result {failed {stopped, ran with '.options method=gear reltol=1e-3', not*}}

test failed_no_deck {a run without its run.sp fails} -body {
    set folder [run_folder no_deck "exit 0" $clean_log]
    file delete [file join $folder run.sp]
    state_of $folder
} -result {failed 281.30}

test stop_reason_trimmed {a model warning on the stop's line is left out of the reason} -body {
    set log "OSDI(debug) n.x1: WARNING: V(i2,c) voltage is greater than specified bydoAnalyses: TRAN:  Timestep too small; time = 1.9e-05\n"
    dict get [convergence::classify [run_folder warned "exit 1" $log] $options] reason
} -result {doAnalyses: TRAN:  Timestep too small; time = 1.9e-05}

test options_of_project {the project's options as run_deck.tcl writes them} -body {
    string match {.options method=gear *} [convergence::options_of $root]
} -result 1

test options_missing {a configuration without options fails} -body {
    convergence::options_of [file join $work nowhere]
} -returnCodes error -match glob -result {couldn't open*}

# 21 folders of one case, two of them broken
proc fill_case {case stopped failed} {
    foreach step [convergence::steps] {
        set folder [convergence::folder_of $::work $case $step]
        file delete -force $folder
        file mkdir $folder
        set status "exit 0"
        set log $::clean_log
        if {$step == $stopped} {
            set status "exit 1"
            set log $::stop_log
        } elseif {$step == $failed} {
            set status "exit 1"
        }
        convergence::write_file [file join $folder status.txt] "$status\n"
        convergence::write_file [file join $folder run.log] $log
        convergence::write_file [file join $folder run.sp] "* title\n$::options\n.end\n"
    }
}

test summary_counts {one stop and one failure counted apart, CPU summed} -body {
    fill_case cap50 -3 8
    fill_case convert 99 99
    lassign [convergence::summary $work {cap50 convert} $options] text clean
    list $clean [lsearch -all -inline -regexp [split $text \n] {^(cap50|convert|convergence): |^cpu_s_sum}]
} -result {0 {{cap50: 1 of 21 stopped} {cap50: 1 of 21 failed} {convert: 0 of 21 stopped} {convert: 0 of 21 failed} {convergence: 1 of 42 stopped} {convergence: 1 of 42 failed} {cpu_s_sum = 11683.40}}}

test summary_stop_line {the stopped run's line names its step and load} -body {
    lassign [convergence::summary $work cap50 $options] text clean
    lsearch -inline -regexp [split $text \n] {stopped cpu_s}
} -match glob -result {cap50 k-03 load_out=49.97f stopped cpu_s=150.10 (*Timestep too small*}

test summary_clean {all runs passed} -body {
    fill_case convert 99 99
    lindex [convergence::summary $work convert $options] 1
} -result 1

test summary_missing {a case that never ran fails every run} -body {
    lassign [convergence::summary $work missing $options] text clean
    list $clean [lsearch -inline [split $text \n] {missing: * failed}]
} -result {0 {missing: 21 of 21 failed}}

# run_deck.tcl stand-ins under a made-up project folder
proc fake_root {name body} {
    set folder [file join $::work $name]
    file mkdir [file join $folder scripts] [file join $folder char]
    foreach deck [glob [file join $::root char convergence_*.sp]] {
        file copy -force $deck [file join $folder char]
    }
    if {$body ne ""} {
        convergence::write_file [file join $folder scripts run_deck.tcl] $body
    }
    return $folder
}

test run_passes {runs through the pipe, two at a time, all pass} -setup {
    set saved $convergence::root
    set convergence::root [fake_root good {
        lassign $argv deck corner folder
        set handle [open [file join $folder run.sp] w]
        puts $handle "* title\n.options method=gear reltol=1e-4\n.end"
        close $handle
        set handle [open [file join $folder run.log] w]
        puts $handle "$corner [file tail $deck]\ncpu_s = 2.50"
        close $handle
        puts "ran $deck"
    }]
} -body {
    set output [file join $work good_runs]
    convergence::run_all $output {cap50} 2
    lassign [convergence::summary $output cap50 $options] text clean
    list $clean [lsearch -inline [split $text \n] cpu_s_sum*] \
        [convergence::read_file [file join $output cap50 k+00 run.log]]
} -cleanup {
    set convergence::root $saved
} -output * -match glob -result {1 {cpu_s_sum = 52.50} {ss_1p08V_m40C cap50.sp
cpu_s = 2.50
}}

test run_cannot_start {a run script that is not there fails every run} -setup {
    set saved $convergence::root
    set convergence::root [fake_root absent ""]
} -body {
    set output [file join $work absent_runs]
    convergence::run_all $output {convert} 4
    lassign [convergence::summary $output convert $options] text clean
    list $clean [lsearch -inline [split $text \n] {convert: * failed}]
} -cleanup {
    set convergence::root $saved
} -output * -match glob -result {0 {convert: 21 of 21 failed}}

test run_crash {a run script that dies fails, even with a clean log} -setup {
    set saved $convergence::root
    set convergence::root [fake_root crash {
        lassign $argv deck corner folder
        set handle [open [file join $folder run.sp] w]
        puts $handle "* title\n.options method=gear reltol=1e-4\n.end"
        close $handle
        set handle [open [file join $folder run.log] w]
        puts $handle "cpu_s = 2.50"
        close $handle
        error "crashed"
    }]
} -body {
    set output [file join $work crash_runs]
    convergence::run_all $output {cap50} 3
    lassign [convergence::summary $output cap50 $options] text clean
    list $clean [lsearch -inline [split $text \n] {cap50: * failed}]
} -cleanup {
    set convergence::root $saved
} -output * -match glob -result {0 {cap50: 21 of 21 failed}}

test run_chosen_steps {only the chosen steps run again} -setup {
    set saved $convergence::root
    set convergence::root [file join $work good]
} -body {
    set output [file join $work good_runs]
    file delete -force [file join $output cap50 k+03] [file join $output cap50 k-04]
    convergence::write_file [file join $output cap50 k+05 status.txt] "exit 1\n"
    convergence::run_all $output {cap50} 2 {3 -4}
    lassign [convergence::summary $output cap50 $options] text clean
    list [lsearch -inline [split $text \n] {cap50: * failed}] \
        [file exists [file join $output cap50 k+03 run.log]] \
        [file exists [file join $output cap50 k-04 run.log]]
} -cleanup {
    set convergence::root $saved
} -output * -match glob -result {{cap50: 1 of 21 failed} 1 1}

test bad_step {a step outside -10 to 10 is refused} -body {
    convergence::main {-steps {3 11} -report}
} -returnCodes error -match glob -result {step '11' is not*}

test bad_jobs {a job count of zero is refused} -body {
    convergence::main {-jobs 0 -report}
} -returnCodes error -match glob -result {-jobs takes*}

test bad_case {an unknown case is refused} -body {
    convergence::main {-cases {cap5} -report}
} -returnCodes error -match glob -result {unknown case 'cap5'*}

# traces of a stopped run
set node_log "Initial Transient Solution\n--------------------------\n\nNode                                   Voltage\n----                                   -------\navdd                                      1.08\nxdut.x1.out                         0.5\nxdut.x1.d1#internal                 0.4\nv1#branch                       -1e-09\n\ndoAnalyses: TRAN:  Timestep too small\n"

test trace_nodes {node names of the initial solution, internal and branch rows left out} -body {
    convergence::nodes_of_log $node_log
} -result {avdd xdut.x1.out}

test trace_nodes_missing {a log without the initial solution fails} -body {
    convergence::nodes_of_log "Error: no such deck\n"
} -returnCodes error -match glob -result {no initial transient solution*}

test trace_deck {probes before .control, the module loaded before the netlist} -body {
    set nodes [lmap index [lsearch -all [lrepeat 17 x] x] {string cat n $index}]
    set lines [split [convergence::traced "* title\n.include x\n.control\ntran 1n 1u\n.endc\n.end" $nodes 2e-5 /tmp/probe.osdi] \n]
    list [llength [lsearch -all $lines {.model convergence_probe*}]] \
        [lindex [lsearch -inline $lines {nconvergence_probe1 *}] end-1] \
        [lsearch -inline $lines {.model convergence_probe1 *}] \
        [lrange $lines end-4 end-3]
} -result {2 n16 {.model convergence_probe1 convergence_probe id=1 start=2e-5} {.control {pre_osdi /tmp/probe.osdi}}}

test trace_probe_ports {the probe module has sixteen ports} -body {
    regexp {module convergence_probe\(([^)]*)\)} [convergence::probe_source] -> ports
    llength [split $ports ,]
} -result 16

set probe_log "OSDI(debug) n: PROBE 1 1.0e-06 17 1.2 -nan -nan -nan -nan -nan -nan -nan -nan -nan -nan -nan -nan -nan -nan\nOSDI(debug) n: PROBE 0 1.0e-06 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16\nOSDI(debug) n: PROBE 1 2.0e-06 -nan 0.5\nOSDI(debug) n: PROBE 0 2.0e-06 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 -ndoAnalyses: TRAN:  Timestep too small\n"

test trace_iterates {one row an iterate in load order, nan for a missing or garbled value} -body {
    set table [convergence::iterates $probe_log 18]
    list [llength $table] [lrange [lindex $table 0 1] 15 17] [lindex $table 1 0] [lrange [lindex $table 1 1] 14 17]
} -result {2 {16 17 1.2} 2.0e-06 {0.5 nan nan 0.5}}

test trace_farthest {the node farthest outside the supply, and the nan count} -body {
    set table [convergence::iterates $probe_log 18]
    convergence::farthest $table [lmap index [lsearch -all [lrepeat 18 x] x] {string cat n $index}] 1.08
} -result {{0 1.0e-06 n16=17 nan=0} {1 2.0e-06 n0=0.5 nan=2}}

test trace_one_step {a trace takes one case and one step} -body {
    convergence::main {-cases {cap50 convert} -steps 5 -trace 2e-5}
} -returnCodes error -match glob -result {-trace takes one case and one step}

test trace_time {a trace takes a time} -body {
    convergence::main {-cases cap50 -steps 5 -trace soon}
} -returnCodes error -match glob -result {-trace takes a time*}

cleanupTests
