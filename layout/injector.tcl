source [file join [file dirname [info script]] draw.tcl]
load injector -force

set nmos sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pmos sky130_fd_pr__pfet_01v8
set mim sky130_fd_pr__cap_mim_m3_1

# geometry helpers

proc cy {name} {
    lassign [draw::sdy $name] y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}
proc col {name j} {
    return [draw::sd $name $j]
}
proc height {name} {
    lassign [draw::bbox $name] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}
proc right {name} {
    return [lindex [draw::bbox $name] 2]
}

# via1 with its metals trimmed to 0.26 um across, 0.32 um along y
proc via1 {x y} {
    draw::rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw::rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    draw::rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    draw::rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    draw::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    draw::rect m3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    draw::rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    draw::rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# source or drain column J of NAME tied to its own guard ring in li
proc tie {name j} {
    lassign [draw::bbox $name] x1 y1 x2 y2
    set x [col $name $j]
    set y [cy $name]
    if {$j == 0} {
        draw::rect li $x1 [expr {$y - 0.1}] $x [expr {$y + 0.1}]
    } else {
        draw::rect li $x [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    }
}

# via1 on the middle of column J of NAME
proc colvia {name j} {
    via1 [col $name $j] [cy $name]
    return [list [col $name $j] [cy $name]]
}

# m1 across the ring between column JA of A and column JB of B
proc bridge {a ja b jb} {
    lassign [draw::sdy $a] a1 a2
    lassign [draw::sdy $b] b1 b2
    set y [expr {([::tcl::mathfunc::max $a1 $b1] + [::tcl::mathfunc::min $a2 $b2]) / 2.0}]
    set xa [col $a $ja]
    set xb [col $b $jb]
    draw::rect m1 [expr {[::tcl::mathfunc::min $xa $xb] - 0.115}] [expr {$y - 0.13}] \
        [expr {[::tcl::mathfunc::max $xa $xb] + 0.115}] [expr {$y + 0.13}]
    return $y
}

# via1 on the gate pad of NAME on SIDE, DX from the pad's centre, with
# the pad grown outward to carry it; returns the via's centre
proc gatevia {name side dx} {
    lassign [lindex [draw::gate $name $side] 0] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set xv [expr {$xc + $dx}]
    set xa [::tcl::mathfunc::min [expr {$x1 - 0.06}] [expr {$xv - 0.13}]]
    set xb [::tcl::mathfunc::max [expr {$x2 + 0.06}] [expr {$xv + 0.13}]]
    if {$side eq "top"} {
        set yv [expr {$yc + 0.045}]
    } else {
        set yv [expr {$yc - 0.045}]
    }
    draw::rect m1 $xa [expr {$yv - 0.16}] $xb [expr {$yv + 0.16}]
    via1 $xv $yv
    return [list $xv $yv]
}

# a via on the long gate pad of NAME at X
proc gateat {name side x} {
    lassign [lindex [draw::gate $name $side] 0] x1 y1 x2 y2
    return [gatevia $name $side [expr {$x - ($x1 + $x2) / 2.0}]]
}

# the unused gate pad of a short device widened to the m1 minimum area
proc padfill {name side} {
    foreach pad [draw::gate $name $side] {
        lassign $pad x1 y1 x2 y2
        if {$x2 - $x1 > 0.5} continue
        set xc [expr {($x1 + $x2) / 2.0}]
        draw::rect m1 [expr {$xc - 0.2}] [expr {$y1 - 0.03}] [expr {$xc + 0.2}] [expr {$y2 + 0.03}]
    }
}

# channel tracks, m1 at a 0.5 um pitch, one or more nets on each
set track0 13.16
array set track {
    vinj 0 injb 0 fall_on 0
    inj 1 hold_bar 1 fall 1
    pull 2 done_b 2
    pull_bar 3 done 3
    rise 4 bias_p 4
    hold 5
    pull_late 6
    hold_late 7
}
array set reach {}
proc ty {net} {
    return [expr {$::track0 + 0.5 * $::track($net)}]
}
proc tap {net x} {
    lappend ::reach($net) $x
    via1 $x [ty $net]
}
# m2 from a via at XY to the track of NET
proc drop {xy net} {
    lassign $xy x y
    draw::vwire m2 $x $y [ty $net] 0.26
    tap $net $x
}
# m2 straight across the channel from N to P, tapped on the track of NET
proc column {n p net} {
    lassign $n x y1
    lassign $p x2 y2
    draw::vwire m2 $x $y1 $y2 0.26
    tap $net $x
}
proc tracks {} {
    foreach net [array names ::reach] {
        set xs [lsort -real $::reach($net)]
        draw::hwire m1 [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] [ty $net] 0.26
    }
}

proc nfet {name x y w l args} {
    draw::device $::nmos $name $x $y w $w l $l nf 1 guard 1 {*}$args
    padfill $name bot
}
proc lvt {name x y w l args} {
    draw::device $::nlvt $name $x $y w $w l $l nf 1 guard 1 {*}$args
    padfill $name bot
}
# pfets hang from the vdd line at TOP, so their heights are read first
proc pfet {name x top w l args} {
    draw::device $::pmos $name $x 0 w $w l $l nf 1 guard 1 {*}$args
    set h [height $name]
    select cell $name
    delete
    draw::device $::pmos $name $x [expr {$top - $h}] w $w l $l nf 1 guard 1 {*}$args
    padfill $name top
}
# the row above the vdd line leaves that line's contacts to the row below
proc pfet_up {name x bottom w l args} {
    draw::device $::pmos $name $x $bottom w $w l $l nf 1 guard 1 gbc 0 {*}$args
    padfill $name top
}

set yn1 10.35
set vdd_y 19.98

# Abutted devices share a ring side, and only the left one contacts it,
# because two rings of different heights put their contacts too close.
set shared {glc 0}

# plate switch, dummy and return follower
# The three sit at the left end right over Cinj, with the half-width dummy
# between the switch and the follower, so the plate is two short bridges.
nfet Xpulln 0 $yn1 0.84 0.15 viagb 100
nfet Xpulln_dummy [right Xpulln] $yn1 0.42 0.15 viagb 100 {*}$shared
lvt Xholdn [right Xpulln_dummy] $yn1 0.84 0.15 viagb 100 {*}$shared

# logic, nfets in the bottom row
set x [right Xholdn]
set logic_n {Xinvn Xnor1na Xnor1nb Xhold1n Xhold2n Xnor2na Xnor2nb Xpull1n Xpull2n}
foreach name $logic_n {
    nfet $name $x $yn1 0.42 0.15 viagb 100 {*}$shared
    set x [right $name]
}

# ramp reset, timer and bias switches
nfet Xrise_reset $x $yn1 0.84 0.15 viagb 100 {*}$shared
nfet Xdone1n [right Xrise_reset] $yn1 0.5 10 viagb 100 {*}$shared
nfet Xdone2n [right Xdone1n] $yn1 0.42 2 viagb 100 {*}$shared
nfet Xfall_on [right Xdone2n] $yn1 0.42 0.15 viagb 100 {*}$shared
nfet Xfall_latch_a [right Xfall_on] $yn1 0.42 0.15 viagb 100 {*}$shared
nfet Xfall_latch_b [right Xfall_latch_a] $yn1 0.42 0.15 viagb 100 {*}$shared
nfet Xbias_on_a [right Xfall_latch_b] $yn1 0.42 0.15 viagb 100 {*}$shared
nfet Xbias_on_b [right Xbias_on_a] $yn1 0.42 0.15 viagb 100 {*}$shared
set width [right Xbias_on_b]

# long sinks, stacked under the right end
# The timer's four units sit in a column with the ramp sink on top, so
# that the serpentine joins end to end and the sink's drain is right under
# its switch.
set stack_x [expr {$width - 21.43}]
nfet Xfall_sink_d $stack_x 0 0.5 20
nfet Xfall_sink_c $stack_x 2.07 0.5 20
nfet Xfall_sink_b $stack_x 4.14 0.5 20
nfet Xfall_sink_a $stack_x 6.21 0.5 20
nfet Xbias_sink $stack_x 8.28 0.5 20 gtc 0

# logic, pfets in the top row, each over its nfet
set logic_p {Xinvp Xnor1pa Xnor1pb Xhold1p Xhold2p Xnor2pa Xnor2pb Xpull1p Xpull2p}
set logic_w {0.84 1.26 1.26 0.84 0.84 1.26 1.26 0.84 0.84}
set x [right Xholdn]
foreach name $logic_p w $logic_w {
    pfet $name $x $vdd_y $w 0.15 viagt 100 {*}$shared
    set x [right $name]
}
pfet Xrise_keep_b $x $vdd_y 0.84 0.15 viagt 100 {*}$shared
pfet Xrise_keep_a [right Xrise_keep_b] $vdd_y 0.84 0.15 viagt 100 {*}$shared
pfet Xfall_preset [right Xrise_keep_a] $vdd_y 0.42 0.5 viagt 100 {*}$shared
pfet Xdone2p [right Xfall_preset] $vdd_y 0.84 2 viagt 100 {*}$shared
pfet Xdone1p [right Xdone2p] $vdd_y 0.42 10 viagt 100 {*}$shared

# ramp source, its four diode copies and the timer capacitor above
# The source and the diodes are one row of equal devices, so the mirror
# sees the same surroundings on every copy.
set x [right Xholdn]
pfet_up Xrise_source $x $vdd_y 0.84 4
pfet_up Xbias_diode_1 [right Xrise_source] $vdd_y 0.84 4 {*}$shared
pfet_up Xbias_diode_2 [right Xbias_diode_1] $vdd_y 0.84 4 {*}$shared
pfet_up Xbias_diode_3 [right Xbias_diode_2] $vdd_y 0.84 4 {*}$shared
pfet_up Xbias_diode_4 [right Xbias_diode_3] $vdd_y 0.84 4 {*}$shared
pfet_up Xcfall [right Xbias_diode_4] $vdd_y 5.5 5.5 {*}$shared

# capacitors
# Cinj hangs under the plate devices at the left edge, so its top plate
# reaches the in port in under a micron, far from the logic and its tracks.
draw::device $mim Xcinj 0.3 7.2 w 2.09 l 2.09
draw::device $mim Xcrise 8.0 3.0 w 4.32 l 4.32

# rails
draw::hwire m1 0 $width $yn1 0.29
draw::hwire m1 [lindex [draw::bbox Xinvp] 0] [right Xdone1p] $vdd_y 0.29

# bodies and grounded sources
foreach name {Xpulln Xinvn Xnor1na Xhold1n Xhold2n Xnor2na Xpull1n Xpull2n Xdone1n Xdone2n Xfall_on} {
    tie $name 0
}
foreach name {Xnor1nb Xnor2nb Xrise_reset Xfall_latch_b} {
    tie $name 1
}
tie Xbias_sink 0
foreach name {Xinvp Xnor1pa Xhold1p Xhold2p Xnor2pa Xpull1p Xpull2p Xfall_preset Xdone2p Xdone1p} {
    tie $name 0
}
tie Xrise_keep_a 1
foreach name {Xrise_source Xbias_diode_1 Xbias_diode_2 Xbias_diode_3 Xbias_diode_4 Xcfall} {
    tie $name 0
}
tie Xcfall 1

# plate, up to Cinj's bottom plate on m3 at both ends of the group
bridge Xpulln 1 Xpulln_dummy 0
bridge Xpulln_dummy 1 Xholdn 0
foreach {name j} {Xpulln 1 Xholdn 0} {
    lassign [colvia $name $j] x y
    via2 $x $y
}
lassign [draw::bbox Xcinj] cx1 cy1 cx2 cy2
draw::rect m3 0.7 [expr {$cy2 - 0.5}] 4.0 [expr {[cy Xpulln] + 0.3}]

# in: top plate straight out to the left edge on m4
set in_y [expr {($cy1 + $cy2) / 2.0}]
draw::rect m4 0 [expr {$in_y - 0.15}] [expr {$cx1 + 0.6}] [expr {$in_y + 0.15}]
draw::pin in m4 0 [expr {$in_y - 0.15}] 0.3 [expr {$in_y + 0.15}]

# plate devices to the channel
drop [gatevia Xpulln top -0.35] pull
drop [gatevia Xpulln_dummy top -0.35] pull_bar
drop [gatevia Xholdn top -0.35] rise
drop [colvia Xholdn 1] vinj

# logic columns
# Each gate and each output runs as one m2 line from the nfet to the pfet
# above it, with a via only on its own track.
set columns {
    Xinvn Xinvp inj injb
    Xnor1na Xnor1pa inj -
    Xnor1nb Xnor1pb pull_late -
    Xhold1n Xhold1p hold hold_bar
    Xhold2n Xhold2p hold_bar hold_late
    Xnor2na Xnor2pa injb -
    Xnor2nb Xnor2pb hold_late -
    Xpull1n Xpull1p pull pull_bar
    Xpull2n Xpull2p pull_bar pull_late
}
foreach {n p gate out} $columns {
    column [gatevia $n top -0.35] [gatevia $p bot -0.35] $gate
    if {$out ne "-"} {
        column [colvia $n 1] [colvia $p 1] $out
    }
}

# nor outputs
# The nfet drains share one bridge, and the series pfets meet in another.
foreach {na nb pa pb out} {Xnor1na Xnor1nb Xnor1pa Xnor1pb hold Xnor2na Xnor2nb Xnor2pa Xnor2pb pull} {
    set y [bridge $na 1 $nb 0]
    set x [lindex [draw::bbox $nb] 0]
    via1 $x $y
    drop [list $x $y] $out
    bridge $pa 1 $pb 0
    drop [colvia $pb 1] $out
}

# ramp reset and keeper, drains on one rise line
column [gatevia Xrise_reset top 0.35] [gatevia Xrise_keep_b bot 0.35] hold_bar
set rise [colvia Xrise_reset 0]
column $rise [colvia Xrise_keep_b 0] rise
bridge Xrise_keep_b 1 Xrise_keep_a 0
drop [gatevia Xrise_keep_a bot -0.35] done_b

# rise down to Crise on m3
lassign $rise rise_x rise_y
lassign [draw::bbox Xcrise] rx1 ry1 rx2 ry2
via2 $rise_x $rise_y
draw::vwire m3 $rise_x [expr {$ry1 + 1.0}] $rise_y 0.4
draw::hwire m3 [expr {$rx2 + 1.0}] $rise_x [expr {$ry1 + 1.2}] 0.4

# Crise top plate to vss
set top_x [expr {$rx1 + 1.5}]
draw::vwire m4 $top_x [expr {$ry1 + 1.5}] $yn1 0.4
via3 $top_x $yn1
via2 $top_x $yn1
draw::rect m3 [expr {$top_x - 0.25}] [expr {$yn1 - 0.25}] [expr {$top_x + 0.25}] [expr {$yn1 + 0.25}]
via1 $top_x $yn1

# rise source drain, jogged onto the ring between two logic pfets
lassign [colvia Xrise_source 1] x y
set jog_x [lindex [draw::bbox Xhold1p] 0]
set jog_y [expr {$vdd_y + 0.3}]
draw::vwire m2 $x $jog_y $y 0.26
draw::hwire m2 $jog_x $x $jog_y 0.26
drop [list $jog_x $jog_y] rise

# bias_p: each diode strapped to its gate, one pad line along the row
foreach name {Xbias_diode_1 Xbias_diode_2 Xbias_diode_3 Xbias_diode_4} {
    lassign [lindex [draw::gate $name bot] 0] x1 y1 x2 y2
    set xc [col $name 1]
    draw::rect m1 [expr {$x2 - 0.1}] [expr {$y1 - 0.03}] [expr {$xc + 0.115}] [cy $name]
}
lassign [lindex [draw::gate Xrise_source bot] 0] x1 y1 x2 y2
lassign [lindex [draw::gate Xbias_diode_4 bot] 0] x3 y3 x4 y4
draw::rect m1 $x1 [expr {$y1 - 0.03}] $x4 [expr {$y2 + 0.03}]
drop [gateat Xbias_diode_4 bot [expr {[lindex [draw::bbox Xbias_diode_4] 0] + 2.54}]] bias_p

# timer capacitor and done1p gate on one fall line
set fall_x [expr {[lindex [draw::bbox Xcfall] 0] + 2.41}]
set cfall_via [gateat Xcfall bot $fall_x]
set done1p_via [gateat Xdone1p bot $fall_x]
draw::vwire m2 $fall_x [lindex $cfall_via 1] [lindex $done1p_via 1] 0.26
drop $done1p_via fall

# timer and done pfets
drop [gatevia Xfall_preset bot -0.35] hold
drop [colvia Xfall_preset 1] fall
drop [gatevia Xdone2p bot 0] done
drop [colvia Xdone2p 1] done_b
drop [colvia Xdone1p 1] done

# done inverters, timer and bias switches
drop [colvia Xdone1n 1] done
drop [gatevia Xdone2n top 0] done
drop [colvia Xdone2n 1] done_b
drop [gatevia Xfall_on top -0.35] hold
drop [colvia Xfall_on 1] fall_on
bridge Xfall_latch_a 1 Xfall_latch_b 0
drop [colvia Xfall_latch_a 0] fall
drop [gatevia Xfall_latch_a top 0.35] done
drop [gatevia Xfall_latch_b top -0.35] hold
bridge Xbias_on_a 1 Xbias_on_b 0
drop [colvia Xbias_on_a 0] bias_p
drop [gatevia Xbias_on_a top 0.35] hold
drop [gatevia Xbias_on_b top -0.35] done_b

# ramp sink drain straight down to its switch
lassign [colvia Xbias_on_b 1] x y
lassign [colvia Xbias_sink 1] x y2
draw::vwire m2 $x $y2 $y 0.26

# timer serpentine
foreach {upper lower j} {Xfall_sink_a Xfall_sink_b 1 Xfall_sink_b Xfall_sink_c 0 Xfall_sink_c Xfall_sink_d 1} {
    lassign [colvia $upper $j] x y1
    lassign [colvia $lower $j] x y2
    draw::vwire m2 $x $y2 $y1 0.26
}

# fall and fall_on leave the stack on its left
set fall_n_x [expr {$stack_x - 0.27}]
set fall_on_x [expr {$stack_x - 0.77}]
set y [cy Xfall_sink_a]
draw::hwire m1 $fall_n_x [col Xfall_sink_a 0] $y 0.26
via1 $fall_n_x $y
set done1n_via [gateat Xdone1n top $fall_n_x]
draw::vwire m2 $fall_n_x $y [lindex $done1n_via 1] 0.26
drop $done1n_via fall
set y [cy Xfall_sink_d]
draw::hwire m1 $fall_on_x [col Xfall_sink_d 0] $y 0.26
via1 $fall_on_x $y
drop [list $fall_on_x $y] fall_on

# ibias_krum down the middle of the stack to the bottom edge
set krum_x [expr {$stack_x + 5.0}]
foreach name {Xfall_sink_d Xfall_sink_c Xfall_sink_b Xfall_sink_a Xbias_sink} {
    set krum_top [lindex [gateat $name top $krum_x] 1]
}
draw::vwire m2 $krum_x -0.3 $krum_top 0.26
draw::pin ibias_krum m2 [expr {$krum_x - 0.13}] -0.3 [expr {$krum_x + 0.13}] 0.2

# tracks, with inj and vinj run out to the left edge
lappend reach(inj) 0.16
lappend reach(vinj) 0.16
tracks

# ports
draw::pin inj m1 0 [expr {[ty inj] - 0.13}] 0.4 [expr {[ty inj] + 0.13}]
draw::pin vinj m1 0 [expr {[ty vinj] - 0.13}] 0.4 [expr {[ty vinj] + 0.13}]
draw::pin vss m1 0 [expr {$yn1 - 0.145}] 0.4 [expr {$yn1 + 0.145}]
set vdd_x [lindex [draw::bbox Xinvp] 0]
draw::pin vdd m1 $vdd_x [expr {$vdd_y - 0.145}] [expr {$vdd_x + 0.4}] [expr {$vdd_y + 0.145}]

draw::finish injector
