source [file join [file dirname [info script]] draw.tcl]
load discriminator -force

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8

# metal of gate pad K of NAME on SIDE, grown away from the channel by GROW
proc padmetal {name side k grow} {
    lassign [lindex [draw::gate $name $side] $k] x1 y1 x2 y2
    set up [expr {$side eq "top" ? $grow : 0}]
    set down [expr {$side eq "bot" ? $grow : 0}]
    draw::rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03 - $down}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03 + $up}]
}

# column J of NAME joined to the gate pad K on SIDE (a diode or a dummy)
proc tie {name j side k} {
    lassign [lindex [draw::gate $name $side] $k] x1 y1 x2 y2
    lassign [draw::sdy $name] sy1 sy2
    set x [draw::sd $name $j]
    set left [expr {min($x - 0.115, $x1 - 0.06)}]
    set right [expr {max($x + 0.115, $x2 + 0.06)}]
    draw::rect m1 $left [expr {$y1 - 0.03}] $right [expr {$y2 + 0.03}]
    if {$side eq "top"} {
        draw::rect m1 [expr {$x - 0.115}] [expr {$sy2 - 0.1}] [expr {$x + 0.115}] [expr {$y2 + 0.03}]
    } else {
        draw::rect m1 [expr {$x - 0.115}] [expr {$y1 - 0.03}] [expr {$x + 0.115}] [expr {$sy1 + 0.1}]
    }
}

# mirror row
# Xmirror and Xdiode are single 0.5/8.35 fingers in cells of their own, sources
# on the shared ring between them, so the two mirror each other. Full-size
# dummies with every terminal on vss close both ends of the row. Xmirror is on
# the pair's side to keep load_b short. The row starts at x = 1 so that its
# ring still runs under the middle row's last cell.
set my 0
set x 1.0
set bounds [list $x]
foreach name {dummy_left Xmirror Xdiode dummy_right} {
    draw::device $nfet $name $x $my w 0.5 l 8.35 nf 1 guard 1
    set x [lindex [draw::bbox $name] 2]
    lappend bounds $x
}
set mtop [lindex [draw::bbox Xdiode] 3]
set shared [lindex $bounds 2]

# vss rail on the bottom ring
draw::hwire m1 0 45.72 $my 0.29
for {set x 2.0} {$x < [lindex $bounds end] - 0.6} {set x [expr {$x + 2.0}]} {
    set clear 1
    foreach b $bounds {
        if {abs($x - $b) <= 0.6} { set clear 0 }
    }
    if {$clear} { draw::via mcon $x $my }
}

# dummies on vss
foreach name {dummy_left dummy_right} {
    tie $name 0 bot 0
    tie $name 1 bot 0
    lassign [draw::pad $name bot 0] x y
    draw::rect m1 [expr {$x - 0.5}] $my [expr {$x + 0.5}] $y
}

# diode and sources
tie Xdiode 1 top 0
set y [draw::midy Xdiode]
draw::via mcon $shared $y
lassign [draw::sdy Xdiode] sy1 sy2
draw::rect m1 [expr {[draw::sd Xmirror 1] - 0.115}] $sy1 [expr {[draw::sd Xdiode 0] + 0.115}] $sy2

# middle row
# Abutting cells of different sizes put their ring contacts too close
# together, so these get rings of their own, joined in local interconnect.
set by [expr {$mtop + 0.6}]
draw::device $nlvt Xfloor 14.0 $by w 2 l 0.5 nf 1 guard 1
draw::device $nfet Xgain 16.43 $by w 1 l 0.5 nf 1 guard 1
draw::device $nfet Xrefdiode 21.0 $by w 2.45 l 4 nf 1 guard 1
draw::device $nfet Xrefsink 26.93 $by w 1.1 l 5 nf 1 guard 1
draw::device $nfet Xinvn 39.43 $by w 0.42 l 0.15 nf 1 guard 1
foreach name {Xfloor Xrefdiode Xrefsink Xgain Xinvn} {
    lassign [draw::bbox $name] x1 y1 x2 y2
    draw::lijoin [expr {$x1 + 0.4}] $mtop [expr {$x1 + 0.6}] $y1
}

# references: a diode and its sink
tie Xrefdiode 0 top 0
set y [draw::midy Xrefsink]
draw::via mcon 26.43 $y
lassign [draw::sdy Xrefsink] sy1 sy2
draw::rect m1 [expr {[draw::sd Xrefdiode 1] - 0.115}] $sy1 [expr {[draw::sd Xrefsink 0] + 0.115}] $sy2

