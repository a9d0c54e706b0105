#!/usr/bin/env tclsh
# Model bench, a command bench of signoff/rcdc.toml: characterises the
# oscillator's blocks at the corner, writes the real-number model's parameters
# and compares the model's period at 10 pF on C1 with the whole circuit's.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts cpu_children.tcl]
source [file join $root scripts periods.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        puts stderr "model: $name is not set; run this bench through signoff"
        exit 2
    }
}
set folder $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)

# errors of a run that voids it; a failed operating point becomes a
# transient one and leaves the comparators' latches anywhere
set failure_pattern {^Error|^ERROR|[Ff]atal|simulation\(s\) aborted|[Tt]imestep too small|Transient op started|operating point failed|failed!|not available}

# deck from benches/model with the corner's header and cells, and values
# from earlier runs as .param and .csparam lines
proc compose {name values} {
    global root folder
    set handle [open [file join $root benches model $name.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set deck [list [lindex $lines 0]]
    lappend deck ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"
    dict for {key value} $values {
        lappend deck [format ".param %s=%.9g" $key $value] [format ".csparam %s=%.9g" $key $value]
    }
    lappend deck [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    set handle [open [file join $folder $name.sp] w]
    puts $handle [join $deck \n]
    close $handle
}

# one ngspice run, its log, and every "name = number" it printed
proc simulate {name {values {}}} {
    global folder failure_pattern root
    compose $name $values
    set ::env(ROOT) $root
    set status [catch {exec ngspice -b [file join $folder $name.sp] > [file join $folder $name.log] 2>@1} message]
    set handle [open [file join $folder $name.log]]
    set log [read $handle]
    close $handle
    if {$status} {
        error "$name.sp: ngspice failed: $message"
    }
    foreach line [split $log \n] {
        if {[regexp $failure_pattern $line]} {
            error "$name.sp: $line"
        }
    }
    set figures {}
    foreach {all key value} [regexp -all -inline -line {^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$} $log] {
        if {[string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# a figure a run must have printed
proc figure {figures key} {
    if {![dict exists $figures $key]} {
        error "no figure $key"
    }
    return [dict get $figures $key]
}

proc check_range {name value low high} {
    if {!($value >= $low && $value <= $high)} {
        error [format "%s = %.6g is outside %g to %g" $name $value $low $high]
    }
}

proc main {} {
    global root folder vdd
    cd $folder
    set parameters [dict create]
    set printed [dict create]

    # trip point, drivers, timing resistor, leakage
    set static [simulate static]
    foreach key {trip_voltage r_up r_down r_d_up r_d_down r_rise r_fall rise_e fall_e vref} {
        set $key [figure $static $key]
    }
    set clamp [simulate leakage]
    foreach key {leakage_rise leakage_fall} {
        set $key [figure $clamp $key]
    }
    check_range rise_e $rise_e [expr {0.5 * $vdd}] $vdd
    check_range fall_e $fall_e 0 [expr {0.5 * $vdd}]
    set trip_ratio [expr {$trip_voltage / $vdd}]
    # only what no working circuit gives fails here
    check_range trip_ratio $trip_ratio 0.05 0.95
    set r_timing [expr {($r_rise + $r_fall) / 2.0}]
    foreach name {r_timing r_up r_down r_d_up r_d_down} {
        check_range $name [set $name] 1e-3 1e7
    }
    set leakage [expr {($leakage_rise + $leakage_fall) / 2.0}]

    # capacitances, with 10 pF sensors on the board
    set capacitance [simulate capacitance]
    foreach kind {cap res} {
        foreach part {total d e} {
            set ${kind}_$part [expr {([figure $capacitance ${kind}_${part}_rise]
                                      + [figure $capacitance ${kind}_${part}_fall]) / 2.0}]
        }
    }
    set sensor 10e-12
    # E steps the other way, so its coupling counts against D's
    set cap_couple_extra [expr {$cap_d - $cap_e - $sensor}]
    set cap_total_extra [expr {$cap_total - $sensor}]
    set res_couple [expr {$res_d - $res_e}]
    set res_total $res_total
    check_range cap_total_extra $cap_total_extra 0 1e-10
    check_range cap_couple_extra $cap_couple_extra [expr {-10e-12}] $cap_total_extra
    check_range res_total $res_total 1e-13 1e-10
    check_range res_couple $res_couple 1e-14 $res_total

    # delays at 50 and 5 pF: the runs pause where D should have fallen
    set trip_voltage [expr {$trip_ratio * $vdd}]
    set values [dict create supply $vdd trip_voltage $trip_voltage]
    foreach picofarad {50 5} {
        set ctotal [expr {$picofarad * 1e-12 + $cap_total_extra}]
        set a [expr {($picofarad * 1e-12 + $cap_couple_extra) / $ctotal}]
        set rising [expr {($r_timing + $r_up) * $ctotal * log(1.0 / (1.0 - $trip_ratio))}]
        set falling [expr {($r_timing + $r_down) * $ctotal * log(($trip_ratio + $a) / $trip_ratio)}]
        dict set values stop_$picofarad [expr {100e-9 + 1.02 * ($rising + $falling) + 20e-9}]
    }
    # The model swaps D and E at once. E switches the resistor's current, a
    # swing of AVDD across R, and D steps the node by a times its swing, so the
    # swap is the mean of their times weighted 1 to a.
    set delay [simulate delay $values]
    foreach half {rise fall} {
        foreach {level picofarad} {low 50 high 5} {
            set a [expr {($picofarad * 1e-12 + $cap_couple_extra) / ($picofarad * 1e-12 + $cap_total_extra)}]
            set d_delay [figure $delay ${half}_delay_$picofarad]
            set e_delay [figure $delay ${half}_e_delay_$picofarad]
            set ${half}_slope_$level [expr {abs([figure $delay ${half}_slope_$picofarad])}]
            set ${half}_delay_$level [expr {($e_delay + $a * $d_delay) / (1.0 + $a)}]
            set ${half}_d_lead_$level [expr {$d_delay - $e_delay}]
            check_range ${half}_delay_$level [set ${half}_delay_$level] 1e-12 1e-6
        }
    }

    # parameter file
    set names {
        avdd trip_ratio
        rise_slope_low rise_delay_low rise_slope_high rise_delay_high
        fall_slope_low fall_delay_low fall_slope_high fall_delay_high
        r_up r_down r_d_up r_d_down r_timing
        cap_couple_extra cap_total_extra res_couple res_total
        node_leakage
    }
    set avdd $vdd
    set node_leakage $leakage
    set handle [open [file join $folder model.params] w]
    puts $handle "# rcdc_model parameters at $::env(SIGNOFF_CORNER), from the model bench"
    foreach name $names {
        puts $handle [format "%-17s %.6e" $name [set $name]]
    }
    close $handle

    # the model at 10 pF in Icarus
    exec iverilog -g2012 -Wall -o [file join $folder model_period.vvp] \
        [file join $root rtl model rcdc_model.sv] [file join $root benches model model_period_tb.sv] \
        > [file join $folder model_period.log] 2>@1
    set output [exec vvp -n [file join $folder model_period.vvp] \
        +model_params=[file join $folder model.params] 2>@1]
    set model_edges {}
    foreach {all value} [regexp -all -inline -line {^edge_ns = ([0-9.eE+-]+)$} $output] {
        lappend model_edges [expr {$value * 1e-9}]
    }
    if {[llength $model_edges] < 4} {
        error "the model gave [llength $model_edges] edges: $output"
    }
    set model_period [expr {([lindex $model_edges 3] - [lindex $model_edges 1]) / 2.0}]
    set model_first [expr {[lindex $model_edges 0] - 100.5e-9}]

    # the whole circuit at 10 pF, edges e1 to e4
    set ctotal [expr {10e-12 + $cap_total_extra}]
    set estimate [expr {1.02 * (100e-9 + $model_first + 3.0 * $model_period)}]
    simulate reference [dict create reference_stop $estimate]
    set periods::skip 1
    set periods::periods 2
    lassign [periods::read_wave [file join $folder reference.txt]] times levels
    set edges [periods::rising_edges $times $levels [expr {$::env(SIGNOFF_DVDD) / 2.0}]]
    if {[llength $edges] < 4} {
        error "the whole circuit gave [llength $edges] edges, 4 needed"
    }
    set circuit_period [periods::mean_period $edges]
    set circuit_first [expr {[lindex $edges 0] - 100.5e-9}]

    foreach name $names {
        puts [format "%s = %.6e" $name [set $name]]
    }
    puts [format "comparator_offset_mv = %.4f" [expr {($trip_voltage - $vref) * 1e3}]]
    puts [format "vref_ratio = %.6f" [expr {$vref / $vdd}]]
    foreach half {rise fall} {
        foreach level {low high} {
            puts [format "%s_e_before_d_ns_%s = %.4f" $half $level [expr {[set ${half}_d_lead_$level] * 1e9}]]
        }
    }
    puts [format "r_rise_minus_fall_ohm = %.3f" [expr {$r_rise - $r_fall}]]
    puts [format "cap_a_at_10p = %.6f" [expr {(10e-12 + $cap_couple_extra) / $ctotal}]]
    puts [format "res_a = %.6f" [expr {$res_couple / $res_total}]]
    puts [format "circuit_period_ns = %.4f" [expr {$circuit_period * 1e9}]]
    puts [format "model_period_ns = %.4f" [expr {$model_period * 1e9}]]
    puts [format "circuit_first_edge_ns = %.4f" [expr {$circuit_first * 1e9}]]
    puts [format "model_first_edge_ns = %.4f" [expr {$model_first * 1e9}]]
    puts [format "period_error_pct = %.4f" [expr {abs($model_period - $circuit_period) / $circuit_period * 100.0}]]
}

# scripts/model_resolution.tcl uses the procedures above
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main} message]} {
        puts stderr "model: $message"
        puts [format "cpu_s = %.2f" [cpu_seconds_with_children]]
        exit 1
    }
    puts [format "cpu_s = %.2f" [cpu_seconds_with_children]]
}
