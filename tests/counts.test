package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests cases waves.tcl]
source [file join $root scripts counts.tcl]

set work [file join $root build tests counts]
file delete -force $work
file mkdir $work

proc case {name conversions counts args} {
    set folder [file join $::work $name]
    file mkdir $folder
    wave::conversion [file join $folder conversion.txt] $conversions
    set handle [open [file join $folder counts.txt] w]
    foreach {periods clocks} $counts {
        puts $handle "n_periods = $periods"
        puts $handle "n_clocks = $clocks"
    }
    close $handle
    set status [catch {exec tclsh [file join $::root scripts counts.tcl] {*}$args $folder 2>@1} output]
    return [list $status $output]
}

proc edge_times {first period count} {
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {$first + $k * $period}]
    }
    return $times
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# 1 us periods, crossing mid-swing at 305 ns + k us; pd crosses at 95 ns.
# Clock edges at 10 + 20k ns: the release is edge 5 (110 ns), the first edge
# is sampled at edge 15 and acted on at edge 17, window cycle 12. Edges then
# follow every 50 cycles up to cycle 4962, so 100 edges, 98 periods, 4900 clocks.
set one_us {{94.5e-9 304.5e-9 1e-6 120}}

test known_counts {the counts worked out by hand give no error} -body {
    lassign [case known $one_us {98 4900}] status output
    list $status [figure $output reference_periods] [figure $output reference_clocks] [figure $output count_error]
} -result {0 98 4900 0}

test one_period_short {a last period lost at the window's end is one count} -body {
    lassign [case short $one_us {97 4850}] status output
    figure $output count_error
} -result 1

test edges_for_periods {counting edges as periods is caught} -body {
    # 99 periods where the edges hold 98: no 99 periods to hold the clocks against
    lassign [case edges $one_us {99 4900}] status output
    figure $output count_error
} -result 5000

test clocks_across_periods {clocks are judged across the reported periods} -body {
    # 97 periods with the clocks of 98: 97 periods span 4850 clocks
    lassign [case across $one_us {97 4900}] status output
    figure $output count_error
} -result 50

test double_period {a 2 us wave does not hold the counts of a 1 us one} -body {
    lassign [case double {{94.5e-9 304.5e-9 2e-6 60}} {98 4900}] status output
    figure $output count_error
} -result 5000

test double_period_counts {the 2 us wave's own counts} -body {
    lassign [case double_own {{94.5e-9 304.5e-9 2e-6 60}} {48 4800}] status output
    list [figure $output reference_periods] [figure $output count_error]
} -result {48 0}

test rising_edges_only {falling edges that wander change nothing} -body {
    lassign [case duty {{94.5e-9 304.5e-9 1e-6 120 {0.2 0.7 0.4}}} {98 4900}] status output
    figure $output count_error
} -result 0

test zero_periods_fail {a conversion with no period fails} -body {
    lassign [case zero [concat $one_us {{200e-6 600e-6 1e-6 1}}] {98 4900 0 0}] status output
    list [string match "*conversion 1 failed: no period counted*" $output] [figure $output count_error]
} -result {1 5000}

test worst_first {the worst conversion is picked when it comes first} -body {
    lassign [case worst_first {{94.5e-9 304.5e-9 1e-6 120} {200e-6 200.2045e-6 1e-6 120}} {97 4850 98 4900}] status output
    figure $output count_error
} -result 1

test worst_last {the worst conversion is picked when it comes last} -body {
    lassign [case worst_last {{94.5e-9 304.5e-9 1e-6 120} {200e-6 200.2045e-6 1e-6 120}} {98 4900 97 4850}] status output
    figure $output count_error
} -result 1

test expected_period {the plan's equation at 50 pF and 64 kOhm} -body {
    list [format %.4f [expr {[counts::expected_period cap 50] * 1e6}]] \
         [format %.4f [expr {[counts::expected_period res 64] * 1e6}]]
} -result {2.9294 1.8116}

