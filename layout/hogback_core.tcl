# hogback_core layout: kit device generators, explicit routes
# Run from the repository root with Magic in batch mode (make layout). Coordinates are in um.
# Each side is one cluster beside the axis; the fast nets (xa, xb, outp, outn, ga, gb, fa, fb)
# are metal3 spines next to it, and only supplies and biases run on the side trunks.

# w, l and nf of every device, read from the schematic so that they are typed once
set sizes [dict create]
set f [open spice/hogback_core.spice]
while {[gets $f line] >= 0} {
    if {![regexp {^(x\S+)\s} $line -> name]} continue
    foreach key {w l nf} {
        if {[regexp "\\m$key=(\[0-9.\]+)" $line -> value]} {dict set sizes $name $key $value}
    }
}
close $f
proc size {name key} {global sizes; return [dict get $sizes $name $key]}

# generator geometry (sky130A.tcl ruleset), centre of each cell at its origin
set sd_pitch_extra 0.29     ;# two gate-to-diffusion-contact distances
set short_l 0.19            ;# finger pitch is stretched below min_effl, 0.185 on the generator's grid
set alternate_l 0.26        ;# below min_allc gate contacts alternate top and bottom
set npad 0.275              ;# gate to poly contact centre, nfet
set ppad 0.32               ;# the same, pfet
set ring_offset 0.51        ;# poly contact centre to guard-ring contact centre
set ring_reach 0.485        ;# outer contact stripe to the end of the ring's contact bar
set ring_edge 0.545         ;# outer contact stripe to the ring's outer metal edge
set head_offset 1.0         ;# res_high_po body end to the centre of its head contact
set res_pitch 3.0           ;# 1.41 um resistors, guard rings (1.355 um half width) 0.29 um apart
set mim_margin 0.93         ;# MIM body edge to the metal3 plate's edge
set mim_top_far 0.535       ;# MIM body edge to the top plate's metal4, away from the bottom plate
set capm_m3_space 1.34      ;# MIM to unrelated metal3 (capm.11)

# wiring rules
set m3_half 0.2
set trunk_pitch 0.8
set row_gap 1.5
set unit_gap 0.6
set dnwell_margin 1.0

set out build/layout
file mkdir $out
cd $out
drc off
snap internal
cellname create hogback_core
load hogback_core

