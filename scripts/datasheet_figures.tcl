#!/usr/bin/env tclsh
# Datasheet figures from the runs of char/supply_leak.sp, char/pad_cap.sp and
# char/branches.sp.
# Usage: tclsh scripts/datasheet_figures.tcl supply_leak|pad_cap|branches RUN_FOLDER

source [file join [file dirname [info script]] periods.tcl]
set periods::skip 1
set periods::periods 2

lassign $argv command folder
switch -- $command {
    supply_leak {
        # period against AVDD, and the shift that a leak across the sensor gives
        set points [periods::points_of_folder [file join $folder supply] wave_]
        set fit [periods::fit_line $points]
        set nominal ""
        foreach point $points {
            lassign $point volts period
            puts [format "period_ns_at_%sV = %.4f" $volts [expr {$period * 1e9}]]
            if {$volts == 1.2} {
                set nominal $period
            }
        }
        if {$nominal eq ""} {
            error "no run at 1.2 V"
        }
        puts [format "supply_pct_per_v = %.4f" [expr {[dict get $fit slope] / $nominal * 100.0}]]
        # AVDD and DVDD moved together
        set points [periods::points_of_folder [file join $folder both] wave_]
        if {[llength $points] != 3} {
            error "the runs with both supplies need three points"
        }
        set fit [periods::fit_line $points]
        foreach point $points {
            lassign $point volts period
            puts [format "period_ns_at_both_%sV = %.4f" $volts [expr {$period * 1e9}]]
        }
        puts [format "both_supplies_pct_per_v = %.4f" [expr {[dict get $fit slope] / $nominal * 100.0}]]
        foreach point [periods::points_of_folder [file join $folder leak] wave_] {
            lassign $point megohms period
            puts [format "leak_shift_pct_at_%sMohm = %.4f" $megohms [expr {($period - $nominal) / $nominal * 100.0}]]
        }
    }
    pad_cap {
        # the cap_linearity fit with more pad and trace on every pin
        set periods::periods 1
        foreach path [lsort [glob -nocomplain -types d -directory $folder extra_*]] {
            set extra [string range [file tail $path] 6 end]
            set fit [periods::fit_line [periods::points_of_folder $path wave_]]
            puts [format "residual_pct_at_pad_%spF = %.5f" [expr {$extra + 2}] [dict get $fit residual_pct]]
        }
    }
    branches {
        # gain and offset of each branch from its two points
        foreach {prefix unit skip} {c pF 1 r kOhm 3} {
            set periods::skip $skip
            foreach index {0 1 2} {
                set points [periods::points_of_folder [file join $folder $prefix$index] wave_]
                if {[llength $points] != 2} {
                    error "branch $prefix$index needs two points"
                }
                lassign $points low high
                set gain [expr {([lindex $high 1] - [lindex $low 1]) / ([lindex $high 0] - [lindex $low 0])}]
                set offset [expr {[lindex $low 1] - $gain * [lindex $low 0]}]
                puts [format "gain_ns_per_%s_%s%d = %.4f" $unit $prefix $index [expr {$gain * 1e9}]]
                puts [format "offset_ns_%s%d = %.2f" $prefix $index [expr {$offset * 1e9}]]
            }
        }
    }
    default {
        puts stderr "usage: datasheet_figures.tcl supply_leak|pad_cap|branches RUN_FOLDER"
        exit 2
    }
}