test swapped_branch {a 40 pF period where 50 pF was asked for fails} -body {
    # the counts agree with the edges, only the branch is wrong
    set conversions {{94.5e-9 304.5e-9 2.4e-6 50}}
    set cycles [counts::edge_cycles [edge_times 305e-9 2.4e-6 50] 95e-9 5000]
    set periods [counts::reference $cycles]
    set clocks [counts::clocks_across $cycles $periods]
    lassign [case swapped $conversions [list $periods $clocks] -expect cap:50 -figure count_error_max] status output
    list $status [figure $output count_error_max] [string match "*expects 2929.4 ns*" $output]
} -result {0 5000 1}

test right_branch {the same wave passes as 40 pF} -body {
    set cycles [counts::edge_cycles [edge_times 305e-9 2.4e-6 50] 95e-9 5000]
    set periods [counts::reference $cycles]
    set clocks [counts::clocks_across $cycles $periods]
    lassign [case right {{94.5e-9 304.5e-9 2.4e-6 50}} [list $periods $clocks] -expect cap:40 -figure count_error_max] status output
    figure $output count_error_max
} -result 0

test missing_counts {a conversion without its counts fails} -body {
    lassign [case missing [concat $one_us {{200e-6 200.2045e-6 1e-6 120}}] {98 4900}] status output
    list $status [string match "*2 releases but 1 conversions*" $output]
} -result {1 1}

test garbled_counts {a garbled counts file fails} -body {
    set folder [file join $work garbled]
    file mkdir $folder
    wave::conversion $folder/conversion.txt $one_us
    set handle [open $folder/counts.txt w]
    puts $handle "n_periods = 98\nn_clocks = x4900"
    close $handle
    catch {exec tclsh [file join $root scripts counts.tcl] $folder 2>@1} output
} -result 1

test truncated_wave {a cut waveform fails} -body {
    set folder [file join $work truncated]
    file mkdir $folder
    wave::conversion $folder/conversion.txt $one_us
    set handle [open $folder/conversion.txt]
    set lines [split [read $handle] \n]
    close $handle
    set handle [open $folder/conversion.txt w]
    puts $handle [join [lrange $lines 0 20] \n]
    puts -nonewline $handle "1.2e-5 1.2"
    close $handle
    set handle [open $folder/counts.txt w]
    puts $handle "n_periods = 98\nn_clocks = 4900"
    close $handle
    catch {exec tclsh [file join $root scripts counts.tcl] $folder 2>@1} output
} -result 1

test no_conversion {a wave without a release and an empty counts file fail} -body {
    set folder [file join $work no_conversion]
    file mkdir $folder
    set handle [open $folder/conversion.txt w]
    foreach time {0 1e-6 1.001e-6 2e-6 2.001e-6 3e-6} value {0 0 1.2 1.2 0 0} {
        puts $handle "$time $value $time 1.2"
    }
    close $handle
    close [open $folder/counts.txt w]
    list [catch {exec tclsh [file join $root scripts counts.tcl] $folder 2>@1} output] \
        [string match "*no conversion reported*" $output]
} -result {1 1}

# A second conversion released at 200 us: pd crosses at 200.0005 us, the
# release is edge 10000 and the first edge acts in cycle 12 again. A
# 1000-cycle window holds 20 edges (cycles 12 to 962), 18 periods, 900 clocks.
set two_us_apart {{94.5e-9 304.5e-9 1e-6 120} {200e-6 200.2045e-6 1e-6 120}}

test window_list {a 5000-cycle then a 1000-cycle conversion are both right} -body {
    lassign [case window_list $two_us_apart {98 4900 18 900} -window {5000 1000}] status output
    list $status [regexp -all -line {^conversion_error = 0$} $output] [figure $output count_error]
} -result {0 2 0}

test window_list_reversed {a 1000-cycle then a 5000-cycle conversion are both right} -body {
    lassign [case window_reversed $two_us_apart {18 900 98 4900} -window {1000 5000}] status output
    list $status [regexp -all -line {^conversion_error = 0$} $output] [figure $output count_error]
} -result {0 2 0}

