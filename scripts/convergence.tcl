#!/usr/bin/env tclsh
# Scores the whole circuit's transient convergence on the cases that stopped.
# A 'timestep too small' stop moves or clears when a load changes by 0.01 fF,
# so each case deck runs 21 times with its output load stepped by that much,
# and every run must complete.
#
# tclsh scripts/convergence.tcl ?-cases {cap50 convert res8 power sequence50 sequence64}? ?-steps LIST? ?-jobs N? ?-report?
# With -report it reads the run folders that are already there and runs nothing.
# -steps runs only the given steps again, and the summary still reads all 21.
#
# tclsh scripts/convergence.tcl -cases CASE -steps STEP -trace SECONDS
# runs one stopped variant again with every node of its log probed from
# SECONDS on, and writes each Newton iterate to iterates.txt in a folder
# beside it.

namespace eval convergence {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # case, deck and corner
    variable decks {
        cap50 {char/convergence_cap50.sp ss_1p08V_m40C}
        convert {char/convergence_convert.sp ss_1p08V_m40C}
        res8 {char/convergence_res8.sp tt_1p20V_27C}
        power {benches/power.sp tt_1p20V_27C}
        sequence50 {char/convergence_sequence50.sp tt_1p20V_27C}
        sequence64 {char/convergence_sequence64.sp tt_1p20V_27C}
    }
    variable first_step -10
    variable last_step 10
    variable running 0
}

# load of step k, 0.01 fF a step from 50 fF
proc convergence::load_of {step} {
    return [format %.2ff [expr {50 + $step * 0.01}]]
}

proc convergence::folder_of {work name step} {
    return [file join $work $name [format k%+03d $step]]
}

proc convergence::steps {} {
    variable first_step
    variable last_step
    set steps {}
    for {set step $first_step} {$step <= $last_step} {incr step} {
        lappend steps $step
    }
    return $steps
}

# case deck with its load parameter before .control
proc convergence::variant {text load} {
    set lines [split $text \n]
    set index [lsearch -regexp $lines {(?i)^\s*\.control\s*$}]
    if {$index < 0} {
        error "no .control line in the case deck"
    }
    return [join [linsert $lines $index ".param load_out=$load"] \n]
}

proc convergence::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc convergence::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# simulator options that run_deck.tcl writes into every run
proc convergence::options_of {root} {
    set configuration [read_file [file join $root signoff rcdc.toml]]
    if {![regexp -line {^options = "(.*)"$} $configuration -> options]} {
        error "no \[spice\] options in signoff/rcdc.toml"
    }
    return ".options $options"
}

# state of one finished run from its folder: stopped, failed or passed
proc convergence::classify {folder options} {
    set result [dict create state failed cpu "" reason ""]
    set status_path [file join $folder status.txt]
    set log_path [file join $folder run.log]
    if {![file exists $status_path]} {
        dict set result reason "no exit status"
        return $result
    }
    set status [string trim [read_file $status_path]]
    if {![regexp {^exit (\d+)$} $status -> code]} {
        dict set result reason "cannot read status '[lindex [split $status \n] 0]'"
        return $result
    }
    if {![file exists $log_path]} {
        dict set result reason "no ngspice log, exit $code"
        return $result
    }
    set log [read_file $log_path]
    set cpu_lines [regexp -all -line -inline {^cpu_s = ([0-9]+\.?[0-9]*)$} $log]
    if {[llength $cpu_lines] == 2} {
        dict set result cpu [lindex $cpu_lines 1]
    }
    # The options are read as each run starts, so an edit of them during the
    # target would mix two sets in one count.
    set deck_path [file join $folder run.sp]
    if {![file exists $deck_path]} {
        dict set result reason "no run.sp"
        return $result
    }
    set used [lsearch -inline -regexp [split [read_file $deck_path] \n] {^\.options }]
    if {$used ne $options} {
        set stop [expr {[regexp -nocase {timestep too small} $log] ? "stopped, " : ""}]
        dict set result reason "${stop}ran with '$used', not '$options'"
        return $result
    }
    if {[regexp -nocase -line {^.*timestep too small.*$} $log line]} {
        # model warnings may share the line, since ngspice does not end them
        regexp {doAnalyses:.*$} $line line
        dict set result state stopped
        dict set result reason [string trim $line]
        return $result
    }
    if {$code != 0} {
        dict set result reason "exit $code"
        return $result
    }
    if {[regexp -line {^(Error|ERROR).*$|^.*([Ff]atal|simulation\(s\) aborted).*$} $log line]} {
        dict set result reason "ngspice: [string trim $line]"
        return $result
    }
    if {[llength $cpu_lines] != 2} {
        dict set result reason "[expr {[llength $cpu_lines] / 2}] CPU lines, not one"
        dict set result cpu ""
        return $result
    }
    dict set result state passed
    return $result
}

