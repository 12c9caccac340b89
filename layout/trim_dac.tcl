source [file join [file dirname [info script]] draw.tcl]
load trim_dac -force

set nfet sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8

# metal of an unused gate pad, grown away from the channel to its minimum area
proc padmetal {name side} {
    lassign [lindex [draw::gate $name $side] 0] x1 y1 x2 y2
    set up [expr {$side eq "top" ? 0.07 : 0}]
    set down [expr {$side eq "bot" ? 0.07 : 0}]
    draw::rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03 - $down}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03 + $up}]
}

# gate pad K of NAME on SIDE carried out on metal1 to y TO
proc padout {name side k to} {
    lassign [lindex [draw::gate $name $side] $k] x1 y1 x2 y2
    draw::rect m1 [expr {$x1 - 0.06}] [expr {min($to - 0.16, $y1 - 0.03)}] \
        [expr {$x2 + 0.06}] [expr {max($to + 0.16, $y2 + 0.03)}]
}

# bit groups above the array, bit 3 on the left
set pitch 3.0
set group 9.0
set left 1.5
proc groupx {b} { return [expr {$::left + $::group * (3 - $b)}] }
proc sinkx {b} { return [expr {[groupx $b] + 2.29}] }
proc trimx {b} { return [expr {[groupx $b] + 5.29}] }

# sink lines and the reference cells' drain line
# They run beside the array on metal3, away from the gate line, and reach
# their cascodes above the array on metal2 tracks. The reference line (r) is
# the outermost.
proc lane {b} { return [expr {$b eq "r" ? 4 : 3 - $b}] }
proc trunkx {b} { return [expr {-1.0 - 1.2 * [lane $b]}] }
proc tracky {b} { return [expr {$::arraytop + 0.5 + 0.6 * [lane $b]}] }

# unit array
# Every cell is one stack of four 0.5/20 devices drawn as one nf=4 device.
# Only the outer columns are wired, so the three inner diffusions are the
# stack's inner nodes. Drain on the left column, source on the right one.
# The fifteen rows under the centre are mirrored above it, so every pair of
# a bit's units, and of the reference cells, shares the array's centre. Bit 0
# and one reference cell take the two middle rows, bit 0 half a row off
# centre. Dummies with every column and gate on vss close both ends.
set half {r 3 r 2 r 3 r 1 r 3 r 2 r 3 r}
set order [concat d $half 0 r [lreverse $half] d]
set gatex 50.0
set y 0
set index 0
set lowest [dict create]
foreach kind $order {
    set name cell$index
    # ring contacts on every other cell only, because those of two abutting
    # cells meet closer than the contact spacing
    set taps [expr {$index % 2 ? {} : {viagl 100 viagr 100}}]
    draw::device $nfet $name 0 $y w 0.5 l 20 nf 4 guard 1 {*}$taps
    lassign [draw::bbox $name] x1 y1 x2 y2
    set drain [draw::sd $name 0]
    set source [draw::sd $name 4]
    set ymid [draw::midy $name]
    lassign [draw::sdy $name] sy1 sy2
    set pads [draw::gate $name top]
    set topy [lindex [draw::pad $name top 0] 1]

    if {$kind eq "d"} {
        # dummy, columns down to the bottom gate pads
        lassign [draw::pad $name bot 0] - boty
        draw::hwire m1 [expr {$drain - 0.115}] $x2 $boty 0.23
        for {set j 0} {$j < 5} {incr j} {
            set x [draw::sd $name $j]
            draw::rect m1 [expr {$x - 0.115}] $boty [expr {$x + 0.115}] [expr {$sy1 + 0.1}]
        }
    } else {
        draw::hwire m1 [expr {$source - 0.115}] $x2 $ymid 0.3

        # gate strip along the top pads, to the ibias_trim line
        set start [expr {[lindex $pads 0 0] - 0.06}]
        draw::hwire m1 $start [expr {[lindex $pads end 2] + 0.06}] $topy 0.23
        draw::via via1 $gatex $topy

        # drain to its sink line, or a reference cell's to the reference line
        draw::via via1 $drain $ymid
        draw::hwire m2 [trunkx $kind] $drain $ymid 0.3
        draw::via2 [trunkx $kind] $ymid
        if {![dict exists $lowest $kind]} { dict set lowest $kind $ymid }
    }
    set y $y2
    incr index
}
set arraytop $y
set arrayright [lindex [draw::bbox cell0] 2]

