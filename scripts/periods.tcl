#!/usr/bin/env tclsh
# Oscillator periods from the benches' waveforms: the linearity fit, the
# crosstalk shift, the wake-up figures and the gain drift.
#
# tclsh scripts/periods.tcl COMMAND ?-skip N? ?-periods N? ?-threshold V? ?DIR?
# reads the wrdata files of DIR, by default $SIGNOFF_DIR.

namespace eval periods {
    variable skip 2
    variable periods 6
}

# whole file, or an error that names it
proc periods::read_text {path what} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# waveform from wrdata
proc periods::read_wave {path} {
    set text [read_text $path waveform]
    set times {}
    set values {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2
                || ![regexp $number [lindex $fields 0]]
                || ![regexp $number [lindex $fields 1]]} {
            error "$path line $row is not a time and a value: $line"
        }
        set time [lindex $fields 0]
        if {[llength $times] && $time < [lindex $times end]} {
            error "$path line $row goes back in time"
        }
        lappend times $time
        lappend values [lindex $fields 1]
    }
    if {[llength $times] < 2} {
        error "$path holds no waveform"
    }
    return [list $times $values]
}

# rising crossings, linearly interpolated
proc periods::rising_edges {times values threshold} {
    set edges {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous_value < $threshold && $value >= $threshold} {
            set share [expr {($threshold - $previous_value) / double($value - $previous_value)}]
            lappend edges [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $edges
}

# midpoint of the swing unless given
proc periods::threshold_of {values given} {
    if {$given ne ""} {
        return $given
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high - $low < 0.1} {
        error "waveform swings only [format %.3g [expr {$high - $low}]] V"
    }
    return [expr {($low + $high) / 2.0}]
}

# mean period after the first periods
proc periods::mean_period {edges} {
    variable skip
    variable periods
    set needed [expr {$skip + $periods + 1}]
    if {[llength $edges] < $needed} {
        error "[llength $edges] rising edges, $needed needed"
    }
    set first [lindex $edges $skip]
    set last [lindex $edges [expr {$skip + $periods}]]
    return [expr {($last - $first) / double($periods)}]
}

proc periods::period_of_file {path {threshold ""}} {
    lassign [read_wave $path] times values
    set level [threshold_of $values $threshold]
    return [mean_period [rising_edges $times $values $level]]
}

# least-squares line and worst residual in percent of reading
proc periods::fit_line {points} {
    set count [llength $points]
    if {$count < 3} {
        error "$count points, at least 3 needed for a fit"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach point $points {
        lassign $point x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "all points share one value"
    }
    set slope [expr {$sxy / $sxx}]
    set offset [expr {$mean_y - $slope * $mean_x}]
    set worst 0.0
    set worst_x ""
    foreach point $points {
        lassign $point x y
        set residual [expr {abs($y - ($offset + $slope * $x)) / $y * 100.0}]
        if {$worst_x eq "" || $residual > $worst} {
            set worst $residual
            set worst_x $x
        }
    }
    return [dict create slope $slope offset $offset residual_pct $worst worst_at $worst_x]
}

# PREFIX<value>.txt files of a run folder, as value and period
proc periods::points_of_folder {folder prefix {threshold ""}} {
    set files [glob -nocomplain -directory $folder ${prefix}*.txt]
    if {![llength $files]} {
        error "no ${prefix}*.txt in $folder"
    }
    set points {}
    foreach path $files {
        set value [string range [file rootname [file tail $path]] [string length $prefix] end]
        if {![string is double -strict $value]} {
            error "cannot read a sensor value from [file tail $path]"
        }
        lappend points [list $value [period_of_file $path $threshold]]
    }
    return [lsort -real -index 0 $points]
}


# falling crossings of the second column pair (pd), the releases
proc periods::releases_of {path threshold} {
    set text [read_text $path waveform]
    set crossings {}
    set previous ""
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            error "$path has no pd column"
        }
        set time [lindex $fields 2]
        set value [lindex $fields 3]
        if {$previous ne ""} {
            lassign $previous previous_time previous_value
            if {$previous_value >= $threshold && $value < $threshold} {
                set share [expr {($previous_value - $threshold) / double($previous_value - $value)}]
                lappend crossings [expr {$previous_time + $share * ($time - $previous_time)}]
            }
        }
        set previous [list $time $value]
    }
    return $crossings
}

# wake-up: period e2 to e3 against the mean of PERIODS periods from 0-based
# edge SKIP, by default e12 to e22
proc periods::wakeup_of_file {path {threshold ""} {skip 11} {periods 10}} {
    if {![string is integer -strict $skip] || $skip < 0} {
        error "-skip $skip is not a count of edges"
    }
    if {![string is integer -strict $periods] || $periods < 1} {
        error "-periods $periods is not a count of periods"
    }
    lassign [read_wave $path] times values
    set level [threshold_of $values $threshold]
    set edges [rising_edges $times $values $level]
    set needed [expr {max($skip + $periods + 1, 3)}]
    if {[llength $edges] < $needed} {
        error "$path: [llength $edges] rising edges, $needed needed"
    }
    set release [lindex [releases_of $path $level] 0]
    if {$release eq ""} {
        error "$path: pd never falls"
    }
    if {[lindex $edges 0] <= $release} {
        error "$path: an edge comes before the release"
    }
    set settled [expr {([lindex $edges [expr {$skip + $periods}]] - [lindex $edges $skip])
                       / double($periods)}]
    set first [expr {[lindex $edges 2] - [lindex $edges 1]}]
    return [dict create \
        first_period_error_pct [expr {abs($first - $settled) / $settled * 100.0}] \
        first_edge_periods [expr {([lindex $edges 0] - $release) / $settled}] \
        settled_period $settled]
}

# slopes of the two half ranges, each against the gain at 27 C
proc periods::drift_of_gains {gains} {
    set found {}
    foreach temp [dict keys $gains] {
        foreach {name celsius} {cold -40 middle 27 hot 125} {
            if {$temp == $celsius} {
                dict set found $name [dict get $gains $temp]
            }
        }
    }
    if {[dict size $found] != 3 || [dict size $gains] != 3} {
        error "a drift needs the gains at -40, 27 and 125 C, not at [lsort -real [dict keys $gains]]"
    }
    dict with found {}
    set cold_half [expr {($middle - $cold) / $middle / (27.0 + 40.0) * 1e6}]
    set hot_half [expr {($hot - $middle) / $middle / (125.0 - 27.0) * 1e6}]
    set worst [expr {abs($hot_half) > abs($cold_half) ? $hot_half : $cold_half}]
    return [dict create cold_half $cold_half hot_half $hot_half worst $worst]
}

# options into a dict of the given defaults, then the run folder
proc periods::command_line {arguments defaults usage} {
    set options $defaults
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        set name [string range $option 1 end]
        if {![dict exists $defaults $name]} {
            error "unknown option $option"
        }
        dict set options $name $value
    }
    if {![llength $arguments] && [info exists ::env(SIGNOFF_DIR)]} {
        set arguments [list $::env(SIGNOFF_DIR)]
    }
    if {[llength $arguments] != 1} {
        error "usage: $usage"
    }
    return [list $options [lindex $arguments 0]]
}

