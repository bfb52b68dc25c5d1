# hogback_core layout: kit device generators, hand-placed wiring
# Run from the repository root with Magic in batch mode (make layout).

# device sizes, as in spice/hogback_core.spice (um; w is the total width)
set pair_w 60
set pair_l 0.15
set pair_nf 12
set cascode_w 4
set cascode_l 0.5
set tail_w 8
set tail_l 1
set load_l 19.3
set clamp_w 48
set clamp_l 0.35
set clamp_nf 8
set follower_w 16
set follower_l 1
set follower_nf 2
set floor_w 6
set floor_l 1
set shift_l 12
set loop_w 8
set loop_l 1
set hold_w 1
set hold_l 0.15
set timing_cap_w 17
set timing_cap_l 17
set coupling_cap_w 20
set coupling_cap_l 20

# placement
set unit_gap 0.6
set row_gap 2.0
set well_gap 5.0
set trunk_pitch 0.8
set trunk_width 0.4
set track_height 0.3

set out build/layout
file mkdir $out
cd $out
drc off
snap internal
cellname create hogback_core
load hogback_core

# coordinates are in um, on the 5 nm grid
proc sn {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set a [sn [expr {min($x1, $x2)}]]
    set b [sn [expr {min($y1, $y2)}]]
    set c [sn [expr {max($x1, $x2)}]]
    set d [sn [expr {max($y1, $y2)}]]
    box values ${a}um ${b}um ${c}um ${d}um
    paint $layer
}

# Metal1 must pass a via1 by 0.03 um on two opposite sides over the via's whole width, which
# a 0.23 um contact stripe does not, so the landing is widened along the stripe or bar.
proc via1 {x y {along v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$along eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# via1 and via2 stacked on an m2 pad
proc via12 {x y} {
    via1 $x $y h
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2 $x $y
}

# generated cells and their shapes

proc read_shapes {cell} {
    set shapes [dict create]
    set layer ""
    set f [open $cell.mag]
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[lindex $line 0] eq "rect" && $layer ne ""} {
            set r {}
            foreach v [lrange $line 1 4] {
                lappend r [expr {$v / 200.0}]
            }
            dict lappend shapes $layer $r
        }
    }
    close $f
    return $shapes
}

# touching rectangles joined into their bounding boxes
proc merge {rects} {
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] a1 b1 c1 d1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $rects $j] a2 b2 c2 d2
            if {$a1 <= $c2 && $a2 <= $c1 && $b1 <= $d2 && $b2 <= $d1} {
                set ri $i
                while {$parent($ri) != $ri} {set ri $parent($ri)}
                set rj $j
                while {$parent($rj) != $rj} {set rj $parent($rj)}
                set parent($ri) $rj
            }
        }
    }
    set boxes [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set r $i
        while {$parent($r) != $r} {set r $parent($r)}
        lassign [lindex $rects $i] a b c d
        if {[dict exists $boxes $r]} {
            lassign [dict get $boxes $r] a0 b0 c0 d0
            dict set boxes $r [list [expr {min($a, $a0)}] [expr {min($b, $b0)}] \
                [expr {max($c, $c0)}] [expr {max($d, $d0)}]]
        } else {
            dict set boxes $r [list $a $b $c $d]
        }
    }
    return [lsort -real -index 0 [dict values $boxes]]
}

proc shift {box dx dy {flip 0}} {
    lassign $box a b c d
    if {$flip} {
        return [list [expr {$dx - $c}] [expr {$dy + $b}] [expr {$dx - $a}] [expr {$dy + $d}]]
    }
    return [list [expr {$dx + $a}] [expr {$dy + $b}] [expr {$dx + $c}] [expr {$dy + $d}]]
}

proc cx {box} {return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]}
proc cy {box} {return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]}

set made [dict create]

proc make_cell {gen params} {
    global made
    set key "$gen $params"
    if {![dict exists $made $key]} {
        set cell [magic::gencell_makecell sky130::$gen {*}$params]
        writeall force $cell
        dict set made $key [list $cell [read_shapes $cell]]
    }
    return [dict get $made $key]
}