# second stage and inverter sources
draw::toring Xgain 0 16.43
draw::toring Xinvn 0 39.43
padmetal Xinvn bot 0 0.07

# input pair
# One cell of ten 7.5 um fingers, A A B B B B A A (A on out, B on vth) between
# two dummies, so both sides share one centroid. Its well is its own, on
# common, and Xceiling sits in it beside the pair.
set py 3.2
draw::device $pfet pair 0 $py w 7.5 l 0.5 nf 10 guard 1
draw::device $pfet Xceiling 9.54 $py w 1 l 0.5 nf 1 guard 1
lassign [draw::bbox Xceiling] x1 y1 x2 y2
draw::rect nwell 9.0 [expr {$y1 - 0.265}] 9.58 [expr {$y2 + 0.265}]
draw::lijoin 9.04 [expr {$y1 + 0.8}] 9.54 [expr {$y1 + 1.2}]

# dummy gates on common
tie pair 0 top 0
tie pair 10 top 9

# out and vth on opposite sides of the pair
set outy [lindex [draw::pad pair bot 1] 1]
foreach k {1 2 7 8} { draw::via via1 [lindex [draw::pad pair bot $k] 0] $outy }
draw::hwire m2 -1.5 [lindex [draw::pad pair bot 8] 0] $outy 0.32
draw::pin out m2 -1.5 [expr {$outy - 0.16}] -1.0 [expr {$outy + 0.16}]
set vthy [lindex [draw::pad pair top 3] 1]
foreach k {3 4 5 6} { draw::via via1 [lindex [draw::pad pair top $k] 0] $vthy }
draw::hwire m2 -1.5 [lindex [draw::pad pair top 6] 0] $vthy 0.32
draw::pin vth m2 -1.5 [expr {$vthy - 0.16}] -1.0 [expr {$vthy + 0.16}]

# drains and common source
set loadby 4.78
set loaday 7.0
set commony 10.5
foreach j {4 6} { draw::via via1 [draw::sd pair $j] $loadby }
draw::via via1 [draw::sd Xceiling 0] $loadby
foreach j {2 8} { draw::via via1 [draw::sd pair $j] $loaday }
foreach j {0 1 3 5 7 9 10} { draw::via via1 [draw::sd pair $j] $commony }
draw::via mcon 0 $commony
draw::rect m1 -0.145 [expr {$commony - 0.145}] [draw::sd pair 0] [expr {$commony + 0.145}]

# load_a down to the mirror gates and the floor
set loadax 12.5
set gatey [expr {[lindex [draw::pad Xmirror top 0] 1] + 0.05}]
draw::hwire m2 [draw::sd pair 2] $loadax $loaday 0.3
draw::via2 $loadax $loaday
draw::vwire m3 $loadax $gatey $loaday 0.3
draw::pin load_a m3 [expr {$loadax - 0.15}] 5.0 [expr {$loadax + 0.15}] 5.5
draw::stack $loadax $gatey
lassign [lindex [draw::gate Xmirror top] 0] x1 y1 x2 y2
lassign [lindex [draw::gate Xdiode top] 0] x3 y3 x4 y4
draw::rect m1 $x2 [expr {$y1 - 0.03}] $x3 [expr {$y2 + 0.03}]
lassign [draw::pad Xfloor bot 0] floorx floory
set floory [expr {$floory - 0.05}]
draw::via2 $loadax $floory
draw::hwire m2 $loadax $floorx $floory 0.3
draw::via via1 $floorx $floory

# load_b to the mirror output, the floor, the ceiling and the second stage
set loadbx 13.3
set outputy [draw::midy Xmirror]
lassign [draw::pad Xgain top 0] gainx gainy
set gainy [expr {$gainy + 0.05}]
draw::hwire m2 [draw::sd pair 4] $gainx $loadby 0.3
draw::via via1 $gainx $loadby
draw::vwire m3 $loadbx $outputy $loadby 0.3
draw::via2 $loadbx $loadby
draw::via2 $loadbx $outputy
draw::hwire m2 [draw::sd Xmirror 0] $loadbx $outputy 0.3
draw::via via1 [draw::sd Xmirror 0] $outputy
# Xfloor's contacts sit low on its columns, clear of the load_b strap to Xgain
# that crosses the upper half of the cell.
set sourcey [expr {[lindex [draw::sdy Xfloor] 0] + 0.4}]
draw::via2 $loadbx $sourcey
draw::hwire m2 $loadbx [draw::sd Xfloor 0] $sourcey 0.3
draw::via via1 [draw::sd Xfloor 0] $sourcey
draw::pin load_b m3 [expr {$loadbx - 0.15}] 2.0 [expr {$loadbx + 0.15}] 2.5