# summary of the given cases' run folders, and whether all passed
proc convergence::summary {work names options} {
    set lines {}
    set totals [dict create stopped 0 failed 0 runs 0]
    set cpu_sum 0.0
    set without_cpu 0
    foreach name $names {
        set counts [dict create stopped 0 failed 0 passed 0]
        foreach step [steps] {
            set folder [folder_of $work $name $step]
            set result [classify $folder $options]
            set state [dict get $result state]
            set cpu [dict get $result cpu]
            dict incr counts $state
            if {$cpu eq ""} {
                incr without_cpu
                set cpu_text none
            } else {
                set cpu_sum [expr {$cpu_sum + $cpu}]
                set cpu_text $cpu
            }
            set line [format "%s %s load_out=%s %s cpu_s=%s" $name \
                [file tail $folder] [load_of $step] $state $cpu_text]
            if {[dict get $result reason] ne ""} {
                append line " ([dict get $result reason])"
            }
            lappend lines $line
        }
        set runs [llength [steps]]
        lappend lines "$name: [dict get $counts stopped] of $runs stopped"
        lappend lines "$name: [dict get $counts failed] of $runs failed"
        dict incr totals stopped [dict get $counts stopped]
        dict incr totals failed [dict get $counts failed]
        dict incr totals runs $runs
    }
    set runs [dict get $totals runs]
    lappend lines "convergence: [dict get $totals stopped] of $runs stopped"
    lappend lines "convergence: [dict get $totals failed] of $runs failed"
    set sum_line [format "cpu_s_sum = %.2f" $cpu_sum]
    if {$without_cpu} {
        append sum_line " ($without_cpu runs without a CPU line)"
    }
    lappend lines $sum_line
    set clean [expr {$runs > 0 && [dict get $totals stopped] == 0 && [dict get $totals failed] == 0}]
    return [list [join $lines \n] $clean]
}

# one run through run_deck.tcl, its output and exit status kept in its folder
proc convergence::start {work name deck_text step} {
    variable root
    variable decks
    variable running
    set corner [lindex [dict get $decks $name] 1]
    set folder [folder_of $work $name $step]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder $name.sp]
    if {[catch {write_file $deck [variant $deck_text [load_of $step]]} message]} {
        write_file [file join $folder run_deck.out] "cannot write the deck: $message\n"
        return
    }
    set command [list tclsh [file join $root scripts run_deck.tcl] $deck $corner $folder 2>@1]
    if {[catch {open |$command r} channel]} {
        write_file [file join $folder run_deck.out] "cannot start: $channel\n"
        return
    }
    fconfigure $channel -blocking 0
    set output [open [file join $folder run_deck.out] w]
    fileevent $channel readable [list convergence::collect $channel $output $folder]
    incr running
}

proc convergence::collect {channel output folder} {
    variable running
    puts -nonewline $output [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code [lindex $error_code 2]
        } else {
            # killed by a signal, or no status: no status file, so it fails
            puts $output "run_deck: $message"
            set code ""
        }
    }
    close $output
    if {$code ne ""} {
        write_file [file join $folder status.txt] "exit $code\n"
    }
    puts "[file tail [file dirname $folder]] [file tail $folder] done, exit [expr {$code eq "" ? "none" : $code}]"
    flush stdout
    incr running -1
}

