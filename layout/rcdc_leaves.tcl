# Core leaves of the RC converter, drawn with the kit's device generators.
# Every device is placed and wired here by hand; Magic runs this in batch
# mode from the project root (make layout).

set out build/layout
file mkdir $out
units microns
snap internal

# rectangle in microns
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# port label on metal, in the schematic's order
proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}

# kit device, its origin at x y
proc place {name device x y args} {
    set cell [magic::gencell_makecell sg13g2::$device {*}$args doports 0]
    box values 0 0 0 0
    set use [getcell $cell child 0 0 parent ${x}um ${y}um]
    select cell $use
    identify $name
    select clear
    return $cell
}

# via stack over one box
proc vias {m_low m_high x1 y1 x2 y2} {
    for {set m $m_low} {$m < $m_high} {incr m} {
        rect via$m $x1 $y1 $x2 $y2
    }
}

# tap strip under Metal1
proc taps {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        rect psd $x1 $y1 $x2 $y2
        rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    } else {
        rect nsd $x1 $y1 $x2 $y2
        rect nsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    }
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# fixed outline, then the GDS
proc finish {cell} {
    global out
    select top cell
    property FIXED_BBOX [box values]
    gds write $out/$cell.gds
}

#----------------------------------------------------------------
# rcdc_cboost and rcdc_cint: MIM units of 57.68 um, top plate (TopMetal1)
# on the node, bottom plate (Metal5) on D
#----------------------------------------------------------------

set mim_side 57.68
set mim_half 29.44
# The generator stops a cap_cmim at 30 um, the kit's rules at 75 um.
set mim_params [list w $mim_side l $mim_side wmax 75 lmax 75]

proc mim_leaf {cell units} {
    global mim_half mim_params
    load $cell -silent
    set pitch [expr {2 * $mim_half + 3.0}]
    for {set i 0} {$i < $units} {incr i} {
        place C[expr {$i + 1}] cap_cmim [expr {$i * $pitch}] 0 {*}$mim_params
    }
    set left [expr {-$mim_half}]
    set right [expr {($units - 1) * $pitch + $mim_half}]
    # bottom plates joined under the gap
    if {$units > 1} {
        rect m5 $left -$mim_half $right $mim_half
    }
    # top plates joined over the gap
    if {$units > 1} {
        rect m6 0 -10 [expr {($units - 1) * $pitch}] 10
    }
    # node on TopMetal1 over the first plate, drive on a Metal5 tab
    pin node 1 m6 -5 -5 5 5
    pin drive 2 m5 [expr {$left - 4}] -5 $left 5
    finish $cell
}

mim_leaf rcdc_cboost 1
mim_leaf rcdc_cint 2

#----------------------------------------------------------------
# rcdc_rztc: four rppd bars side by side between two shorted dummies,
# and the rhigh trim above the last bar
#----------------------------------------------------------------

load rcdc_rztc -silent
set bar_params {w 2 l 35.77 bar 0 guard 0 vias 0}
set bar_pitch 3.0
# head metal of a bar, from its centre
set head_in 18.085
set head_outer 18.5
set head_half 0.98

# dummy, R1 to R4, dummy
set column 0
foreach name {DUMMY1 R1 R2 R3 R4 DUMMY2} {
    set x($name) [expr {$column * $bar_pitch}]
    place $name rppd $x($name) 0 {*}$bar_params
    incr column
}
# The rhigh's nSD, added after Magic, must stay off the rppd bars, or
# extraction would read them as rhigh too.
set x(R5) $x(R4)
set y(R5) 21.1
place R5 rhigh $x(R5) $y(R5) w 2 l 1.82 bar 0 guard 0 vias 0

