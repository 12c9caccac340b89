source [file join [file dirname [info script]] draw.tcl]

namespace eval chan {
    variable block
    array set block {}
}

# Generated device cells take names that repeat from block to block with
# other contents, so the later copies are renamed as they are read.
gds unique true
set blocks {csa_amp csa_feedback discriminator injector trim_dac}
foreach cell $blocks {
    gds read ../$cell.gds
}

# ---------------------------------------------------------------------------
# block geometry

proc chan::um {values} {
    return [lmap v $values {expr {$v * 0.005}}]
}

# bounding box and port label rectangles of a block, in its own um
proc chan::read_block {cell names} {
    variable block
    load $cell
    select top cell
    set block($cell,bbox) [um [box values]]
    foreach name $names {
        findlabel $name
        set block($cell,$name) [um [box values]]
    }
}

# instance of CELL with its origin at x y, turned by ORIENT (0, h, v or 180)
proc chan::place {cell orient x y} {
    variable block
    set block($cell,at) [list $orient $x $y]
    box 0 0 0 0
    set args [list $cell]
    if {$orient ne "0"} { lappend args $orient }
    getcell {*}$args child 0 0 parent ${x}um ${y}um
}

# a rectangle in CELL's own um, as drawn in the channel (90 turns clockwise)
proc chan::xf {cell rect} {
    variable block
    lassign $block($cell,at) orient dx dy
    lassign $rect x1 y1 x2 y2
    set points {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        switch $orient {
            0   { lappend points [expr {$dx + $x}] [expr {$dy + $y}] }
            h   { lappend points [expr {$dx - $x}] [expr {$dy + $y}] }
            v   { lappend points [expr {$dx + $x}] [expr {$dy - $y}] }
            180 { lappend points [expr {$dx - $x}] [expr {$dy - $y}] }
            90  { lappend points [expr {$dx + $y}] [expr {$dy - $x}] }
            270 { lappend points [expr {$dx - $y}] [expr {$dy + $x}] }
        }
    }
    lassign $points ax ay bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

proc chan::bbox {cell} {
    variable block
    return [xf $cell $block($cell,bbox)]
}

# port label NAME of CELL, and its centre, in the channel
proc chan::pin {cell name} {
    variable block
    return [xf $cell $block($cell,$name)]
}
proc chan::at {cell name} {
    lassign [pin $cell $name] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

chan::read_block csa_amp {in out ibias_csa vdd vss}
chan::read_block csa_feedback {in out x xg vbl ibias_krum vdd vss}
chan::read_block discriminator {out vth hit load_a load_b ibias_disc vdd vss}
chan::read_block injector {in inj vinj ibias_krum vdd vss}
chan::read_block trim_dac {load_a load_b trim0 trim1 trim2 trim3 ibias_trim vdd vss}

load channel -force

# ---------------------------------------------------------------------------
# floorplan

# The feedback and the amplifier face each other across the in gap, the
# amplifier mirrored so that its input sits over Cf's top plate.
chan::place csa_feedback 0 0 0
lassign [chan::bbox csa_feedback] fb_left fb_bottom fb_right fb_top
lassign [chan::at csa_feedback in] xin -
set gap 3.0
set amp_bottom [expr {$fb_top + $gap}]
lassign $chan::block(csa_amp,bbox) - amp_y1
lassign $chan::block(csa_amp,in) a1 - a2 -
chan::place csa_amp h [expr {$xin + ($a1 + $a2) / 2.0}] [expr {$amp_bottom - $amp_y1}]
lassign [chan::bbox csa_amp] amp_left - amp_right amp_top

# The injector stands turned beside the feedback with Cinj at the gap, and
# the discriminator beside the amplifier with its input towards out.
set corridor 2.85
set right_x [expr {$fb_right + $corridor}]
lassign $chan::block(injector,bbox) i1 i2 i3 i4
chan::place injector 90 [expr {$right_x - $i2}] [expr {$fb_top + $i1}]
lassign [chan::bbox injector] - inj_bottom inj_right -
set disc_shift 1.5
lassign $chan::block(discriminator,bbox) d1 - - -
lassign $chan::block(discriminator,out) - o1 - o2
lassign [chan::at csa_amp out] - y_exit
chan::place discriminator 0 [expr {$right_x + $disc_shift - $d1}] [expr {$y_exit - ($o1 + $o2) / 2.0}]
lassign [chan::bbox discriminator] disc_left disc_bottom disc_right -

# The trim DAC stands beside the injector with its outputs at its top left,
# just under the discriminator's load nodes, and sets the channel's bottom.
lassign $chan::block(trim_dac,bbox) t1 - - t4
chan::place trim_dac 0 [expr {$inj_right + 2.6 - $t1}] [expr {$disc_bottom - 1.2 - $t4}]
lassign [chan::bbox trim_dac] dac_left dac_bottom dac_right dac_top
set bottom [expr {$dac_bottom - 4.0}]

# ---------------------------------------------------------------------------
# wiring helpers

# vias from metal LOW up to metal HIGH at x y, with pads that meet the
# minimum areas
proc chan::stack {x y low high} {
    set vias {1 via1 2 via2 3 via3}
    for {set level $low} {$level < $high} {incr level} {
        draw::via [dict get $vias $level] $x $y
    }
    for {set level [expr {max($low, 2)}]} {$level <= min($high, 4)} {incr level} {
        draw::rect m$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# channel edges
set left [expr {$amp_left - 1.6}]
set top [expr {$amp_top + 5.5}]
set right [expr {max($dac_right, $disc_right + 2.5) + 1.5}]

# gap tracks
set y_in [expr {$fb_top + 1.55}]
set y_vinj [expr {$fb_top + 0.35}]
set y_inj [expr {$fb_top + 1.15}]
set y_low [expr {$amp_bottom - 0.5}]

# ---------------------------------------------------------------------------
# in: one trunk along the gap from the left edge, past Cf's top plate and the
# amplifier's input, to Cinj

lassign [chan::at csa_amp in] x_in -
lassign [chan::at injector in] x_cinj -
draw::vwire m2 $x_in $y_in [lindex [chan::pin csa_amp in] 3] 0.3
chan::stack $x_in $y_in 2 4
draw::path m4 0.4 $left $y_in $x_cinj $y_in $x_cinj [expr {$fb_top - 0.05}]
draw::vwire m4 $x_in [expr {$fb_top - 0.7}] $y_in 0.4
draw::pin in m4 $left [expr {$y_in - 0.2}] [expr {$left + 0.5}] [expr {$y_in + 0.2}]

# ---------------------------------------------------------------------------
# out: from the feedback's bottom plate line up beside the amplifier to its
# output, which faces the discriminator's input across the corridor

set x_out [expr {$amp_right + 2.8}]
lassign [chan::at csa_feedback out] xo yo
lassign [chan::at csa_amp out] xa ya
lassign [chan::at discriminator out] xd yd
draw::path m3 0.4 $xo $yo $x_out $yo $x_out $ya $xa $ya
chan::stack $x_out $ya 2 3
draw::path m2 0.3 $x_out $yd $xd $yd

# ---------------------------------------------------------------------------
# x and xg, joined over the feedback on metal4

lassign [chan::at csa_feedback x] xx -
lassign [chan::at csa_feedback xg] xg yg
set y_x 24.5
set x_xg [expr {$fb_right + 0.6}]
chan::stack $xx $y_x 3 4
draw::path m4 0.4 $xx $y_x $x_xg $y_x $x_xg $yg
chan::stack $x_xg $yg 3 4
draw::path m3 0.3 $xg $yg $x_xg $yg

# ---------------------------------------------------------------------------
# biases and vbl

# vbl down the corridor to the bottom edge
set x_vbl [expr {$right_x - 0.5}]
lassign [chan::at csa_feedback vbl] xv yv
chan::stack $xv $yv 2 4
draw::path m4 0.4 $xv $yv $x_vbl $yv $x_vbl $bottom
draw::pin vbl m4 [expr {$x_vbl - 0.2}] $bottom [expr {$x_vbl + 0.2}] [expr {$bottom + 0.5}]

# ibias_krum to the left edge, with the injector's copy round the bottom
set x_krum [expr {$right_x - 1.0}]
set y_krum [expr {$bottom + 1.4}]
set x_krum_left [expr {$left + 1.0}]
lassign [chan::at csa_feedback ibias_krum] xk yk
lassign [chan::at injector ibias_krum] xik yik
draw::path m2 0.3 $left $yk $xk $yk
draw::path m2 0.3 $xik $yik $x_krum $yik $x_krum $y_krum $x_krum_left $y_krum $x_krum_left $yk
draw::pin ibias_krum m2 $left [expr {$yk - 0.15}] [expr {$left + 0.5}] [expr {$yk + 0.15}]

# ibias_csa along the top of the gap to the left edge
lassign [chan::at csa_amp ibias_csa] xb -
draw::path m2 0.3 $xb [lindex [chan::pin csa_amp ibias_csa] 3] $xb $y_low $left $y_low
draw::pin ibias_csa m2 $left [expr {$y_low - 0.15}] [expr {$left + 0.5}] [expr {$y_low + 0.15}]

# ibias_disc along the top of the gap and down beside the injector
lassign [chan::at discriminator ibias_disc] xb -
set y_disc [expr {$amp_bottom - 0.6}]
set x_disc [expr {$inj_right + 1.15}]
draw::path m3 0.3 $xb [lindex [chan::pin discriminator ibias_disc] 3] $xb $y_disc $x_disc $y_disc $x_disc $bottom
draw::pin ibias_disc m3 [expr {$x_disc - 0.15}] $bottom [expr {$x_disc + 0.15}] [expr {$bottom + 0.5}]

# ---------------------------------------------------------------------------
# discriminator ports

lassign [chan::at discriminator vth] xt yt
set x_vth [expr {$disc_left - 1.2}]
draw::path m2 0.3 $xt $yt $x_vth $yt $x_vth $top
draw::pin vth m2 [expr {$x_vth - 0.15}] [expr {$top - 0.5}] [expr {$x_vth + 0.15}] $top

lassign [chan::at discriminator hit] xh yh
set x_hit [expr {$disc_right + 1.0}]
draw::path m3 0.3 $xh $yh $x_hit $yh $x_hit $top
draw::pin hit m3 [expr {$x_hit - 0.15}] [expr {$top - 0.5}] [expr {$x_hit + 0.15}] $top

# ---------------------------------------------------------------------------
# injector ports, up out of its pins, along the gap and down beside it

foreach {name y xdown} [list vinj $y_vinj [expr {$inj_right + 0.7}] inj $y_inj [expr {$inj_right + 1.6}]] {
    lassign [chan::pin injector $name] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    draw::rect m1 $x1 $y1 $x2 [expr {$y + 0.2}]
    draw::via via1 $x $y
    draw::path m2 0.3 $x $y $xdown $y $xdown $bottom
    draw::pin $name m2 [expr {$xdown - 0.15}] $bottom [expr {$xdown + 0.15}] [expr {$bottom + 0.5}]
}

# ---------------------------------------------------------------------------
# trim DAC: load_a and load_b of equal length over the discriminator on
# metal4, the trim bits and ibias_trim straight down to the bottom edge

lassign [chan::at trim_dac load_a] xa -
lassign [chan::at trim_dac load_b] xb -
set y_pin [expr {$dac_top - 0.5}]
lassign [chan::at discriminator load_a] xda yda
lassign [chan::at discriminator load_b] xdb ydb
set y_track_a [expr {$ydb - 1.5}]
set length_a [expr {($y_track_a - $y_pin) + ($xa - $xda) + ($yda - $y_track_a)}]
set length_b [expr {($ydb - $y_pin) + ($xb - $xdb)}]
set jog [expr {max(0.0, ($length_a - $length_b) / 2.0)}]
foreach {x y} [list $xa $y_pin $xb $y_pin $xda $yda $xdb $ydb] {
    chan::stack $x $y 3 4
}
draw::path m4 0.4 $xa $y_pin $xa $y_track_a $xda $y_track_a $xda $yda
draw::path m4 0.4 $xb $y_pin $xb [expr {$ydb + $jog}] [expr {$xb - 1.0}] [expr {$ydb + $jog}] \
    [expr {$xb - 1.0}] $ydb $xdb $ydb

foreach name {trim0 trim1 trim2 trim3 ibias_trim} {
    lassign [chan::at trim_dac $name] x -
    draw::vwire m2 $x $bottom [lindex [chan::pin trim_dac $name] 3] 0.3
    draw::pin $name m2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.5}]
}

# ---------------------------------------------------------------------------
# supplies: vss along the bottom edge, vdd along the top, with a vdd spine in
# the corridor for the feedback and one right of the discriminator down to
# the DAC's top rail, which also feeds the injector

set vss_lo [expr {$bottom + 2.6}]
set vss_hi [expr {$bottom + 4.0}]
set vdd_lo [expr {$top - 2.2}]
set vdd_hi [expr {$top - 0.8}]
draw::rect m1 $left $vss_lo $right $vss_hi
draw::rect m1 $left $vdd_lo $right $vdd_hi
draw::pin vss m1 $left $vss_lo [expr {$left + 1.0}] $vss_hi
draw::pin vdd m1 $left $vdd_lo [expr {$left + 1.0}] $vdd_hi

# vss
lassign [chan::at csa_feedback vss] x -
draw::vwire m1 $x $vss_lo [expr {$fb_bottom + 0.3}] 1.0
draw::vwire m1 [expr {$amp_left + 1.3}] $vss_lo [expr {$amp_bottom + 0.4}] 1.0
set y_vss_gap [expr {$amp_bottom - 0.5}]
set x_amp_vss [expr {$amp_right - 1.8}]
lassign [chan::at injector vss] xi yi
lassign [chan::at discriminator vss] xd yd
draw::path m1 0.29 $xi $yi $xi [expr {$y_vss_gap - 0.4}] $xd [expr {$y_vss_gap - 0.4}] $xd $yd
draw::via via1 $xi [expr {$y_vss_gap - 0.1}]
draw::vwire m1 $xi [expr {$y_vss_gap - 0.4}] [expr {$y_vss_gap + 0.1}] 0.29
draw::path m2 0.4 $x_amp_vss $y_vss_gap $xi $y_vss_gap
draw::via via1 $x_amp_vss [expr {$amp_bottom + 0.35}]
draw::vwire m2 $x_amp_vss $y_vss_gap [expr {$amp_bottom + 0.35}] 0.4

# vdd
lassign [chan::at csa_amp vdd] x -
draw::vwire m1 $x [expr {$amp_top - 0.3}] $vdd_hi 0.8
lassign [chan::at discriminator vdd] x y
draw::vwire m1 $x $y $vdd_hi 0.8
set x_spine [expr {$right_x - 1.7}]
lassign [chan::at csa_feedback vdd] x y
draw::vwire m1 $x_spine [expr {$y - 0.4}] $vdd_hi 0.8
draw::hwire m1 $x $x_spine $y 0.5

lassign [chan::at trim_dac vdd] - y_dac_vdd
set x_vdd_right [expr {$disc_right + 2.0}]
draw::vwire m1 $x_vdd_right $y_dac_vdd $vdd_hi 0.8
# The injector's vdd lands on the DAC's top rail at its left end.
set y_inj_vdd [expr {$dac_top - 1.0}]
set x_dac_vdd [expr {$dac_left + 0.5}]
lassign [chan::at injector vdd] xi -
lassign [chan::pin injector vdd] - yi
draw::path m1 0.29 $xi $yi $xi $y_inj_vdd $x_dac_vdd $y_inj_vdd $x_dac_vdd $y_dac_vdd
lassign [chan::at trim_dac vss] x y
draw::vwire m1 $x $vss_lo $y 0.8

# placement, for the log
foreach cell {csa_feedback csa_amp injector discriminator trim_dac} {
    puts "BLOCK $cell [chan::bbox $cell]"
}

# ---------------------------------------------------------------------------
# Magic's DRC over the hierarchy, for the log; signoff judges it

select top cell
drc check
drc catchup
set errors [drc listall why]
puts "DRC [drc list count total]"
foreach {why boxes} $errors {
    puts "DRC $why: [llength $boxes] at [lmap b [lrange $boxes 0 2] {chan::um $b}]"
}

select top cell
gds write ../channel.gds
quit -noprompt
