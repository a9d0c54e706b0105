# Waveforms with known periods for the period fit's tests
namespace eval wave {}

# square wave: rising edges at start + k*period, high for duty*period
proc wave::square {path period count {start 1e-7} {duty 0.5} {swing 1.2} {step_share 0.01}} {
    set handle [open $path w]
    set edge [expr {$step_share * $period}]
    puts $handle "0 0"
    for {set k 0} {$k < $count} {incr k} {
        set rise [expr {$start + $k * $period}]
        set high [lindex $duty [expr {$k % [llength $duty]}]]
        set fall [expr {$rise + $high * $period}]
        puts $handle "[expr {$rise}] 0"
        puts $handle "[expr {$rise + $edge}] $swing"
        puts $handle "[expr {$fall}] $swing"
        puts $handle "[expr {$fall + $edge}] 0"
    }
    close $handle
}



# osc_out and pd of whole-circuit conversions, as wrdata writes two vectors:
# each conversion is {release first_edge period count ?duty?}; pd rises again
# 105 us after each release
proc wave::conversion {path conversions {swing 1.2} {ramp 1e-9}} {
    set rows {}
    set pd_rows {}
    lappend pd_rows [list 0 $swing]
    foreach conversion $conversions {
        lassign $conversion release first period count duty
        if {$duty eq ""} { set duty 0.5 }
        lappend pd_rows [list $release $swing] [list [expr {$release + $ramp}] 0]
        set sleep [expr {$release + 105e-6}]
        lappend pd_rows [list $sleep 0] [list [expr {$sleep + $ramp}] $swing]
        for {set k 0} {$k < $count} {incr k} {
            set rise [expr {$first + $k * $period}]
            set high [lindex $duty [expr {$k % [llength $duty]}]]
            set fall [expr {$rise + $high * $period}]
            lappend rows [list $rise 0] [list [expr {$rise + $ramp}] $swing]
            lappend rows [list $fall $swing] [list [expr {$fall + $ramp}] 0]
        }
    }
    # one time axis for both vectors
    set times [lsort -real -unique [concat 0 [lmap row $rows {lindex $row 0}] [lmap row $pd_rows {lindex $row 0}]]]
    set handle [open $path w]
    foreach time $times {
        puts $handle "$time [wave::at $rows $time 0] $time [wave::at $pd_rows $time $swing]"
    }
    close $handle
}

# A wave file cut cleanly at a time: rows before it, then one row at it,
# interpolated in every value column, so every line stays well formed.
proc wave::cut {path end} {
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set kept {}
    set previous ""
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set time [lindex $fields 0]
        if {$time >= $end} {
            if {$previous eq ""} {
                error "$path starts after $end"
            }
            set share [expr {($end - [lindex $previous 0]) / double($time - [lindex $previous 0])}]
            set row {}
            foreach before $previous after $fields column [lsearch -all $fields *] {
                if {$column % 2 == 0} {
                    lappend row $end
                } else {
                    lappend row [expr {$before + $share * ($after - $before)}]
                }
            }
            lappend kept [join $row " "]
            break
        }
        lappend kept $line
        set previous $fields
    }
    if {[llength $kept] == [llength $lines] && $time < $end} {
        error "$path ends before $end"
    }
    set handle [open $path w]
    puts $handle [join $kept \n]
    close $handle
}

# piecewise-linear value of corner rows at a time
proc wave::at {rows time start} {
    set previous [list 0 $start]
    foreach row $rows {
        lassign $row row_time row_value
        if {$row_time >= $time} {
            lassign $previous previous_time previous_value
            if {$row_time == $previous_time} { return $row_value }
            set share [expr {($time - $previous_time) / ($row_time - $previous_time)}]
            return [expr {$previous_value + $share * ($row_value - $previous_value)}]
        }
        set previous $row
    }
    return [lindex $previous 1]
}
