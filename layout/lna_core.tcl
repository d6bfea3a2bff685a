# lna_core layout for Magic, from the kit's device generators

# sizes (um)
set unit_w 5.0
set unit_l 0.15
set unit_nf 10
set mb_nf 5
set m2_w 9.3
set m2_nf 8
set mbc_w 3.9
set mrc_w 5.0
set mrc_nf 4
set res_w 2.0
set res_l 4.77
set cl_side 20.34
set rf_w 1.41
set rf_l 9.8
set cf_side 25.64
set cf_units 4
set bypass_side 30.0
set bypass_columns 4
set bypass_rows 5

# M1 matrix, top row first
# M is an M1 unit, R is MR, B is half of MB, D is a dummy slot: the two
# outer fingers of a unit at each of its sides, so that every unit's edge
# finger sees the same neighbours, and nothing in its middle.
set matrix {
    "D D D D D D D"
    "D M M D M M D"
    "D M M B M M D"
    "D D D R D D D"
    "D M M B M M D"
    "D M M D M M D"
    "D D D D D D D"
}

# source resistor rows on a grid of 18 slots, west to east
# S is an RS1 unit, B is RSB, 1 to 4 are the stages of RSR from SR to LS
# and - is an empty slot. Each kind has a foot and a head net.
set resistors "- S S S S S S S S B S S S S S S S S"
set replica "- 1 1 1 1 2 2 2 2 3 3 3 3 4 4 4 4 -"  ;# RSR as 4 x 4 units, RS1's area, for matching
set ends {S {S1 LS} B {SB LS} 1 {SR SR_1} 2 {SR_2 SR_1} 3 {SR_2 SR_3} 4 {LS SR_3}}

# drawing helpers
snap internal
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc at {x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
}

proc rect {layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    paint $layer
}

proc via {name x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    sky130::${name}_draw
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

proc place {cell x y args} {
    at $x $y $x $y
    getcell $cell {*}$args child 0 0
}

# p-tap stripe, up to metal1 unless told
proc tap {x0 y0 x1 y1 {metal 1}} {
    rect psd $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set c [expr {($y0 + $y1) / 2.0}]
        set cut [list [expr {$x0 + 0.2}] [expr {$c - 0.085}] [expr {$x1 - 0.2}] [expr {$c + 0.085}]]
        rect psc {*}$cut
        rect li [expr {$x0 + 0.12}] [expr {$c - 0.085}] [expr {$x1 - 0.12}] [expr {$c + 0.085}]
        set top [list [expr {$x0 + 0.14}] [expr {$c - 0.17}] [expr {$x1 - 0.14}] [expr {$c + 0.17}]]
    } else {
        set c [expr {($x0 + $x1) / 2.0}]
        set cut [list [expr {$c - 0.085}] [expr {$y0 + 0.2}] [expr {$c + 0.085}] [expr {$y1 - 0.2}]]
        rect psc {*}$cut
        rect li [expr {$c - 0.085}] [expr {$y0 + 0.12}] [expr {$c + 0.085}] [expr {$y1 - 0.12}]
        set top [list [expr {$c - 0.17}] [expr {$y0 + 0.14}] [expr {$c + 0.17}] [expr {$y1 - 0.14}]]
    }
    if {$metal} {
        rect mcon {*}$cut
        rect m1 {*}$top
    }
}