proc convergence::run_all {work names jobs {chosen ""}} {
    variable root
    variable decks
    variable running
    if {$chosen eq ""} {
        set chosen [steps]
    }
    set queue {}
    foreach name $names {
        set text [read_file [file join $root [lindex [dict get $decks $name] 0]]]
        foreach step $chosen {
            lappend queue [list $name $text $step]
        }
    }
    while {[llength $queue] || $running > 0} {
        while {[llength $queue] && $running < $jobs} {
            start $work {*}[lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        if {$running > 0} {
            vwait ::convergence::running
        }
    }
}

# Newton iterates of a stopped run. ngspice prints only accepted points, so a
# Verilog-A probe without contributions reads 16 nodes at every evaluation and
# prints them through $debug. It adds no matrix entry, and the stop of
# cap50 k+05 came back at the same time step with it.
proc convergence::probe_source {} {
    set ports [lmap index [lsearch -all [lrepeat 16 x] x] {string cat p $index}]
    set values [join [lmap port $ports {string cat V( $port )}] ,]
    return [string map [list PORTS [join $ports ,] VALUES $values FORMAT [string repeat " %g" 16]] {`include "disciplines.vams"
module convergence_probe(PORTS);
  inout PORTS;
  electrical PORTS;
  parameter integer id = 0;
  parameter real start = 0;
  analog begin
    if ($abstime >= start)
      $debug("PROBE %d %.12eFORMAT", id, $abstime, VALUES);
  end
endmodule
}]
}

# node names of a run's initial transient solution, internal nodes left out
proc convergence::nodes_of_log {log} {
    set lines [split $log \n]
    set first [lsearch -regexp $lines {^Initial Transient Solution}]
    if {$first < 0} {
        error "no initial transient solution in the log"
    }
    set header [lsearch -start $first -regexp $lines {^----\s+-------}]
    if {$header < 0} {
        error "no node table in the log"
    }
    set nodes {}
    foreach line [lrange $lines [expr {$header + 1}] end] {
        if {[string trim $line] eq ""} {
            break
        }
        set name [lindex $line 0]
        if {[string first # $name] < 0} {
            lappend nodes $name
        }
    }
    if {![llength $nodes]} {
        error "no nodes in the log"
    }
    return $nodes
}

# deck with the probes on the given nodes and their module loaded first
proc convergence::traced {text nodes start osdi} {
    set lines [split $text \n]
    set index [lsearch -regexp $lines {(?i)^\s*\.control\s*$}]
    if {$index < 0} {
        error "no .control line in the case deck"
    }
    set cards {}
    set count [llength $nodes]
    for {set first 0; set id 0} {$first < $count} {incr first 16; incr id} {
        set group [lrange $nodes $first [expr {$first + 15}]]
        # a short last group repeats its last node
        while {[llength $group] < 16} {
            lappend group [lindex $group end]
        }
        lappend cards ".model convergence_probe$id convergence_probe id=$id start=$start"
        lappend cards "nconvergence_probe$id [join $group] convergence_probe$id"
    }
    set lines [linsert $lines [expr {$index + 1}] "pre_osdi $osdi"]
    return [join [linsert $lines $index {*}$cards] \n]
}

# one row a Newton iterate: time and every node, nan where a value is missing
# The probes print in load order, so an iterate ends when a probe comes again.
proc convergence::iterates {log count} {
    set groups [expr {($count + 15) / 16}]
    set rows {}
    set row [dict create]
    set time ""
    foreach line [split $log \n] {
        if {![regexp {PROBE (\d+) (\S+)(.*)$} $line -> id stamp rest]} {
            continue
        }
        if {[dict exists $row $id]} {
            lappend rows [list $time $row]
            set row [dict create]
        }
        set time $stamp
        set values {}
        foreach field [lrange [regexp -all -inline {\S+} $rest] 0 15] {
            if {[string is double -strict $field] && ![string match -nocase *nan* $field]} {
                lappend values $field
            } else {
                lappend values nan
            }
        }
        while {[llength $values] < 16} {
            lappend values nan
        }
        dict set row $id $values
    }
    if {[dict size $row]} {
        lappend rows [list $time $row]
    }
    set table {}
    foreach item $rows {
        lassign $item stamp row
        set values {}
        for {set id 0} {$id < $groups} {incr id} {
            if {[dict exists $row $id]} {
                lappend values {*}[dict get $row $id]
            } else {
                lappend values {*}[lrepeat 16 nan]
            }
        }
        lappend table [list $stamp [lrange $values 0 [expr {$count - 1}]]]
    }
    return $table
}

# the node farthest outside 0 V to the supply, a line an iterate
proc convergence::farthest {table nodes supply} {
    set lines {}
    set number 0
    foreach item $table {
        lassign $item stamp values
        set worst ""
        set distance -1
        set missing 0
        foreach name $nodes value $values {
            if {$value eq "nan"} {
                incr missing
                continue
            }
            set outside [expr {$value > $supply ? $value - $supply : ($value < 0 ? -$value : 0.0)}]
            if {$outside > $distance} {
                set distance $outside
                set worst "$name=$value"
            }
        }
        lappend lines [format "%d %s %s nan=%d" $number $stamp $worst $missing]
        incr number
    }
    return $lines
}

proc convergence::trace_run {work name step start} {
    variable root
    variable decks
    lassign [dict get $decks $name] deck_path corner
    set source [folder_of $work $name $step]
    if {![file exists [file join $source run.log]]} {
        error "no run.log in $source; run the step first"
    }
    set nodes [nodes_of_log [read_file [file join $source run.log]]]
    set folder "${source}_trace"
    file delete -force $folder
    file mkdir $folder
    set probe [file join $folder convergence_probe.va]
    write_file $probe [probe_source]
    exec openvaf $probe -o [file join $folder convergence_probe.osdi] 2>@1
    set text [variant [read_file [file join $root $deck_path]] [load_of $step]]
    set deck [file join $folder $name.sp]
    write_file $deck [traced $text $nodes $start [file join $folder convergence_probe.osdi]]
    # the run stops, so its exit status is not the point
    catch {exec tclsh [file join $root scripts run_deck.tcl] $deck $corner $folder >@ stdout 2>@1}
    set log [read_file [file join $folder run.log]]
    set table [iterates $log [llength $nodes]]
    if {![llength $table]} {
        error "no iterates in [file join $folder run.log]"
    }
    set handle [open [file join $folder iterates.txt] w]
    puts $handle "time [join $nodes]"
    foreach item $table {
        puts $handle "[lindex $item 0] [join [lindex $item 1]]"
    }
    close $handle
    regexp -line {^\.param vdd=(\S+)} [read_file [file join $folder run.sp]] -> supply
    set lines [farthest $table $nodes $supply]
    write_file [file join $folder farthest.txt] "[join $lines \n]\n"
    return $folder
}

proc convergence::main {arguments} {
    variable root
    variable decks
    set names [dict keys $decks]
    set jobs 4
    set chosen [steps]
    set report 0
    set trace ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -cases {
                set arguments [lassign $arguments names]
            }
            -jobs {
                set arguments [lassign $arguments jobs]
            }
            -steps {
                set arguments [lassign $arguments chosen]
            }
            -report {
                set report 1
            }
            -trace {
                set arguments [lassign $arguments trace]
            }
            default {
                error "unknown option '$option'; usage: convergence.tcl ?-cases LIST? ?-steps LIST? ?-jobs N? ?-report? ?-trace SECONDS?"
            }
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs takes a positive count, not '$jobs'"
    }
    if {![llength $names]} {
        error "no cases given"
    }
    if {![llength $chosen]} {
        error "no steps given"
    }
    foreach step $chosen {
        if {![string is integer -strict $step] || $step ni [steps]} {
            error "step '$step' is not one of [steps]"
        }
    }
    foreach name $names {
        if {![dict exists $decks $name]} {
            error "unknown case '$name'; known: [dict keys $decks]"
        }
    }
    set work [file join $root build convergence]
    file mkdir $work
    if {$trace ne ""} {
        if {![string is double -strict $trace]} {
            error "-trace takes a time in seconds, not '$trace'"
        }
        if {[llength $names] != 1 || [llength $chosen] != 1} {
            error "-trace takes one case and one step"
        }
        set folder [trace_run $work [lindex $names 0] [lindex $chosen 0] $trace]
        puts "iterates in [file join $folder iterates.txt], farthest nodes in [file join $folder farthest.txt]"
        return 1
    }
    set start [clock milliseconds]
    if {!$report} {
        run_all $work $names $jobs $chosen
    }
    lassign [summary $work $names [options_of $root]] text clean
    if {!$report} {
        append text [format "\nwall_s = %.0f" [expr {([clock milliseconds] - $start) / 1000.0}]]
    }
    puts $text
    write_file [file join $work summary.txt] "$text\n"
    return $clean
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {convergence::main $argv} clean]} {
        puts stderr "convergence: $clean"
        exit 2
    }
    exit [expr {$clean ? 0 : 1}]
}