# size of a cell before it is placed: every shape
proc extent {shapes} {
    set a 1e9
    set b 1e9
    set c -1e9
    set d -1e9
    dict for {layer rects} $shapes {
        if {$layer eq "checkpaint"} continue
        foreach r $rects {
            set a [expr {min($a, [lindex $r 0])}]
            set b [expr {min($b, [lindex $r 1])}]
            set c [expr {max($c, [lindex $r 2])}]
            set d [expr {max($d, [lindex $r 3])}]
        }
    }
    return [list $a $b $c $d]
}

proc place {name cell x y {flip 0}} {
    box values 0 0 0 0
    if {$flip} {
        set inst [getcell $cell h child 0 0 parent [sn $x]um [sn $y]um]
    } else {
        set inst [getcell $cell child 0 0 parent [sn $x]um [sn $y]um]
    }
    select cell $inst
    identify $name
    select clear
}

# a MOSFET: contact stripes left to right, gate pads above and below, guard-ring metal
proc mosfet {name gen w l nf x y {extra {}}} {
    set params [concat [list w $w l $l nf $nf] $extra]
    lassign [make_cell $gen $params] cell shapes
    place $name $cell $x $y
    set sd {}
    set top {}
    set bottom {}
    set ring_top {}
    set ring_bottom {}
    foreach r [merge [dict get $shapes metal1]] {
        set r [shift $r $x $y]
        set yc [expr {[cy $r] - $y}]
        set h [expr {[lindex $r 3] - [lindex $r 1]}]
        if {abs($yc) < 0.01 && $h > 0.5 * $w} {
            lappend sd $r
        } elseif {$yc > $w / 2.0 + 0.55} {
            set ring_top $r
        } elseif {$yc > 0} {
            lappend top $r
        } elseif {$yc < -$w / 2.0 - 0.55} {
            set ring_bottom $r
        } else {
            lappend bottom $r
        }
    }
    set drains {}
    set sources {}
    set i 0
    foreach r $sd {
        if {$i % 2 == 0} {lappend drains [cx $r]} else {lappend sources [cx $r]}
        incr i
    }
    return [dict create name $name w $w x $x y $y box [shift [extent $shapes] $x $y] \
        drains $drains sources $sources top $top bottom $bottom \
        ring_top $ring_top ring_bottom $ring_bottom]
}

# trunks: one vertical metal3 line for each net and side, drawn at the end
set trunk_x [dict create]
set trunk_y [dict create]

proc trunk {net side} {
    global trunk_x
    return [dict get $trunk_x $net,$side]
}

proc tap {net side y} {
    global trunk_y
    set x [trunk $net $side]
    via2 $x $y
    dict lappend trunk_y $net,$side $y
    return $x
}

# metal2 from (x, y) to the trunk of a net
proc link {net side x y} {
    global track_height
    set tx [tap $net $side $y]
    set h [expr {$track_height / 2.0}]
    if {$tx < $x} {
        rect m2 [expr {$tx - 0.2}] [expr {$y - $h}] [expr {$x + 0.2}] [expr {$y + $h}]
    } else {
        rect m2 [expr {$x - 0.2}] [expr {$y - $h}] [expr {$tx + 0.2}] [expr {$y + $h}]
    }
}

# a metal2 track across contact stripes (via1) and risers (via2), led to a trunk
proc track {net side y stripes {risers {}}} {
    global track_height
    set h [expr {$track_height / 2.0}]
    set xs [concat $stripes $risers]
    set a [tcl::mathfunc::min {*}$xs]
    set b [tcl::mathfunc::max {*}$xs]
    rect m2 [expr {$a - 0.2}] [expr {$y - $h}] [expr {$b + 0.2}] [expr {$y + $h}]
    foreach x $stripes {
        via1 $x $y
    }
    foreach x $risers {
        via2 $x $y
    }
    set tx [trunk $net $side]
    if {$tx < $a} {
        link $net $side $a $y
    } elseif {$tx > $b} {
        link $net $side $b $y
    } else {
        tap $net $side $y
        rect m2 [expr {$tx - 0.2}] [expr {$y - $h}] [expr {$tx + 0.2}] [expr {$y + $h}]
    }
}