# cascode row
# The bit cascodes stand under their switch groups with the drain column
# under the switches' middle node, so the tap between them stays short: it
# follows load_a or load_b. Their gates and the reference cascode's share an
# ibias_trim line on metal2 under the row.
set gatey [expr {$arraytop + 3.5}]
set casy [expr {$arraytop + 3.9}]
set castop 0
# Bit 3's cascode is two fingers that share the drain, which halves its
# junction on load_b and keeps the row low.
for {set b 0} {$b < 4} {incr b} {
    set name cascode$b
    set fingers [expr {$b == 3 ? 2 : 1}]
    draw::device $lvt $name [expr {[sinkx $b] - 3.86}] $casy w [expr {0.42 * 2 ** $b / $fingers}] l 3 nf $fingers guard 1
    set castop [expr {max($castop, [lindex [draw::bbox $name] 3])}]
}
draw::device $lvt cascode_ref 40.0 $casy w 1.785 l 3 nf 4 guard 1
set castop [expr {max($castop, [lindex [draw::bbox cascode_ref] 3])}]

foreach name {cascode0 cascode1 cascode2 cascode3 cascode_ref} {
    lassign [draw::bbox $name] x1 y1 - -
    draw::lijoin [expr {$x1 + 0.4}] $arraytop [expr {$x1 + 0.6}] $y1
    set pads [expr {$name eq "cascode3" ? {0 1} : {0}}]
    foreach k $pads {
        lassign [draw::pad $name bot $k] gx -
        padout $name bot $k $gatey
        draw::via via1 $gx $gatey
    }
}
lassign [draw::pad cascode3 bot 0] gx -
draw::hwire m2 $gx $gatex $gatey 0.3

# sink lines onto the bit cascodes' sources
for {set b 0} {$b < 4} {incr b} {
    set name cascode$b
    set x [draw::sd $name 0]
    set y [draw::midy $name]
    if {$b == 3} {
        # both source columns, joined under the drain's via
        set y [expr {[lindex [draw::sdy $name] 0] + 0.25}]
        set x2 [draw::sd $name 2]
        draw::via via1 $x2 $y
        draw::hwire m2 $x $x2 $y 0.3
        padmetal $name top
    }
    draw::stack $x $y
    draw::vwire m3 $x [tracky $b] $y 0.3
    draw::via2 $x [tracky $b]
    draw::hwire m2 [trunkx $b] $x [tracky $b] 0.3
    draw::via2 [trunkx $b] [tracky $b]
    draw::vwire m3 [trunkx $b] [dict get $lowest $b] [tracky $b] 0.3
    padmetal $name top
}

# reference cascode, drains on its own gate, source column to the reference line
set name cascode_ref
lassign [draw::sdy $name] sy1 sy2
set topy [lindex [draw::pad $name top 0] 1]
foreach j {0 2 4} {
    set x [draw::sd $name $j]
    draw::rect m1 [expr {$x - 0.115}] [expr {$sy2 - 0.1}] [expr {$x + 0.115}] $topy
}
draw::hwire m1 [expr {[draw::sd $name 0] - 0.115}] [expr {[draw::sd $name 4] + 0.115}] $topy 0.23
set x [draw::sd $name 1]
set y [draw::midy $name]
draw::via via1 [draw::sd $name 3] $y
draw::hwire m2 $x [draw::sd $name 3] $y 0.3
draw::stack $x $y
draw::vwire m3 $x [tracky r] $y 0.3
draw::via2 $x [tracky r]
draw::hwire m2 [trunkx r] $x [tracky r] 0.3
draw::via2 [trunkx r] [tracky r]
draw::vwire m3 [trunkx r] [dict get $lowest r] [tracky r] 0.3

