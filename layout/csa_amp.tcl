source [file join [file dirname [info script]] draw.tcl]
load csa_amp -force

set nfet sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8

# vias from metal LO up to metal HI
proc stack {x y lo hi} {
    for {set k $lo} {$k < $hi} {incr k} {
        switch $k {
            1 { draw::via via1 $x $y }
            2 { draw::via via2 $x $y }
            3 { draw::via via3 $x $y }
        }
    }
}

# metal1 over all gate pads on one side, reaching X1 and X2
proc strap {name side {x1 ""} {x2 ""}} {
    set pads [draw::gate $name $side]
    set lo [expr {[lindex $pads 0 0] - 0.06}]
    set hi [expr {[lindex $pads end 2] + 0.06}]
    if {$x1 ne "" && $x1 < $lo} { set lo $x1 }
    if {$x2 ne "" && $x2 > $hi} { set hi $x2 }
    set y1 [expr {[lindex $pads 0 1] - 0.03}]
    set y2 [expr {[lindex $pads 0 3] + 0.03}]
    draw::rect m1 $lo $y1 $hi $y2
    return [expr {($y1 + $y2) / 2.0}]
}

# middle of the columns
proc col_y {name} {
    lassign [draw::sdy $name] lo hi
    return [expr {($lo + $hi) / 2.0}]
}

# via1 on column J
proc tap_col {name j y} {
    draw::via via1 [draw::sd $name $j] $y
}

# column J over to the tap ring on side l or r
proc col_to_ring {name j side} {
    lassign [draw::bbox $name] bx1 by1 bx2 by2
    lassign [draw::sdy $name] ylo yhi
    set x [draw::sd $name $j]
    set y [expr {($ylo + $yhi) / 2.0}]
    set xr [expr {$side eq "l" ? $bx1 : $bx2}]
    draw::via mcon $xr $y
    draw::hwire m1 $xr $x $y 0.23
}

# column J up to the top gate pad
proc diode {name j} {
    set x [draw::sd $name $j]
    set pad [lindex [draw::gate $name top] 0]
    set yc [lindex [draw::sdy $name] 1]
    set xin [expr {$x < [lindex $pad 0] ? [lindex $pad 0] : [lindex $pad 2]}]
    draw::rect m1 [expr {min($x - 0.115, $xin)}] [expr {$yc - 0.2}] \
        [expr {max($x + 0.115, $xin)}] [expr {[lindex $pad 3] + 0.03}]
}

# dummy gate onto its source
proc dummy_tie {name} {
    set pad [lindex [draw::gate $name bot] 0]
    set x [draw::sd $name 0]
    set ylo [lindex [draw::sdy $name] 0]
    draw::rect m1 [expr {$x - 0.115}] [expr {[lindex $pad 1] - 0.03}] \
        [expr {[lindex $pad 0] + 0.2}] [expr {$ylo + 0.15}]
}

# tap ring to a rail
proc ring_to_rail {x yring yrail} {
    draw::via mcon $x $yring
    draw::vwire m1 $x $yring $yrail 0.29
}

# ---------------------------------------------------------------------------
# devices

# signal column, right of the 10/10 capacitors' boxes
set xs 11.43

# input device and NMOS cascode, stacked up from in
# The cascode has two fingers, so out sits on its one inner drain column.
draw::device $lvt Xinput $xs 0 w 5 l 0.15 nf 4 guard 1 gtc 0
lassign [draw::bbox Xinput] - - xin_right yin_top
draw::device $lvt Xcasn $xs $yin_top w 5 l 0.5 nf 2 guard 1
lassign [draw::bbox Xcasn] - - - ycasn_top

# PMOS cascode over the NMOS one, both out columns on one line
set yt [expr {$ycasn_top + 2.46}]
draw::device $pfet Xcasp $xs $yt w 8 l 0.5 nf 2 guard 1 grc 0
lassign [draw::bbox Xcasp] - - xa -