# transistor cells
# Each cell is the kit's nfet with its even strips (the outer ones) on a
# metal2 bar in the lower half, its odd strips on a bar in the upper half
# and its gate contacts on metal1 straps. At L = 0.15 the generator puts
# the poly contacts on alternate ends, so every finger is contacted at one
# end only and we run a strap along each end.
proc fet_cell {name w nf} {
    global unit_l fet
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [dict create w $w l $unit_l nf $nf guard 0 botc [expr {$nf > 1}]]]
    select top cell
    set width [expr {([lindex [box values] 2] - [lindex [box values] 0]) / 200.0}]
    set pitch [expr {($width - 0.29) / $nf}]
    set half [expr {$nf * $pitch / 2.0}]
    set h [expr {$w / 2.0}]

    set gate_x [expr {max($half - $pitch / 2.0 + 0.145, 0.4)}]
    rect m1 -$gate_x [expr {$h + 0.16}] $gate_x [expr {$h + 0.56}]
    if {$nf > 1} {
        rect m1 -$gate_x [expr {-$h - 0.56}] $gate_x [expr {-$h - 0.16}]
    }
    set bar_x [expr {$half + 0.18}]
    rect m2 -$bar_x [expr {-$h + 0.15}] $bar_x -0.15
    rect m2 -$bar_x 0.15 $bar_x [expr {$h - 0.15}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$i * $pitch - $half}]
        if {$i % 2 == 0} {
            via via1 [expr {$x - 0.13}] [expr {-$h + 0.2}] [expr {$x + 0.13}] -0.2
        } else {
            via via1 [expr {$x - 0.13}] 0.2 [expr {$x + 0.13}] [expr {$h - 0.2}]
        }
    }
    save $name
    set fet($name) [list $w $nf $width]
}

fet_cell m1_unit $unit_w $unit_nf
fet_cell dummy_pair $unit_w 2
fet_cell mb_half $unit_w $mb_nf
fet_cell m2_cell $m2_w $m2_nf
fet_cell mbc_cell $mbc_w 1
fet_cell mrc_cell $mrc_w $mrc_nf

# passive cells
proc passive {name device parameters} {
    load $name -silent
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
    select top cell
    set bbox [lmap v [box values] {expr {$v / 200.0}}]
    save $name
    return $bbox
}

set slots [llength $resistors]
foreach {name row} [list source_resistors $resistors replica_resistors $replica] {
    set count [llength [lsearch -all -not -exact $row -]]
    passive $name sky130_fd_pr__res_generic_po [dict create w $res_w l $res_l nx $count guard 0]
}
set lower_box [passive bypass_lower sky130_fd_pr__cap_mim_m3_1 [dict create w $bypass_side l $bypass_side]]
set upper_box [passive bypass_upper sky130_fd_pr__cap_mim_m3_2 [dict create w $bypass_side l $bypass_side]]
set cl_box [passive load_cap sky130_fd_pr__cap_mim_m3_1 [dict create w $cl_side l $cl_side]]
set cf_box [passive feedback_cap sky130_fd_pr__cap_mim_m3_1 [dict create w $cf_side l $cf_side]]

# The kit draws res_high_po only at its fixed widths, with a generator for each.
set rf_device sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $rf_w]]
set rf_box [passive feedback_resistor $rf_device [dict create w $rf_w l $rf_l]]

load lna_core -silent
box values 0 0 0 0

# Join a transistor terminal to the vertical metal3 line of a net, which
# runs from x0 to x1 in cell offsets. We widen the bar or strap over the
# line and drop the vias, and keep each line's reach so that the lines are
# drawn once every terminal is in.
set reach {}

proc tie {cell x y terminal net x0 x1} {
    global fet reach
    lassign $fet($cell) w nf
    set h [expr {$w / 2.0}]
    set l0 [expr {$x + $x0}]
    set l1 [expr {$x + $x1}]
    if {$terminal eq "gate"} {
        set ends [list [expr {$y + $h + 0.16}]]
        if {$nf > 1} { lappend ends [expr {$y - $h - 0.56}] }
        foreach b $ends {
            rect m1 [expr {min($l0 - 0.1, $x)}] $b [expr {max($l1 + 0.1, $x)}] [expr {$b + 0.4}]
            via via1 [expr {$l0 + 0.1}] [expr {$b + 0.04}] [expr {$l1 - 0.1}] [expr {$b + 0.36}]
            via via2 [expr {$l0 + 0.05}] [expr {$b + 0.04}] [expr {$l1 - 0.05}] [expr {$b + 0.36}]
        }
        set b0 [lindex $ends end]
        set b1 [expr {[lindex $ends 0] + 0.4}]
    } else {
        if {$terminal eq "even"} {
            set b0 [expr {$y - $h + 0.15}]
            set b1 [expr {$y - 0.15}]
        } else {
            set b0 [expr {$y + 0.15}]
            set b1 [expr {$y + $h - 0.15}]
        }
        rect m2 [expr {min($l0, $x)}] $b0 [expr {max($l1, $x)}] $b1
        via via2 [expr {$l0 + 0.05}] [expr {$b0 + 0.05}] [expr {$l1 - 0.05}] [expr {$b1 - 0.05}]
    }
    set key [list $net $l0 $l1]
    if {[dict exists $reach $key]} {
        lassign [dict get $reach $key] y0 y1
        set b0 [expr {min($b0, $y0)}]
        set b1 [expr {max($b1, $y1)}]
    }
    dict set reach $key [list $b0 $b1]
}