# Xceiling drain and gate down to the mirror row's ring
set column [draw::sd Xceiling 1]
tie Xceiling 1 bot 0
draw::rect m1 [expr {$column - 0.145}] [expr {$mtop - 0.145}] [expr {$column + 0.145}] [expr {[lindex [draw::sdy Xceiling] 0] + 0.1}]
draw::via mcon $column $mtop

# ibias_disc
set refx [draw::sd Xrefdiode 0]
set refy [draw::midy Xrefdiode]
draw::stack $refx $refy
draw::vwire m3 $refx -1.0 $refy 0.3
draw::pin ibias_disc m3 [expr {$refx - 0.15}] -1.0 [expr {$refx + 0.15}] -0.5
set sinkx [lindex [draw::pad Xrefsink bot 0] 0]
set refgatex [lindex [draw::pad Xrefdiode bot 0] 0]
draw::via via1 $refgatex $floory
draw::via via1 $sinkx $floory
draw::hwire m2 $refgatex $sinkx $floory 0.3

# tail row
# Each 10/2 unit is two 5 um fingers on a shared drain. The p-side diode is
# two fingers in series (Xpupper, Xpdiode) in the middle of the six tail
# units, followed by an off finger (Xpdummy) that brings the row back to vdd:
# T T T U D X T T T, with a vdd dummy at each end. Xload has half the length,
# so it takes its own cell at the end of the row.
set ty 14.3
draw::device $pfet tail 0 $ty w 5 l 2 nf 17 guard 1
set tail_right [lindex [draw::bbox tail] 2]
draw::device $pfet Xload $tail_right $ty w 5 l 1 nf 1 guard 1
set xinvp [expr {$tail_right + 2.93}]
draw::device $pfet Xinvp $xinvp $ty w 0.84 l 0.15 nf 1 guard 1
lassign [draw::bbox Xinvp] x1 y1 x2 y2
draw::rect nwell [expr {$xinvp - 0.54}] [expr {$y1 - 0.265}] [expr {$xinvp + 0.04}] [expr {$y2 + 0.265}]
draw::lijoin [expr {$xinvp - 0.5}] [expr {$y1 + 0.8}] $xinvp [expr {$y1 + 1.2}]
set ttop [lindex [draw::bbox tail] 3]

# vdd rail on the top ring
draw::hwire m1 0 [expr {$tail_right - 0.28}] $ttop 0.29
for {set j 0} {$j < 18} {incr j} { draw::via mcon [draw::sd tail $j] $ttop }

# dummy gates on vdd
tie tail 0 top 0
tie tail 17 top 16
foreach j {0 17} {
    set x [draw::sd tail $j]
    draw::rect m1 [expr {$x - 0.115}] [expr {$ttop - 0.5}] [expr {$x + 0.115}] $ttop
}

# Xpdummy's gate goes up to the vdd rail
lassign [lindex [draw::gate tail top] 9] x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2.0}]
draw::rect m1 [expr {$x - 0.3}] [expr {$y1 - 0.03}] [expr {$x + 0.3}] $ttop

# pgate along the bottom gate pads, in two runs either side of Xpdummy
lassign [lindex [draw::gate tail bot] 1] gx1 gy1 gx2 gy2
lassign [lindex [draw::gate tail bot] 8] hx1 hy1 hx2 hy2
set pgatey [expr {($gy1 + $gy2) / 2.0}]
draw::rect m1 [expr {$gx1 - 0.06}] [expr {$gy1 - 0.03}] [expr {$hx2 + 0.06}] [expr {$gy2 + 0.03}]
lassign [lindex [draw::gate tail bot] 10] gx1 gy1 gx2 gy2
lassign [lindex [draw::gate tail bot] 15] hx1 hy1 hx2 hy2
draw::rect m1 [expr {$gx1 - 0.06}] [expr {$gy1 - 0.03}] [expr {$hx2 + 0.06}] [expr {$gy2 + 0.03}]

# The diode's drain column is too close to Xpdummy's gate pad for a metal1
# drop, so it joins the two runs on metal2.
set leftx [lindex [draw::pad tail bot 8] 0]
set rightx [lindex [draw::pad tail bot 10] 0]
set drainx [draw::sd tail 9]
set drainy [expr {[lindex [draw::sdy tail] 0] + 0.47}]
draw::via via1 $leftx $pgatey
draw::via via1 $rightx $pgatey
draw::hwire m2 $leftx $rightx $pgatey 0.3
draw::via via1 $drainx $drainy
draw::vwire m2 $drainx $pgatey $drainy 0.3