# load array, 4 rows of 12 unit cells
# The diode's three units sit in series in the middle of the second row, the
# 25 copies around them and the two units of the half copy in series below
# the diode. Two dummies close every row, and two more fill the top row.
set rows 4
set cols 12
set wc 2.43
set hc 2.66
set diode_row 1
set diode_cols {5 6 7}
set half_row 0
set half_cols {5 6}
set spare {{3 5} {3 6}}
set copy 0
set dummies 0
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        if {$c <= 1 || $c >= $cols - 2 || [list $r $c] in $spare} {
            set name Xload_dummy_[incr dummies]
        } elseif {$r == $diode_row && $c in $diode_cols} {
            set name Xload_diode_[expr {[lsearch $diode_cols $c] + 1}]
        } elseif {$r == $half_row && $c in $half_cols} {
            set name Xload_half_[expr {[lsearch $half_cols $c] + 1}]
        } else {
            set name Xload_[incr copy]
        }
        set cell($r,$c) $name
        draw::device $pfet $name [expr {$xa + $c * $wc}] [expr {$yt + $r * $hc}] w 1 l 1 nf 1 guard 1
    }
}
lassign [draw::bbox $cell(0,[expr {$cols - 1}])] - - xa_right -

# references, common centroid ABCBA with a dummy at each end
# Xref and Xref_load are split into two 2/4 units each, so the three
# references are one unit size around one centroid.
set xr [expr {$xin_right + 1.2}]
set refs {Xref_dummy_1 Xref_load_1 Xref_1 Xref_vcp Xref_2 Xref_load_2 Xref_dummy_2}
set x $xr
foreach name $refs {
    draw::device $nfet $name $x 0 w 2 l 4 nf 1 guard 1
    lassign [draw::bbox $name] - - x yref_top
}

# load bias filter
# The four long filter nfets are stacked on the references in one
# orientation, the load's pair at the bottom.
draw::device $nfet Xfilter_rb $xr $yref_top w 0.5 l 20 nf 1 guard 1 gbc 0
lassign [draw::bbox Xfilter_rb] - - - y
draw::device $nfet Xfilter_ra $xr $y w 0.5 l 20 nf 1 guard 1
lassign [draw::bbox Xfilter_ra] - - - yra_top
draw::device $pfet Xfilter_c $xa_right $yt w 10 l 10 nf 1 guard 1 glc 0
lassign [draw::bbox Xfilter_c] - - xfc_right ycap_top

# vcp replica, a load unit under the two long cascode units
draw::device $pfet Xreplica_load $xfc_right $yt w 1 l 1 nf 1 guard 1 glc 0
lassign [draw::bbox Xreplica_load] - - - y
draw::device $pfet Xreplica_casp_1 $xfc_right $y w 0.42 l 14 nf 1 guard 1 glc 0 gbc 0
lassign [draw::bbox Xreplica_casp_1] - - - y
draw::device $pfet Xreplica_casp_2 $xfc_right $y w 0.42 l 14 nf 1 guard 1 glc 0 gbc 0
lassign [draw::bbox Xreplica_casp_2] - - xright yvd_top

# vcn source and diode
draw::device $pfet Xsrc_vcn $xfc_right $yvd_top w 1 l 5 nf 1 guard 1 glc 0 gbc 0
draw::device $nfet Xvcn_diode [expr {$xr + 24.4}] $yref_top w 0.42 l 19 nf 1 guard 1 gbc 0
lassign [draw::bbox Xsrc_vcn] - - - ysrc_top
if {$ysrc_top > $ycap_top} { error "the vcp replica column is taller than the load capacitor" }

# cascode bias filters, each capacitor beside its cascode
draw::device $nfet Xfilter_vcn $xr $yra_top w 0.5 l 20 nf 1 guard 1
lassign [draw::bbox Xfilter_vcn] - - - y
draw::device $nfet Xfilter_vcp $xr $y w 0.5 l 20 nf 1 guard 1
draw::device $nfet Xcap_vcn 0 0 w 10 l 10 nf 1 guard 1 grc 0
draw::device $pfet Xcap_vcp 0 $yt w 10 l 10 nf 1 guard 1 grc 0

# one well for all the pfets, every body is on vdd
draw::rect nwell -0.3 [expr {$yt - 0.3}] [expr {$xright + 0.3}] [expr {$ycap_top + 0.3}]

# ---------------------------------------------------------------------------
# rails

set vss_y -0.7
set vdd_y [expr {$ycap_top + 0.9}]
draw::hwire m1 0 $xright $vss_y 0.6
draw::hwire m1 0 $xright $vdd_y 0.6
draw::pin vss m1 0 [expr {$vss_y - 0.3}] 1 [expr {$vss_y + 0.3}]
draw::pin vdd m1 0 [expr {$vdd_y - 0.3}] 1 [expr {$vdd_y + 0.3}]