# drawing on the 5 nm grid
proc sn {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box values [sn [expr {min($x1, $x2)}]]um [sn [expr {min($y1, $y2)}]]um \
        [sn [expr {max($x1, $x2)}]]um [sn [expr {max($y1, $y2)}]]um
    paint $layer
}
proc sq {layer x y hx {hy ""}} {
    if {$hy eq ""} {set hy $hx}
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Metal1 must pass a via1 by 0.03 um on two opposite sides, so the landing is widened along
# the stripe (v) or bar (h).
proc via1 {x y {along v}} {
    sq via1 $x $y 0.13
    if {$along eq "v"} {sq m1 $x $y 0.13 0.16} else {sq m1 $x $y 0.16 0.13}
    sq m2 $x $y 0.2 0.15
}
proc via2 {x y} {sq via2 $x $y 0.14; sq m2 $x $y 0.2; sq m3 $x $y 0.2}
proc via3 {x y} {sq via3 $x $y 0.16; sq m3 $x $y 0.2; sq m4 $x $y 0.2}
proc m4line {x1 y1 x2 y2} {
    rect m4 [expr {min($x1, $x2) - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# a kit generator cell, named as in the schematic
proc place {name gen params x y args} {
    set cell [magic::gencell_makecell sky130::$gen {*}$params]
    box values 0 0 0 0
    select cell [getcell $cell {*}$args child 0 0 parent [sn $x]um [sn $y]um]
    identify $name
    select clear
}

# vertical metal3 lines: spines beside the axis, trunks outside the rows; each is drawn at the
# end over the span of its taps
set line_x [dict create]
set line_y [dict create]
proc tap {net y} {
    global line_x line_y
    set x [dict get $line_x $net]
    via2 $x $y
    dict lappend line_y $net $y
    return $x
}

# metal2 at height y from x1 (to x2) to the line of a net
proc link {net y x1 {x2 ""}} {
    if {$x2 eq ""} {set x2 $x1}
    set x [tap $net $y]
    rect m2 [expr {min($x, $x1, $x2) - 0.2}] [expr {$y - 0.15}] [expr {max($x, $x1, $x2) + 0.2}] [expr {$y + 0.15}]
}

# a MOSFET: the stripes from the left are source, drain, source, ..., so with an even nf the
# drains are the inner stripes; gate contacts on both ends, alternating below min_allc
proc mos {name gen w l nf x y} {
    global sd_pitch_extra short_l alternate_l npad ppad ring_offset ring_reach
    set pitch [expr {($nf > 1 ? max($l, $short_l) : $l) + $sd_pitch_extra}]
    set pad [expr {[string match *pfet* $gen] ? $ppad : $npad}]
    place $name $gen [list w $w l $l nf $nf viagt 100 viagb 100] $x $y
    set half [expr {$nf * $pitch / 2.0}]
    set d [dict create x $x y $y sources {} drains {} top {} bottom {} \
        top_y [expr {$y + $w / 2.0 + $pad}] bottom_y [expr {$y - $w / 2.0 - $pad}] \
        ring_top [expr {$y + $w / 2.0 + $pad + $ring_offset}] ring_bottom [expr {$y - $w / 2.0 - $pad - $ring_offset}] \
        left [expr {$x - $half - $ring_reach}] right [expr {$x + $half + $ring_reach}]]
    for {set i 0} {$i <= $nf} {incr i} {
        dict lappend d [expr {$i % 2 ? "drains" : "sources"}] [expr {$x - $half + $i * $pitch}]
    }
    for {set j 0} {$j < $nf} {incr j} {
        set gx [expr {$x + ($j - ($nf - 1) / 2.0) * $pitch}]
        set both [expr {$nf == 1 || $l >= $alternate_l}]
        if {$both || $j % 2 == 1} {dict lappend d top $gx}
        if {$both || $j % 2 == 0} {dict lappend d bottom $gx}
    }
    return $d
}
proc outer_half_width {w l nf} {
    global sd_pitch_extra short_l ring_edge
    return [expr {$nf * (($nf > 1 ? max($l, $short_l) : $l) + $sd_pitch_extra) / 2.0 + $ring_edge}]
}
proc outer_half_height {gen w} {
    global npad ppad ring_offset
    return [expr {$w / 2.0 + ([string match *pfet* $gen] ? $ppad : $npad) + $ring_offset + 0.13}]
}
proc pick {devices key} {
    set out {}
    foreach d $devices {lappend out {*}[dict get $d $key]}
    return $out
}

# a metal2 track across chosen stripes, led to a line and stretched to x_from .. x_to
proc track {net y xs {x_from ""} {x_to ""}} {
    foreach x $xs {via1 $x $y}
    set a [tcl::mathfunc::min {*}$xs {*}$x_from]
    set b [tcl::mathfunc::max {*}$xs {*}$x_to]
    link $net $y $a $b
}

# gate contacts on one end joined by a metal1 bar (0.19 half width meets met1's minimum area
# for a single contact); returns its ends
proc gate_bar {xs y} {
    set half [expr {[llength $xs] > 1 ? 0.145 : 0.19}]
    set a [expr {[tcl::mathfunc::min {*}$xs] - $half}]
    set b [expr {[tcl::mathfunc::max {*}$xs] + $half}]
    rect m1 $a [expr {$y - 0.115}] $b [expr {$y + 0.115}]
    return [list $a $b]
}

# one device's gate bar, or guard-ring bar, landed at its centre on a net's line
proc gate_to {d key net} {
    set y [dict get $d ${key}_y]
    lassign [gate_bar [dict get $d $key] $y] a b
    via1 [expr {($a + $b) / 2.0}] $y h
    link $net $y [expr {($a + $b) / 2.0}]
}
proc ring_bar {devices key} {
    set a [tcl::mathfunc::min {*}[pick $devices left]]
    set b [tcl::mathfunc::max {*}[pick $devices right]]
    set y [dict get [lindex $devices 0] $key]
    rect m1 $a [expr {$y - 0.115}] $b [expr {$y + 0.115}]
    return [list $a $b $y]
}
proc ring_to {d net {x ""}} {
    lassign [ring_bar [list $d] ring_bottom] a b y
    if {$x eq ""} {set x [expr {($a + $b) / 2.0}]}
    via1 $x $y h
    link $net $y $x
}

# a row's guard-ring bar or top gate bar, landed at both ends on the two trunks of a net
proc row_ring {units key net} {
    lassign [ring_bar $units $key] a b y
    foreach x [list $a $b] side {a b} {via1 $x $y h; link $net$side $y $x}
}
proc row_gates {units net} {
    set y [dict get [lindex $units 0] top_y]
    foreach x [gate_bar [pick $units top] $y] side {a b} {via1 $x $y h; link $net$side $y $x}
}

# four units A B B A about the axis; returns {a units} {b units} {all}
proc abba {prefix gen w l nf yc} {
    global unit_gap
    set pitch [expr {2 * [outer_half_width $w $l $nf] + $unit_gap}]
    set units {}
    foreach i {0 1 2 3} side {a b b a} {
        lappend units [mos $prefix$side$i $gen $w $l $nf [expr {($i - 1.5) * $pitch}] $yc]
    }
    return [list [list [lindex $units 0] [lindex $units 3]] [lrange $units 1 2] $units]
}

# a row of height 2*hh above y: sets yc to its centre and y past it
proc row {hh} {
    upvar y y yc yc
    global row_gap
    set yc [expr {$y + $hh}]
    set y [expr {$yc + $hh + $row_gap}]
}

set lvt sky130_fd_pr__nfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set mim sky130_fd_pr__cap_mim_m3_1
set res sky130_fd_pr__res_high_po_1p41

foreach {net x} {xa -0.6 outp -1.4 ga -2.6 fa -3.8 ya -6.8 xb 0.6 outn 1.4 gb 2.6 fb 3.8 yb 6.8} {
    dict set line_x $net $x
}

# timing capacitor at the bottom, xcx2 the mirror image of xcx1 (flipped, so its bottom plate
# is on the left): top plates up to their spines from the inner edges, bottom plates from the
# outer edges
set cx_w [size xcx1 w]
set cx_x [expr {1.0 + $cx_w / 2.0 + $mim_margin}]
set cx_y [expr {[size xcx1 l] / 2.0 + 0.2}]
place xcx1 $mim [list w $cx_w l [size xcx1 l]] [expr {-$cx_x}] $cx_y h
place xcx2 $mim [list w $cx_w l [size xcx1 l]] $cx_x $cx_y
set plate_top [expr {$cx_y + [size xcx1 l] / 2.0}]
set strap_y1 [expr {$plate_top + 0.2 + $capm_m3_space + 0.3}]
foreach sx {-1 1} top {xa xb} bottom {xb xa} strap_y [list [expr {$strap_y1 + 0.8}] [expr {$strap_y1 + 1.6}]] {
    set plate_x [expr {$sx * ($cx_x - $cx_w / 2.0 - $mim_top_far + 0.4)}]
    set top_x [dict get $line_x $top]
    m4line $plate_x [expr {$plate_top - 0.695}] $plate_x $strap_y1
    m4line $plate_x $strap_y1 $top_x $strap_y1
    via3 $top_x $strap_y1
    set outer_x [expr {$sx * ($cx_x + $cx_w / 2.0 + 0.67)}]
    set bottom_x [dict get $line_x $bottom]
    m4line $outer_x [expr {$plate_top - 0.36}] $outer_x $strap_y
    m4line $outer_x $strap_y $bottom_x $strap_y
    via3 $bottom_x $strap_y
    dict lappend line_y $top $strap_y1
    dict lappend line_y $bottom $strap_y
}
set y [expr {$strap_y1 + 1.6 + $row_gap}]

# rows upwards: hold on xa and its dummy on xb, tails, cascodes, pair, clamps
row [outer_half_height $pfet [size xha w]]
set xha [mos xha $pfet [size xha w] [size xha l] 1 -2.0 $yc]
set xhb [mos xhb $pfet [size xhb w] [size xhb l] 1 2.0 $yc]
set w [expr {[size xba w] / 2.0}]
row [outer_half_height $nfet $w]
lassign [abba xb $nfet $w [size xba l] 1 $yc] tails_a tails_b tails
set w [expr {[size xsa w] / 2.0}]
row [outer_half_height $nfet $w]
lassign [abba xs $nfet $w [size xsa l] 1 $yc] cascodes_a cascodes_b cascodes
set pair_w [expr {double([size xma w]) / [size xma nf]}]
row [outer_half_height $lvt $pair_w]
lassign [abba xm $lvt $pair_w [size xma l] [expr {[size xma nf] / 2}] $yc] pairs_a pairs_b pairs
set clamp_w [expr {double([size xca w]) / [size xca nf]}]
set clamp_nf [expr {[size xca nf] / 2}]
row [outer_half_height $pfet $clamp_w]
lassign [abba xc $pfet $clamp_w [size xca l] $clamp_nf $yc] clamps_a clamps_b clamps
set x [expr {4 * [outer_half_width $clamp_w [size xca l] $clamp_nf] + 1.5 * $unit_gap + 0.2}]
rect nwell -$x [expr {$yc - $clamp_w / 2.0 - 1.2}] $x [expr {$yc + $clamp_w / 2.0 + 1.2}]

# loads and shift resistors across the axis, one array with end dummies: each body straddles
# the axis, so a gradient across the core moves both sides alike
set load_l [size xra l]
set res_y {}
foreach name {dummy_l xra xrb xqb xqa dummy_s} {
    set l [expr {$name eq "dummy_l" ? $load_l : ($name eq "dummy_s" ? [size xqa l] : [size $name l])}]
    set yc [expr {$y + $res_pitch / 2.0}]
    place $name $res [list l $l] 0 $yc 90
    dict set res_y $name [list $yc [expr {$l / 2.0 + $head_offset}]]
    set y [expr {$y + $res_pitch}]
}

# followers in one deep n-well across the axis, each in a p-well with a shared n-well strip
# between them, and metal1 over the strip joining the two rings
set nf [size xfa nf]
set w [expr {double([size xfa w]) / $nf}]
set well_hx [expr {[outer_half_width $w [size xfa l] $nf] + 1.315}]
set well_hy [expr {[outer_half_height $lvt $w] + 1.315}]
set yc [expr {$y + 0.4 + $dnwell_margin + $well_hy + 0.715}]
set xfa [mos xfa $lvt $w [size xfa l] $nf [expr {-$well_hx}] $yc]
set xfb [mos xfb $lvt $w [size xfa l] $nf $well_hx $yc]
set well_params [dict merge $sky130::ruleset [dict create \
    plus_diff_type nsd plus_contact_type nsc sub_type space guard_sub_type nwell \
    guard_sub_surround 0.63 full_metal 1 viagt 100 viagb 0 viagl 0 viagr 0 \
    glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100]]
foreach sx {-1 1} {
    box values [sn [expr {$sx * $well_hx}]]um [sn $yc]um [sn [expr {$sx * $well_hx}]]um [sn $yc]um
    sky130::guard_ring [expr {2 * $well_hx}] [expr {2 * $well_hy}] $well_params
}
rect m1 -0.2 [expr {$yc - $well_hy - 0.13}] 0.2 [expr {$yc + $well_hy + 0.13}]
sq dnwell 0 $yc [expr {2 * $well_hx + 0.315}] [expr {$well_hy + 0.315}]

# floor and loop sinks beside the deep n-well
set fw [outer_half_width [size xfla w] [size xfla l] 1]
set lw [outer_half_width [size xlla w] [size xlla l] 1]
set sink_x [expr {2 * $well_hx + 0.715 + $dnwell_margin + $fw}]
set loop_x [expr {$sink_x + $fw + $unit_gap + $lw}]
set xfla [mos xfla $nfet [size xfla w] [size xfla l] 1 -$sink_x $yc]
set xflb [mos xflb $nfet [size xfla w] [size xfla l] 1 $sink_x $yc]
set xlla [mos xlla $nfet [size xlla w] [size xlla l] 1 -$loop_x $yc]
set xllb [mos xllb $nfet [size xlla w] [size xlla l] 1 $loop_x $yc]
set top_y [expr {$yc + $well_hy + 0.715}]

# trunks outside the widest row, supplies innermost; en on side a only
set edge [expr {max($loop_x + $lw, $load_l / 2.0 + 2.73) + 1.0}]
foreach side {a b} sx {-1 1} nets {{vdd vss vbn vbl vbc en} {vdd vss vbn vbl vbc}} {
    foreach net $nets i {0 1 2 3 4 5} {
        if {$net ne ""} {dict set line_x $net$side [expr {$sx * ($edge + $i * $trunk_pitch)}]}
    }
}

# drain MIMs beside the array, level with the loads
set cc_w [size xma_g w]
set cc_x [expr {$edge + 5 * $trunk_pitch + 1.5 + $cc_w / 2.0 + $mim_margin}]
set cc_y [lindex [dict get $res_y xrb] 0]
place xma_g $mim [list w $cc_w l [size xma_g l]] -$cc_x $cc_y h
place xmb_g $mim [list w $cc_w l [size xma_g l]] $cc_x $cc_y

# routes

# hold: drain to the timing node, source, gate and ring to vdd (en on xha)
proc inner_outer {d} {
    set stripes [lsort -real [concat [dict get $d sources] [dict get $d drains]]]
    if {[dict get $d x] < 0} {return [list [lindex $stripes end] [lindex $stripes 0]]}
    return [list [lindex $stripes 0] [lindex $stripes end]]
}
foreach d [list $xha $xhb] side {a b} node {xa xb} gate {en vdd} {
    lassign [inner_outer $d] inner outer
    track $node [expr {[dict get $d y] + 0.25}] [list $inner]
    track vdd$side [expr {[dict get $d y] - 0.25}] [list $outer]
    gate_bar [dict get $d bottom] [dict get $d bottom_y]
    gate_to $d top $gate$side
    ring_to $d vdd$side
}

# tails and cascodes: the tracks of both sides span the whole row alike
set yc [dict get [lindex $tails 0] y]
set span [lindex [ring_bar $tails ring_bottom] 1]
set w [expr {[size xba w] / 2.0}]
track vssa [expr {$yc - $w / 2.0 + 0.35}] [pick $tails sources] "" $span
link vssb [expr {$yc - $w / 2.0 + 0.35}] $span
track ya [expr {$yc + 0.2}] [pick $tails_a drains] -$span $span
track yb [expr {$yc + $w / 2.0 - 0.35}] [pick $tails_b drains] -$span $span
row_gates $tails vbn
row_ring $tails ring_bottom vss
set yc [dict get [lindex $cascodes 0] y]
set w [expr {[size xsa w] / 2.0}]
foreach net {ya yb xa xb} units [list $cascodes_a $cascodes_b $cascodes_a $cascodes_b] \
    key {sources sources drains drains} dy [list [expr {-$w / 2.0 + 0.25}] [expr {-$w / 6.0 + 0.08}] \
    [expr {$w / 6.0 - 0.08}] [expr {$w / 2.0 - 0.25}]] {
    track $net [expr {$yc + $dy}] [pick $units $key] -$span $span
}
row_gates $cascodes vbc
row_ring $cascodes ring_bottom vss

# pair: each unit's gate contacts meet on a metal3 riser at its centre, which lands on the
# other side's drain track
set yc [dict get [lindex $pairs 0] y]
set ys [list [expr {$yc - $pair_w / 2.0 + 0.3}] [expr {$yc - $pair_w / 6.0}] [expr {$yc + $pair_w / 6.0}] [expr {$yc + $pair_w / 2.0 - 0.3}]]
set span [lindex [ring_bar $pairs ring_bottom] 1]
track xa [lindex $ys 0] [pick $pairs_a sources] -$span $span
track xb [lindex $ys 1] [pick $pairs_b sources] -$span $span
track outp [lindex $ys 2] [pick $pairs_a drains] -$span $span
track outn [lindex $ys 3] [pick $pairs_b drains] -$span $span
foreach unit $pairs side {a b b a} {
    set x [dict get $unit x]
    foreach key {top bottom} {
        gate_bar [dict get $unit $key] [dict get $unit ${key}_y]
        via1 $x [dict get $unit ${key}_y] h
        via2 $x [dict get $unit ${key}_y]
    }
    rect m3 [expr {$x - 0.2}] [expr {[dict get $unit bottom_y] - 0.2}] [expr {$x + 0.2}] [expr {[dict get $unit top_y] + 0.2}]
    via2 $x [lindex $ys [expr {$side eq "a" ? 3 : 2}]]
}
row_ring $pairs ring_bottom vss

# clamps: drains on the inner stripes, a gates on the top bars, b gates on the bottom bars
set yc [dict get [lindex $clamps 0] y]
set span [lindex [ring_bar $clamps ring_bottom] 1]
track outp [expr {$yc + $clamp_w / 2.0 - 0.5}] [pick $clamps_a drains] -$span $span
track outn $yc [pick $clamps_b drains] -$span $span
track vdda [expr {$yc - $clamp_w / 2.0 + 0.5}] [pick $clamps sources] "" $span
link vddb [expr {$yc - $clamp_w / 2.0 + 0.5}] $span
foreach units [list $clamps_a $clamps_b] net {ga gb} key {top bottom} other {bottom top} {
    foreach unit $units {
        gate_bar [dict get $unit $other] [dict get $unit ${other}_y]
        gate_to $unit $key $net
    }
}
row_ring $clamps ring_top vdd
row_ring $clamps ring_bottom vdd

# resistor array: loads to the drains and vdd, shift resistors from the follower to the clamp
# gate, dummies to vss
proc head {name end {dy 0}} {
    global res_y
    lassign [dict get $res_y $name] y h
    set x [expr {$end * $h}]
    via1 $x [expr {$y + $dy}]
    return [list $x [expr {$y + $dy}]]
}
foreach {name left right} {xra outp vddb xrb vdda outn dummy_l vssa vssb dummy_s vssa vssb} {
    lassign [head $name -1] x y
    link $left $y $x
    lassign [head $name 1] x y
    link $right $y $x
}
foreach {name sx near far} {xqa -1 ga fa xqb 1 gb fb} {
    lassign [head $name $sx -0.35] x y
    link $near $y $x
    lassign [head $name [expr {-$sx}] 0.35] x y
    link $far $y $x
}

# followers: drain on the middle stripe, sources and p-well ring on f, gate on the drain;
# the n-well rings to vdd
foreach d [list $xfa $xfb] side {a b} sx {-1 1} source {fa fb} drain {outp outn} {
    track $source [expr {[dict get $d y] - 3.0}] [dict get $d sources]
    track vdd$side [expr {[dict get $d y] - 2.5}] [dict get $d drains]
    gate_to $d top $drain
    ring_to $d $source [dict get $line_x $source]
    set x [expr {$sx * (2 * $well_hx - 0.6)}]
    via1 $x [expr {[dict get $d y] + $well_hy}] h
    link vdd$side [expr {[dict get $d y] + $well_hy}] $x
}

# sinks: drains to f and g, gates on vbn and vbl, rings to vss
foreach d [list $xfla $xflb $xlla $xllb] side {a b a b} drain {fa fb ga gb} gate {vbn vbn vbl vbl} dy {1.0 1.0 2.0 2.0} {
    lassign [inner_outer $d] inner outer
    track $drain [expr {[dict get $d y] + $dy}] [list $inner]
    track vss$side [expr {[dict get $d y] - $dy}] [list $outer]
    gate_to $d top $gate$side
    ring_to $d vss$side
}

# drain MIMs: top plate on metal4 from the inner edge to the drain spine, bottom plate from a
# metal3 tab past the trunks to the gate spine
foreach sx {-1 1} drain {outp outn} gate {ga gb} {
    set inner3 [expr {$sx * ($cc_x - $cc_w / 2.0 - $mim_margin)}]
    set x [dict get $line_x $drain]
    rect m4 [expr {$sx * ($cc_x - $cc_w / 2.0 - $mim_top_far + 0.2)}] [expr {$cc_y + 1.7}] $x [expr {$cc_y + 2.3}]
    via3 $x [expr {$cc_y + 2.0}]
    dict lappend line_y $drain [expr {$cc_y + 2.0}]
    set xt [expr {$inner3 - $sx * 0.8}]
    rect m3 $inner3 [expr {$cc_y - 2.3}] $xt [expr {$cc_y - 1.7}]
    via2 $xt [expr {$cc_y - 2.0}]
    link $gate [expr {$cc_y - 2.0}] $xt
}

# trunk pairs joined across the top
foreach net {vdd vss vbn vbl vbc} i {0 1 2 3 4} {
    set y [expr {$top_y + 1.0 + $i * $trunk_pitch}]
    link ${net}a $y [tap ${net}b $y]
}

# mirrored spines over the same span, then every line over the span of its taps
foreach {a b} {xa xb outp outn ga gb fa fb ya yb} {
    set ys [concat [dict get $line_y $a] [dict get $line_y $b]]
    dict set line_y $a $ys
    dict set line_y $b $ys
}
dict for {net ys} $line_y {
    set x [dict get $line_x $net]
    rect m3 [expr {$x - $m3_half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$x + $m3_half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# ports in the schematic's order, then the inner nets that benches probe, at each line's top
set index 1
foreach {line net} {vdda vdd vssa vss ena en vbna vbn vbca vbc vbla vbl xa xa xb xb outp outp outn outn
    ga ga gb gb fa fa fb fb ya ya yb yb} {
    set x [dict get $line_x $line]
    sq m3 $x [tcl::mathfunc::max {*}[dict get $line_y $line]] 0.2
    label $net c metal3
    if {$index <= 10} {port make $index}
    incr index
}

select top cell
save hogback_core
cif ostyle gdsii
gds write hogback_core.gds
quit -noprompt