# track heights inside a diffusion of width w, bottom to top
proc track_ys {yc w count} {
    set span [expr {$w - 0.5}]
    set ys {}
    if {$count == 1} {
        return [list $yc]
    }
    for {set i 0} {$i < $count} {incr i} {
        lappend ys [expr {$yc - $span / 2.0 + $i * $span / ($count - 1)}]
    }
    return $ys
}

# one metal1 bar over a row of gate pads
proc gate_bar {pads} {
    set a 1e9
    set b 1e9
    set c -1e9
    set d -1e9
    foreach r $pads {
        set a [expr {min($a, [lindex $r 0])}]
        set b [expr {min($b, [lindex $r 1])}]
        set c [expr {max($c, [lindex $r 2])}]
        set d [expr {max($d, [lindex $r 3])}]
    }
    rect m1 $a $b $c $d
    return [list $a $b $c $d]
}

proc bar_end {bar side} {
    if {$side eq "left"} {
        return [expr {[lindex $bar 0] + 0.13}]
    }
    return [expr {[lindex $bar 2] - 0.13}]
}

# a device on one side: drain and source tracks, gate bars and ring led to trunks
proc hook {dev side drain source gate {ring ""} {drain_side ""} {source_side ""}} {
    if {$drain_side eq ""} {set drain_side $side}
    if {$source_side eq ""} {set source_side $side}
    lassign [track_ys [dict get $dev y] [dict get $dev w] 2] y0 y1
    track $drain $drain_side $y1 [dict get $dev drains]
    track $source $source_side $y0 [dict get $dev sources]
    foreach pads [list [dict get $dev top] [dict get $dev bottom]] {
        if {[llength $pads] == 0} continue
        set bar [gate_bar $pads]
        set x [bar_end $bar $side]
        via1 $x [cy $bar] h
        link $gate $side $x [cy $bar]
    }
    if {$ring ne ""} {
        foreach key {ring_top ring_bottom} {
            set r [dict get $dev $key]
            if {[llength $r] == 0} continue
            set x [bar_end $r $side]
            via1 $x [cy $r] h
            link $ring $side $x [cy $r]
        }
    }
}

proc half_width {dev} {
    lassign [dict get $dev box] a b c d
    return [expr {max(abs($a), abs($c))}]
}

proc height {cell_shapes} {
    lassign [extent $cell_shapes] a b c d
    return [expr {$d - $b}]
}

# cells

set pair_nf_unit [expr {$pair_nf / 2}]
set pair_finger [expr {double($pair_w) / $pair_nf}]
set lvt sky130_fd_pr__nfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set ring_bottom {viagb 100}

proc row_size {gen w l nf extra} {
    lassign [make_cell $gen [concat [list w $w l $l nf $nf] $extra]] cell shapes
    return [extent $shapes]
}

# four units A B B A about x = 0, row centre at yc
proc abba {prefix gen w l nf extra yc} {
    global unit_gap
    lassign [row_size $gen $w $l $nf $extra] a b c d
    set width [expr {$c - $a}]
    set pitch [expr {$width + $unit_gap}]
    set units {}
    set i 0
    foreach side {a b b a} {
        set x [expr {(-1.5 + $i) * $pitch - ($a + $c) / 2.0}]
        lappend units [mosfet ${prefix}$side$i $gen $w $l $nf $x $yc $extra]
        incr i
    }
    return $units
}

proc pick {units side key} {
    set out {}
    foreach u [list [lindex $units [expr {$side eq "a" ? 0 : 1}]] [lindex $units [expr {$side eq "a" ? 3 : 2}]]] {
        set out [concat $out [dict get $u $key]]
    }
    return $out
}

proc row_bar {units key} {
    set boxes {}
    foreach u $units {
        if {$key in {top bottom}} {
            set boxes [concat $boxes [dict get $u $key]]
        } else {
            lappend boxes [dict get $u $key]
        }
    }
    return [gate_bar $boxes]
}

# gate bar of a row to its bias trunk on the left
proc gate_to {units net} {
    set bar [row_bar $units top]
    via1 [bar_end $bar left] [cy $bar] h
    link $net left [bar_end $bar left] [cy $bar]
}

# substrate ring under a row to vss on both sides
proc ring_to_vss {units} {
    set bar [row_bar $units ring_bottom]
    foreach side {left right} {
        via1 [bar_end $bar $side] [cy $bar] h
        link vss $side [bar_end $bar $side] [cy $bar]
    }
}