# substrate rings onto vss
foreach x {2.0 6.0 9.5} {
    ring_to_rail $x 0 $vss_y
}
foreach name $refs {
    lassign [draw::bbox $name] bx1 - bx2 -
    ring_to_rail [expr {($bx1 + $bx2) / 2.0}] 0 $vss_y
}

# well rings onto vdd
foreach x [list 2.0 6.0 9.5 [expr {$xa_right + 2.0}] [expr {$xa_right + 6.0}] [expr {$xa_right + 9.5}]] {
    ring_to_rail $x $ycap_top $vdd_y
}

# ---------------------------------------------------------------------------
# in
# The input's short fingers take their gate contacts alternately at the
# top and the bottom, so the two pad rows are joined on metal3.

set xin_via [expr {$xs + 2.65}]
set yg_bot [strap Xinput bot "" [expr {$xin_via + 0.16}]]
set yg_top [strap Xinput top "" [expr {$xin_via + 0.16}]]
set yin_lo 0.15
set yin_hi [expr {$yin_top + 0.18}]
draw::vwire m1 $xin_via $yin_lo $yg_bot 0.32
draw::vwire m1 $xin_via $yg_top $yin_hi 0.32
stack $xin_via $yin_lo 1 3
stack $xin_via $yin_hi 1 3
draw::path m3 0.38 $xin_via $yin_lo $xin_via $yin_hi
draw::vwire m2 $xin_via $yin_lo -1.0 0.3
draw::pin in m2 [expr {$xin_via - 0.15}] -1.0 [expr {$xin_via + 0.15}] -0.5

# input sources onto vss
set ys 1.2
foreach j {0 2 4} { tap_col Xinput $j $ys }
draw::hwire m2 [expr {[draw::sd Xinput 0] - 0.16}] [expr {[draw::sd Xinput 4] + 0.16}] $ys 0.32
foreach j {0 2} {
    draw::vwire m2 [draw::sd Xinput $j] $ys $vss_y 0.3
    draw::via via1 [draw::sd Xinput $j] $vss_y
}

# drain_input
set yd [expr {[lindex [draw::sdy Xinput] 1] - 0.5}]
foreach j {1 3} { tap_col Xinput $j $yd }
draw::hwire m2 [expr {[draw::sd Xinput 1] - 0.16}] [expr {[draw::sd Xinput 3] + 0.16}] $yd 0.32
set ycs [expr {[lindex [draw::sdy Xcasn] 0] + 0.25}]
foreach j {0 2} { tap_col Xcasn $j $ycs }
draw::hwire m2 [expr {[draw::sd Xcasn 0] - 0.16}] [expr {[draw::sd Xcasn 2] + 0.16}] $ycs 0.32
set xdi [expr {([draw::sd Xinput 3] + [draw::sd Xcasn 2]) / 2.0}]
draw::vwire m2 $xdi $yd $ycs 0.3

# out, up both inner columns
set xout [draw::sd Xcasn 1]
lassign [draw::sdy Xcasn] lo hi
foreach y [list [expr {$lo + 1.2}] [expr {($lo + $hi) / 2.0}] [expr {$hi - 0.3}]] {
    tap_col Xcasn 1 $y
}
lassign [draw::sdy Xcasp] lo hi
foreach y [list [expr {$lo + 0.6}] [expr {($lo + $hi) / 2.0}] [expr {$hi - 0.3}]] {
    tap_col Xcasp 1 $y
}
draw::vwire m2 $xout [expr {$ycs + 0.6}] $hi 0.3

# out leaves by the left edge on metal3, between the two bias capacitors,
# which puts the discriminator and Cf's bottom plate on one short run
lassign [draw::bbox Xcap_vcn] - - - ycn_top
set yexit [expr {$ycn_top + 0.45}]
draw::via via2 $xout $yexit
draw::rect m2 [expr {$xout - 0.16}] [expr {$yexit - 0.225}] [expr {$xout + 0.16}] [expr {$yexit + 0.225}]
draw::hwire m3 -0.3 $xout $yexit 0.3
draw::pin out m3 -0.3 [expr {$yexit - 0.15}] 0.2 [expr {$yexit + 0.15}]