# matrix geometry
set width [lindex $fet(m1_unit) 2]
set half_unit [expr {$unit_w / 2.0}]
set column_pitch [grid [expr {$width + 0.91}]]
set row_pitch [grid [expr {$unit_w + 1.8}]]
set rows [llength $matrix]
set columns [llength [lindex $matrix 0]]

proc column_x {c} {
    global column_pitch columns
    return [expr {($c - $columns / 2) * $column_pitch}]
}

proc row_y {r} {
    global row_pitch rows
    return [expr {(($rows - 1) / 2.0 - $r) * $row_pitch}]
}

# metal3 lines of the matrix
# Drains take the odd strips, the inner ones. An M1 column carries S1 and
# X, and G runs in the gap that two M1 columns share, so that no gate line
# lies over a drain bar. M offsets count towards the neighbouring M1
# column. The centre column carries the bias nets.
set lines {
    M {gate G {2.75 3.25} even S1 {0.6 2.2} odd X {-2.3 -0.6}}
    R {gate NB {-2.3 -1.7} even SR {-1.3 -0.7} odd XR {-0.3 0.3}}
    B {gate NB {-2.3 -1.7} even SB {0.7 1.3} odd XB {1.7 2.3}}
}
set cells {M m1_unit R m1_unit B mb_half D m1_unit}

for {set r 0} {$r < $rows} {incr r} {
    set y [row_y $r]
    set row [lindex $matrix $r]
    for {set c 0} {$c < $columns} {incr c} {
        set x [column_x $c]
        set kind [lindex $row $c]
        set cell [dict get $cells $kind]
        if {$kind eq "D"} {
            # a two-finger dummy where a unit's first and last two fingers
            # would be, tied whole to the tap rows
            set pitch [expr {($width - 0.29) / $unit_nf}]
            set offset [grid [expr {$unit_nf * $pitch / 2.0 - $pitch}]]
            place dummy_pair [expr {$x - $offset}] $y
            place dummy_pair [expr {$x + $offset}] $y
            set s [expr {$width / 2.0 - 0.03}]
            foreach side {1 -1} {
                set e [expr {$y + $side * $half_unit}]
                set t [expr {$y + $side * ($half_unit + 0.9)}]
                rect m1 [expr {$x - $s}] [expr {$e - $side * 0.35}] [expr {$x + $s}] [expr {$t + $side * 0.17}]
                rect mcon [expr {$x - $s + 0.1}] [expr {$t - 0.085}] [expr {$x + $s - 0.1}] [expr {$t + 0.085}]
            }
            continue
        }
        place $cell $x $y
        set side [expr {[lindex $row [expr {$c + 1}]] eq "M" ? 1 : -1}]
        foreach {terminal net offsets} [dict get $lines $kind] {
            if {$kind eq "M"} {
                set offsets [lsort -real [lmap o $offsets {expr {$side * $o}}]]
            }
            tie $cell $x $y $terminal $net {*}$offsets
        }
    }
}

