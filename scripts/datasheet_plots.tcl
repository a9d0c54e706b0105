#!/usr/bin/env tclsh
# Period and residual against C and against R for the datasheet, from the
# post.log of the sign-off's linearity runs at the three corners.
# Usage: tclsh scripts/datasheet_plots.tcl SIGNOFF_FOLDER FIGURE_FOLDER

set corners {tt_1p20V_27C ss_1p08V_m40C ff_1p32V_125C}

lassign $argv signoff_folder figure_folder
if {$signoff_folder eq "" || $figure_folder eq ""} {
    puts stderr "usage: datasheet_plots.tcl SIGNOFF_FOLDER FIGURE_FOLDER"
    exit 2
}

# periods and line of one post.log
proc read_fit {path} {
    if {![file readable $path]} {
        error "no linearity report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set points {}
    foreach {-> value period} [regexp -all -inline -line {^period_ns_at_([0-9.]+) = ([0-9.eE+-]+)$} $text] {
        lappend points [list $value $period]
    }
    if {[llength $points] < 3
            || ![regexp -line {^slope_ns_per_unit = ([0-9.eE+-]+)$} $text -> slope]
            || ![regexp -line {^offset_ns = ([0-9.eE+-]+)$} $text -> offset]} {
        error "$path holds no fit"
    }
    return [list [lsort -real -index 0 $points] $slope $offset]
}

# one data file a corner: value, period, residual in percent of reading
proc write_data {path points slope offset} {
    set handle [open $path w]
    foreach point $points {
        lassign $point value period
        set residual [expr {($period - ($offset + $slope * $value)) / $period * 100.0}]
        puts $handle [format "%s %.6f %.5f" $value [expr {$period / 1000.0}] $residual]
    }
    close $handle
}

file mkdir $figure_folder
set work [file join $signoff_folder datasheet_plots]
file mkdir $work

foreach {bench unit label} {cap_linearity pF "C1 (pF)" res_linearity kOhm "R1 (kOhm)"} {
    set plots {}
    set residuals {}
    foreach corner $corners {
        lassign [read_fit [file join $signoff_folder rcdc spec $bench $corner post.log]] points slope offset
        set data [file join $work ${bench}_$corner.dat]
        write_data $data $points $slope $offset
        lappend plots "'$data' using 1:2 with linespoints title '$corner'"
        lappend residuals "'$data' using 1:3 with linespoints title '$corner'"
    }
    set png [file normalize [file join $figure_folder $bench.png]]
    set script [file join $work $bench.gp]
    set handle [open $script w]
    puts $handle "set terminal pngcairo noenhanced size 640,480 font ',9'"
    puts $handle "set output '$png'"
    puts $handle "set multiplot layout 2,1"
    puts $handle "set grid"
    puts $handle "set key top left"
    puts $handle "set ylabel 'period (us)'"
    puts $handle "plot [join $plots {, }]"
    puts $handle "set xlabel '$label'"
    puts $handle "set ylabel 'residual (% of reading)'"
    puts $handle "set yrange \[-0.6:0.6\]"
    puts $handle "set key bottom right"
    puts $handle "plot [join $residuals {, }], 0.5 with lines dashtype 2 lc rgb 'gray' title 'limit', -0.5 with lines dashtype 2 lc rgb 'gray' notitle"
    puts $handle "unset multiplot"
    close $handle
    exec gnuplot $script
    puts "datasheet_plots: $png"
}