# floorplan, bottom to top

# timing capacitor: xcx1 on the left (top plate xa), xcx2 mirrored on the right (top plate xb)
lassign [make_cell sky130_fd_pr__cap_mim_m3_1 [list w $timing_cap_w l $timing_cap_l]] cx_cell cx_shapes
set cx_m3 [lindex [merge [dict get $cx_shapes metal3]] 0]
set cx_m4 [lsort -real -index 2 [merge [dict get $cx_shapes metal4]]]
set cx_top [lindex $cx_m4 0]
set cx_strip [lindex $cx_m4 1]
set cx_gap 2.0
set cx_x [expr {$cx_gap / 2.0 - [lindex $cx_m3 0]}]
set cx_y [expr {-[lindex $cx_m3 1]}]
place xcx1 $cx_cell [expr {-$cx_x}] $cx_y 1
place xcx2 $cx_cell $cx_x $cx_y

set y [expr {[lindex $cx_m3 3] - [lindex $cx_m3 1]}]
set strap_y1 [expr {$y + 2.0}]
set strap_y2 [expr {$y + 3.0}]
set strap_y3 [expr {$y + 4.0}]
set y [expr {$strap_y3 + 1.5}]

# a row of two mirrored single devices, returns both and the next free height
proc pair_of {name gen w l nf extra y} {
    lassign [row_size $gen $w $l $nf $extra] a b c d
    set x [expr {1.5 + ($c - $a) / 2.0}]
    set yc [expr {$y - $b}]
    set left [mosfet ${name}a $gen $w $l $nf [expr {-$x}] $yc $extra]
    set right [mosfet ${name}b $gen $w $l $nf $x $yc $extra]
    return [list $left $right [expr {$yc + $d}]]
}

proc abba_row {prefix gen w l nf extra y} {
    lassign [row_size $gen $w $l $nf $extra] a b c d
    set yc [expr {$y - $b}]
    return [list [abba $prefix $gen $w $l $nf $extra $yc] [expr {$yc + $d}]]
}

lassign [pair_of xh $pfet $hold_w $hold_l 1 {viagt 100} $y] xha xhb y
set y [expr {$y + $row_gap}]
lassign [abba_row xb $nfet [expr {$tail_w / 2.0}] $tail_l 1 $ring_bottom $y] tails y
set y [expr {$y + $row_gap}]
lassign [abba_row xs $nfet [expr {$cascode_w / 2.0}] $cascode_l 1 $ring_bottom $y] cascodes y
set y [expr {$y + $row_gap}]
lassign [abba_row xm $lvt $pair_finger $pair_l $pair_nf_unit $ring_bottom $y] pairs y
set y [expr {$y + $row_gap}]
lassign [pair_of xc $pfet [expr {double($clamp_w) / $clamp_nf}] $clamp_l $clamp_nf {viagt 100 viagb 100} $y] xca xcb y

# followers: each in its own p-well over deep n-well, ringed by an n-well tap at vdd
set y [expr {$y + $well_gap}]
set follower_finger [expr {double($follower_w) / $follower_nf}]
lassign [row_size $lvt $follower_finger $follower_l $follower_nf $ring_bottom] a b c d
set well_hx [expr {($c - $a) / 2.0 + 0.6 + 0.715}]
set well_hy [expr {($d - $b) / 2.0 + 0.6 + 0.715}]
set well_edge [expr {0.315 + 0.4}]
set follower_x [expr {3.2 + $well_hx + 0.315}]
set follower_y [expr {$y + $well_hy + $well_edge}]
set xfa [mosfet xfa $lvt $follower_finger $follower_l $follower_nf [expr {-$follower_x - ($a + $c) / 2.0}] [expr {$follower_y - ($b + $d) / 2.0}] $ring_bottom]
set xfb [mosfet xfb $lvt $follower_finger $follower_l $follower_nf [expr {$follower_x - ($a + $c) / 2.0}] [expr {$follower_y - ($b + $d) / 2.0}] $ring_bottom]
set well_params [dict merge $sky130::ruleset [dict create \
    plus_diff_type nsd plus_contact_type nsc sub_type space guard_sub_type nwell \
    guard_sub_surround 0.63 full_metal 1 viagt 100 viagb 0 viagl 0 viagr 0 \
    glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100]]