# head strap between the bars a and b, at the top or bottom end
proc link {a b end} {
    global x head_in head_outer head_half
    set x1 [expr {$x($a) - $head_half}]
    set x2 [expr {$x($b) + $head_half}]
    if {$end eq "top"} {
        rect m1 $x1 $head_in $x2 $head_outer
    } else {
        rect m1 $x1 -$head_outer $x2 -$head_in
    }
}
link R1 R2 bottom
link R2 R3 top
link R3 R4 bottom
# R4 up to the rhigh
rect m1 [expr {$x(R4) - 0.4}] $head_in [expr {$x(R4) + 0.4}] [expr {$y(R5) - 1.11}]

# substrate taps on avss along the bottom
set tap_left [expr {$x(DUMMY1) - 1.9}]
set tap_right [expr {$x(DUMMY2) + 1.9}]
taps p $tap_left -20.2 $tap_right -19.6

# each dummy shorted end to end and tied to avss
foreach {name side} {DUMMY1 -1 DUMMY2 1} {
    set inner [expr {$x($name) + $side * 1.5}]
    set outer [expr {$x($name) + $side * 1.9}]
    set near [expr {$x($name) - $side * $head_half}]
    rect m1 [expr {min($inner, $outer)}] -19.7 [expr {max($inner, $outer)}] $head_outer
    rect m1 [expr {min($near, $outer)}] $head_in [expr {max($near, $outer)}] $head_outer
    rect m1 [expr {min($near, $outer)}] -$head_outer [expr {max($near, $outer)}] -$head_in
}

pin node 1 m1 [expr {$x(R1) - $head_half}] $head_in [expr {$x(R1) + $head_half}] $head_outer
pin drive 2 m1 [expr {$x(R5) - $head_half}] [expr {$y(R5) + 1.11}] [expr {$x(R5) + $head_half}] [expr {$y(R5) + 1.5}]
pin avss 3 m1 $tap_left -20.18 $tap_right -19.62
finish rcdc_rztc

#----------------------------------------------------------------
# MOS leaves: nmos row below, pmos row above, facing each other with
# their gate contacts. Metal3 is vertical and Metal4 horizontal. A
# terminal reaches its net's Metal4 track by a Metal3 lane in its own
# column; a terminal on the row's supply goes straight to the rail on
# Metal1, away from the other row. Lanes of two nets never share an x,
# so the tracks may lie anywhere, and they sit in the gap between the
# rows to keep the lanes short.
#----------------------------------------------------------------

# Each MOS leaf names its nets' Metal4 tracks, counted up from the nmos
# row. Nets whose lanes do not overlap in x share a track.
proc mos_leaf {cell n_width p_width pitch tracks body ports} {
    global leaf track
    array unset track
    array unset leaf
    set count 0
    dict for {net slot} $tracks {
        set count [expr {max($count, $slot + 1)}]
    }
    load $cell -silent
    set leaf(pitch) $pitch
    mos_rows $count $n_width $p_width
    dict for {net slot} $tracks {
        set track($net) [expr {$leaf(middle) + ($slot - ($count - 1) / 2.0) * $pitch}]
    }
    uplevel #0 $body
    mos_finish $cell $ports
}

# column cursor, diffusion edges and rails
proc mos_rows {ntracks n_width p_width} {
    global leaf
    set leaf(cursor) 0
    set leaf(n_edge) 0
    set leaf(p_edge) [expr {max(2.0, $ntracks * $leaf(pitch))}]
    set leaf(middle) [expr {$leaf(p_edge) / 2.0}]
    set leaf(n_rail) [expr {$leaf(n_edge) - $n_width - 0.8}]
    set leaf(p_rail) [expr {$leaf(p_edge) + $p_width + 0.8}]
    set leaf(n_left) 1e9
    set leaf(n_right) -1e9
    set leaf(p_left) 1e9
    set leaf(p_right) -1e9
}

