#!/usr/bin/env tclsh
# Logic bench of the converter: the sequencer and counter around the
# real-number model, then the reset test, both in Icarus.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts cpu_children.tcl]

# the model's characterised parameters at this corner
if {[info exists ::env(SIGNOFF_CORNER)]} {
    set corner $::env(SIGNOFF_CORNER)
} else {
    set corner tt_1p20V_27C
}
set model [file join $root rtl model rcdc_model.sv]
set params [file join $root rtl model $corner.params]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set rundir $::env(SIGNOFF_DIR)
} else {
    set rundir [file join $root build logic]
}

# another model or parameter file, for a run outside sign-off
foreach {option value} $argv {
    switch -- $option {
        -model  { set model [file normalize $value] }
        -params { set params [file normalize $value] }
        -out    { set rundir [file normalize $value] }
        default {
            puts stderr "logic: unknown option $option"
            exit 2
        }
    }
}

foreach needed [list $model $params] {
    if {![file readable $needed]} {
        puts stderr "logic: cannot read $needed"
        exit 1
    }
}
file mkdir $rundir

set rtl [lmap name {rcdc_counter rcdc_sequencer rcdc_logic} {file join $root rtl $name.sv}]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# compile, run, and return the log
proc simulate {rundir name sources plusargs} {
    set image [file join $rundir $name.vvp]
    set log [file join $rundir $name.log]
    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources >& [file join $rundir $name.build.log]}]} {
        fail "iverilog failed on $name, see [file join $rundir $name.build.log]"
    }
    # vvp exits 0 after $finish, so the end line is what tells a whole run
    if {[catch {exec vvp -n $image {*}$plusargs > $log 2>@1} message]} {
        fail "vvp failed on $name: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$name: end\$" $text]} {
        fail "$name did not run to its end, see $log"
    }
    return $text
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\d+)\$" $text -> value]} {
        fail "no $name in the log"
    }
    return $value
}

set bench [simulate $rundir logic_tb \
    [list {*}$rtl $model [file join $root tests logic logic_tb.sv]] \
    [list +model_params=$params]]
set reset [simulate $rundir reset_tb \
    [list {*}$rtl [file join $root tests logic reset_tb.sv]] {}]

# failed checks and missed cases as the bench printed them
foreach line [split $bench \n] {
    if {[string match "FAIL *" $line] || [string match "missed: *" $line]} {
        puts $line
    }
}
if {![regexp -line {^(\d+) cases, (\d+) missed$} $bench summary]} {
    fail "no count of cases in the log"
}
puts "logic_tb: $summary"

puts "count_error_max = [figure $bench count_error_max]"
puts "failures = [figure $bench failures]"
puts "reset_unknowns = [figure $reset reset_unknowns]"
puts "cpu_s = [format %.2f [cpu_seconds_with_children]]"