foreach sx {-1 1} {
    set x [expr {$sx * $follower_x}]
    box values [sn $x]um [sn $follower_y]um [sn $x]um [sn $follower_y]um
    sky130::guard_ring [expr {2 * $well_hx}] [expr {2 * $well_hy}] $well_params
    rect dnwell [expr {$x - $well_hx - 0.315}] [expr {$follower_y - $well_hy - 0.315}] \
        [expr {$x + $well_hx + 0.315}] [expr {$follower_y + $well_hy + 0.315}]
}
set y [expr {$follower_y + $well_hy + $well_edge + $well_gap}]

# shift resistors, outside the follower wells
lassign [make_cell sky130_fd_pr__res_high_po_1p41 [list l $shift_l]] q_cell q_shapes
lassign [extent $q_shapes] a b c d
set q_x [expr {$follower_x + $well_hx + 0.315 + $well_gap - $a}]
set q_y [expr {$follower_y - ($b + $d) / 2.0}]
set q_edge [expr {$q_x + $c}]
place xqa $q_cell [expr {-$q_x}] $q_y
place xqb $q_cell $q_x $q_y

lassign [pair_of xfl $nfet $floor_w $floor_l 1 $ring_bottom $y] xfla xflb y
set y [expr {$y + $row_gap}]

lassign [pair_of xll $nfet $loop_w $loop_l 1 $ring_bottom $y] xlla xllb y
set y [expr {$y + $row_gap}]

# drain MIMs, drain to clamp gate
lassign [make_cell sky130_fd_pr__cap_mim_m3_1 [list w $coupling_cap_w l $coupling_cap_l]] cc_cell cc_shapes
set cc_m3 [lindex [merge [dict get $cc_shapes metal3]] 0]
set cc_top [lindex [lsort -real -index 2 [merge [dict get $cc_shapes metal4]]] 0]
set cc_x [expr {3.0 - [lindex $cc_m3 0]}]
set cc_y [expr {$y + 1.0 - [lindex $cc_m3 1]}]
place xma_g $cc_cell [expr {-$cc_x}] $cc_y
place xmb_g $cc_cell $cc_x $cc_y 1
set y [expr {$cc_y + [lindex $cc_m3 3] + 1.5}]
set bus_y $y

# trunks, outside every row but the timing capacitor
set edge 0
foreach dev [concat $tails $cascodes $pairs [list $xha $xca $xfla $xlla]] {
    set edge [expr {max($edge, [half_width $dev])}]
}
set edge [expr {max($edge, $follower_x + $well_hx + $well_edge)}]
set edge [expr {max($edge, $q_edge + 1.0)}]
set edge [expr {max($edge, $cc_x + [lindex $cc_m3 2] + 2.0)}]
set edge [expr {$edge + 1.0}]
dict set trunk_x xa,left -0.6
dict set trunk_x xb,right 0.6
set i 0
foreach net {ya ga fa vbc vbn vbl en vss vdd outp} {
    dict set trunk_x $net,left [expr {-$edge - $i * $trunk_pitch}]
    incr i
}
set i 0
foreach net {yb gb fb vbc vbn vbl en vss vdd outn} {
    dict set trunk_x $net,right [expr {$edge + $i * $trunk_pitch}]
    incr i
}
set outer [expr {$edge + 9 * $trunk_pitch}]

# loads, beside the trunks; the top head reaches the supply bus
lassign [make_cell sky130_fd_pr__res_high_po_1p41 [list l $load_l]] r_cell r_shapes
lassign [extent $r_shapes] a b c d
set r_pads [merge [dict get $r_shapes metal1]]
set r_x [expr {$outer + 1.5 - $a}]
set r_y [expr {$bus_y + 0.8 - [cy [lindex [lsort -real -index 1 $r_pads] end]]}]
place xra $r_cell [expr {-$r_x}] $r_y
place xrb $r_cell $r_x $r_y

# wiring