# Metal3 lane to the net's track
proc lane {net x y} {
    global track
    if {![info exists track($net,left)]} {
        set track($net,left) 1e9
        set track($net,right) -1e9
    }
    set track($net,left) [expr {min($track($net,left), $x - 0.15)}]
    set track($net,right) [expr {max($track($net,right), $x + 0.15)}]
    set yt $track($net)
    set low [expr {min($y, $yt)}]
    set high [expr {max($y, $yt)}]
    if {$high - $low < 0.6} {
        # a short lane as wide as its via pads, no notch between them,
        # and long enough for its area (M3.b, M3.d)
        set middle [expr {($low + $high) / 2.0}]
        rect m3 [expr {$x - 0.15}] [expr {min($low, $middle - 0.25)}] [expr {$x + 0.15}] [expr {max($high, $middle + 0.25)}]
    } else {
        rect m3 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
    }
    vias 3 4 [expr {$x - 0.15}] [expr {$yt - 0.1}] [expr {$x + 0.15}] [expr {$yt + 0.1}]
}

# one MOS in its own column; w is the total width, split over nf fingers
proc mos {name device row w l nf left gate right {gap 0} {at {}}} {
    global leaf
    set wf [expr {$w / $nf}]
    set pitch [expr {$l + 0.38}]
    set reach [expr {$nf * $pitch / 2.0 + 0.45}]
    if {$at eq ""} {
        set x [expr {$leaf(cursor) + $gap + $reach + 0.4}]
        set leaf(cursor) [expr {$x + $reach + 0.4 + $gap}]
    } else {
        set x $at
    }
    # Under 0.4 um the kit's gate contact sits 0.16 um from the
    # diffusion contact's Metal1 (M1.b), so such a gate gets its own
    # contact further out.
    set own_contact [expr {$wf < 0.4}]
    if {$row eq "n"} {
        set supply avss
        set toward 1
        set edge $leaf(n_edge)
        set rail $leaf(n_rail)
        set contacts {topc 1 botc 0}
    } else {
        set supply avdd
        set toward -1
        set edge $leaf(p_edge)
        set rail $leaf(p_rail)
        set contacts {topc 0 botc 1}
    }
    # the kit shifts the diffusion by 0.095 um away from a lone gate contact
    set yc [expr {$edge - $toward * $wf / 2.0}]
    set y0 [expr {$yc + $toward * 0.095}]
    set gate_y [expr {$edge + $toward * 0.22}]
    if {$own_contact} {
        set contacts {topc 0 botc 0}
        set y0 $yc
        set gate_y [expr {$edge + $toward * 0.42}]
    }
    set leaf(${row}_left) [expr {min($leaf(${row}_left), $x - $reach)}]
    set leaf(${row}_right) [expr {max($leaf(${row}_right), $x + $reach)}]
    set params [list w $wf l $l nf $nf {*}$contacts viagate 0]
    if {$nf > 1} {lappend params conn_gates 1}
    # no via on a stripe that goes to the rail on Metal1
    if {$left eq $supply} {lappend params viadrn 0}
    if {$right eq $supply} {lappend params viasrc 0}
    place $name $device $x $y0 {*}$params

    # Even stripes carry the left net, odd ones the right net. The right
    # net's bar is nearer the tracks, so that no lane crosses a bar.
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set xn [expr {$x + $nf * $pitch / 2.0}]
    foreach {net parity lane_x bar_y} [list \
            $left 0 [expr {$x0 - 0.45}] [expr {$yc - $toward * $wf / 4.0}] \
            $right 1 [expr {$xn + 0.45}] [expr {$yc + $toward * $wf / 4.0}]] {
        set stripes {}
        for {set k $parity} {$k <= $nf} {incr k 2} {
            lappend stripes [expr {$x0 + $k * $pitch}]
        }
        if {$net eq $supply} {
            foreach xs $stripes {
                rect m1 [expr {$xs - 0.13}] [expr {min($yc, $rail)}] [expr {$xs + 0.13}] [expr {max($yc, $rail)}]
            }
        } elseif {$nf == 1} {
            # Metal2 jog out of the device, nudged away from the gate,
            # and enough Metal1 on a short stripe for its area (M1.d)
            set yj [expr {$yc - $toward * 0.05}]
            set xs [lindex $stripes 0]
            set y_far [expr {$yc - $toward * 0.35}]
            rect m1 [expr {$xs - 0.13}] [expr {min($yc, $y_far)}] [expr {$xs + 0.13}] [expr {max($yc, $y_far)}]
            rect m2 [expr {min($xs, $lane_x)}] [expr {$yj - 0.1}] [expr {max($xs, $lane_x)}] [expr {$yj + 0.1}]
            vias 2 3 [expr {$lane_x - 0.15}] [expr {$yj - 0.1}] [expr {$lane_x + 0.15}] [expr {$yj + 0.1}]
            lane $net $lane_x $yj
        } else {
            # Metal3 bar across the fingers, a via2 on each own stripe
            foreach xs $stripes {
                vias 2 3 [expr {$xs - 0.1}] [expr {$bar_y - 0.15}] [expr {$xs + 0.1}] [expr {$bar_y + 0.15}]
            }
            set xa [lindex $stripes 0]
            set xb [lindex $stripes end]
            rect m3 [expr {min($xa, $xb, $lane_x) - 0.1}] [expr {$bar_y - 0.15}] [expr {max($xa, $xb, $lane_x) + 0.1}] [expr {$bar_y + 0.15}]
            lane $net $lane_x $bar_y
        }
    }

    # a dummy's gate on its stripes' rail
    if {$gate eq $supply} {
        set y_gate_far [expr {$gate_y + $toward * 0.2}]
        rect m1 [expr {$x0 - 0.13}] [expr {min($rail, $y_gate_far)}] [expr {$xn + 0.13}] [expr {max($rail, $y_gate_far)}]
        return
    }

    # gate via stack, clear of the diffusion contacts' vias
    if {$own_contact} {
        rect poly [expr {$x - $l / 2.0}] [expr {min($edge, $gate_y)}] [expr {$x + $l / 2.0}] [expr {max($edge, $gate_y)}]
        rect pc [expr {$x - 0.15}] [expr {$gate_y - 0.15}] [expr {$x + 0.15}] [expr {$gate_y + 0.15}]
    }
    set y_stack [expr {$gate_y + $toward * 0.45}]
    rect m1 [expr {$x - 0.15}] [expr {min($gate_y, $y_stack)}] [expr {$x + 0.15}] [expr {max($gate_y, $y_stack)}]
    vias 1 3 [expr {$x - 0.15}] [expr {$y_stack - 0.15}] [expr {$x + 0.15}] [expr {$y_stack + 0.15}]
    # Metal2 area (M2.d)
    rect m2 [expr {$x - 0.15}] [expr {$y_stack - 0.25}] [expr {$x + 0.15}] [expr {$y_stack + 0.25}]
    lane $gate $x $y_stack
}