# tap rows and ring
# Only the ring carries metal1, which keeps it away from the gate straps.
set ring_x [expr {[column_x [expr {$columns - 1}]] + $width / 2.0 + 0.3}]
set ring_top [expr {[row_y 0] + $half_unit + 0.9}]
set ring_bottom [expr {[row_y [expr {$rows - 1}]] - $half_unit - 0.9}]
for {set r -1} {$r < $rows} {incr r} {
    set y [expr {[row_y $r] - $half_unit - 0.9}]
    set outer [expr {$r < 0 || $r == $rows - 1}]
    tap [expr {-$ring_x - 0.6}] [expr {$y - 0.3}] [expr {$ring_x + 0.6}] [expr {$y + 0.3}] $outer
}
tap [expr {-$ring_x - 0.6}] [expr {$ring_bottom - 0.3}] -$ring_x [expr {$ring_top + 0.3}]
tap $ring_x [expr {$ring_bottom - 0.3}] [expr {$ring_x + 0.6}] [expr {$ring_top + 0.3}]

# cascode row
# M2 sits west of the centre column, MRC and MBC east of it.
set x_bar_y [expr {$ring_bottom - 2.2}]
set cascode_y [expr {$x_bar_y - 4.5 - $m2_w / 2.0}]
set bottom [expr {$cascode_y - $m2_w / 2.0 - 5.5}]
set xb_turn [expr {$x_bar_y - 2.0}]
set xr_turn [expr {$xb_turn - 0.9}]
set m2_x [expr {-$column_pitch - 2.0}]
place m2_cell $m2_x $cascode_y
tie m2_cell $m2_x $cascode_y gate VCAS -1.9 -1.3
tie m2_cell $m2_x $cascode_y even LD -0.5 0.5
tie m2_cell $m2_x $cascode_y odd X 1.1 1.9

# MRC's drain takes its two odd strips and XR the three even ones, as the
# schematic's ad and as have it.
set mrc_x $column_pitch
place mrc_cell $mrc_x $cascode_y
tie mrc_cell $mrc_x $cascode_y gate VCR -1.5 -0.9
tie mrc_cell $mrc_x $cascode_y even XR -0.3 0.3
tie mrc_cell $mrc_x $cascode_y odd REP 0.9 1.5

set mbc_x [expr {$column_pitch + 4.5}]
place mbc_cell $mbc_x $cascode_y
tie mbc_cell $mbc_x $cascode_y gate VCAS -1.5 -0.9
tie mbc_cell $mbc_x $cascode_y even ND -0.3 0.3
tie mbc_cell $mbc_x $cascode_y odd XB 0.9 1.5

# tap stripe under the gate straps, since M2's fingers end more than the
# latch-up rule's 15 um from the ring
set row_tap_y [expr {$cascode_y - $m2_w / 2.0 - 1.6}]
set row_tap_x0 [expr {$m2_x - [lindex $fet(m2_cell) 2] / 2.0 - 0.5}]
set row_tap_x1 [expr {$mbc_x + [lindex $fet(mbc_cell) 2] / 2.0 + 0.5}]
tap $row_tap_x0 [expr {$row_tap_y - 0.3}] $row_tap_x1 [expr {$row_tap_y + 0.3}] 0

# resistor rows
set res_y [expr {$ring_top + 5.7 + $res_l / 2.0}]
set replica_y [expr {$res_y + 10.0}]  ;# rows 0.93 um apart in poly, SR turns between them
set gap_y [expr {($res_y + $replica_y) / 2.0}]
set pad [expr {$res_l / 2.0 + 0.2}]
set res_foot [expr {$res_y - $pad - 1.8}]
set res_head [expr {$res_y + $pad + 1.8}]
set res_pitch [expr {$res_w + 0.21}]
set res_x [expr {($slots - 1) / 2.0 * $res_pitch + 0.8}]

proc slot_x {i} {
    global slots res_pitch
    return [expr {($i - ($slots - 1) / 2.0) * $res_pitch}]
}

# lines, each run to where its net leaves
set res_pads [expr {$res_y - $pad}]
set exits [dict create S1 $res_pads SR [expr {$gap_y + 0.3}] SB $res_pads X $x_bar_y XR $xr_turn XB $xb_turn \
    NB $bottom LD $bottom VCAS $bottom REP $bottom VCR $bottom ND $bottom]
