# The logic's stock ORFS flow and its timing on the routed parasitics

source [file join [file dirname [info script]] .. scripts cpu_children.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
# work folder: SIGNOFF_DIR, the argument, or build/flow
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} elseif {$argc > 0} {
    set work [file normalize [lindex $argv 0]]
} else {
    set work [file join $root build flow]
}
file mkdir $work
# Yosys keeps its history under XDG_STATE_HOME
set env(XDG_STATE_HOME) [file join $work state]
set cores [expr {[info exists env(FLOW_CORES)] ? $env(FLOW_CORES) : 2}]

proc fail {message} {
    puts "flow: $message"
    puts "cpu_s = [cpu_seconds_with_children]"
    exit 1
}

# Runs a command with its output in LOG, and fails the run with the log's tail.
proc run {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        set handle [open $log]
        set lines [split [string trimright [read $handle]] "\n"]
        close $handle
        puts [join [lrange $lines end-30 end] "\n"]
        fail "[lindex $args 0] failed, see $log"
    }
}

# stock flow to detailed routing
if {![info exists env(FLOW_HOME)]} { fail "FLOW_HOME is not set" }
run [file join $work orfs.log] make -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
    NUM_CORES=$cores route

# the flow's own paths, named by the design in config.mk
set handle [open [file join $root flow config.mk]]
set config [read $handle]
close $handle
if {![regexp -line {^export DESIGN_NAME = (\S+)$} $config -> design]} { fail "no DESIGN_NAME in flow/config.mk" }
set results [file join $work results ihp-sg13g2 $design base]
set reports [file join $work reports ihp-sg13g2 $design base]
set odb [file join $results 5_route.odb]
if {![file exists $odb]} { fail "no routed database $odb" }

# violations from the detailed router's report
set drc [file join $reports 5_route_drc.rpt]
if {![file exists $drc]} { fail "no detailed-routing report $drc" }
set handle [open $drc]
set violations [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle

# timing, one corner loaded a session
set env(FLOW_ODB) $odb
set env(FLOW_SDC) [file join $root flow constraint.sdc]
set env(FLOW_WORK) $work
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set env(FLOW_RCX_RULES) [file join $platform rcx_patterns.rules]
array set liberty [list \
    slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]]
set setup {}
set hold {}
foreach corner {slow fast} {
    set env(FLOW_CORNER) $corner
    set env(FLOW_LIBERTY) $liberty($corner)
    set log [file join $work sta_$corner.log]
    run $log openroad -no_init -no_splash -threads 1 -exit [file join $root flow sta.tcl]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![regexp -line {^setup_slack_ns = (\S+)$} $text -> value] || ![string is double -strict $value]} {
        fail "no setup slack in $log"
    }
    lappend setup $value
    if {![regexp -line {^hold_slack_ns = (\S+)$} $text -> value] || ![string is double -strict $value]} {
        fail "no hold slack in $log"
    }
    lappend hold $value
    if {[regexp -line {^cells: (.*)$} $text -> cells]} { set summary $cells }
    puts "$corner: setup [lindex $setup end] ns, hold [lindex $hold end] ns"
}
if {[info exists summary]} { puts "$design: $summary" }

puts "setup_slack_ns = [format %.3f [tcl::mathfunc::min {*}$setup]]"
puts "hold_slack_ns = [format %.3f [tcl::mathfunc::min {*}$hold]]"
puts "violations = $violations"
puts "cpu_s = [cpu_seconds_with_children]"
