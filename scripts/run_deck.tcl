#!/usr/bin/env tclsh
# Runs one plain deck at one corner outside signoff, for block characterisation
# and the recorded runs. Usage: tclsh scripts/run_deck.tcl ?-signoff_netlists? DECK CORNER ?RUNDIR?
# With -signoff_netlists the drawn leaves come from the reduced extractions
# that signoff/rcdc.toml names, as in the sign-off's whole-circuit runs.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts corners.tcl]

set signoff_netlists 0
if {[lindex $argv 0] eq "-signoff_netlists"} {
    set signoff_netlists 1
    set argv [lrange $argv 1 end]
}
lassign $argv deck corner rundir
if {$deck eq "" || $corner eq ""} {
    puts stderr "usage: run_deck.tcl ?-signoff_netlists? DECK CORNER ?RUNDIR?"
    exit 2
}
if {![dict exists $corners $corner]} {
    puts stderr "unknown corner $corner; known: [dict keys $corners]"
    exit 2
}
set deck [file normalize $deck]
if {$rundir eq ""} {
    set rundir [file join $root build char [file rootname [file tail $deck]] $corner]
}
file mkdir $rundir

# model header
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
dict with corners $corner {
    set header [list "* $corner"]
    lappend header ".lib $models/cornerMOSlv.lib mos_$process"
    lappend header ".lib $models/cornerMOShv.lib mos_$process"
    lappend header ".lib $models/cornerRES.lib res_$res"
    lappend header ".lib $models/cornerCAP.lib cap_$cap"
    lappend header ".lib $models/cornerHBT.lib hbt_$hbt"
    lappend header ".lib $models/cornerDIO.lib dio_$process"
    lappend header ".temp $temp" ".param vdd=$vdd" ".param dvdd=$dvdd"
}

# simulator options of the signed-off runs
set handle [open [file join $root signoff rcdc.toml]]
set configuration [read $handle]
close $handle
if {![regexp -line {^options = "(.*)"$} $configuration -> options]} {
    puts stderr "run_deck: no \[spice\] options in signoff/rcdc.toml"
    exit 2
}
lappend header ".options $options"

# leaf netlists from xschem, or the extractions of the drawn leaves
set extracted [dict create]
if {$signoff_netlists} {
    foreach block [lrange [split [string map [list {[[cell]]} \x01] $configuration] \x01] 1 end] {
        if {[regexp -line {^name = "([^"]+)"} $block -> name]
            && [regexp -line {^extracted = "([^"]+)"} $block -> path]} {
            dict set extracted $name [file join $root $path]
        }
    }
    if {[dict size $extracted] == 0} {
        puts stderr "run_deck: no extracted cell in signoff/rcdc.toml"
        exit 2
    }
}
foreach cell [lsort [glob -nocomplain [file join $root build xschem *.spice]]] {
    set name [file rootname [file tail $cell]]
    if {[dict exists $extracted $name]} {
        set cell [dict get $extracted $name]
        if {![file exists $cell]} {
            puts stderr "run_deck: $cell is missing; make extract-reduced"
            exit 2
        }
    }
    lappend header ".include $cell"
}

set handle [open $deck]
set lines [split [read $handle] \n]
close $handle
set title [lindex $lines 0]
# $ROOT is the project, in netlist lines as in signoff's runs
set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]

set handle [open [file join $rundir run.sp] w]
puts $handle $title
puts $handle [join $header \n]
puts $handle $body
close $handle

set osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
set handle [open [file join $rundir .spiceinit] w]
puts $handle "set num_threads=1"
puts $handle "set ng_nomodcheck"
puts $handle "set norefvalue"
puts $handle "setcs sourcepath = ( \$sourcepath $root )"
foreach module {psp103 psp103_nqs r3_cmc mosvar} {
    puts $handle "osdi $osdi/$module.osdi"
}
close $handle

# decks reach the project through $ROOT, as under signoff
set ::env(ROOT) $root
cd $rundir
set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
set handle [open run.log]
set log [read $handle]
close $handle
puts -nonewline $log
if {$status || [regexp -line {^Error|^ERROR|[Ff]atal|simulation\(s\) aborted|Timestep too small} $log]} {
    puts stderr "run_deck: ngspice failed in $rundir"
    exit 1
}