# A pmos over an nmos in one column. Their lanes on a side would
# overlap, so a side carries a lane of one device only, or one net.
proc pair {p n {gap 0}} {
    global leaf
    lassign $p p_name p_device p_w p_l p_left p_gate p_right
    lassign $n n_name n_device n_w n_l n_left n_gate n_right
    foreach side {left gate right} {
        set p_net [set p_$side]
        set n_net [set n_$side]
        if {$p_net ne "avdd" && $n_net ne "avss" && $p_net ne $n_net} {
            error "$p_name and $n_name: $p_net and $n_net both need a $side lane"
        }
    }
    set reach [expr {max($p_l, $n_l) / 2.0 + 0.19 + 0.45}]
    set x [expr {$leaf(cursor) + $gap + $reach + 0.4}]
    set leaf(cursor) [expr {$x + $reach + 0.4 + $gap}]
    mos $p_name $p_device p $p_w $p_l 1 $p_left $p_gate $p_right 0 $x
    mos $n_name $n_device n $n_w $n_l 1 $n_left $n_gate $n_right 0 $x
}

# tracks, rails, well and ports
proc mos_finish {cell ports} {
    global leaf track
    set width $leaf(cursor)
    foreach net [array names track] {
        if {[string match *,* $net]} continue
        # Metal4 area (M4.d)
        set middle [expr {($track($net,left) + $track($net,right)) / 2.0}]
        set track($net,left) [expr {min($track($net,left), $middle - 0.4)}]
        set track($net,right) [expr {max($track($net,right), $middle + 0.4)}]
        rect m4 $track($net,left) [expr {$track($net) - 0.1}] $track($net,right) [expr {$track($net) + 0.1}]
    }
    # rails with their taps
    taps p 0 [expr {$leaf(n_rail) - 0.6}] $width $leaf(n_rail)
    taps n 0 $leaf(p_rail) $width [expr {$leaf(p_rail) + 0.6}]
    rect m1 0 [expr {$leaf(n_rail) - 0.6}] $width $leaf(n_rail)
    rect m1 0 $leaf(p_rail) $width [expr {$leaf(p_rail) + 0.6}]
    rect nwell [expr {$leaf(p_left) - 0.5}] [expr {$leaf(p_edge) - 0.9}] [expr {$leaf(p_right) + 0.5}] [expr {$leaf(p_rail) + 1.0}]
    rect nwell -0.3 [expr {$leaf(p_rail) - 0.4}] [expr {$width + 0.3}] [expr {$leaf(p_rail) + 1.0}]
    set index 1
    foreach net $ports {
        if {$net eq "avss"} {
            pin avss $index m1 0 [expr {$leaf(n_rail) - 0.6}] $width $leaf(n_rail)
        } elseif {$net eq "avdd"} {
            pin avdd $index m1 0 $leaf(p_rail) $width [expr {$leaf(p_rail) + 0.6}]
        } else {
            pin $net $index m4 $track($net,left) [expr {$track($net) - 0.1}] $track($net,right) [expr {$track($net) + 0.1}]
        }
        incr index
    }
    finish $cell
}

