# csa_feedback: Cf, the Krummenacher pair and tail, the IK/2 sinks, ML and CX

source [file join [file dirname [info script]] draw.tcl]
load csa_feedback -force

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

proc ymid {name} { return [lindex [draw::center $name] 1] }
proc xmid {name} { return [lindex [draw::center $name] 0] }
proc col {name j} { return [draw::sd $name $j] }
proc last {name} { return [expr {[draw::ncols $name] - 1}] }

# a source or drain column brought up to metal2 at the device's centre
proc up {name j} {
    draw::via via1 [col $name $j] [ymid $name]
}
# two stacked devices joined on column J
proc join_column {lower upper j} {
    up $lower $j
    up $upper $j
    draw::vwire m2 [col $lower $j] [ymid $lower] [ymid $upper] 0.3
}
# column J of NAME to the guard ring beside it, on metal1
proc to_ring {name j} {
    lassign [draw::bbox $name] x1 y1 x2 y2
    set x [col $name $j]
    set edge [expr {$j == 0 ? $x1 : $x2}]
    draw::hwire m1 $x $edge [ymid $name] 0.3
}
# the gate pads of NAME on SIDE joined by one metal1 strip; returns the centre
# of the first pad, where a via clears the source and drain columns
proc gate_strip {name side} {
    set pads [draw::gate $name $side]
    lassign [lindex $pads 0] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    draw::hwire m1 [expr {$x1 - 0.03}] [expr {[lindex $pads end 2] + 0.03}] $y 0.23
    return [list [expr {($x1 + $x2) / 2.0}] $y]
}

# long nfets, one column from the bottom
# Every device is a 20 um long stack member on its own guard ring, stacked on
# its neighbour so that the rings merge. The sink sits between the two tail
# sources, so the IK/2 sink and the tail's IK share one centroid. Ring
# contacts go on every other device only, because those of two abutting
# devices meet closer than the contact spacing.
set y 0
set index 0
foreach name {leak_d leak_c leak_b \
              tail_src_1_d tail_src_1_c tail_src_1_b tail_src_1_a \
              sink_d sink_c sink_b sink_a \
              tail_src_2_d tail_src_2_c tail_src_2_b tail_src_2_a} {
    set taps [expr {$index % 2 ? {} : {viagl 100 viagr 100}}]
    draw::device $nfet X$name 0 $y w 0.5 l 20 nf 1 guard 1 {*}$taps
    set y [lindex [draw::bbox X$name] 3]
    incr index
}
# reference, 0.83 wide, on top of the tail sources it sets
draw::device $nfet Xref 0 $y w 0.83 l 20 nf 1 guard 1 viagl 100 viagr 100
lassign [draw::bbox Xref] - - nfet_right nfet_top

# right column: CX, the long pfets and the pair
set right_x 24.0

# CX, 12/10 as two fingers of 6 um
draw::device $nfet Xcap_x $right_x 0 w 6 l 10 nf 2 guard 1 viagl 100 viagr 100

# long pfets, tail units and their diode units
# Tail, diode, diode, tail, so the two tail units and the two diode units
# share one centroid; each unit is two devices in series.
set y [expr {[lindex [draw::bbox Xcap_x] 3] + 2.0}]
set pfet_bottom $y
set index 0
foreach name {tail_1_b tail_1_a tail_diode_1_b tail_diode_1_a \
              tail_diode_2_b tail_diode_2_a tail_2_b tail_2_a} {
    set taps [expr {$index % 2 ? {} : {viagl 100 viagr 100}}]
    draw::device $pfet X$name $right_x $y w 0.84 l 20 nf 1 guard 1 {*}$taps
    set y [lindex [draw::bbox X$name] 3]
    incr index
}
lassign [draw::bbox Xtail_2_a] pfet_left - pfet_right pfet_top