# drain_load, over out on metal3
set ydl [expr {$yt + $hc + 1.6}]
foreach j {0 2} { stack [draw::sd Xcasp $j] $ydl 1 3 }
set xdl_left [expr {$xa + 0.5}]
draw::path m3 0.38 [draw::sd Xcasp 0] $ydl $xdl_left $ydl

# ---------------------------------------------------------------------------
# load array wiring

# row straps, vdd below drain_load
set xl [expr {$xa + 0.34}]
set xh [expr {$xa_right - 0.34}]
for {set r 0} {$r < $rows} {incr r} {
    set y0 [expr {$yt + $r * $hc}]
    set yv($r) [expr {$y0 + 1.05}]
    set yl($r) [expr {$y0 + 1.6}]
    draw::hwire m2 $xl $xh $yv($r) 0.2
    draw::hwire m2 $xl $xh $yl($r) 0.2
    for {set c 0} {$c < $cols} {incr c} {
        set name $cell($r,$c)
        if {[string match *dummy* $name]} {
            tap_col $name 0 $yv($r)
            tap_col $name 1 $yv($r)
            dummy_tie $name
        } elseif {$name in {Xload_diode_1 Xload_half_1}} {
            tap_col $name 0 $yv($r)
        } elseif {$name eq "Xload_half_2"} {
            tap_col $name 1 $yl($r)
        } elseif {$name eq "Xload_diode_3"} {
            diode $name 1
        } elseif {$name ne "Xload_diode_2"} {
            tap_col $name 0 $yv($r)
            tap_col $name 1 $yl($r)
        }
    }
}

# diode and half copy units in series, the diode's gates along the top pads
foreach {upper lower} {Xload_diode_1 Xload_diode_2 Xload_diode_2 Xload_diode_3 Xload_half_1 Xload_half_2} {
    draw::hwire m1 [expr {[draw::sd $upper 1] - 0.115}] [expr {[draw::sd $lower 0] + 0.115}] [col_y $upper] 0.23
}
set first [lindex [draw::gate Xload_diode_1 top] 0]
set last [lindex [draw::gate Xload_diode_3 top] 0]
draw::rect m1 [expr {[lindex $first 0] - 0.06}] [expr {[lindex $first 1] - 0.03}] \
    [expr {[lindex $last 2] + 0.06}] [expr {[lindex $last 3] + 0.03}]

# trunks over the end dummies
set xdl_right [expr {$xa_right - 0.5}]
set xvdd_left [expr {$xa + 1.7}]
set xvdd_right [expr {$xa_right - 1.7}]
for {set r 0} {$r < $rows} {incr r} {
    draw::via via2 $xdl_left $yl($r)
    draw::via via2 $xdl_right $yl($r)
    draw::via via2 $xvdd_left $yv($r)
    draw::via via2 $xvdd_right $yv($r)
}
draw::path m3 0.38 $xdl_left $yl(0) $xdl_left $yl([expr {$rows - 1}])
draw::path m3 0.38 $xdl_right $yl(0) $xdl_right $yl([expr {$rows - 1}])
foreach x [list $xvdd_left $xvdd_right] {
    draw::path m3 0.38 $x $yv(0) $x $vdd_y
    stack $x $vdd_y 1 3
}