#----------------------------------------------------------------
# rcdc_drive_pair
#----------------------------------------------------------------

# a last argument of 0.4 keeps thick oxide clear of its neighbours
mos_leaf rcdc_drive_pair 4.0 12.0 0.5 {
    cmp_n 0 d 0 enable_n 0 gate_e 0 stack_d 0
    e 1 en 1
    header 2
    cmp 3 stack_e 3
    gate_d 4
} {
    mos M1 sg13_lv_pmos p 1 0.13 1 enable_n en avdd
    mos M2 sg13_hv_nmos n 0.5 0.45 1 enable_n en avss 0.4
    mos M3 sg13_hv_pmos p 240 0.4 20 header enable_n avdd 0.4
    mos M4 sg13_lv_pmos p 0.5 0.13 1 cmp_n cmp avdd 0.4
    mos M5 sg13_lv_nmos n 0.3 0.13 1 cmp_n cmp avss
    mos M6 sg13_lv_pmos p 1 0.13 1 gate_d en avdd
    mos M7 sg13_lv_pmos p 1 0.13 1 gate_d cmp_n avdd
    mos M8 sg13_lv_nmos n 1.5 0.13 1 gate_d cmp_n stack_d
    mos M9 sg13_hv_nmos n 1.5 0.45 1 stack_d en avss 0.4
    mos M15 sg13_lv_nmos n 4 0.13 1 d gate_d avss 0.4
    mos M14 sg13_lv_pmos p 10 0.13 2 d gate_d header
    mos M10 sg13_lv_pmos p 2 0.13 1 gate_e en avdd
    mos M11 sg13_lv_pmos p 2 0.13 1 gate_e cmp avdd
    mos M12 sg13_lv_nmos n 3 0.13 1 gate_e cmp stack_e
    mos M13 sg13_hv_nmos n 3 0.45 1 stack_e en avss 0.4
    mos M16 sg13_lv_pmos p 40 0.13 8 e gate_e header 0.4
    mos M17 sg13_lv_nmos n 12 0.13 4 e gate_e avss
} {cmp en d e avdd avss}

#----------------------------------------------------------------
# rcdc_mux6: per branch an inverter and a NAND with pick, then two
# NAND3 groups and the output NOR
#----------------------------------------------------------------

