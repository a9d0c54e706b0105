# CPU seconds of this Tcl process and of every child it has waited for,
# for command benches that run their own simulators and tools
proc cpu_seconds_with_children {} {
    set handle [open /proc/self/stat]
    set text [read $handle]
    close $handle
    # fields start after the command name's closing bracket
    set fields [regexp -all -inline {\S+} [string range $text [expr {[string last ")" $text] + 2}] end]]
    # utime stime cutime cstime, in ticks of 1/100 s
    set ticks 0
    foreach index {11 12 13 14} {
        incr ticks [lindex $fields $index]
    }
    return [expr {$ticks / 100.0}]
}