# vbp along the top pads of each row
for {set r 0} {$r < $rows} {incr r} {
    set run {}
    for {set c 1} {$c < $cols} {incr c} {
        set name $cell($r,$c)
        if {[string match Xload_\[0-9\]* $name] || [string match Xload_half_* $name]} {
            lappend run $name
            continue
        }
        if {[llength $run]} {
            set first [lindex [draw::gate [lindex $run 0] top] 0]
            set last [lindex [draw::gate [lindex $run end] top] 0]
            draw::rect m1 [expr {[lindex $first 0] - 0.06}] [expr {[lindex $first 1] - 0.03}] \
                [expr {[lindex $last 2] + 0.06}] [expr {[lindex $last 3] + 0.03}]
        }
        set run {}
    }
}
# rows joined along two ring lines
set ypad_top [expr {[lindex [draw::gate $cell(0,1) top] 0 1] + 0.085}]
set yvbp [expr {$yt + 0.35}]
set xvbp_a [expr {$xa + 3 * $wc}]
set xvbp_b [expr {$xa + 9 * $wc}]
draw::vwire m1 $xvbp_a $ypad_top [expr {$ypad_top + 3 * $hc}] 0.23
draw::vwire m1 $xvbp_b $yvbp [expr {$ypad_top + 3 * $hc}] 0.23
stack $xvbp_b $yvbp 1 4
set xfc_pad [expr {$xa_right + 2.0}]
draw::path m4 0.38 $xvbp_b $yvbp $xfc_pad $yvbp
stack $xfc_pad $yvbp 1 4
draw::rect m3 [expr {$xfc_pad - 0.3}] [expr {$yvbp - 0.25}] [expr {$xfc_pad + 0.3}] [expr {$yvbp + 0.25}]
set yrb [expr {([lindex [draw::sdy Xfilter_rb] 0] + [lindex [draw::sdy Xfilter_rb] 1]) / 2.0}]
draw::path m3 0.38 $xvbp_b $yvbp $xvbp_b $yrb
stack $xvbp_b $yrb 2 3
draw::hwire m2 $xvbp_b [draw::sd Xfilter_rb 1] $yrb 0.3
tap_col Xfilter_rb 1 $yrb

# ---------------------------------------------------------------------------
# filter gates and filter_mid

set xg [expr {$xr + 10.7}]
foreach name {Xfilter_rb Xfilter_ra Xfilter_vcn Xfilter_vcp} {
    set y [expr {[lindex [draw::gate $name top] 0 1] + 0.085}]
    draw::via via1 $xg $y
}
set yg_low [expr {[lindex [draw::gate Xfilter_rb top] 0 1] + 0.085}]
draw::vwire m2 $xg $yg_low $yv(0) 0.3
tap_col Xfilter_rb 0 [col_y Xfilter_rb]
tap_col Xfilter_ra 0 [col_y Xfilter_ra]
draw::vwire m2 [draw::sd Xfilter_rb 0] [col_y Xfilter_rb] [col_y Xfilter_ra] 0.3

# ---------------------------------------------------------------------------
# reference sources and drains

set yr_s 1.05
set track_vbp_raw 2.55
set track_ibias 2.05
set track_vcp_raw 1.55
foreach name $refs {
    tap_col $name 0 $yr_s
    draw::vwire m2 [draw::sd $name 0] $yr_s $vss_y 0.3
    draw::via via1 [draw::sd $name 0] $vss_y
}
foreach name {Xref_dummy_1 Xref_dummy_2} {
    tap_col $name 1 $yr_s
    draw::vwire m2 [draw::sd $name 1] $yr_s $vss_y 0.3
    draw::via via1 [draw::sd $name 1] $vss_y
    dummy_tie $name
}
foreach name {Xref_load_1 Xref_load_2} { tap_col $name 1 $track_vbp_raw }
foreach name {Xref_1 Xref_2} { tap_col $name 1 $track_ibias }
tap_col Xref_vcp 1 $track_vcp_raw

# bias trunks right of the stack
set t_vbp_raw [expr {$xr + 22.0}]
set t_vcp_raw [expr {$xr + 22.8}]
set t_vcn_raw [expr {$xr + 23.6}]
draw::hwire m2 [expr {[draw::sd Xref_load_1 1] - 0.16}] [expr {[draw::sd Xref_load_2 1] + 0.16}] $track_vbp_raw 0.32
draw::hwire m2 [expr {[draw::sd Xref_1 1] - 0.16}] [expr {[draw::sd Xref_2 1] + 0.16}] $track_ibias 0.32
draw::hwire m2 [expr {[draw::sd Xref_vcp 1] - 0.16}] [expr {$t_vcp_raw + 0.18}] $track_vcp_raw 0.32

# ibias_csa
set yib [strap Xref_load_1 top]
set first [lindex [draw::gate Xref_load_1 top] 0]
set last [lindex [draw::gate Xref_load_2 top] 0]
draw::rect m1 [expr {[lindex $first 0] - 0.06}] [expr {[lindex $first 1] - 0.03}] \
    [expr {[lindex $last 2] + 0.06}] [expr {[lindex $last 3] + 0.03}]