# Each NAND3 lies whole between the branches that drive it, so that its
# chain nets stay short, and the output stage lies between the two
# NAND3s. Complementary devices share a column where their lanes allow.
proc mux_branch {i} {
    pair [list MI${i}P sg13_lv_pmos 1 0.3 low$i cmp$i avdd] \
        [list MI${i}N sg13_lv_nmos 0.6 0.13 low$i cmp$i avss]
    pair [list MA${i}P sg13_lv_pmos 0.5 0.13 gated$i pick$i avdd] \
        [list MA${i}N sg13_lv_nmos 0.8 0.13 gated$i pick$i series$i]
    pair [list MB${i}P sg13_lv_pmos 0.5 0.13 gated$i low$i avdd] \
        [list MB${i}N sg13_lv_nmos 0.8 0.13 avss low$i series$i]
}
# middle of the stack alone, with two inner nets
proc mux_group_input {group k} {
    set input gated[expr {3 * $group + $k}]
    set top group$group
    set p [list MG${group}${k}P sg13_lv_pmos 1.5 0.3 $top $input avdd]
    switch $k {
        0 {pair $p [list MG${group}0N sg13_lv_nmos 1.5 0.13 $top $input chain${group}a]}
        1 {
            mos MG${group}1P sg13_lv_pmos p 1.5 0.3 1 $top $input avdd
            mos MG${group}1N sg13_lv_nmos n 1.5 0.13 1 chain${group}a $input chain${group}b
        }
        2 {pair $p [list MG${group}2N sg13_lv_nmos 1.5 0.13 avss $input chain${group}b]}
    }
}
mos_leaf rcdc_mux6 1.5 3.0 0.5 {
    cmp 0 gated3 0 group0 0 group1 0 low0 0 low1 0
    chain0a 1 chain0b 1 chain1b 1 cmp0 1 gated0 1 low2 1 low3 1 low4 1 low5 1 pullup 1
    cmp1 2 cmp3 2 cmp5 2 gated1 2 gated2 2 gated4 2 gated5 2 pick0 2 pick3 2
    chain1a 3 cmp2 3 cmp4 3 pick1 3 pick2 3 pick4 3 pick5 3 series0 3 series3 3
    series1 4 series2 4 series4 4 series5 4
} {
    mux_branch 0
    mux_branch 1
    foreach k {0 1 2} {mux_group_input 0 $k}
    mux_branch 2
    pair {MO0P sg13_lv_pmos 3 0.13 pullup group0 avdd} {MO0N sg13_lv_nmos 0.6 0.13 avss group0 cmp}
    pair {MO1P sg13_lv_pmos 3 0.13 cmp group1 pullup} {MO1N sg13_lv_nmos 0.6 0.13 cmp group1 avss}
    mux_branch 5
    foreach k {2 1 0} {mux_group_input 1 $k}
    mux_branch 4
    mux_branch 3
} {cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 pick0 pick1 pick2 pick3 pick4 pick5 cmp avdd avss}

#----------------------------------------------------------------
# rcdc_sense: the three tails, the first stage's loads and pair, the
# second and third pairs, the second stage's loads, then the latch and
# the enable switches
#----------------------------------------------------------------

# rhigh segments close enough that their implants merge
set segment_pitch 0.86
# bar centre to the middle of its head contact, beyond half the length
set segment_head 0.28
# half the implant's length beyond the body
set segment_implant 0.61

# One rhigh head's via box, just outside the head, and the Metal1 to it.
proc head_via {x y side top} {
    set yv [expr {$y + $side * 0.35}]
    rect m1 [expr {$x - 0.15}] [expr {min($y, $yv) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $yv) + 0.15}]
    vias 1 $top [expr {$x - 0.15}] [expr {$yv - 0.15}] [expr {$x + 0.15}] [expr {$yv + 0.15}]
    # Metal2 area of a stack (M2.d)
    if {$top > 2} {
        rect m2 [expr {$x - 0.15}] [expr {$yv - 0.25}] [expr {$x + 0.15}] [expr {$yv + 0.25}]
    }
    return $yv
}

