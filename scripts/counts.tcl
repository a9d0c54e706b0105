#!/usr/bin/env tclsh
# Reference counts for the whole-circuit conversions. The analog rising edges
# of osc_out pass through the counter's own sampling: an edge between clock
# edges k-1 and k is acted on at edge k+2, and a release is the first clock
# edge after pd falls. Each conversion's reported counts are then judged
# against that reference and, where given, against its branch's own period.
#
# tclsh scripts/counts.tcl ?-clock_start S? ?-clock_period S? ?-window {N ...}?
#     ?-figure NAME? ?-expect {cap:50 res:64 ...}? ?DIR?
# reads DIR/conversion.txt (time, osc_out, time, pd) and DIR/counts.txt.
# -window gives each conversion's window in cycles, in order, or one for all.

source [file join [file dirname [file normalize [info script]]] periods.tcl]

namespace eval counts {
    variable clock_start 10e-9
    variable clock_period 20e-9
    variable window 5000
    # cycles from sampling an edge to acting on it
    variable latency 2
    # expected period within this share: half the spacing of neighbouring sensors
    variable tolerance 0.04
}

# index of the first clock edge after a time
proc counts::next_clock {time} {
    variable clock_start
    variable clock_period
    set index [expr {int(floor(($time - $clock_start) / $clock_period)) + 1}]
    return [expr {max($index, 0)}]
}

proc counts::clock_time {index} {
    variable clock_start
    variable clock_period
    return [expr {$clock_start + $index * $clock_period}]
}

# Time by which the waveform must have ended a window. Edges acted on in
# the window come before clock edge release + window - latency, so this
# leaves twice the latency for the last edge's rise.
proc counts::window_end {release_time window} {
    variable latency
    return [clock_time [expr {[next_clock $release_time] + $window + $latency}]]
}

# one window length a conversion, from a list of one or of each
proc counts::windows_of {given count} {
    if {![llength $given]} {
        error "no window length given"
    }
    foreach cycles $given {
        if {![string is integer -strict $cycles] || $cycles < 1 || $cycles > 8191} {
            error "window length '$cycles' is not a whole number of cycles from 1 to 8191"
        }
    }
    if {[llength $given] == 1} {
        return [lrepeat $count [lindex $given 0]]
    }
    if {[llength $given] != $count} {
        error "[llength $given] window lengths for $count conversions"
    }
    return $given
}

# window cycles at which the counter acts on each edge of one conversion
proc counts::edge_cycles {edges release_time window} {
    variable latency
    set release [next_clock $release_time]
    set cycles {}
    foreach edge $edges {
        if {$edge <= $release_time} continue
        set cycle [expr {[next_clock $edge] + $latency - $release}]
        if {$cycle >= 1 && $cycle <= $window} {
            lappend cycles $cycle
        }
    }
    return $cycles
}

# reference periods and the clocks across a given number of periods
proc counts::reference {cycles} {
    return [expr {[llength $cycles] >= 2 ? [llength $cycles] - 2 : 0}]
}

proc counts::clocks_across {cycles periods} {
    if {$periods == 0} {
        return 0
    }
    if {$periods + 1 >= [llength $cycles]} {
        return ""
    }
    return [expr {[lindex $cycles [expr {$periods + 1}]] - [lindex $cycles 1]}]
}

# period that the plan's equation gives at typical, trip at 0.8 of AVDD
proc counts::expected_period {kind value} {
    set trip 0.8
    switch -- $kind {
        cap {
            set couple [expr {($value + 5.0 + 0.2) * 1e-12}]
            set total [expr {$couple + (2.0 + 0.2 + 0.15) * 1e-12}]
            set resistance 20e3
        }
        res {
            set couple [expr {(10.0 - 0.2) * 1e-12}]
            set total [expr {(10.0 + 2.0 + 0.2 + 0.15) * 1e-12}]
            set resistance [expr {$value * 1e3}]
        }
        default { error "unknown branch kind $kind" }
    }
    set boost [expr {$couple / $total}]
    return [expr {$resistance * $total * (log(1 + $boost / $trip) + log(1 + $boost / (1 - $trip)))}]
}