set drawn {}
dict for {key span} $reach {
    lassign $key net x0 x1
    lassign $span y0 y1
    if {[dict exists $exits $net]} {
        set y0 [expr {min($y0, [dict get $exits $net])}]
        set y1 [expr {max($y1, [dict get $exits $net])}]
    }
    rect m3 $x0 $y0 $x1 $y1
    lappend drawn [list $net $x0 $y0 $x1 $y1]
}

# vias from the lines of a net to a bar from y0 to y1
proc drop {net name y0 y1} {
    global drawn
    foreach line $drawn {
        lassign $line n l0 m0 l1 m1
        if {$n ne $net || $m1 < $y0 || $m0 > $y1} continue
        via $name [expr {$l0 + 0.05}] [expr {max($m0, $y0) + 0.05}] [expr {$l1 - 0.05}] [expr {min($m1, $y1) - 0.05}]
    }
}

proc span {net} {
    global drawn
    set lines [lsearch -all -inline -index 0 $drawn $net]
    return [list [tcl::mathfunc::min {*}[lmap l $lines {lindex $l 1}]] \
        [tcl::mathfunc::max {*}[lmap l $lines {lindex $l 3}]]]
}

# XR and XB turns
foreach {net turn} [list XR $xr_turn XB $xb_turn] {
    lassign [span $net] x0 x1
    rect m3 $x0 [expr {$turn - 0.3}] $x1 [expr {$turn + 0.3}]
}

# VCAS join
set vcas_y [expr {$bottom + 2.0}]
lassign [span VCAS] x0 x1
rect m2 $x0 [expr {$vcas_y - 0.3}] $x1 [expr {$vcas_y + 0.3}]
drop VCAS via2 [expr {$vcas_y - 0.3}] [expr {$vcas_y + 0.3}]

# G bus over the centre row
set g_y [row_y [expr {$rows / 2}]]
set g_x [expr {-$ring_x - 3.0}]
rect m4 $g_x [expr {$g_y - 0.5}] [lindex [span G] 1] [expr {$g_y + 0.5}]
drop G via3 [expr {$g_y - 0.5}] [expr {$g_y + 0.5}]
pin G m4 $g_x [expr {$g_y - 0.5}] [expr {$g_x + 2.0}] [expr {$g_y + 0.5}]

# ports at the foot
foreach net {LD VCAS NB VCR REP ND} {
    lassign [lsearch -inline -index 0 $drawn $net] n x0 y0 x1
    pin $net m3 $x0 $y0 $x1 [expr {$y0 + 1.0}]
}
lassign [lsearch -inline -index 0 $drawn XR] n x0 y0 x1
pin XR m3 $x0 [expr {$xr_turn - 0.3}] $x1 [expr {$xr_turn + 0.3}]

# source resistors
# Foot ends face the matrix and head ends the capacitors. Plain poly
# dummies stand at both ends of each row, 0.48 um off as the poly resistor
# rule wants. Neighbouring ends on the same net are joined on metal2.
proc resistor_row {cell row y} {
    global res_w res_l res_pitch pad ends
    set units [lsearch -all -not -exact $row -]
    set first [lindex $units 0]
    set last [lindex $units end]
    place $cell [slot_x [expr {($first + $last) / 2.0}]] $y
    set half [expr {$res_l / 2.0 + 2.15}]
    foreach x [list [expr {[slot_x [expr {$first - 1}]] - 0.27}] [expr {[slot_x [expr {$last + 1}]] + 0.27}]] {
        rect poly [expr {$x - $res_w / 2.0}] [expr {$y - $half}] [expr {$x + $res_w / 2.0}] [expr {$y + $half}]
    }
    foreach i $units {
        set x [slot_x $i]
        via via1 [expr {$x - 0.8}] [expr {$y - $pad - 1.75}] [expr {$x + 0.8}] [expr {$y - $pad}]
        via via1 [expr {$x - 0.8}] [expr {$y + $pad}] [expr {$x + 0.8}] [expr {$y + $pad + 1.75}]
        if {$i == $first} continue
        lassign [dict get $ends [lindex $row $i]] foot head
        lassign [dict get $ends [lindex $row [expr {$i - 1}]]] west_foot west_head
        if {$foot eq $west_foot} {
            rect m2 [expr {$x - $res_pitch}] [expr {$y - $pad - 1.8}] $x [expr {$y - $pad + 0.05}]
        }
        if {$head eq $west_head} {
            rect m2 [expr {$x - $res_pitch}] [expr {$y + $pad - 0.05}] $x [expr {$y + $pad + 1.8}]
        }
    }
}

