# Reduces Magic's flat netlist of a drawn leaf for top-level simulation.
# Parallel fingers of one transistor become one device with m fingers,
# and shorted dummies go; every extracted capacitance stays, and series
# resistor segments stay as drawn. Nets take the schematic's names
# from netgen's pairing of the two netlists.
#
#   tclsh layout/reduce_netlist.tcl CELL MAGIC_NETLIST SCHEMATIC OUT

lassign $argv cell raw schematic out
set work [file dirname $raw]
set setup $env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
set supplies {avdd avss}

proc fail {message} {
    global cell
    puts stderr "reduce_netlist: $cell: $message"
    exit 1
}

# SPICE number with its scale suffix
proc value {text} {
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    foreach {suffix scale} $scales {
        if {[regexp "^(\[-+0-9.e\]+)$suffix\$" $text -> number]} {
            return [expr {$number * $scale}]
        }
    }
    if {![string is double -strict $text]} {
        fail "unreadable number $text"
    }
    return [expr {double($text)}]
}

# a number in the unit's scale, as Magic writes it
proc scaled {number scale suffix} {
    return [format %.6g [expr {$number / $scale}]]$suffix
}

# logical lines, with continuations joined and comments dropped
proc spice_lines {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

#----------------------------------------------------------------
# read Magic's devices and capacitances
#----------------------------------------------------------------

set devices {}
array set coupling {}
foreach line [spice_lines $raw] {
    set kind [string tolower [string index $line 0]]
    if {$kind eq "x"} {
        set nets {}
        set params {}
        foreach token [lrange $line 1 end] {
            if {[string first = $token] >= 0} {
                lassign [split $token =] key number
                dict set params [string tolower $key] [value $number]
            } else {
                lappend nets $token
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        lappend devices [dict create model $model nets $nets params $params]
    } elseif {$kind eq "c"} {
        lassign $line name a b number
        set pair [lsort [list $a $b]]
        set farad [value $number]
        if {[info exists coupling($pair)]} {
            set coupling($pair) [expr {$coupling($pair) + $farad}]
        } else {
            set coupling($pair) $farad
        }
    } elseif {$kind eq "."} {
        continue
    } else {
        fail "unexpected element: $line"
    }
}
if {[llength $devices] == 0} {
    fail "no devices in $raw"
}

# the schematic's ports, in its order
set ports {}
foreach line [spice_lines $schematic] {
    if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
        set ports [lrange $line 2 end]
    }
}
if {$ports eq {}} {
    fail "no subcircuit $cell in $schematic"
}

# a device parameter, or its default
proc param {params key {default 0}} {
    if {[dict exists $params $key]} {
        return [dict get $params $key]
    }
    return $default
}

proc is_mos {model} {
    return [regexp {^sg13_(lv|hv)_(n|p)mos$} $model]
}

# bulk terminal, or none
proc bulk_index {model} {
    if {[is_mos $model]} {return 3}
    if {$model in {rhigh rppd rsil}} {return 2}
    return -1
}

#----------------------------------------------------------------
# shorted dummies
#----------------------------------------------------------------

set kept {}
set dropped {}
foreach device $devices {
    set nets [dict get $device nets]
    set bulk [bulk_index [dict get $device model]]
    set others $nets
    if {$bulk >= 0} {
        set others [lreplace $nets $bulk $bulk]
    }
    set one [lsort -unique $nets]
    set one_other [lsort -unique $others]
    if {[llength $one] == 1
            || ([llength $one_other] == 1 && $one_other in $supplies)} {
        lappend dropped $device
    } else {
        lappend kept $device
    }
}

# A dropped dummy's junction area sits on its own net. That is harmless
# only where every kept device on that net has it as its bulk too.
foreach device $dropped {
    if {![is_mos [dict get $device model]]} continue
    set params [dict get $device params]
    foreach {terminal area} {0 ad 2 as} {
        if {[param $params $area] == 0} continue
        set net [lindex [dict get $device nets] $terminal]
        foreach other $kept {
            if {![is_mos [dict get $other model]]} continue
            lassign [dict get $other nets] d g s b
            if {($d eq $net || $s eq $net) && $b ne $net} {
                fail "dropped dummy carries junction area of net $net"
            }
        }
    }
}

#----------------------------------------------------------------
# parallel fingers: same model, gate, bulk, length and finger width,
# and the same two diffusion nets in either order
#----------------------------------------------------------------

set order {}
array set groups {}
foreach device $kept {
    set model [dict get $device model]
    if {![is_mos $model]} {
        set key [list single [llength $order]]
        lappend order $key
        set groups($key) [list $device]
        continue
    }
    lassign [dict get $device nets] d g s b
    set params [dict get $device params]
    set key [list $model $g $b [lsort [list $d $s]] \
        [format %.4g [dict get $params l]] [format %.4g [dict get $params w]]]
    if {![info exists groups($key)]} {
        lappend order $key
        set groups($key) {}
    }
    lappend groups($key) $device
}

set reduced {}
set merged 0
foreach key $order {
    set fingers $groups($key)
    set first [lindex $fingers 0]
    set model [dict get $first model]
    set params [dict get $first params]
    if {![is_mos $model]} {
        lappend reduced [list $model [dict get $first nets] $params]
        continue
    }
    lassign [dict get $first nets] d g s b
    # junction areas and perimeters summed on the first finger's sides
    set sum [dict create ad 0 pd 0 as 0 ps 0]
    foreach finger $fingers {
        set p [dict get $finger params]
        set turned [expr {[lindex [dict get $finger nets] 0] ne $d}]
        foreach {own other} {ad as pd ps as ad ps pd} {
            set target [expr {$turned ? $other : $own}]
            dict set sum $target [expr {[dict get $sum $target] + [param $p $own]}]
        }
    }
    # The kit's MOS passes m to the model's mult, which gives the sum of
    # equal fingers exactly, and its mismatch sigma falls with m. One
    # device of ng fingers and the summed width moved edge currents by
    # 0.1%, so each finger keeps its width and the mean of the areas.
    set count [llength $fingers]
    incr merged [expr {$count - 1}]
    dict set params m $count
    foreach key {ad pd as ps} {
        dict set params $key [expr {[dict get $sum $key] / $count}]
    }
    lappend reduced [list $model [list $d $g $s $b] $params]
}

#----------------------------------------------------------------
# net names from netgen's pairing with the schematic
#----------------------------------------------------------------

proc device_line {index model nets params} {
    set line "X$index [join $nets] $model"
    if {[is_mos $model]} {
        foreach {key scale suffix} {ad 1e-12 p pd 1e-6 u as 1e-12 p ps 1e-6 u w 1e-6 u l 1e-6 u} {
            append line " $key=[scaled [dict get $params $key] $scale $suffix]"
        }
        if {[param $params m 1] > 1} {
            append line " m=[dict get $params m]"
        }
        append line " pre_layout=0"
    } else {
        dict for {key number} $params {
            set unit [expr {$key in {l w} ? "u" : ""}]
            set scale [expr {$key in {l w} ? 1e-6 : 1}]
            append line " $key=[scaled $number $scale $unit]"
        }
    }
    return $line
}

set layout_nets {}
foreach device $reduced {
    foreach net [lindex $device 1] {
        dict set layout_nets $net 1
    }
}
foreach port $ports {
    if {![dict exists $layout_nets $port]} {
        fail "port $port is on no device of the layout"
    }
}

set devices_only $work/$cell.devices.spice
set handle [open $devices_only w]
puts $handle ".subckt $cell $ports"
set index 0
foreach device $reduced {
    puts $handle [device_line $index {*}$device]
    incr index
}
puts $handle ".ends"
close $handle

set pairing $work/$cell.netgen.tcl
set handle [open $pairing w]
puts $handle [string map [list @LAYOUT@ $devices_only @SCHEMATIC@ $schematic @CELL@ $cell \
        @SETUP@ $setup @LOG@ $work/$cell.comp.out @PAIRS@ $work/$cell.pairs] {
set layout [readnet spice @LAYOUT@]
set schematic [readnet spice @SCHEMATIC@]
lvs "$layout @CELL@" "$schematic @CELL@" @SETUP@ @LOG@
set handle [open @PAIRS@ w]
puts $handle [print -list nodes legal]
close $handle
quit
}]
close $handle
file delete $work/$cell.pairs
if {[catch {exec netgen -batch source $pairing > $work/$cell.netgen.log 2>@1} message]} {
    fail "netgen: $message"
}
set handle [open $work/$cell.comp.out]
set report [read $handle]
close $handle
if {![string match "*Circuits match uniquely*" $report]} {
    fail "netgen does not pair the nets uniquely, see $work/$cell.comp.out"
}
set handle [open $work/$cell.pairs]
set pairs [string trim [read $handle]]
close $handle

array set paired {}
foreach pair $pairs {
    lassign $pair a b
    # the layout's net is the one on a device of the layout
    if {[dict exists $layout_nets $a]} {
        set paired($a) $b
    } else {
        set paired($b) $a
    }
}
foreach port $ports {
    if {![info exists paired($port)] || $paired($port) ne $port} {
        fail "port $port is not paired with itself"
    }
}

# Magic's own name for a net with no partner, such as a node between
# resistor segments or a resistor's body
proc net_name {net} {
    global paired
    if {[info exists paired($net)]} {
        return $paired($net)
    }
    if {$net eq "sub"} {
        return untied_substrate
    }
    set plain [string map {# "" - n} $net]
    regsub {^a_} $plain net_ plain
    set paired($net) $plain
    return $plain
}

#----------------------------------------------------------------
# the reduced netlist
#----------------------------------------------------------------

set lines {}
set on_device {}
set index 0
foreach device $reduced {
    lassign $device model nets params
    set renamed {}
    foreach net $nets {
        lappend renamed [net_name $net]
        dict set on_device [net_name $net] 1
    }
    lappend lines [device_line $index $model $renamed $params]
    incr index
}

set capacitors {}
foreach pair [array names coupling] {
    if {$coupling($pair) == 0} continue
    lassign $pair a b
    lappend capacitors [list {*}[lsort [list [net_name $a] [net_name $b]]] $coupling($pair)]
}
set capacitors [lsort -index 1 [lsort -index 0 $capacitors]]
set floating {}
set index 0
foreach capacitor $capacitors {
    lassign $capacitor a b farad
    lappend lines "Cw$index $a $b [format %g $farad]"
    incr index
    foreach net [list $a $b] {
        if {![dict exists $on_device $net]} {
            dict set floating $net 1
        }
    }
}
# nets on capacitors alone get a DC path, and a substrate with no tap is
# the simulation's ground
set index 0
foreach net [lsort [dict keys $floating]] {
    lappend lines "Rfloat$index $net 0 1e15"
    incr index
}
if {[dict exists $floating untied_substrate]} {
    lappend lines "Rsubstrate untied_substrate 0 1m"
}

set handle [open $out.new w]
puts $handle "* $cell, extracted by Magic, fingers merged and shorted dummies dropped"
puts $handle ".subckt $cell $ports"
puts $handle [join $lines \n]
puts $handle ".ends $cell"
close $handle
file rename -force $out.new $out
puts "$cell: [llength $devices] devices, [llength $dropped] dummies dropped, $merged fingers merged, [llength $reduced] written, [llength $capacitors] capacitances"