test window_list_swapped {the list in the wrong order fails the long conversion} -body {
    # 98 periods cannot be found among the 18 of a 1000-cycle window
    lassign [case window_swapped $two_us_apart {98 4900 18 900} -window {1000 5000}] status output
    list $status [string match "*conversion 0 failed: 98 periods counted, the analog edges give 18*" $output] \
        [figure $output count_error]
} -result {0 1 1000}

test window_single_long {one 5000-cycle window for both misses the short conversion} -body {
    lassign [case window_single_long $two_us_apart {98 4900 18 900} -window 5000] status output
    list [figure $output reference_periods] [figure $output count_error]
} -result {98 80}

test window_single_short {one 1000-cycle window applies to every conversion} -body {
    lassign [case window_single_short $two_us_apart {18 900 18 900} -window 1000] status output
    list $status [regexp -all -line {^window_cycles = 1000$} $output] [figure $output count_error]
} -result {0 2 0}

test window_list_length {three window lengths for two conversions fail} -body {
    lassign [case window_length $two_us_apart {98 4900 18 900} -window {5000 1000 1000}] status output
    list $status [string match "*3 window lengths for 2 conversions*" $output] [regexp {count_error} $output]
} -result {1 1 0}

test window_garbled {a window length that is not a whole number of cycles fails} -body {
    set results {}
    foreach given {5000x 0 -1000 1e3 {}} {
        lassign [case window_garbled $two_us_apart {98 4900 18 900} -window $given] status output
        lappend results $status
    }
    set results
} -result {1 1 1 1 1}

# The first window closes at edge 5 + 5000 and the latency at edge 5007,
# 100.15 us; the second, of 1000 cycles, at edge 11002, 220.05 us.
proc cut_case {name conversions counts end args} {
    set folder [file join $::work $name]
    lassign [case $name $conversions $counts {*}$args] status output
    if {$status != 0} {
        error "$name before the cut: $output"
    }
    wave::cut [file join $folder conversion.txt] $end
    set status [catch {exec tclsh [file join $::root scripts counts.tcl] {*}$args $folder 2>@1} output]
    return [list $status $output]
}

test clean_truncation {a well-formed wave that ends inside the window fails} -body {
    lassign [cut_case cut_inside $one_us {98 4900} 80e-6] status output
    list $status [string match "*conversion 0: the waveform ends at 80.0000 us, before its 5000-cycle window*" $output] \
        [regexp {count_error} $output]
} -result {1 1 0}

test truncation_edge {a wave cut 10 ns before the window and latency end fails, 10 ns after passes} -body {
    lassign [cut_case cut_before $one_us {98 4900} 100.14e-6] before output_before
    lassign [cut_case cut_after $one_us {98 4900} 100.16e-6] after output_after
    list $before [string match "*ends at 100.1400 us*at 100.1500 us*" $output_before] $after [figure $output_after count_error]
} -result {1 1 0 0}

test truncation_short_window {the same cut passes a short last window and fails a long one} -body {
    lassign [cut_case cut_short $two_us_apart {98 4900 18 900} 220.1e-6 -window {5000 1000}] short output_short
    lassign [cut_case cut_long $two_us_apart {98 4900 18 900} 220.1e-6 -window 5000] long output_long
    list $short [figure $output_short count_error] $long [string match "*conversion 1: the waveform ends at 220.1000 us, before its 5000-cycle window*" $output_long]
} -result {0 0 1 1}

test truncation_short_window_edge {a short last window cut before its end fails} -body {
    lassign [cut_case cut_short_edge $two_us_apart {98 4900 18 900} 220.04e-6 -window {5000 1000}] status output
    list $status [string match "*conversion 1: *before its 1000-cycle window and the latency end at 220.0500 us*" $output]
} -result {1 1}

cleanupTests