# units of a replica stage, west to east
proc stage_x {stage} {
    global replica
    set units [lsearch -all -exact $replica $stage]
    return [list [slot_x [lindex $units 0]] [slot_x [lindex $units end]]]
}

resistor_row source_resistors $resistors $res_y
resistor_row replica_resistors $replica $replica_y
foreach net {S1 SB} {
    drop $net via2 $res_foot [expr {$res_y - $pad + 0.05}]
}

# SR over the source row, west between the rows and up to the first stage's feet
lassign [stage_x 1] x0 x1
set replica_pads [expr {$replica_y - $pad}]
rect m3 [expr {$x0 - 0.6}] [expr {$gap_y - 0.3}] [lindex [span SR] 1] [expr {$gap_y + 0.3}]
rect m3 [expr {$x0 - 0.6}] $gap_y [expr {$x1 + 0.6}] $replica_pads
via via2 [expr {$x0 - 0.55}] [expr {$replica_pads - 1.75}] [expr {$x1 + 0.55}] [expr {$replica_pads - 0.05}]

# last stage's feet down to the source row's heads
lassign [stage_x 4] x0 x1
rect m2 [expr {$x0 - 0.8}] [expr {$res_head - 0.05}] [expr {$x1 + 0.8}] [expr {$replica_pads + 0.05}]

# bypass capacitors
# Each CBYP2 unit sits over a CBYP1 unit: metal3 LS, metal4 S1, metal5 LS.
# CBYP2 is mirrored, so that its bottom plate contact (S1) lies west and
# CBYP1's (LS) east, and sits 0.2 um west of CBYP1, since Magic wants
# 1.34 um from a MIM2 cap to the LS metal4 of that contact. The generator
# shifts a capacitor west of its cell's origin by half its contact's
# reach, so we take the centres from the boxes.
set b [expr {$bypass_side / 2.0}]
set lower_centre [expr {[lindex $lower_box 0] + 0.2 + $b}]
set upper_centre [expr {[lindex $upper_box 0] + 0.4 + $b}]
set lower_east [expr {[lindex $lower_box 2] - $lower_centre}]
set upper_west [expr {[lindex $upper_box 2] - $upper_centre + 0.2}]
set step_x [expr {$lower_east + $upper_west + 0.5}]
set step_y [expr {$bypass_side + 1.6}]
set south [expr {$replica_y + $pad + 1.8 + 3.1}]
set north [expr {$south + ($bypass_rows - 1) * $step_y + $bypass_side}]
set bypass_y [expr {$south + $b}]

proc bypass_x {k} {
    global bypass_columns step_x lower_east upper_west
    return [expr {($k - ($bypass_columns - 1) / 2.0) * $step_x + ($upper_west - $lower_east) / 2.0}]
}

set west [expr {[bypass_x 0] - $upper_west}]
set east [expr {[bypass_x [expr {$bypass_columns - 1}]] + $lower_east}]
for {set k 0} {$k < $bypass_columns} {incr k} {
    set cx [bypass_x $k]
    set ux [expr {$cx - 0.2}]
    for {set j 0} {$j < $bypass_rows} {incr j} {
        set y [expr {$bypass_y + $j * $step_y}]
        place bypass_lower [expr {$cx - $lower_centre}] $y
        place bypass_upper [expr {$ux + $upper_centre}] $y h
        # CBYP2's contact strips stand closer than metal5's 1.6 um, so we join them
        if {$j > 0} {
            rect m5 [expr {$cx - $upper_west}] [expr {$y - $step_y}] [expr {$cx - $upper_west + 1.6}] $y
        }
    }

    # S1 and LS columns
    rect m4 [expr {$cx - $upper_west}] [expr {$south - 2.6}] [expr {$ux + $b + 0.4}] [expr {$north + 0.4}]
    rect m5 [expr {$ux - $b + 0.08}] [expr {$south + 0.08}] [expr {$ux + $b - 0.08}] [expr {$north + 4.1}]
}

