#!/usr/bin/env tclsh
# Resolution bench, a command bench of signoff/rcdc.toml: an estimate of the
# reading's rms error at 10 pF in 100 us, from the model with the counter's
# quantization and a trip point noise taken from .noise at the corner.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model.tcl]

# model parameters at the typical corner, as make model-params wrote them
set parameter_file [file join $root rtl model tt_1p20V_27C.params]

proc read_parameters {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        lassign $line name value
        dict set values $name $value
    }
    return $values
}

# rising edges of the noiseless model at C1 = CAPACITANCE, period e2 to e4
proc model_period {capacitance} {
    global root folder parameter_file
    set output [exec vvp -n [file join $folder model_period.vvp] \
        +model_params=$parameter_file +sensor1=$capacitance 2>@1]
    set edges {}
    foreach {all value} [regexp -all -inline -line {^edge_ns = ([0-9.eE+-]+)$} $output] {
        lappend edges [expr {$value * 1e-9}]
    }
    if {[llength $edges] < 4} {
        error "the model gave [llength $edges] edges at $capacitance F"
    }
    return [expr {([lindex $edges 3] - [lindex $edges 1]) / 2.0}]
}

proc resolution {} {
    global root folder vdd parameter_file
    cd $folder
    if {$::env(SIGNOFF_CORNER) ne "tt_1p20V_27C"} {
        error "the resolution is estimated at tt_1p20V_27C, whose model parameters exist"
    }
    set parameters [read_parameters $parameter_file]
    set trip_voltage [expr {[dict get $parameters trip_ratio] * $vdd}]

    # noise at the trip point
    set noise [simulate noise [dict create trip_voltage $trip_voltage]]
    set node_noise [figure $noise node_noise]
    set stage_noise [figure $noise stage_noise]
    set stage_gain [figure $noise stage_gain]
    check_range stage_gain $stage_gain 2 1e4
    set comparator_noise [expr {$stage_noise / $stage_gain}]
    # the node's noise is kT/C_total if the timing resistor makes noise
    set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]
    set ctotal [expr {10e-12 + [dict get $parameters cap_total_extra]}]
    set thermal [expr {sqrt(1.380649e-23 * $kelvin / $ctotal)}]
    check_range node_noise_to_kt_over_c [expr {$node_noise / $thermal}] 0.7 1.5
    set trip_noise [expr {sqrt($node_noise ** 2 + $comparator_noise ** 2)}]

    # the model, noiseless for the gain, then with the counter
    foreach {name testbench} {model_period model_period_tb.sv resolution resolution_tb.sv} {
        set sources [list [file join $root rtl model rcdc_model.sv] [file join $root benches model $testbench]]
        if {$name eq "resolution"} {
            lappend sources [file join $root rtl rcdc_counter.sv]
        }
        exec iverilog -g2012 -Wall -o [file join $folder $name.vvp] {*}$sources \
            > [file join $folder $name.build.log] 2>@1
    }
    set period [model_period 10e-12]
    set gain [expr {([model_period 10.1e-12] - [model_period 9.9e-12]) / 0.2e-12}]
    set conversions 256
    set output [exec vvp -n [file join $folder resolution.vvp] +model_params=$parameter_file \
        +sensor1=10e-12 +trip_noise=$trip_noise +noise_seed=11 +phase_seed=7 \
        +conversions=$conversions 2>@1]
    set errors {}
    foreach {all periods clocks} [regexp -all -inline -line {^conversion = (\d+) (\d+)$} $output] {
        if {$periods < 2} {
            error "a window counted $periods periods"
        }
        set measured [expr {$clocks * 20e-9 / $periods}]
        lappend errors [expr {($measured - $period) / $gain}]
    }
    if {[llength $errors] != $conversions} {
        error "[llength $errors] of $conversions conversions read: $output"
    }
    set squares 0.0
    set sum 0.0
    foreach error $errors {
        set squares [expr {$squares + $error ** 2}]
        set sum [expr {$sum + $error}]
    }
    set rms [expr {sqrt($squares / [llength $errors])}]
    set mean [expr {$sum / [llength $errors]}]

    puts [format "node_noise_uv = %.3f" [expr {$node_noise * 1e6}]]
    puts [format "kt_over_c_uv = %.3f" [expr {$thermal * 1e6}]]
    puts [format "comparator_noise_uv = %.3f" [expr {$comparator_noise * 1e6}]]
    puts [format "trip_noise_uv = %.3f" [expr {$trip_noise * 1e6}]]
    puts [format "model_period_ns = %.4f" [expr {$period * 1e9}]]
    puts [format "gain_ns_per_pf = %.4f" [expr {$gain * 1e9 * 1e-12}]]
    puts [format "conversions = %d" $conversions]
    puts [format "mean_error_ff = %.4f" [expr {$mean * 1e15}]]
    puts [format "rms_ff = %.4f" [expr {$rms * 1e15}]]
}

if {[catch {resolution} message]} {
    puts stderr "resolution: $message"
    puts [format "cpu_s = %.2f" [cpu_seconds_with_children]]
    exit 1
}
puts [format "cpu_s = %.2f" [cpu_seconds_with_children]]