# vdd and common straps
set vddy [expr {$ty + 4.8}]
set tailcy [expr {$ty + 1.9}]
draw::hwire m2 [draw::sd tail 0] [draw::sd tail 17] $vddy 0.4
foreach j {0 1 3 5 7 10 12 14 16 17} { draw::via via1 [draw::sd tail $j] $vddy }
draw::hwire m2 [draw::sd tail 2] [draw::sd tail 15] $tailcy 0.3
foreach j {2 4 6 11 13 15} { draw::via via1 [draw::sd tail $j] $tailcy }

# common from the tail down to the pair
set commonx 11.8
draw::hwire m2 [draw::sd pair 0] $commonx $commony 0.3
draw::vwire m3 $commonx $commony $tailcy 0.3
draw::via2 $commonx $commony
draw::via2 $commonx $tailcy

# Xload source beside the last dummy, gate over a hop
lassign [draw::sdy Xload] sy1 sy2
draw::rect m1 [expr {[draw::sd tail 17] - 0.115}] [expr {$sy1 + 0.5}] [expr {[draw::sd Xload 0] + 0.115}] [expr {$sy2 - 0.5}]
set loadgatex [lindex [draw::pad Xload bot 0] 0]
set hopx [lindex [draw::pad tail bot 15] 0]
draw::via via1 $hopx $pgatey
draw::via via1 $loadgatex $pgatey
draw::hwire m2 $hopx $loadgatex $pgatey 0.3

# pgate down to the reference sink
set pgatex [draw::sd Xrefsink 1]
set sinky [draw::midy Xrefsink]
draw::stack $pgatex $sinky
draw::vwire m3 $pgatex $sinky $pgatey 0.3
draw::stack $pgatex $pgatey

# vdd down to the floor clamp
set vddx [draw::sd Xfloor 1]
draw::stack $vddx $sourcey
draw::vwire m3 $vddx $sourcey $vddy 0.3
draw::via2 $vddx $vddy

# stage2, from Xgain around the pair's far side to Xload and the inverter
set stagex [draw::sd Xload 1]
set stagetop [expr {[lindex [draw::sdy Xload] 0] + 0.4}]
lassign [draw::pad Xinvn top 0] invx stagey
set stagey [expr {$stagey + 0.05}]
set risex 19.0
set acrossy 12.0
draw::via via1 [draw::sd Xgain 1] $stagey
draw::hwire m2 [draw::sd Xgain 1] $risex $stagey 0.3
draw::via2 $risex $stagey
draw::vwire m3 $risex $stagey $acrossy 0.3
draw::via2 $risex $acrossy
draw::hwire m2 $risex $stagex $acrossy 0.3
draw::via2 $stagex $acrossy
draw::stack $stagex $stagetop
draw::vwire m3 $stagex $stagey $stagetop 0.3
draw::via2 $stagex $stagey
draw::hwire m2 $stagex $invx $stagey 0.3
draw::via via1 $invx $stagey
set invpx [lindex [draw::pad Xinvp bot 0] 0]
draw::vwire m2 $stagex $pgatey $stagetop 0.3
draw::hwire m2 $stagex $invpx $pgatey 0.3
draw::via via1 $invpx $pgatey
padmetal Xinvp top 0 0.07

# inverter supply
draw::toring Xinvp 0 $xinvp

# hit
set hitx [expr {$xinvp + 2.29}]
set hity [draw::midy Xinvn]
set hittop [draw::midy Xinvp]
draw::via via1 [draw::sd Xinvn 1] $hity
draw::hwire m2 [draw::sd Xinvn 1] $hitx $hity 0.3
draw::via via1 [draw::sd Xinvp 1] $hittop
draw::hwire m2 [draw::sd Xinvp 1] $hitx $hittop 0.3
draw::via2 $hitx $hity
draw::via2 $hitx $hittop
draw::vwire m3 $hitx $hity $hittop 0.3
draw::pin hit m3 [expr {$hitx - 0.15}] [expr {$hity + 1.0}] [expr {$hitx + 0.15}] [expr {$hity + 1.6}]

# supplies
draw::pin vss m1 2.0 [expr {$my - 0.145}] 4.0 [expr {$my + 0.145}]
draw::pin vdd m1 2.0 [expr {$ttop - 0.145}] 4.0 [expr {$ttop + 0.145}]

draw::finish discriminator