# LS planes, metal3 below and metal5 above, joined north of the bank
rect m3 $west [expr {$south - 2.6}] $east [expr {$north + 4.1}]
rect m4 $west [expr {$north + 1.4}] $east [expr {$north + 4.1}]
rect m5 $west [expr {$north + 2.1}] $east [expr {$north + 4.1}]
via via3 [expr {$west + 0.3}] [expr {$north + 1.6}] [expr {$east - 0.3}] [expr {$north + 3.9}]
via via4 [expr {$west + 0.3}] [expr {$north + 2.35}] [expr {$east - 0.3}] [expr {$north + 3.85}]
pin LS m3 $west [expr {$south - 2.6}] [expr {$west + 2.0}] [expr {$south - 0.6}]

# S1 and LS from the matrix and resistors
# S1 rises on metal4 to a bar under the bank, LS on metal3 east of SR
# into its plane.
set narrow [expr {$res_x + 1.0}]
rect m4 -$narrow [expr {$ring_top + 1.2}] $narrow [expr {$south - 0.6}]
rect m4 $west [expr {$south - 2.6}] $east [expr {$south - 0.6}]
drop S1 via3 [expr {$ring_top + 1.2}] [expr {$ring_top + 3.2}]
rect m3 0 [expr {$res_y + $pad - 0.05}] $narrow [expr {$south - 2.6}]
via via2 0.3 [expr {$res_y + $pad + 0.05}] [expr {$res_x - 0.1}] [expr {$res_head - 0.1}]

# CL east of the ring
# Its top plate sits on the X bar, its bottom plate reaches the ring
# through a via stack.
set c [expr {$cl_side / 2.0}]
set cl_x [expr {$ring_x + 2.5 - [lindex $cl_box 0]}]
set cl_cx [expr {$ring_x + 2.7 + $c}]
set cl_y [expr {$x_bar_y + 2.2 + $c}]
place load_cap $cl_x $cl_y
rect m4 [lindex [span X] 0] [expr {$x_bar_y - 1.0}] [expr {$cl_cx + 8.0}] [expr {$x_bar_y + 1.0}]
drop X via3 [expr {$x_bar_y - 1.0}] [expr {$x_bar_y + 1.0}]
rect m4 [expr {$cl_cx - 8.0}] $x_bar_y [expr {$cl_cx + 8.0}] [expr {$cl_y - $c + 1.0}]
pin X m4 [expr {$cl_cx + 6.0}] [expr {$x_bar_y - 1.0}] [expr {$cl_cx + 8.0}] [expr {$x_bar_y + 1.0}]
set tie0 [expr {$cl_y - $c + 2.0}]
set tie1 [expr {$cl_y + $c - 2.0}]
rect m1 [expr {$ring_x + 0.13}] $tie0 [expr {$ring_x + 2.2}] $tie1
via via1 [expr {$ring_x + 0.3}] [expr {$tie0 + 0.2}] [expr {$ring_x + 2.0}] [expr {$tie1 - 0.2}]
via via2 [expr {$ring_x + 0.3}] [expr {$tie0 + 0.2}] [expr {$ring_x + 2.0}] [expr {$tie1 - 0.2}]
rect m3 [expr {$ring_x + 0.25}] $tie0 [expr {$cl_cx - $c + 1.0}] $tie1
pin VSS m1 [expr {$ring_x + 0.13}] $tie0 [expr {$ring_x + 2.2}] [expr {$tie0 + 2.0}]