proc periods::main {arguments} {
    variable skip
    variable periods
    set arguments [lassign $arguments command]
    set defaults [dict create skip $skip periods $periods threshold ""]
    if {$command eq "wakeup"} {
        dict set defaults skip 11
        dict set defaults periods 10
    }
    lassign [command_line $arguments $defaults \
        "periods.tcl linearity|shift|wakeup|drift ?-skip N? ?-periods N? ?-threshold V? ?DIR?"] options folder
    dict with options {}
    switch -- $command {
        linearity {
            set points [points_of_folder $folder wave_ $threshold]
            set fit [fit_line $points]
            foreach point $points {
                lassign $point value period
                puts [format "period_ns_at_%s = %.6f" $value [expr {$period * 1e9}]]
            }
            puts [format "slope_ns_per_unit = %.6f" [expr {[dict get $fit slope] * 1e9}]]
            puts [format "offset_ns = %.6f" [expr {[dict get $fit offset] * 1e9}]]
            puts [format "worst_at = %s" [dict get $fit worst_at]]
            puts [format "residual_pct = %.5f" [dict get $fit residual_pct]]
        }
        shift {
            # wave_<load>.txt: the period with each off-branch load, against the first
            set points [points_of_folder $folder wave_ $threshold]
            if {[llength $points] < 2} {
                error "a shift needs two loads"
            }
            set base [lindex $points 0 1]
            set worst 0.0
            foreach point [lrange $points 1 end] {
                lassign $point load period
                set shift [expr {abs($period - $base) / $base * 100.0}]
                puts [format "shift_pct_at_%s = %.5f" $load $shift]
                set worst [expr {max($worst, $shift)}]
            }
            puts [format "period_ns = %.6f" [expr {$base * 1e9}]]
            puts [format "shift_pct = %.5f" $worst]
        }
        wakeup {
            # wake_<label>.txt: osc_out and pd of one release each
            set files [lsort [glob -nocomplain -directory $folder wake_*.txt]]
            if {![llength $files]} {
                error "no wake_*.txt in $folder"
            }
            foreach path $files {
                set label [string range [file rootname [file tail $path]] 5 end]
                set figures [wakeup_of_file $path $threshold $skip $periods]
                puts "release = $label"
                puts [format "settled_period_ns = %.4f" [expr {[dict get $figures settled_period] * 1e9}]]
                puts [format "first_period_error_pct = %.5f" [dict get $figures first_period_error_pct]]
                puts [format "first_edge_periods = %.5f" [dict get $figures first_edge_periods]]
            }
        }
        drift {
            # drift_<temp>_<value>.txt: gain between the two values at each temperature
            set files [glob -nocomplain -directory $folder drift_*.txt]
            set table {}
            foreach path $files {
                if {![regexp {^drift_(m?[0-9.]+)_([0-9.]+)\.txt$} [file tail $path] -> temp value]} {
                    error "cannot read temperature and value from [file tail $path]"
                }
                set temp [string map {m -} $temp]
                dict set table $temp $value [period_of_file $path $threshold]
            }
            set temps [lsort -real [dict keys $table]]
            if {![llength $temps]} {
                error "no drift_*.txt in $folder"
            }
            set gains {}
            foreach temp $temps {
                set values [lsort -real [dict keys [dict get $table $temp]]]
                if {[llength $values] != 2} {
                    error "temperature $temp needs two sensor values"
                }
                lassign $values low high
                set gain [expr {([dict get $table $temp $high] - [dict get $table $temp $low]) / ($high - $low)}]
                dict set gains $temp $gain
                puts [format "gain_ns_per_unit_at_%s = %.6f" $temp [expr {$gain * 1e9}]]
            }
            set drift [drift_of_gains $gains]
            puts [format "cold_half_ppm_per_c = %.3f" [dict get $drift cold_half]]
            puts [format "hot_half_ppm_per_c = %.3f" [dict get $drift hot_half]]
            puts [format "signed_ppm_per_c = %.3f" [dict get $drift worst]]
            puts [format "ppm_per_c = %.3f" [expr {abs([dict get $drift worst])}]]
        }
        default {
            error "unknown command $command"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {periods::main $argv} message]} {
        puts stderr "periods: $message"
        exit 1
    }
}