# ibias_trim line down to its pin
draw::vwire m2 $gatex -1.0 $gatey 0.3
draw::pin ibias_trim m2 [expr {$gatex - 0.15}] -1.0 [expr {$gatex + 0.15}] -0.5

# vss on both ring lines and the bottom rail
draw::vwire m1 0 0 $arraytop 0.26
draw::vwire m1 $arrayright 0 $arraytop 0.26
draw::hwire m1 [trunkx r] $arrayright 0 0.29
for {set x 1.0} {$x < $arrayright - 0.5} {set x [expr {$x + 2.0}]} {
    draw::via mcon $x 0
}
draw::pin vss m1 40.0 -0.145 42.0 0.145

# switch and inverter rows
# Each bit's group is steer_a, steer_b and the inverter's nfet, with its pfet
# above. The cells keep a 1.4 um gap between rings, where every column leaves
# on metal1 to a via, because vias on both columns of one 0.15 um device would
# sit closer than the metal1 spacing.
set ny [expr {$castop + 2.0}]
for {set b 0} {$b < 4} {incr b} {
    set x [groupx $b]
    draw::device $nfet steer_a$b $x $ny w 0.5 l 0.15 nf 1 guard 1
    draw::device $nfet steer_b$b [expr {$x + $pitch}] $ny w 0.5 l 0.15 nf 1 guard 1
    draw::device $nfet inv_n$b [expr {$x + 2 * $pitch}] $ny w 0.42 l 0.15 nf 1 guard 1
}
set ntop 0
foreach name [list steer_a0 inv_n0] {
    set ntop [expr {max($ntop, [lindex [draw::bbox $name] 3])}]
}
set loaday [expr {$castop + 0.35}]
set trimy [expr {$castop + 0.95}]
set loadby [expr {$ntop + 0.6}]
set py [expr {$loadby + 0.8}]
set belowy [expr {$ny - 0.5}]
for {set b 0} {$b < 4} {incr b} {
    draw::device $pfet inv_p$b [expr {[groupx $b] + 2 * $pitch}] $py w 0.42 l 0.15 nf 1 guard 1
}
set ptop [lindex [draw::bbox inv_p0] 3]
set top [expr {$ptop + 0.5}]

