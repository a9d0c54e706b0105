package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts periods.tcl]
source [file join $root tests cases waves.tcl]

set work [file join $root build tests periods]
file delete -force $work
file mkdir $work

proc run_fit {folder {command linearity} {options {}}} {
    set status [catch {exec tclsh [file join $::root scripts periods.tcl] $command {*}$options $folder 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

test known_period {a 1 us square wave gives 1 us} -body {
    wave::square $work/known.txt 1e-6 12
    format %.9f [expr {[periods::period_of_file $work/known.txt] * 1e6}]
} -result 1.000000000

test double_period {a 2 us square wave gives 2 us, not 1 us} -body {
    wave::square $work/double.txt 2e-6 12
    format %.9f [expr {[periods::period_of_file $work/double.txt] * 1e6}]
} -result 2.000000000

test rising_edges_only {falling edges that wander leave the period alone} -body {
    # five duties over six averaged periods: falls 2 and 8 are at duties 0.7
    # and 0.3, so falling edges would give (6 - 0.4) / 6 = 0.933 us
    wave::square $work/duty.txt 1e-6 12 1e-7 {0.2 0.5 0.7 0.3 0.6}
    format %.9f [expr {[periods::period_of_file $work/duty.txt] * 1e6}]
} -result 1.000000000

test skip_first_periods {a long first period is skipped} -body {
    # first period 1.5 us, then 1 us: the mean of six after two is 1 us
    set handle [open $work/start.txt w]
    puts $handle "0 0"
    foreach rise {0.1e-6 1.6e-6 2.6e-6 3.6e-6 4.6e-6 5.6e-6 6.6e-6 7.6e-6 8.6e-6 9.6e-6 10.6e-6} {
        puts $handle "$rise 0"
        puts $handle "[expr {$rise + 1e-8}] 1.2"
        puts $handle "[expr {$rise + 4e-7}] 1.2"
        puts $handle "[expr {$rise + 4.1e-7}] 0"
    }
    close $handle
    format %.9f [expr {[periods::period_of_file $work/start.txt] * 1e6}]
} -result 1.000000000

test linear_line {periods on a line leave no residual} -body {
    format %.9f [dict get [periods::fit_line {{5 1.0} {10 2.0} {50 10.0}}] residual_pct]
} -result 0.000000000

# one point bent: 40 lies 5% above the line through the others, and the
# least-squares line leaves 3.34% there (worked out apart from this script)
set bent {{5 1.0} {10 2.0} {20 4.0} {30 6.0} {40 8.4} {50 10.0}}

test worst_ascending {worst residual picked from values in ascending order} -body {
    set fit [periods::fit_line $bent]
    list [dict get $fit worst_at] [format %.2f [dict get $fit residual_pct]]
} -result {40 3.34}

test worst_descending {the same worst from values in descending order} -body {
    set fit [periods::fit_line [lreverse $bent]]
    list [dict get $fit worst_at] [format %.2f [dict get $fit residual_pct]]
} -result {40 3.34}

test worst_of_reading {the residual is taken of each point's own period} -body {
    # equal absolute residuals: the short period has the larger share of reading
    set fit [periods::fit_line {{1 1.1} {2 1.8} {3 3.1} {4 3.9} {10 10.1}}]
    dict get $fit worst_at
} -result 1

test folder_run {a run folder gives its figures} -body {
    file mkdir $work/folder
    foreach value {5 10 20 40} {
        wave::square $work/folder/wave_$value.txt [expr {(1.0 + 0.05 * $value) * 1e-6}] 12
    }
    lassign [run_fit $work/folder] status output
    list $status [figure $output residual_pct] [figure $output period_ns_at_20]
} -result {0 0.00000 2000.000000}

test truncated_fails {a waveform cut after a few edges fails} -body {
    file mkdir $work/truncated
    wave::square $work/truncated/wave_5.txt 1e-6 12
    wave::square $work/truncated/wave_10.txt 2e-6 12
    wave::square $work/truncated/wave_20.txt 3e-6 5
    lassign [run_fit $work/truncated] status output
    list $status [string match "*5 rising edges, 9 needed*" $output]
} -result {1 1}

test garbled_fails {a garbled line fails} -body {
    file mkdir $work/garbled
    foreach value {5 10} { wave::square $work/garbled/wave_$value.txt 1e-6 12 }
    set handle [open $work/garbled/wave_20.txt w]
    puts $handle "0 0\n1e-7 0\n1.1e-7 1.2\nnan oops"
    close $handle
    lassign [run_fit $work/garbled] status output
    list $status [string match "*line 4 is not a time*" $output]
} -result {1 1}

test empty_folder_fails {a folder with no waveform fails} -body {
    file mkdir $work/empty
    lindex [run_fit $work/empty] 0
} -result 1

test flat_wave_fails {a waveform that never switches fails} -body {
    file mkdir $work/flat
    foreach value {5 10} { wave::square $work/flat/wave_$value.txt 1e-6 12 }
    set handle [open $work/flat/wave_20.txt w]
    puts $handle "0 0.6\n1e-6 0.61\n2e-6 0.6"
    close $handle
    lindex [run_fit $work/flat] 0
} -result 1


# crosstalk shift
test shift_known {a 0.2% longer period with load gives 0.2%} -body {
    file mkdir $work/shift
    wave::square $work/shift/wave_0.txt 1e-6 12
    wave::square $work/shift/wave_50.txt 1.002e-6 12
    lassign [run_fit $work/shift shift] status output
    list $status [figure $output shift_pct]
} -result {0 0.20000}

test shift_sign {a shorter period with load is a shift too} -body {
    file mkdir $work/shift_down
    wave::square $work/shift_down/wave_0.txt 1e-6 12
    wave::square $work/shift_down/wave_50.txt 0.997e-6 12
    lassign [run_fit $work/shift_down shift] status output
    figure $output shift_pct
} -result 0.30000

test shift_base_is_unloaded {the unloaded run is the base, whatever the file order} -body {
    # base 2 us: 2.1 us is 5% off it, where against 2.1 us it would be 4.76%
    file mkdir $work/shift_base
    wave::square $work/shift_base/wave_50.txt 2.1e-6 12
    wave::square $work/shift_base/wave_0.txt 2e-6 12
    figure [lindex [run_fit $work/shift_base shift] 1] shift_pct
} -result 5.00000

test shift_needs_two {one load alone fails} -body {
    file mkdir $work/shift_one
    wave::square $work/shift_one/wave_0.txt 1e-6 12
    lindex [run_fit $work/shift_one shift] 0
} -result 1

# wake-up: osc_out and pd in two column pairs
proc wake_file {path release first_edge periods} {
    set handle [open $path w]
    puts $handle "0 0 0 1.2"
    puts $handle "[expr {$release - 1e-9}] 0 [expr {$release - 1e-9}] 1.2"
    puts $handle "[expr {$release + 1e-9}] 0 [expr {$release + 1e-9}] 0"
    set rise $first_edge
    foreach period $periods {
        puts $handle "$rise 0 $rise 0"
        puts $handle "[expr {$rise + 1e-9}] 1.2 [expr {$rise + 1e-9}] 0"
        puts $handle "[expr {$rise + $period / 2}] 1.2 [expr {$rise + $period / 2}] 0"
        puts $handle "[expr {$rise + $period / 2 + 1e-9}] 0 [expr {$rise + $period / 2 + 1e-9}] 0"
        set rise [expr {$rise + $period}]
    }
    close $handle
}

test wakeup_known {first period 1% long, first edge 0.67 periods after release} -body {
    file mkdir $work/wake
    # e1 to e2 is 0.9 us, e2 to e3 1.01 us, then 1 us; each edge crosses
    # mid-swing 0.5 ns after it starts, so e1 is 0.6705 us after the release
    wake_file $work/wake/wake_c5.txt 1e-7 [expr {1e-7 + 0.67e-6}] [concat 0.9e-6 1.01e-6 [lrepeat 24 1e-6]]
    lassign [run_fit $work/wake wakeup] status output
    list $status [figure $output first_period_error_pct] [figure $output first_edge_periods]
} -result {0 1.00000 0.67050}

test wakeup_short_first {a short first period counts as an error too} -body {
    file mkdir $work/wake_short
    wake_file $work/wake_short/wake_c5.txt 1e-7 [expr {1e-7 + 0.5e-6}] [concat 1e-6 0.98e-6 [lrepeat 24 1e-6]]
    figure [lindex [run_fit $work/wake_short wakeup] 1] first_period_error_pct
} -result 2.00000

test wakeup_truncated {fewer than 22 edges fail} -body {
    file mkdir $work/wake_cut
    wake_file $work/wake_cut/wake_c5.txt 1e-7 [expr {1e-7 + 0.67e-6}] [lrepeat 15 1e-6]
    lindex [run_fit $work/wake_cut wakeup] 0
} -result 1

test wakeup_span {the settled span from -skip and -periods} -body {
    file mkdir $work/wake_span
    # 11 edges: periods 0.9, 1.01, four of 0.95, then 1 us from e7 on; e7 to
    # e11 settles at 1 us, where a span one edge early would give 0.9875 us
    wake_file $work/wake_span/wake_c5.txt 1e-7 [expr {1e-7 + 0.67e-6}] \
        [concat 0.9e-6 1.01e-6 [lrepeat 4 0.95e-6] [lrepeat 5 1e-6]]
    lassign [run_fit $work/wake_span wakeup {-skip 6 -periods 4}] status output
    list $status [figure $output settled_period_ns] [figure $output first_period_error_pct] \
        [figure $output first_edge_periods]
} -result {0 1000.0000 1.00000 0.67050}

test wakeup_default_span {without options the settled span stays e12 to e22} -body {
    file mkdir $work/wake_default
    # 0.95 us up to e11, then 1 us: the span e7 to e11 would give 6.316%, not 1%
    wake_file $work/wake_default/wake_c5.txt 1e-7 [expr {1e-7 + 0.67e-6}] \
        [concat 0.9e-6 1.01e-6 [lrepeat 9 0.95e-6] [lrepeat 11 1e-6]]
    lassign [run_fit $work/wake_default wakeup] status output
    list $status [figure $output settled_period_ns] [figure $output first_period_error_pct]
} -result {0 1000.0000 1.00000}

test wakeup_span_truncated {fewer edges than the span needs fail} -body {
    file mkdir $work/wake_span_cut
    wake_file $work/wake_span_cut/wake_c5.txt 1e-7 [expr {1e-7 + 0.67e-6}] [lrepeat 10 1e-6]
    lassign [run_fit $work/wake_span_cut wakeup {-skip 6 -periods 4}] status output
    list $status [string match "*10 rising edges, 11 needed*" $output]
} -result {1 1}

test wakeup_bad_span {a span that is not a count fails} -body {
    file mkdir $work/wake_bad
    wake_file $work/wake_bad/wake_c5.txt 1e-7 [expr {1e-7 + 0.67e-6}] [lrepeat 26 1e-6]
    lmap span {{-skip 6 -periods 0} {-skip six -periods 4} {-skip -1 -periods 4}} {
        lassign [run_fit $work/wake_bad wakeup $span] status output
        list $status [string match "*is not a count*" $output]
    }
} -result {{1 1} {1 1} {1 1}}

test wakeup_no_pd {a waveform without pd fails} -body {
    file mkdir $work/wake_nopd
    wave::square $work/wake_nopd/wake_c5.txt 1e-6 30
    lindex [run_fit $work/wake_nopd wakeup] 0
} -result 1

# gain drift: a folder with the gains per unit at each temperature, 5 to 50
proc drift_folder {folder gains} {
    file mkdir $folder
    foreach {temp gain} $gains {
        wave::square $folder/drift_${temp}_5.txt 1e-6 12
        wave::square $folder/drift_${temp}_50.txt [expr {1e-6 + 45 * $gain}] 12
    }
}

proc drift_figures {folder} {
    lassign [run_fit $folder drift] status output
    list $status [figure $output cold_half_ppm_per_c] [figure $output hot_half_ppm_per_c] \
        [figure $output signed_ppm_per_c] [figure $output ppm_per_c]
}

test drift_linear {a gain linear in temperature gives one slope in both halves} -body {
    # 50 ppm/C of 20 ns: 20 * (1 - 67 * 50e-6) = 19.933 cold, 20 * (1 + 98 * 50e-6) = 20.098 hot
    drift_folder $work/drift_linear {m40 19.933e-9 27 20e-9 125 20.098e-9}
    drift_figures $work/drift_linear
} -result {0 50.000 50.000 50.000 50.000}

test drift_known {gain 1% higher at 125 C than at -40 C} -body {
    # 19.9, 20 and 20.1 ns: 0.1 / 20 / 67 = 74.627 ppm/C cold, 0.1 / 20 / 98 = 51.020 hot
    drift_folder $work/drift {m40 19.9e-9 27 20e-9 125 20.1e-9}
    drift_figures $work/drift
} -result {0 74.627 51.020 74.627 74.627}

test drift_negative {a falling gain gives a negative signed drift} -body {
    drift_folder $work/drift_down {m40 20.1e-9 27 20e-9 125 19.9e-9}
    lrange [drift_figures $work/drift_down] 1 end
} -result {-74.627 -51.020 -74.627 74.627}

test drift_bowed {a bow with equal ends is the larger half, the cold one} -body {
    # 20.1, 20 and 20.1 ns: -0.1 / 20 / 67 = -74.627 ppm/C cold, +0.1 / 20 / 98 = 51.020 hot,
    # where the ends alone give 0
    drift_folder $work/drift_bowed {m40 20.1e-9 27 20e-9 125 20.1e-9}
    drift_figures $work/drift_bowed
} -result {0 -74.627 51.020 -74.627 74.627}

test drift_hot_worst {the hot half wins when it is the larger} -body {
    # 19.95, 20 and 19.8 ns: 0.05 / 20 / 67 = 37.313 ppm/C cold, -0.2 / 20 / 98 = -102.041 hot
    drift_folder $work/drift_hot {m40 19.95e-9 27 20e-9 125 19.8e-9}
    drift_figures $work/drift_hot
} -result {0 37.313 -102.041 -102.041 102.041}

test drift_no_middle {the ends without 27 C fail} -body {
    drift_folder $work/drift_ends {m40 19.9e-9 125 20.1e-9}
    lassign [run_fit $work/drift_ends drift] status output
    list $status [string match "*gains at -40, 27 and 125 C*" $output]
} -result {1 1}

test drift_other_temperature {a temperature beyond the three fails} -body {
    drift_folder $work/drift_extra {m40 19.9e-9 27 20e-9 85 20.2e-9 125 20.1e-9}
    lindex [run_fit $work/drift_extra drift] 0
} -result 1

test drift_missing_value {a temperature with one value fails} -body {
    file mkdir $work/drift_cut
    foreach temp {m40 27} {
        wave::square $work/drift_cut/drift_${temp}_5.txt 1e-6 12
        wave::square $work/drift_cut/drift_${temp}_50.txt 2e-6 12
    }
    wave::square $work/drift_cut/drift_125_5.txt 1e-6 12
    lindex [run_fit $work/drift_cut drift] 0
} -result 1

cleanupTests