set xib [expr {$xr + 19.0}]
stack $xib $yib 1 3
draw::path m3 0.38 $xib $yib $xib $track_ibias
draw::via via2 $xib $track_ibias
draw::vwire m2 $xib $track_ibias -1.0 0.3
draw::pin ibias_csa m2 [expr {$xib - 0.15}] -1.0 [expr {$xib + 0.15}] -0.5

# vbp_raw
set yra [col_y Xfilter_ra]
set yd_row [expr {$yt + $hc + [lindex [draw::gate $cell(0,1) top] 0 1] - $yt + 0.085}]
draw::via via2 $t_vbp_raw $track_vbp_raw
draw::path m3 0.38 $t_vbp_raw $track_vbp_raw $t_vbp_raw $yd_row
tap_col Xfilter_ra 1 $yra
draw::hwire m2 [draw::sd Xfilter_ra 1] $t_vbp_raw $yra 0.3
draw::via via2 $t_vbp_raw $yra
set xdiode_pad [lindex [draw::pad Xload_diode_2 top 0] 0]
stack $xdiode_pad $yd_row 1 3
draw::path m3 0.38 $xdiode_pad $yd_row $t_vbp_raw $yd_row
draw::via via3 $t_vbp_raw $yd_row
set pad [lindex [draw::gate Xsrc_vcn top] 0]
set xsv [expr {([lindex $pad 0] + [lindex $pad 2]) / 2.0}]
set ysv [expr {[lindex $pad 1] + 0.085}]
draw::path m4 0.38 $t_vbp_raw $yd_row $xsv $yd_row
draw::via via3 $xsv $yd_row
draw::path m3 0.38 $xsv $yd_row $xsv $ysv
stack $xsv $ysv 1 3

# vcp_raw
set yvcp_f [col_y Xfilter_vcp]
set yg2 [expr {$ycasn_top + 1.45}]
draw::via via2 $t_vcp_raw $track_vcp_raw
tap_col Xfilter_vcp 1 $yvcp_f
draw::hwire m2 [draw::sd Xfilter_vcp 1] $t_vcp_raw $yvcp_f 0.3
draw::via via2 $t_vcp_raw $yvcp_f
draw::path m3 0.38 $t_vcp_raw $track_vcp_raw $t_vcp_raw $yg2
# vcp_raw climbs between the vcn source's gate and drain lines, which use m3 too
diode Xreplica_casp_2 1
set pad [lindex [draw::gate Xreplica_casp_2 bot] 0]
set xsd [draw::sd Xsrc_vcn 1]
set xsv [lindex [draw::pad Xsrc_vcn top 0] 0]
set xvd [expr {($xsv + $xsd) / 2.0}]
set yvd [expr {[lindex $pad 1] + 0.085}]
set below [lindex [draw::gate Xreplica_casp_1 top] 0]
draw::rect m1 [expr {$xvd - 0.2}] [expr {[lindex $below 1] + 0.05}] [expr {$xvd + 0.2}] [expr {[lindex $pad 3] - 0.05}]
draw::path m3 0.38 $t_vcp_raw $yg2 $xvd $yg2
draw::path m3 0.38 $xvd $yg2 $xvd $yvd
stack $xvd $yvd 1 3

# vcn_raw
set yvcn_f [col_y Xfilter_vcn]
set yg1 [expr {$ycasn_top + 0.75}]
tap_col Xfilter_vcn 1 $yvcn_f
draw::hwire m2 [draw::sd Xfilter_vcn 1] $t_vcn_raw $yvcn_f 0.3
draw::via via2 $t_vcn_raw $yvcn_f
diode Xvcn_diode 1
set pad [lindex [draw::gate Xvcn_diode top] 0]
set xnd [expr {[lindex $pad 0] + 3.0}]
set ynd [expr {[lindex $pad 1] + 0.085}]
stack $xnd $ynd 1 3
draw::path m3 0.38 $t_vcn_raw $ynd $xnd $ynd
draw::path m3 0.38 $t_vcn_raw $ynd $t_vcn_raw $yg1
set xsd [draw::sd Xsrc_vcn 1]
set ysd [col_y Xsrc_vcn]
draw::path m3 0.38 $t_vcn_raw $yg1 $xsd $yg1
draw::path m3 0.38 $xsd $yg1 $xsd $ysd
stack $xsd $ysd 1 3