# Krummenacher pair
# dummy, out, vbl, vbl, out, dummy: four units of 2 x 3.75/1, common centroid
set pair_y [expr {$pfet_top + 2.0}]
set x $right_x
set units {Xpair_dummy_l Xpair_out_1 Xpair_vbl_1 Xpair_vbl_2 Xpair_out_2 Xpair_dummy_r}
set taps {{viagl 100} {} {viagt 100} {} {viagt 100} {viagr 100}}
foreach name $units extra $taps {
    draw::device $pfet $name $x $pair_y w 3.75 l 1 nf 2 guard 1 {*}$extra
    set x [lindex [draw::bbox $name] 2]
}
set pair_right $x
set pair_top [lindex [draw::bbox Xpair_dummy_l] 3]

# pair buses, in at the bottom and common at the top
# The x bus between them keeps common, which floats at high frequency, from
# coupling in to out in series with Cf.
set in_y [expr {$pair_y + 1.3}]
set x_y [expr {$pair_y + 2.7}]
set common_y [expr {$pair_y + 4.1}]

# ML's short top device
draw::device $nfet Xleak_a 49.0 [expr {$in_y - 6.9}] w 1 l 1 nf 1 guard 1 viagl 100

# Cf over the pair, bottom plate on out
# Above MB's drains, so that in climbs straight to the top plate, and the
# bottom plate drops onto MA's gate line between the two MA units.
draw::device sky130_fd_pr__cap_mim_m3_1 Xcf 32.05 [expr {$pair_top + 2.5}] w 2 l 2

# tracks beside the pair, on metal3
set trunk_x 23.0
set trunk_vbk -1.5
set trunk_common 46.6
set leak_x 47.4
set xg_x 48.2
set right_edge 52.0

# ---- wiring ----

# series stacks, joined alternately on the left and right columns
join_column Xleak_c Xleak_b 1
join_column Xleak_d Xleak_c 0
foreach stack {tail_src_1 tail_src_2} {
    join_column X${stack}_b X${stack}_a 1
    join_column X${stack}_c X${stack}_b 0
    join_column X${stack}_d X${stack}_c 1
}
join_column Xsink_b Xsink_a 0
join_column Xsink_c Xsink_b 1
join_column Xsink_d Xsink_c 0
foreach unit {tail_1 tail_diode_1 tail_diode_2 tail_2} {
    join_column X${unit}_b X${unit}_a [expr {[string match tail_diode* $unit] ? 1 : 0}]
}

# stack ends on the rings (vss below, vdd above)
to_ring Xleak_d 1
to_ring Xtail_src_1_d 0
to_ring Xtail_src_2_d 0
to_ring Xsink_d 1
to_ring Xref 1
to_ring Xtail_1_a 1
to_ring Xtail_2_a 1
to_ring Xtail_diode_1_a 0
to_ring Xtail_diode_2_a 0

# gate bars down the middle of each column
set xc [xmid Xref]
set xp [xmid Xtail_1_a]
draw::vwire m1 $xc [lindex [draw::gate Xleak_d bot] 0 1] [lindex [draw::gate Xleak_b top] 0 3] 0.3
draw::vwire m1 $xc [lindex [draw::gate Xtail_src_1_d bot] 0 1] [lindex [draw::gate Xref top] 0 3] 0.3
draw::vwire m1 $xp [lindex [draw::gate Xtail_1_b bot] 0 1] [lindex [draw::gate Xtail_2_a top] 0 3] 0.3

# ibias_krum: reference diode onto its gate bar, and the port
up Xref 0
draw::via via1 $xc [ymid Xref]
draw::hwire m2 -3.5 $xc [ymid Xref] 0.3
draw::pin ibias_krum m2 -3.5 [expr {[ymid Xref] - 0.15}] -3.0 [expr {[ymid Xref] + 0.15}]

# vbk: diode drains onto their gate bar, then across on metal4 to a trunk
# down to the tail sources
foreach name {Xtail_diode_1_b Xtail_diode_2_b} {
    up $name 0
    draw::via via1 $xp [ymid $name]
    draw::hwire m2 [col $name 0] $xp [ymid $name] 0.3
}
set vbk_y [ymid Xtail_diode_2_b]
draw::via via2 $xp $vbk_y
draw::via via3 $xp $vbk_y
draw::rect m3 [expr {$xp - 0.25}] [expr {$vbk_y - 0.25}] [expr {$xp + 0.25}] [expr {$vbk_y + 0.25}]
draw::path m4 0.3 $xp $vbk_y $trunk_vbk $vbk_y
draw::via via3 $trunk_vbk $vbk_y
foreach name {Xtail_src_1_a Xtail_src_2_a} {
    up $name 0
    draw::hwire m2 $trunk_vbk [col $name 0] [ymid $name] 0.3
    draw::via via2 $trunk_vbk [ymid $name]
}
draw::vwire m3 $trunk_vbk [ymid Xtail_src_1_a] [ymid Xtail_src_2_a] 0.3