# Metal1 strap between two neighbouring heads
proc head_strap {xa xb y} {
    rect m1 [expr {min($xa, $xb) - 0.23}] [expr {$y - 0.08}] [expr {max($xa, $xb) + 0.23}] [expr {$y + 0.08}]
}

# A pair of loads between the rails, in segments ordered a b b a, a b b a
# and so on between two dummies. Each load starts and ends at the top, by
# the avdd rail, and a link that crosses the other load goes on Metal2.
# The loads end on the right, or on the left when flipped.
proc load_pair {a b segments length net_a net_b {flip 0}} {
    global leaf segment_pitch segment_head segment_implant
    set half [expr {$length / 2.0}]
    # implants 0.6 um below the rail's n-well, above the taps
    set yr [expr {$leaf(p_rail) - 1.0 - $segment_implant - $half}]
    if {$yr - $half - $segment_implant < $leaf(n_rail) + 0.5} {
        error "$a and $b: rows too close for $length um segments"
    }
    set top [expr {$yr + $half + $segment_head}]
    set bottom [expr {$yr - $half - $segment_head}]
    set params [list w 0.5 l $length bar 0 guard 0 vias 0]
    set count [expr {2 * $segments + 2}]
    set last [expr {$count - 1}]
    set x0 [expr {$leaf(cursor) + 1.6}]
    set chain(a) {}
    set chain(b) {}
    for {set k 0} {$k < $count} {incr k} {
        set x($k) [expr {$x0 + ($flip ? $last - $k : $k) * $segment_pitch}]
        if {$k == 0} {
            set name ${a}_dummy
        } elseif {$k == $last} {
            set name ${b}_dummy
        } else {
            set load [expr {(($k - 1) % 4) in {0 3} ? "a" : "b"}]
            lappend chain($load) $k
            set name [set $load]_[llength $chain($load)]
        }
        place $name rhigh $x($k) $yr {*}$params
    }
    set leaf(cursor) [expr {$x0 + $last * $segment_pitch + 1.6}]

    # down the first segment, so the even links lie at the bottom
    foreach load {a b} {
        set bars $chain($load)
        for {set i 0} {$i < $segments - 1} {incr i} {
            set from [lindex $bars $i]
            set to [lindex $bars [expr {$i + 1}]]
            set side [expr {$i % 2 ? 1 : -1}]
            set end [expr {$i % 2 ? $top : $bottom}]
            if {$to - $from == 1} {
                head_strap $x($from) $x($to) $end
            } else {
                set yv [head_via $x($from) $end $side 2]
                head_via $x($to) $end $side 2
                rect m2 [expr {min($x($from), $x($to)) - 0.15}] [expr {$yv - 0.1}] [expr {max($x($from), $x($to)) + 0.15}] [expr {$yv + 0.1}]
            }
        }
    }
    # starts on the avdd rail
    head_strap $x(1) $x(2) $top
    set xm [expr {($x(1) + $x(2)) / 2.0}]
    rect m1 [expr {$xm - 0.15}] $top [expr {$xm + 0.15}] [expr {$leaf(p_rail) + 0.3}]
    # ends down to the tracks
    foreach load {a b} {
        set k [lindex $chain($load) end]
        lane [set net_$load] $x($k) [head_via $x($k) $top 1 3]
    }
    # dummies shorted end to end, on the avdd rail
    set out [expr {$flip ? 1 : -1}]
    foreach {k side} [list 0 $out $last [expr {-$out}]] {
        set inner [expr {$x($k) + $side * 0.45}]
        set outer [expr {$x($k) + $side * 0.75}]
        set near [expr {$x($k) - $side * 0.23}]
        rect m1 [expr {min($inner, $outer)}] [expr {$bottom - 0.08}] [expr {max($inner, $outer)}] [expr {$leaf(p_rail) + 0.3}]
        foreach y [list $top $bottom] {
            rect m1 [expr {min($near, $outer)}] [expr {$y - 0.08}] [expr {max($near, $outer)}] [expr {$y + 0.08}]
        }
    }
}