# ---------------------------------------------------------------------------
# vcn

set xvcn [expr {$xs + 3.2}]
set yvcn [strap Xcasn top [expr {$xs - 2.2}] [expr {$xvcn + 0.16}]]
set ycap_pad [lindex [draw::gate Xcap_vcn top] 0 1]
draw::vwire m1 [expr {$xs - 2.1}] $ycap_pad $yvcn 0.3
draw::via via1 $xvcn $yvcn
set yf [expr {[lindex [draw::sdy Xfilter_vcn] 0] + 0.25}]
draw::vwire m2 $xvcn $yvcn $yf 0.3
draw::hwire m2 $xvcn [draw::sd Xfilter_vcn 0] $yf 0.3
tap_col Xfilter_vcn 0 $yf

# vcn capacitor plates onto vss
foreach j {0 1} {
    set x [draw::sd Xcap_vcn $j]
    set y [expr {[lindex [draw::sdy Xcap_vcn] 0] + 0.3}]
    tap_col Xcap_vcn $j $y
    draw::vwire m2 $x $y $vss_y 0.3
    draw::via via1 $x $vss_y
}

# ---------------------------------------------------------------------------
# vcp

set ycp_pad [strap Xcasp bot [expr {$xs - 1.0}] ""]
set xvcp [expr {$xs + 0.7}]
set yvcp_gap [expr {$ycasn_top + 1.1}]
draw::via via1 $xvcp $ycp_pad
draw::vwire m2 $xvcp $ycp_pad $yvcp_gap 0.3
draw::via via2 $xvcp $yvcp_gap
set xvcp_down [expr {$xs + 3.75}]
draw::path m3 0.38 $xvcp $yvcp_gap $xvcp_down $yvcp_gap
draw::via via2 $xvcp_down $yvcp_gap
set yf [expr {[lindex [draw::sdy Xfilter_vcp] 0] + 0.25}]
draw::vwire m2 $xvcp_down $yvcp_gap $yf 0.3
draw::hwire m2 $xvcp_down [draw::sd Xfilter_vcp 0] $yf 0.3
tap_col Xfilter_vcp 0 $yf

# vcp capacitor plates onto vdd
foreach j {0 1} {
    set x [draw::sd Xcap_vcp $j]
    set y [expr {[lindex [draw::sdy Xcap_vcp] 1] - 0.3}]
    tap_col Xcap_vcp $j $y
    draw::vwire m2 $x $y $vdd_y 0.3
    draw::via via1 $x $vdd_y
}

# small bias sources onto their rings
# They carry 0.1 uA at most, so the tap rings serve as their supply.
col_to_ring Xvcn_diode 0 l
col_to_ring Xreplica_load 0 l

# replica stack, drain to source
foreach {upper lower} {Xreplica_load Xreplica_casp_1 Xreplica_casp_1 Xreplica_casp_2} {
    set x1 [draw::sd $upper 1]
    set x2 [draw::sd $lower 0]
    set y1 [col_y $upper]
    set y2 [col_y $lower]
    tap_col $upper 1 $y1
    tap_col $lower 0 $y2
    draw::path m2 0.3 $x1 $y1 $x1 $y2 $x2 $y2
}

# replica load gate onto vbp
set pad [lindex [draw::gate Xreplica_load bot] 0]
set xrp [lindex [draw::pad Xreplica_load bot 0] 0]
set yrp [expr {[lindex $pad 1] + 0.085}]
draw::path m4 0.38 $xfc_pad $yvbp $xrp $yvbp
if {abs($yrp - $yvbp) > 0.01} { draw::path m4 0.38 $xrp $yvbp $xrp $yrp }
stack $xrp $yrp 1 4
draw::rect m3 [expr {$xrp - 0.3}] [expr {$yrp - 0.25}] [expr {$xrp + 0.3}] [expr {$yrp + 0.25}]
col_to_ring Xsrc_vcn 0 l

# load bias capacitor plates onto vdd
foreach j {0 1} {
    set x [draw::sd Xfilter_c $j]
    set y [expr {[lindex [draw::sdy Xfilter_c] 1] - 0.3}]
    tap_col Xfilter_c $j $y
    draw::vwire m2 $x $y $vdd_y 0.3
    draw::via via1 $x $vdd_y
}

draw::finish csa_amp
