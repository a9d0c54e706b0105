#!/usr/bin/env tclsh
# Checks the committed typical model parameters against the circuit as it
# stands: the model bench's trip point run (benches/model/static.sp) at
# tt_1p20V_27C, on the sign-off's netlists, against the trip_ratio of
# rtl/model/tt_1p20V_27C.params, which the logic bench reads.
# Usage: tclsh scripts/model_trip.tcl ?RUNDIR?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts corners.tcl]
set corner tt_1p20V_27C
set parameters [file join $root rtl model $corner.params]
set rundir [lindex $argv 0]
if {$rundir eq ""} {
    set rundir [file join $root build model trip $corner]
}

# The period moves by about 1.4% for each 1% of AVDD that the trip point
# moves, so 1e-4 of trip ratio is about 0.014%, a thirty-fifth of the model
# agreement limit. Past that the committed parameters no longer stand for
# the circuit, and make model-params is due.
set tolerance 1e-4

proc fail {message} {
    puts "model_trip: $message"
    exit 1
}

# committed parameter
if {[catch {open $parameters} handle]} {
    fail "no parameter file $parameters"
}
set committed ""
foreach line [split [read $handle] \n] {
    if {[regexp {^trip_ratio\s+(\S+)$} $line -> value]} {
        set committed $value
    }
}
close $handle
if {![string is double -strict $committed]} {
    fail "no trip_ratio in $parameters"
}

# the trip point run
file delete -force $rundir
if {[catch {exec tclsh [file join $root scripts run_deck.tcl] -signoff_netlists \
        [file join $root benches model static.sp] $corner $rundir 2>@1} output]} {
    fail "the trip point run failed in $rundir"
}
# a failed operating point becomes a transient one and leaves the latches anywhere
foreach line [split $output \n] {
    if {[regexp {Transient op started|operating point failed|failed!|not available} $line]} {
        fail "the trip point run: $line"
    }
}
set vdd [dict get $corners $corner vdd]
foreach name {trip_voltage vref static_cpu_s} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\[-+0-9.eE\]+)" $output -> $name]
        || ![string is double -strict [set $name]]} {
        fail "the trip point run printed no $name"
    }
}

set trip_ratio [expr {$trip_voltage / $vdd}]
set shift [expr {$trip_ratio - $committed}]
puts [format "trip_ratio = %.7f" $trip_ratio]
puts [format "committed_trip_ratio = %.7f" $committed]
puts [format "trip_ratio_shift = %.7f" $shift]
puts [format "vref_ratio = %.7f" [expr {$vref / $vdd}]]
puts [format "comparator_offset_mv = %.4f" [expr {($trip_voltage - $vref) * 1e3}]]
puts "cpu_s = $static_cpu_s"
if {abs($shift) > $tolerance} {
    fail [format "trip_ratio %.7f moved from the committed parameters (%.7f) by %+.7f, over %g" \
        $trip_ratio $committed $shift $tolerance]
}