# Empty tracks beside each stage's outputs keep their load and their
# coupling alike on both sides, and between the third stage's outputs.
mos_leaf rcdc_sense 8.0 2.0 0.5 {
    tailgate 0
    source1 1 fold 1 stack 1 en_n 1
    source2 2 c 2 nbias 2
    source3 3 en 3
    node 4 right 4 y 4
    vref 5 cmp 5
    outn 6 middlep 6
    left 7
    outp 9 middlen 9
} {
    # tails side by side, their gates on one line
    mos MT1 sg13_hv_nmos n 40 2 5 source1 tailgate avss
    mos MT2 sg13_hv_nmos n 32 2 4 source2 tailgate avss
    mos MT3 sg13_hv_nmos n 32 2 4 source3 tailgate avss
    load_pair R1 R2 4 12 outn outp
    # first pair, common centroid between dummies, each drain lane
    # beside one source lane
    mos M1_dummy sg13_hv_nmos n 8 0.45 1 avss avss avss
    mos M1_1 sg13_hv_nmos n 8 0.45 1 outn node source1
    mos M2_1 sg13_hv_nmos n 8 0.45 1 source1 vref outp
    mos M2_2 sg13_hv_nmos n 8 0.45 1 outp vref source1
    mos M1_2 sg13_hv_nmos n 8 0.45 1 source1 node outn
    mos M2_dummy sg13_hv_nmos n 8 0.45 1 avss avss avss 0.4
    # second pair between dummies, then the third, by their loads
    mos M5_dummy sg13_lv_nmos n 1 0.3 1 avss avss avss
    mos M5 sg13_lv_nmos n 1 0.3 1 source2 outn middlep
    mos M6 sg13_lv_nmos n 1 0.3 1 source2 outp middlen
    mos M6_dummy sg13_lv_nmos n 1 0.3 1 avss avss avss
    mos M10 sg13_lv_nmos n 1 0.3 1 source3 middlep right
    mos M9 sg13_lv_nmos n 1 0.3 1 source3 middlen left
    # six segments of 10.67 um, short enough for the rows
    load_pair R3 R4 6 10.67 middlep middlen 1
    # diode loads of the third stage
    mos M14 sg13_lv_pmos p 2 0.5 1 right right avdd
    mos M13 sg13_lv_pmos p 2 0.5 1 avdd left left
    # mirror and latch
    mos M16 sg13_lv_pmos p 2 0.5 1 fold right avdd
    mos M17 sg13_hv_nmos n 1 0.45 1 fold fold avss 0.4
    mos M18 sg13_hv_nmos n 1 0.45 1 c fold avss 0.4
    mos M15 sg13_lv_pmos p 2 0.5 1 c left avdd
    pair {M19 sg13_lv_pmos 0.3 0.13 c en avdd} {M25 sg13_lv_nmos 1 0.13 avss en stack}
    pair {M20 sg13_lv_pmos 1 0.13 y c avdd} {M21 sg13_lv_nmos 0.5 0.13 y c avss}
    pair {M23 sg13_lv_pmos 1 0.13 cmp y avdd} {M24 sg13_lv_nmos 1 0.13 cmp y stack}
    mos M22 sg13_lv_pmos p 1 0.13 1 cmp en avdd
    # enable and the tails' gate switch
    pair {MEP sg13_hv_pmos 0.5 0.45 en_n en avdd} {MEN sg13_hv_nmos 0.5 0.45 en_n en avss} 0.4
    mos MTN sg13_lv_nmos n 0.5 0.5 1 nbias en tailgate
    pair {MTP sg13_lv_pmos 0.5 0.5 tailgate en_n nbias} {MTD sg13_lv_nmos 0.5 0.5 tailgate en_n avss}
} {node vref nbias en cmp avdd avss}

quit -noprompt
