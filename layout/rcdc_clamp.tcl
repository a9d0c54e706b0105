# rcdc_clamp, drawn from the kit's own npn13G2 cell and six generated hv
# pmos. Magic runs this in batch mode from the project root (make layout).

set out build/layout
file mkdir $out
units microns
snap internal

# Magic's npn generator draws cells that the kit's DRC deck refuses, so
# the npn is the kit's cell from sg13g2_pr.gds, kept as read.
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

load rcdc_clamp -silent

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# label on metal; a port when an index is given
proc net_label {name layer x1 y1 x2 y2 {index ""}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index ne ""} {
        select area label
        port make $index
        select clear
    }
}

# one via1 with a Metal2 pad large enough for its area (M2.d), centred
# on x y
proc via1_at {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc instance {name cell x y} {
    box values 0 0 0 0
    set use [getcell $cell child 0 0 parent ${x}um ${y}um]
    select cell $use
    identify $name
    select clear
}

# Metal2 run at y 0 between two points, with its label
proc link {net x1 x2} {
    rect m2 [expr {min($x1, $x2)}] -0.1 [expr {max($x1, $x2)}] 0.1
    net_label $net m2 [expr {($x1 + $x2) / 2.0 - 0.2}] -0.1 [expr {($x1 + $x2) / 2.0 + 0.2}] 0.1
}

#----------------------------------------------------------------
# One row from avss to avdd: Q1 to Q3, then M1 to M6. Each npn has base
# and collector joined by a Metal1 loop on its left, and its emitter runs
# right on Metal2. Each pmos has its gate, drain and guard ring (its
# n-well tap) joined on Metal1, and its source reached on Metal2.
#----------------------------------------------------------------

set npn_pitch 7.2
set pmos_pitch 9.5
set tap_top -4.0

# npn13G2: base strap at y -1.25 to -1.01, collector strap at 1.02 to
# 1.26, emitter on Metal2 across x -0.925 to 0.925
proc npn {name x anode cathode_x cathode} {
    instance $name npn13G2 $x 0
    set bar [expr {$x - 1.6}]
    rect m1 $bar -1.25 [expr {$bar + 0.3}] 1.26
    rect m1 $bar -1.25 [expr {$x - 0.9}] -1.01
    rect m1 $bar 1.02 [expr {$x - 0.9}] 1.26
    if {$anode ne "avss"} {
        via1_at [expr {$bar + 0.15}] 0
    }
    # emitter to the next device's anode point
    link $cathode [expr {$x + 0.9}] $cathode_x
    return [expr {$bar + 0.15}]
}

# hv pmos in its own n-well, with a well tap above it: source stripe at
# x - 2.19, drain stripe at x + 2.19, gate contact strip at y 0.545 to
# 0.705. The generator's guard ring draws pSD too close to the gate for
# pSD.i, so the well and its tap are drawn here.
proc pmos {name x} {
    set cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1 l 4 nf 1 guard 0 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0]
    instance $name $cell $x 0
    rect nwell [expr {$x - 2.96}] -1.215 [expr {$x + 2.96}] 2.5
    rect nsd [expr {$x + 0.2}] 1.5 [expr {$x + 2.6}] 2.1
    rect nsc [expr {$x + 0.27}] 1.57 [expr {$x + 2.53}] 2.03
    rect m1 [expr {$x + 0.22}] 1.52 [expr {$x + 2.58}] 2.08
    # drain up to the gate strip and the tap
    rect m1 [expr {$x + 2.06}] 0.3 [expr {$x + 2.32}] 1.55
    rect m1 [expr {$x + 1.9}] 0.545 [expr {$x + 2.1}] 0.705
    via1_at [expr {$x - 2.19}] 0
    via1_at [expr {$x + 2.19}] 0
}

# lower stack
set x(Q1) 0.0
set x(Q2) [expr {$x(Q1) + $npn_pitch}]
set x(Q3) [expr {$x(Q2) + $npn_pitch}]
set x(M1) [expr {$x(Q3) + 9.0}]
for {set k 2} {$k <= 6} {incr k} {
    set x(M$k) [expr {$x(M[expr {$k - 1}]) + $pmos_pitch}]
}

set anode(Q2) [expr {$x(Q2) - 1.45}]
set anode(Q3) [expr {$x(Q3) - 1.45}]
set loop_q1 [npn Q1 $x(Q1) avss $anode(Q2) lower1]
npn Q2 $x(Q2) lower1 $anode(Q3) lower2
npn Q3 $x(Q3) lower2 [expr {$x(M1) - 2.19}] node

# upper stack
for {set k 1} {$k <= 6} {incr k} {
    pmos M$k $x(M$k)
}
for {set k 1} {$k <= 5} {incr k} {
    set next [expr {$k + 1}]
    rect m2 [expr {$x(M$k) + 2.19}] -0.1 [expr {$x(M$next) - 2.19}] 0.1
    net_label upper$k m2 [expr {$x(M$k) + 3.8}] -0.1 [expr {$x(M$k) + 4.2}] 0.1
}

# substrate taps along the bottom, on avss, and Q1's loop down to them
set left [expr {$x(Q1) - 3.5}]
set right [expr {$x(M6) + 3.6}]
rect psd $left [expr {$tap_top - 0.6}] $right $tap_top
rect psc [expr {$left + 0.07}] [expr {$tap_top - 0.53}] [expr {$right - 0.07}] [expr {$tap_top - 0.07}]
rect m1 [expr {$left + 0.02}] [expr {$tap_top - 0.58}] [expr {$right - 0.02}] [expr {$tap_top - 0.02}]
rect m1 [expr {$x(Q1) - 1.6}] [expr {$tap_top - 0.3}] [expr {$x(Q1) - 1.3}] -1.2

# ports: node on Q3's emitter run, avdd on M6's drain, avss on the taps
net_label node m2 [expr {$x(M1) - 4.0}] -0.1 [expr {$x(M1) - 3.6}] 0.1 1
rect m2 [expr {$x(M6) + 2.19}] -0.1 [expr {$x(M6) + 4.0}] 0.1
net_label avdd m2 [expr {$x(M6) + 3.5}] -0.1 [expr {$x(M6) + 4.0}] 0.1 2
net_label avss m1 [expr {$left + 0.02}] [expr {$tap_top - 0.58}] [expr {$right - 0.02}] [expr {$tap_top - 0.02}] 3

select top cell
property FIXED_BBOX [box values]
gds write $out/rcdc_clamp.gds
quit -noprompt
