#!/usr/bin/env tclsh
# Creep of the period after release, from char/creep.sp run through signoff
# sim on the sign-off's own netlists: each period e(k) to e(k+1) against
# the period e39 to e40.
#
# tclsh scripts/creep.tcl ?CORNER?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts periods.tcl]
set corner [expr {[llength $argv] ? [lindex $argv 0] : "ff_1p32V_125C"}]
cd $root

# the sign-off's configuration with the creep deck as one more bench
set folder [file join build creep]
file mkdir $folder
set handle [open signoff/rcdc.toml]
set configuration [read $handle]
close $handle
set handle [open [file join $folder rcdc_creep.toml] w]
puts $handle $configuration
puts $handle "\n\[\[bench\]\]\nname = \"creep\"\ndeck = \"char/creep.sp\"\nminutes = 60"
close $handle
exec signoff sim [file join $folder rcdc_creep.toml] creep --corner $corner > [file join $folder sim.log] 2>@1
set run [file join build signoff rcdc_creep.sim.creep spec creep $corner]

foreach {name file} {c5 creep_c5.txt r64 creep_r64.txt} {
    lassign [periods::read_wave [file join $run $file]] times values
    set edges [periods::rising_edges $times $values [periods::threshold_of $values ""]]
    if {[llength $edges] < 40} {
        error "$name: [llength $edges] edges, 40 needed"
    }
    set period {}
    for {set index 0} {$index < 39} {incr index} {
        lappend period [expr {[lindex $edges [expr {$index + 1}]] - [lindex $edges $index]}]
    }
    # e1 is edge 0 here, so e(k) to e(k+1) is period index k - 1
    set settled [lindex $period 38]
    set worst 0.0
    for {set index 1} {$index < 39} {incr index} {
        set shift [expr {([lindex $period $index] / $settled - 1.0) * 100.0}]
        puts [format "%s_e%d_pct = %+.4f" $name [expr {$index + 1}] $shift]
        set worst [expr {max($worst, abs($shift))}]
    }
    puts [format "%s_period_e40_ns = %.4f" $name [expr {$settled * 1e9}]]
    puts [format "%s_first_counted_pct = %+.4f" $name [expr {([lindex $period 1] / $settled - 1.0) * 100.0}]]
    puts [format "%s_wakeup_reference_pct = %+.4f" $name [expr {([lindex $period 3] / $settled - 1.0) * 100.0}]]
    puts [format "%s_creep_worst_pct = %.4f" $name $worst]
}