# common: tail drains up a trunk to the pair's sources
foreach name {Xtail_1_b Xtail_2_b} {
    up $name 1
    draw::hwire m2 [col $name 1] $trunk_common [ymid $name] 0.3
    draw::via via2 $trunk_common [ymid $name]
}
draw::path m3 0.3 $trunk_common [ymid Xtail_1_b] $trunk_common $common_y
draw::via via2 $trunk_common $common_y
draw::hwire m2 [col Xpair_out_1 0] $trunk_common $common_y 0.3
foreach name {Xpair_out_1 Xpair_vbl_1 Xpair_vbl_2 Xpair_out_2} {
    draw::via via1 [col $name 0] $common_y
    draw::via via1 [col $name 2] $common_y
}

# pair drains: MA onto x, MB onto in
foreach name {Xpair_out_1 Xpair_out_2} { draw::via via1 [col $name 1] $x_y }
foreach name {Xpair_vbl_1 Xpair_vbl_2} { draw::via via1 [col $name 1] $in_y }

# pair gates: MA's top pads onto out, MB's bottom pads onto vbl
# out runs on metal3 along the gate line, away from the metal2 buses.
set out_ends {}
foreach name {Xpair_out_1 Xpair_out_2} {
    lassign [gate_strip $name top] gx out_y
    draw::via via1 $gx $out_y
    draw::via via2 $gx $out_y
    lappend out_ends $gx
}
foreach name {Xpair_vbl_1 Xpair_vbl_2} {
    lassign [gate_strip $name bot] gx vbl_y
    draw::via via1 $gx $vbl_y
}
draw::hwire m2 [expr {[col Xpair_vbl_1 0] + 0.2}] [expr {$pair_right - 0.3}] $vbl_y 0.3
draw::pin vbl m2 [expr {$pair_right - 0.8}] [expr {$vbl_y - 0.15}] [expr {$pair_right - 0.3}] [expr {$vbl_y + 0.15}]

# dummies: every terminal on vdd, one sheet of metal1 onto the ring
lassign [draw::bbox Xpair_dummy_l] x1 y1 x2 y2
draw::rect m1 [expr {$x1 - 0.115}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] $y2
lassign [draw::bbox Xpair_dummy_r] x1 y1 x2 y2
draw::rect m1 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 + 0.115}] $y2

# x: sink drain, CX's gate and MA's drains on one trunk
up Xsink_a 1
draw::hwire m2 [col Xsink_a 1] $trunk_x [ymid Xsink_a] 0.3
draw::via via2 $trunk_x [ymid Xsink_a]
lassign [gate_strip Xcap_x top] gx gy
draw::via via1 $gx $gy
draw::hwire m2 $trunk_x $gx $gy 0.3
draw::via via2 $trunk_x $gy
draw::hwire m2 $trunk_x [col Xpair_out_2 1] $x_y 0.3
draw::via via2 $trunk_x $x_y
draw::vwire m3 $trunk_x $gy $x_y 0.3
draw::pin x m3 [expr {$trunk_x - 0.15}] [ymid Xsink_a] [expr {$trunk_x + 0.15}] [expr {[ymid Xsink_a] + 0.5}]

# CX's source and drain on vss
to_ring Xcap_x 0
to_ring Xcap_x 2
up Xcap_x 0
up Xcap_x 1
draw::hwire m2 [col Xcap_x 0] [col Xcap_x 1] [ymid Xcap_x] 0.3