# feedback network west of the matrix
# Rf lies east to west under the G pin and Cf stands below it, so that the
# G approach from the west passes neither FB nor LD. Cf's west column is
# mirrored, so that the bottom plate contacts (LD) face out and the top
# plates (FB) join across the middle on metal4.
set rf_half [lindex $rf_box 3]
set rf_side [lindex $rf_box 2]
set rf_x [expr {-$ring_x - 1.1 - $rf_half}]
set rf_y [expr {$g_y - 2.0 - $rf_side}]
place feedback_resistor $rf_x $rf_y 90
foreach {net side} {G 1 FB -1} {
    set x0 [expr {$rf_x + $side * ($rf_l / 2.0 + 0.1)}]
    set x1 [expr {$rf_x + $side * ($rf_half - 1.0)}]
    set rf_pad($net) [list [expr {min($x0, $x1)}] [expr {$rf_y - 0.5}] [expr {max($x0, $x1)}] [expr {$rf_y + 0.5}]]
    foreach name {via1 via2 via3} {
        via $name {*}$rf_pad($net)
    }
}
lassign $rf_pad(G) x0 y0 x1
rect m4 $x0 $y0 $x1 [expr {$g_y + 0.5}]

set cf_half [expr {$cf_side / 2.0}]
set cf_centre [expr {[lindex $cf_box 0] + 0.2 + $cf_half}]
set cf_reach [expr {[lindex $cf_box 2] - $cf_centre}]
set cf_pitch [expr {$cf_side + 1.2}]
set cf_x [expr {-$ring_x - 1.6 - $cf_reach}]
set cf_y [expr {$rf_y - $rf_side - 1.4 - $cf_half}]
for {set i 0} {$i < $cf_units} {incr i} {
    set column [expr {$i % 2}]
    set row [expr {$i / 2}]
    set ux [expr {$cf_x - $column * $cf_pitch}]
    set uy [expr {$cf_y - $row * $cf_pitch}]
    if {$column == 0} {
        place feedback_cap [expr {$ux - $cf_centre}] $uy
    } else {
        place feedback_cap [expr {$ux + $cf_centre}] $uy h
    }

    # joins to the west and north neighbours
    if {$column == 0 && $i + 1 < $cf_units} {
        set x0 [expr {$ux - $cf_pitch + $cf_half}]
        set x1 [expr {$ux - $cf_half}]
        rect m3 $x0 [expr {$uy - $cf_half - 0.2}] $x1 [expr {$uy + $cf_half + 0.2}]
        rect m4 [expr {$x0 - 0.5}] [expr {$uy - 2.0}] [expr {$x1 + 0.5}] [expr {$uy + 2.0}]
    }
    if {$row > 0} {
        set y0 [expr {$uy + $cf_half}]
        set y1 [expr {$uy + $cf_pitch - $cf_half}]
        rect m3 [expr {$ux - $cf_half - 0.2}] $y0 [expr {$ux + $cf_half + 0.2}] $y1
        rect m4 [expr {$ux - 2.0}] [expr {$y0 - 0.5}] [expr {$ux + 2.0}] [expr {$y1 + 0.5}]
    }
}

# FB down from Rf, LD across from M2's drain line under the cascode row
lassign $rf_pad(FB) x0 y0 x1
rect m4 $x0 [expr {$cf_y + $cf_half - 1.0}] $x1 $y0
set ld_y [expr {$bottom + 3.5}]
lassign [lsearch -inline -index 0 $drawn LD] n x0 y0 x1
via via3 [expr {$x0 + 0.05}] [expr {$ld_y - 0.7}] [expr {$x1 - 0.05}] [expr {$ld_y + 0.7}]
set contact [expr {$cf_x + $cf_reach - 0.4}]
set last_y [expr {$cf_y - ($cf_units - 1) / 2 * $cf_pitch}]
rect m4 $contact [expr {$ld_y - 0.8}] $x1 [expr {$ld_y + 0.8}]
rect m4 $contact [expr {min($ld_y, $last_y)}] [expr {$contact + 0.3}] [expr {max($ld_y, $last_y)}]

save lna_core
gds write lna_core