proc counts::read_counts {path} {
    set text [periods::read_text $path "counts file"]
    set conversions {}
    set current {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^(n_periods|n_clocks) = (\d+)$} $line -> name value]} {
            error "$path: cannot read '$line'"
        }
        if {[dict exists $current $name]} {
            error "$path: $name twice in one conversion"
        }
        dict set current $name $value
        if {[dict size $current] == 2} {
            lappend conversions $current
            set current {}
        }
    }
    if {[dict size $current]} {
        error "$path ends inside a conversion"
    }
    return $conversions
}

# One conversion's error in counts, and why. A conversion that fails
# outright counts as its whole window in error.
proc counts::judge {conversion cycles expectation window} {
    variable tolerance
    variable clock_period
    set periods [dict get $conversion n_periods]
    set clocks [dict get $conversion n_clocks]
    set reference [reference $cycles]
    if {$periods == 0} {
        return [list $window "no period counted"]
    }
    set across [clocks_across $cycles $periods]
    if {$across eq ""} {
        return [list $window "$periods periods counted, the analog edges give $reference"]
    }
    set error [expr {max(abs($periods - $reference), abs($clocks - $across))}]
    if {$expectation ne ""} {
        lassign [split $expectation :] kind value
        set expected [expected_period $kind $value]
        set period [expr {$clocks * $clock_period / $periods}]
        if {abs($period / $expected - 1) > $tolerance} {
            return [list $window [format "period %.1f ns, %s %s expects %.1f ns" \
                [expr {$period * 1e9}] $kind $value [expr {$expected * 1e9}]]]
        }
    }
    return [list $error ""]
}

proc counts::main {arguments} {
    variable clock_start
    variable clock_period
    variable window
    set defaults [dict create clock_start $clock_start clock_period $clock_period \
        window $window figure count_error expect {}]
    lassign [periods::command_line $arguments $defaults "counts.tcl ?options? ?DIR?"] options folder
    dict with options {}
    set wave [file join $folder conversion.txt]
    lassign [periods::read_wave $wave] times values
    set threshold [periods::threshold_of $values ""]
    set edges [periods::rising_edges $times $values $threshold]
    set releases [periods::releases_of $wave $threshold]
    set conversions [read_counts [file join $folder counts.txt]]
    if {![llength $conversions]} {
        error "no conversion reported in $folder"
    }
    if {[llength $releases] != [llength $conversions]} {
        error "[llength $releases] releases but [llength $conversions] conversions reported"
    }
    if {[llength $expect] && [llength $expect] != [llength $conversions]} {
        error "[llength $expect] expected branches for [llength $conversions] conversions"
    }
    set windows [windows_of $window [llength $conversions]]
    set index 0
    foreach release $releases length $windows {
        set end [window_end $release $length]
        if {[lindex $times end] < $end} {
            error [format "conversion %d: the waveform ends at %.4f us, before its %d-cycle window and the latency end at %.4f us" \
                $index [expr {[lindex $times end] * 1e6}] $length [expr {$end * 1e6}]]
        }
        incr index
    }
    set worst 0
    set index 0
    foreach release $releases conversion $conversions expectation $expect length $windows {
        set cycles [edge_cycles $edges $release $length]
        lassign [judge $conversion $cycles $expectation $length] error reason
        set periods [dict get $conversion n_periods]
        set clocks [dict get $conversion n_clocks]
        puts "conversion = $index"
        if {$expectation ne ""} {
            puts "branch = $expectation"
        }
        puts "window_cycles = $length"
        puts "n_periods = $periods"
        puts "n_clocks = $clocks"
        puts "reference_periods = [reference $cycles]"
        set across [clocks_across $cycles $periods]
        if {$across ne ""} {
            puts "reference_clocks = $across"
        }
        if {$periods > 0} {
            puts [format "period_ns = %.3f" [expr {$clocks * $clock_period / $periods * 1e9}]]
        }
        if {$reason ne ""} {
            puts "conversion $index failed: $reason"
        }
        puts "conversion_error = $error"
        set worst [expr {max($worst, $error)}]
        incr index
    }
    puts "$figure = $worst"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {counts::main $argv} message]} {
        puts stderr "counts: $message"
        exit 1
    }
}