# xg: ML's gates, out to the right edge and up to the short top device
set xg_y 3.1
draw::via via1 $xc $xg_y
draw::via via2 $xc $xg_y
draw::path m3 0.3 $xc $xg_y $right_edge $xg_y
draw::pin xg m3 [expr {$right_edge - 0.5}] [expr {$xg_y - 0.15}] $right_edge [expr {$xg_y + 0.15}]
lassign [gate_strip Xleak_a bot] pad_x pad_y
draw::via via1 $pad_x $pad_y
draw::via via2 $pad_x $pad_y
draw::path m3 0.3 $xg_x $xg_y $xg_x $pad_y $pad_x $pad_y

# leak_1: the stack's top node up to the short device's source
set leak_y [ymid Xleak_b]
up Xleak_b 0
draw::via via2 [col Xleak_b 0] $leak_y
draw::path m3 0.3 [col Xleak_b 0] $leak_y $leak_x $leak_y $leak_x [ymid Xleak_a] [col Xleak_a 0] [ymid Xleak_a]
up Xleak_a 0
draw::via via2 [col Xleak_a 0] [ymid Xleak_a]

# in: MB's drains, ML's drain, and straight up to Cf's top plate
set in_x [col Xpair_vbl_1 1]
draw::hwire m2 $in_x [col Xleak_a 1] $in_y 0.3
up Xleak_a 1
draw::vwire m2 [col Xleak_a 1] [ymid Xleak_a] $in_y 0.3
draw::via via2 $in_x $in_y
draw::via via3 $in_x $in_y
draw::rect m3 [expr {$in_x - 0.25}] [expr {$in_y - 0.25}] [expr {$in_x + 0.25}] [expr {$in_y + 0.25}]
lassign [draw::plate Xcf top] tx1 ty1 tx2 ty2
draw::path m4 0.3 $in_x $in_y $in_x [expr {($ty1 + $ty2) / 2.0}] [expr {($tx1 + $tx2) / 2.0}] [expr {($ty1 + $ty2) / 2.0}]
draw::pin in m4 [expr {$in_x - 0.15}] [expr {$in_y + 0.5}] [expr {$in_x + 0.15}] [expr {$in_y + 1.0}]

# out: MA's gates and Cf's bottom plate
# The bottom plate is reached on metal4 through its own via3 column, because
# metal3 must keep 1.34 um from the MIM.
lassign [draw::plate Xcf bottom] px1 py1 px2 py2
set out_drop [expr {($px1 + $px2) / 2.0}]
draw::path m3 0.3 [lindex $out_ends 0] $out_y [lindex $out_ends 1] $out_y
draw::via via3 $out_drop $out_y
draw::path m4 0.3 $out_drop $out_y $out_drop [expr {$py1 + 0.2}]
draw::pin out m3 [lindex $out_ends 1] [expr {$out_y - 0.15}] [expr {[lindex $out_ends 1] + 0.3}] [expr {$out_y + 0.15}]

# rails: vss along the bottom, vdd along the top
set vss_y -1.0
draw::vwire m1 0 $vss_y $nfet_top 0.23
draw::vwire m1 $nfet_right $vss_y $nfet_top 0.23
lassign [draw::bbox Xcap_x] x1 y1 x2 y2
draw::vwire m1 $x1 $vss_y [expr {$y1 + 1.0}] 0.23
draw::vwire m1 $x2 $vss_y [expr {$y1 + 1.0}] 0.23
lassign [draw::bbox Xleak_a] x1 y1 x2 y2
draw::vwire m1 $x1 $vss_y [expr {$y1 + 1.0}] 0.23
draw::hwire m1 0 [expr {$x1 + 0.115}] $vss_y 0.5
draw::pin vss m1 0 [expr {$vss_y - 0.25}] 1.0 [expr {$vss_y + 0.25}]
draw::vwire m1 $pfet_left $pfet_bottom [expr {$pair_y + 1.0}] 0.23
draw::vwire m1 $pfet_right $pfet_bottom [expr {$pair_y + 1.0}] 0.23
# vdd's port at the top of the right line, where the channel's strap lands
draw::pin vdd m1 [expr {$pfet_right - 0.115}] $pair_y [expr {$pfet_right + 0.115}] [expr {$pair_y + 1.0}]

draw::finish csa_feedback