for {set b 0} {$b < 4} {incr b} {
    set a steer_a$b
    set s steer_b$b
    set n inv_n$b
    set p inv_p$b
    lassign [draw::bbox $a] ax1 - ax2 -
    lassign [draw::bbox $s] sx1 - sx2 -
    lassign [draw::bbox $n] nx1 - nx2 -
    set ymid [draw::midy $a]

    # substrate rings onto the cascode's ring where it lies below, or past it
    # onto the array's
    lassign [draw::bbox cascode$b] cx1 - cx2 cy2
    foreach name [list $a $s $n] {
        lassign [draw::bbox $name] x1 y1 - -
        set xs [expr {$x1 + 0.4}]
        set below $arraytop
        if {$xs < $cx2 + 0.3} {
            set xs [expr {min($xs, $cx2 - 0.2)}]
            set below $cy2
        }
        draw::lijoin $xs $below [expr {$xs + 0.2}] $y1
    }

    # load_a from steer_a's left column down to its bus under the row
    set loadax [expr {$ax1 - 0.35}]
    draw::hwire m1 $loadax [draw::sd $a 0] $ymid 0.23
    draw::via via1 $loadax $ymid
    draw::vwire m2 $loadax $ymid $loaday 0.3

    # tap between the two switches, straight down to the cascode's drain
    draw::hwire m1 [draw::sd $a 1] [draw::sd $s 0] $ymid 0.23
    draw::stack [sinkx $b] $ymid
    set c cascode$b
    set cy [expr {max([draw::midy $c], [lindex [draw::sdy $c] 1] - 0.25)}]
    draw::stack [draw::sd $c 1] $cy
    draw::vwire m3 [sinkx $b] $cy $ymid 0.3

    # load_b from steer_b's right column
    set loadbx [expr {$sx2 + 0.35}]
    draw::hwire m1 [draw::sd $s 1] $loadbx $ymid 0.23
    draw::via via1 $loadbx $ymid
    draw::vwire m2 $loadbx $ymid $loadby 0.3
    draw::via2 $loadbx $loadby

    # inverter sources on their rings, vdd's ring on the top rail
    draw::toring $n 0 $nx1
    draw::toring $p 0 $nx1
    draw::via mcon [lindex [draw::center $p] 0] $ptop

    # trim from its pin to steer_b's gate and the inverter's gates, under the
    # row, so that it neither crosses nor runs beside load_b
    lassign [draw::pad $s bot 0] sgx -
    lassign [draw::pad $n bot 0] ngx -
    lassign [draw::pad $n top 0] igx igy
    lassign [draw::pad $p bot 0] - pgy
    padout $s bot 0 $trimy
    padout $n bot 0 $trimy
    draw::vwire m1 $igx $igy $pgy 0.29
    draw::stack $sgx $trimy
    draw::stack $ngx $trimy
    draw::hwire m3 $sgx $ngx $trimy 0.3
    draw::vwire m3 [trimx $b] -0.7 $trimy 0.3
    draw::via2 [trimx $b] -0.7
    draw::pin trim$b m2 [expr {[trimx $b] - 0.15}] -1.0 [expr {[trimx $b] + 0.15}] -0.5

    # complement from the inverter's drains to steer_a's gate, under the row
    set barx [expr {$nx2 + 0.35}]
    draw::hwire m1 [draw::sd $n 1] $barx [draw::midy $n] 0.23
    draw::via via1 $barx [draw::midy $n]
    draw::hwire m1 [draw::sd $p 1] $barx [draw::midy $p] 0.23
    draw::via via1 $barx [draw::midy $p]
    draw::vwire m2 $barx $belowy [draw::midy $p] 0.3
    lassign [draw::pad $a bot 0] agx -
    padout $a bot 0 $belowy
    draw::via via1 $agx $belowy
    draw::hwire m2 $agx $barx $belowy 0.3

    padmetal $a top
    padmetal $s top
    padmetal $p top
}

# load buses and their pins
# load_a runs under the switch row and load_b over it, so that neither bus
# crosses the other's drops: the two nets swing in opposite directions, and
# a femtofarad between them cost the discriminator about 2 ns at slow.
set loadapin [expr {[groupx 3] - 0.35}]
set loadbpin [expr {$loadapin + 2.0}]
draw::hwire m2 $loadapin [expr {[groupx 0] - 0.35}] $loaday 0.3
draw::via2 $loadapin $loaday
draw::hwire m3 [expr {$loadbpin - 0.15}] [expr {[lindex [draw::bbox steer_b0] 2] + 0.35}] $loadby 0.3
draw::vwire m3 $loadapin $loaday $top 0.3
draw::vwire m3 $loadbpin $loadby $top 0.3
draw::pin load_a m3 [expr {$loadapin - 0.15}] [expr {$top - 0.5}] [expr {$loadapin + 0.15}] $top
draw::pin load_b m3 [expr {$loadbpin - 0.15}] [expr {$top - 0.5}] [expr {$loadbpin + 0.15}] $top

# vdd rail on the pfets' top rings
draw::hwire m1 [trunkx r] $arrayright $ptop 0.29
draw::pin vdd m1 40.0 [expr {$ptop - 0.145}] 42.0 [expr {$ptop + 0.145}]

puts "trim_dac outline: [format %.2f $arrayright] x [format %.2f [expr {$top + 1.0}]] um"
draw::finish trim_dac
