# Helpers shared by the block scripts: kit devices placed by their own
# generators, their contacts read back, and plain rectangles, vias and ports.
# Lengths are in um; magscale 1 2 makes one internal unit 0.005 um.

namespace eval draw {
    variable dev
    array set dev {}
}

# Read the contacts (viali, and a MIM's mimcapcontact and via3) and the
# FIXED_BBOX of a generated device cell, from the .mag that Magic writes for
# it in the build folder. Returns a dict of layer to rectangles, and fbb.
proc draw::read_cell {def} {
    writeall force $def
    set f [open $def.mag r]
    set layer ""
    set found [dict create viali {} mimcapcontact {} via3 {} fbb {}]
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[dict exists $found $layer] && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend found $layer [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict set found fbb [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
        }
    }
    close $f
    return $found
}

# Place device TYPE (for example sky130_fd_pr__nfet_01v8) as instance NAME with
# the lower left corner of its generator's bounding box (the centre line of
# its guard ring) at X Y. ARGS are the generator's parameters; w is the width
# of one finger. The terminals are then read with draw::sd, draw::gate and
# draw::bbox.
proc draw::device {type name x y args} {
    variable dev
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set def [instance list celldef]
    set found [read_cell $def]
    lassign [dict get $found fbb] bx1 by1 bx2 by2
    set cx [expr {$x - $bx1}]
    set cy [expr {$y - $by1}]
    set p [dict create {*}$args]
    set w [dict get $p w]

    # MIM plates: the top plate's contact, and the bottom plate's via3 column
    set dev($name,plate_top) {}
    set dev($name,plate_bottom) {}
    foreach r [dict get $found mimcapcontact] {
        lassign $r x1 y1 x2 y2
        lappend dev($name,plate_top) [list [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x2}] [expr {$cy + $y2}]]
    }
    foreach r [dict get $found via3] {
        lassign $r x1 y1 x2 y2
        lappend dev($name,plate_bottom) [list [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x2}] [expr {$cy + $y2}]]
    }

    set cols {}
    set tops {}
    set bots {}
    foreach r [dict get $found viali] {
        lassign $r x1 y1 x2 y2
        set mx [expr {($x1 + $x2) / 2.0}]
        set my [expr {($y1 + $y2) / 2.0}]
        if {$mx < $bx1 + 0.2 || $mx > $bx2 - 0.2 || $my < $by1 + 0.2 || $my > $by2 - 0.2} {
            # the guard ring's contacts
            continue
        }
        if {$y1 >= -$w/2.0 - 0.001 && $y2 <= $w/2.0 + 0.001} {
            # a source or drain contact column
            lappend cols [list [expr {$cx + ($x1 + $x2) / 2.0}] [expr {$cy + $y1}] [expr {$cy + $y2}]]
        } else {
            # a gate contact, above or below the channel
            set g [list [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x2}] [expr {$cy + $y2}]]
            if {$my > 0} { lappend tops $g } else { lappend bots $g }
        }
    }
    set dev($name,cols) [lsort -real -index 0 $cols]
    set dev($name,top) [lsort -real -index 0 $tops]
    set dev($name,bot) [lsort -real -index 0 $bots]
    set dev($name,bbox) [list [expr {$cx + $bx1}] [expr {$cy + $by1}] [expr {$cx + $bx2}] [expr {$cy + $by2}]]
    set dev($name,center) [list $cx $cy]
    set dev($name,w) $w
}

# centre x of source/drain column J (0 at the left) of device NAME
proc draw::sd {name j} {
    variable dev
    return [lindex $dev($name,cols) $j 0]
}
# number of source/drain columns
proc draw::ncols {name} {
    variable dev
    return [llength $dev($name,cols)]
}
# y range of the source/drain metal of NAME: {ylo yhi}
proc draw::sdy {name} {
    variable dev
    lassign $dev($name,center) cx cy
    set w $dev($name,w)
    return [list [expr {$cy - $w/2.0}] [expr {$cy + $w/2.0}]]
}
# gate contact pads on SIDE (top or bot) of NAME: list of {x1 y1 x2 y2}
proc draw::gate {name side} {
    variable dev
    return $dev($name,$side)
}
# bounding box of NAME's generator cell (the guard ring's centre line)
proc draw::bbox {name} {
    variable dev
    return $dev($name,bbox)
}
# a MIM's top plate contact and bottom plate via3 column: {x1 y1 x2 y2}
proc draw::plate {name which} {
    variable dev
    return [lindex $dev($name,plate_$which) 0]
}
proc draw::center {name} {
    variable dev
    return $dev($name,center)
}

# a rectangle of LAYER
proc draw::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# a horizontal wire of LAYER from x1 to x2 centred on y, width W
proc draw::hwire {layer x1 x2 y w} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}]
}
# a vertical wire of LAYER from y1 to y2 centred on x, width W
proc draw::vwire {layer x y1 y2 w} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2
}
# a Manhattan path of LAYER and width W through the points x1 y1 x2 y2 ...,
# each segment carried half a width past its ends so that corners are whole
proc draw::path {layer w args} {
    set h [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# a via of TYPE (mcon via1 via2 via3) centred on x y, its drawn square
# plus the metal around it
proc draw::via {type x y} {
    switch $type {
        mcon { set s 0.17; set lo li; set hi m1; set e 0.06 }
        via1 { set s 0.26; set lo m1; set hi m2; set e 0.03 }
        via2 { set s 0.28; set lo m2; set hi m3; set e 0.05 }
        via3 { set s 0.32; set lo m3; set hi m4; set e 0.06 }
    }
    set h [expr {$s / 2.0}]
    rect $lo [expr {$x - $h - $e}] [expr {$y - $h - $e}] [expr {$x + $h + $e}] [expr {$y + $h + $e}]
    rect $hi [expr {$x - $h - $e}] [expr {$y - $h - $e}] [expr {$x + $h + $e}] [expr {$y + $h + $e}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# a port: LAYER painted over the rectangle, labelled NAME and made a port
proc draw::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# shared by the discriminator and the trim DAC

# centre of gate pad K of NAME on SIDE
proc draw::pad {name side k} {
    lassign [lindex [draw::gate $name $side] $k] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# via2 with the wider metal that its enclosure rules ask for
proc draw::via2 {x y} {
    draw::via via2 $x $y
    draw::rect m2 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
    draw::rect m3 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
}

# metal1 up to metal3 at x y
proc draw::stack {x y} {
    draw::via via1 $x $y
    draw::via2 $x $y
}

# mid-height of NAME's diffusion
proc draw::midy {name} {
    lassign [draw::sdy $name] y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# column J of NAME to a contact on the ring line at x RING
proc draw::toring {name j ring} {
    set x [draw::sd $name $j]
    set y [draw::midy $name]
    lassign [draw::sdy $name] sy1 sy2
    draw::via mcon $ring $y
    if {$x > $ring} {
        draw::rect m1 [expr {$ring - 0.145}] $sy1 [expr {$x + 0.115}] $sy2
    } else {
        draw::rect m1 [expr {$x - 0.115}] $sy1 [expr {$ring + 0.145}] $sy2
    }
}

# local interconnect between two ring lines
proc draw::lijoin {x1 y1 x2 y2} {
    draw::rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}

# write the block as ../CELL.gds, beside the block's own run folder
proc draw::finish {cell} {
    select top cell
    gds write ../$cell.gds
    quit -noprompt
}