# timing capacitor straps on metal4
proc strap {x1 y1 x2 y2} {
    rect m4 [expr {min($x1, $x2) - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {max($y1, $y2) + 0.2}]
}
set t1 [shift $cx_top [expr {-$cx_x}] $cx_y 1]
set t2 [shift $cx_top $cx_x $cx_y]
set s1 [shift $cx_strip [expr {-$cx_x}] $cx_y 1]
set s2 [shift $cx_strip $cx_x $cx_y]
set xa_x [trunk xa left]
set xb_x [trunk xb right]
strap [expr {[lindex $t1 2] - 0.6}] [expr {[lindex $t1 3] - 0.5}] [expr {[lindex $t1 2] - 0.6}] $strap_y1
strap [expr {[lindex $t1 2] - 0.6}] $strap_y1 $xa_x $strap_y1
via3 $xa_x $strap_y1
strap [expr {[lindex $t2 0] + 0.6}] [expr {[lindex $t2 3] - 0.5}] [expr {[lindex $t2 0] + 0.6}] $strap_y1
strap [expr {[lindex $t2 0] + 0.6}] $strap_y1 $xb_x $strap_y1
via3 $xb_x $strap_y1
strap $xb_x $strap_y2 [cx $s1] $strap_y2
strap [cx $s1] $strap_y2 [cx $s1] [expr {[lindex $s1 3] - 0.5}]
via3 $xb_x $strap_y2
strap $xa_x $strap_y3 [cx $s2] $strap_y3
strap [cx $s2] $strap_y3 [cx $s2] [expr {[lindex $s2 3] - 0.5}]
via3 $xa_x $strap_y3
dict lappend trunk_y xa,left $strap_y1 $strap_y3
dict lappend trunk_y xb,right $strap_y1 $strap_y2

# hold and its dummy
hook $xha left xa vdd en vdd
hook $xhb right xb vdd vdd vdd

# timing sources
set u $tails
lassign [track_ys [dict get [lindex $u 0] y] [dict get [lindex $u 0] w] 3] y0 y1 y2
track vss left $y0 [concat [pick $u a sources] [pick $u b sources]]
link vss right [lindex [dict get [lindex $u 3] sources] end] $y0
track ya left $y1 [pick $u a drains]
track yb right $y2 [pick $u b drains]
gate_to $u vbn
ring_to_vss $u

set u $cascodes
lassign [track_ys [dict get [lindex $u 0] y] [dict get [lindex $u 0] w] 4] y0 y1 y2 y3
track ya left $y0 [pick $u a sources]
track yb right $y1 [pick $u b sources]
track xa left $y2 [pick $u a drains]
track xb right $y3 [pick $u b drains]
gate_to $u vbc
ring_to_vss $u

# cross-coupled pair: each unit's gate pads meet on a metal3 riser
set u $pairs
lassign [track_ys [dict get [lindex $u 0] y] [dict get [lindex $u 0] w] 4] y0 y1 y2 y3
set risers [dict create a {} b {}]
foreach unit $u side {a b b a} {
    set top [gate_bar [dict get $unit top]]
    set bottom [gate_bar [dict get $unit bottom]]
    set x [cx [dict get $unit box]]
    via12 $x [cy $top]
    via12 $x [cy $bottom]
    rect m3 [expr {$x - 0.2}] [expr {[cy $bottom] - 0.2}] [expr {$x + 0.2}] [expr {[cy $top] + 0.2}]
    dict lappend risers $side $x
}
track xa left $y0 [pick $u a sources]
track xb right $y1 [pick $u b sources]
track outp left $y2 [pick $u a drains] [dict get $risers b]
track outn right $y3 [pick $u b drains] [dict get $risers a]
ring_to_vss $u

# clamps, followers and their sinks
hook $xca left outp vdd ga vdd
hook $xcb right outn vdd gb vdd
hook $xfa left fa vdd outp fa
hook $xfb right fb vdd outn fb
foreach side {left right} sx {-1 1} {
    set x [expr {$sx * ($follower_x - $well_hx + 0.6)}]
    set yt [expr {$follower_y + $well_hy}]
    via1 $x $yt h
    link vdd $side $x $yt
}
hook $xfla left fa vss vbn vss
hook $xflb right fb vss vbn vss
hook $xlla left ga vss vbl vss
hook $xllb right gb vss vbl vss

# shift resistors, follower source at the bottom head
foreach side {left right} sx {-1 1} source {fa fb} gate {ga gb} {
    set pads [lsort -real -index 1 [merge [dict get $q_shapes metal1]]]
    set low [shift [lindex $pads 0] [expr {$sx * $q_x}] $q_y]
    set high [shift [lindex $pads end] [expr {$sx * $q_x}] $q_y]
    via1 [cx $low] [cy $low]
    link $source $side [cx $low] [cy $low]
    via1 [cx $high] [cy $high]
    link $gate $side [cx $high] [cy $high]
}

# drain MIMs: bottom plate on the clamp gate, top plate on the drain
foreach side {left right} sx {-1 1} gate {ga gb} drain {outp outn} {
    set flip [expr {$sx > 0}]
    set p3 [shift $cc_m3 [expr {$sx * $cc_x}] $cc_y $flip]
    set p4 [shift $cc_top [expr {$sx * $cc_x}] $cc_y $flip]
    if {$sx < 0} {
        set edge3 [lindex $p3 0]
        set edge4 [lindex $p4 0]
    } else {
        set edge3 [lindex $p3 2]
        set edge4 [lindex $p4 2]
    }
    set yc [cy $p3]
    set xt [expr {$edge3 + $sx * 1.0}]
    rect m3 $edge3 [expr {$yc - 0.25}] [expr {$xt + $sx * 0.2}] [expr {$yc + 0.25}]
    via2 $xt $yc
    link $gate $side $xt $yc
    set xp [expr {$edge3 + $sx * 1.8}]
    set yp [expr {$yc + 2.0}]
    rect m3 [expr {$xp - 0.2}] [expr {$yp - 0.45}] [expr {$xp + 0.2}] [expr {$yp + 0.45}]
    via3 $xp [expr {$yp + 0.25}]
    rect m4 $xp [expr {$yp + 0.05}] $edge4 [expr {$yp + 0.45}]
    via2 $xp [expr {$yp - 0.25}]
    link $drain $side $xp [expr {$yp - 0.25}]
}

# loads
foreach name {xra xrb} side {left right} sx {-1 1} drain {outp outn} {
    set pads [lsort -real -index 1 [merge [dict get $r_shapes metal1]]]
    set low [shift [lindex $pads 0] [expr {$sx * $r_x}] $r_y]
    set high [shift [lindex $pads end] [expr {$sx * $r_x}] $r_y]
    via1 [cx $low] [cy $low]
    link $drain $side [cx $low] [cy $low]
    via1 [cx $high] [cy $high]
    link vdd $side [cx $high] [cy $high]
}

# buses joining the two sides
set i 0
foreach net {vdd vss vbn vbl} {
    set yb [expr {$bus_y + $i * 0.8}]
    set xl [tap $net left $yb]
    set xr [tap $net right $yb]
    rect m2 [expr {$xl - 0.2}] [expr {$yb - 0.15}] [expr {$xr + 0.2}] [expr {$yb + 0.15}]
    incr i
}

# trunks
dict for {key ys} $trunk_y {
    set x [dict get $trunk_x $key]
    set h [expr {$trunk_width / 2.0}]
    rect m3 [expr {$x - $h}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$x + $h}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# ports, labelled on the trunks
set order {vdd vss en vbn vbc vbl xa xb outp outn}
set index 1
foreach net $order {
    if {[dict exists $trunk_y $net,left]} {
        set key $net,left
    } else {
        set key $net,right
    }
    set x [dict get $trunk_x $key]
    set yl [expr {[tcl::mathfunc::max {*}[dict get $trunk_y $key]]}]
    box values [sn [expr {$x - 0.2}]]um [sn [expr {$yl - 0.2}]]um [sn [expr {$x + 0.2}]]um [sn [expr {$yl + 0.2}]]um
    label $net c metal3
    port make $index
    incr index
}

select top cell
save hogback_core
cif ostyle gdsii
gds write hogback_core.gds

# Magic's own full rules, for a quick look; signoff runs the kit's decks
drc on
drc style drc(full)
drc check
drc catchup
puts "hogback_core: [drc list count total] Magic DRC errors"
quit -noprompt
