# HELPERS
# Coordinates are in um, snapped to the 5 nm grid. The core's axis is x = 0: the p side
# of every pair lies at x < 0 and its mirror image carries the n side.
proc um {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

proc r {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc rm {layer x0 y0 x1 y1} {
    r $layer $x0 $y0 $x1 $y1
    r $layer [expr {-$x0}] $y0 [expr {-$x1}] $y1
}

# a via with its two metals, at least the kit's minimum size
array set via_rule {
    mcon {0.17 li 0 m1 0.06}
    via1 {0.26 m1 0.03 m2 0.03}
    via2 {0.28 m2 0.045 m3 0.025}
    via3 {0.32 m3 0.03 m4 0.005}
}
proc via {kind x0 y0 x1 y1} {
    lassign $::via_rule($kind) size lower lower_grow upper upper_grow
    if {abs($x1 - $x0) < $size} {
        set xm [expr {($x0 + $x1) / 2.0}]
        set x0 [expr {$xm - $size / 2.0}]
        set x1 [expr {$xm + $size / 2.0}]
    }
    if {abs($y1 - $y0) < $size} {
        set ym [expr {($y0 + $y1) / 2.0}]
        set y0 [expr {$ym - $size / 2.0}]
        set y1 [expr {$ym + $size / 2.0}]
    }
    set xl [expr {min($x0, $x1)}]
    set xh [expr {max($x0, $x1)}]
    set yl [expr {min($y0, $y1)}]
    set yh [expr {max($y0, $y1)}]
    r $lower [expr {$xl - $lower_grow}] [expr {$yl - $lower_grow}] [expr {$xh + $lower_grow}] [expr {$yh + $lower_grow}]
    r $upper [expr {$xl - $upper_grow}] [expr {$yl - $upper_grow}] [expr {$xh + $upper_grow}] [expr {$yh + $upper_grow}]
    r $kind $xl $yl $xh $yh
}

proc viam {kind x0 y0 x1 y1} {
    via $kind $x0 $y0 $x1 $y1
    via $kind [expr {-$x0}] $y0 [expr {-$x1}] $y1
}

# via1 at (x, y) and via2 beside it towards dir (1 or -1), from metal1 up to metal3
proc stack13 {x y dir} {
    via via1 $x $y $x $y
    r m2 [expr {$x - $dir * 0.2}] [expr {$y - 0.2}] [expr {$x + $dir * 0.63}] [expr {$y + 0.2}]
    via via2 [expr {$x + $dir * 0.43}] $y [expr {$x + $dir * 0.43}] $y
}

proc device {name generator params} {
    load $name
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
}

# bounding box of one layer of a drawn device, in um; leaves rf_core open for editing
proc extent {name layer} {
    load $name
    select top cell
    select area $layer
    set bbox {}
    foreach v [select bbox] {
        lappend bbox [expr {$v * 0.005}]
    }
    select clear
    load rf_core
    return $bbox
}

proc place {name x y {orient 0}} {
    getcell $name $orient child 0 0 parent [um $x] [um $y]
}

# Places a MIM cell turned so that its bottom-plate contact faces away from the axis, with
# the capacitor's inner edge at x_in and its top or bottom edge (side) at y_edge, and a mirror
# image on the other side. Gives the left copy's capacitor box and contact box.
proc mim_pair {name x_in side y_edge {single 0}} {
    lassign [extent $name mimcap] mx0 my0 mx1 my1
    lassign [extent $name via3] sx0 sy0 sx1 sy1
    set px [expr {$x_in + $mx0}]
    if {$side eq "bottom"} {
        set py [expr {$y_edge - $my0}]
    } else {
        set py [expr {$y_edge - $my1}]
    }
    place $name $px $py h
    if {!$single} {
        place $name [expr {-$px}] $py
    }
    return [list [expr {$px - $mx1}] [expr {$py + $my0}] [expr {$px - $mx0}] [expr {$py + $my1}] \
                 [expr {$px - $sx1}] [expr {$py + $sy0}] [expr {$px - $sx0}] [expr {$py + $sy1}]]
}

proc pin {name layer x0 y0 x1 y1} {
    r $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# An nfet of several equal rows sharing guard rings, centred at xc with its first row at y0.
# Drains take the even stripes and sources the odd ones; drain rails face the gaps after even
# rows and source rails the others, so neighbouring rows share a plate. The drain strap runs
# at distance reach from the centre on side d_dir (-1 left, 1 right), the source strap on the
# other side, and the gate bars meet on the ring side gate_dir. Gives the strap and gate x and
# the y extent.
proc device_rows {name w nf rows xc y0 d_dir gate_dir reach} {
    lassign [extent $name psubdiffcont] rx0 ry0 rx ry
    set rx [expr {$rx - 0.085}]
    set ry [expr {$ry - 0.085}]
    set pitch_y [expr {2 * $ry}]
    set h [expr {$w / 2.0}]
    set g [expr {$w < 1.6 ? 0.09 : 0.15}]
    set xl [expr {$xc - $nf * $::pitch / 2.0}]
    set xr [expr {$xc + $nf * $::pitch / 2.0}]
    set xd [expr {$xc + $d_dir * $reach}]
    set xs [expr {$xc - $d_dir * $reach}]
    set xg [expr {$xc + $gate_dir * $rx}]
    for {set j 0} {$j < $rows} {incr j} {
        set y [expr {$y0 + $j * $pitch_y}]
        place $name $xc $y
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$xl + $k * $::pitch}]
            if {($k % 2 == 0) == ($j % 2 == 0)} {
                via via1 [expr {$x - 0.13}] [expr {$y + $g + 0.03}] [expr {$x + 0.13}] [expr {$y + $h - 0.1}]
            } else {
                via via1 [expr {$x - 0.13}] [expr {$y - $h + 0.1}] [expr {$x + 0.13}] [expr {$y - $g - 0.03}]
            }
        }
        foreach {top y_edge} [list 1 [expr {$y + $h - 0.07}] 0 [expr {$y - $h + 0.07}]] {
            set drain [expr {$top == ($j % 2 == 0)}]
            set x_strap [expr {$drain ? $xd : $xs}]
            set x_far [expr {$x_strap < $xc ? $xr + 0.16 : $xl - 0.16}]
            set y_in [expr {$top ? $y + $g : $y - $g}]
            r m2 $x_strap $y_in $x_far $y_edge
        }
        set x_end [expr {$gate_dir > 0 ? $xl + 0.05 : $xr - 0.05}]
        r m1 $xg [expr {$y + $h + 0.16}] $x_end [expr {$y + $h + 0.45}]
        r m1 $xg [expr {$y - $h - 0.45}] $x_end [expr {$y - $h - 0.16}]
    }
    set y1 [expr {$y0 + ($rows - 1) * $pitch_y}]
    for {set j 0} {$j < $rows - 1} {incr j} {
        set y [expr {$y0 + $j * $pitch_y}]
        set x_strap [expr {$j % 2 == 0 ? $xd : $xs}]
        set x_far [expr {$x_strap < $xc ? $xr + 0.16 : $xl - 0.16}]
        r m2 $x_strap [expr {$y + $g}] $x_far [expr {$y + $pitch_y - $g}]
    }
    r m2 [expr {$xd - 0.2}] [expr {$y0 - $h + 0.07}] [expr {$xd + 0.2}] [expr {$y1 + $h - 0.07}]
    r m2 [expr {$xs - 0.2}] [expr {$y0 - $h + 0.07}] [expr {$xs + 0.2}] [expr {$y1 + $h - 0.07}]
    r m1 [expr {$xg - 0.2}] [expr {$y0 - $h - 0.45}] [expr {$xg + 0.2}] [expr {$y1 + $h + 0.45}]
    return [list $xd $xs $xg [expr {$y0 - $ry}] [expr {$y1 + $ry}]]
}

# DEVICES
set pitch 0.48                        ;# finger pitch of the generator at L = 0.15
set lna_w 2                           ;# finger width of the pair and cascodes
set lna_nf 45                         ;# fingers per column, two columns a device
device lna_unit sky130_fd_pr__nfet_01v8 [list w $lna_w l 0.15 nf $lna_nf]
set ring [extent lna_unit psubdiffcont]
set lna_rx [expr {[lindex $ring 2] - 0.085}]    ;# guard ring centre lines
set lna_ry [expr {[lindex $ring 3] - 0.085}]

set cex_size 9.5                      ;# Cex, gate to source
set tune_size 12                      ;# output tuning
set dec_size 15.5                     ;# cascode gate decoupling
device lna_cex sky130_fd_pr__cap_mim_m3_1 [list w $cex_size l $cex_size]
device lna_tune sky130_fd_pr__cap_mim_m3_1 [list w $tune_size l $tune_size]
device lna_dec sky130_fd_pr__cap_mim_m3_1 [list w $dec_size l $dec_size]
device lna_inv_p sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 nf 1}
device lna_cas_p sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1}
device lna_pull_n sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1}

set sw_w 5                            ;# finger width of the mixer switches
set sw_nf 8
set mix_cap 30                        ;# three coupling capacitors a side
device mixer_switch sky130_fd_pr__nfet_01v8 [list w $sw_w l 0.15 nf $sw_nf]
device mixer_cap sky130_fd_pr__cap_mim_m3_1 [list w $mix_cap l $mix_cap ny 3]
set ring [extent mixer_switch psubdiffcont]
set sw_rx [expr {[lindex $ring 2] - 0.085}]
set sw_ry [expr {[lindex $ring 3] - 0.085}]

load rf_core

# LNA
# Columns p n | p n across the axis, input row at y = 0 and cascode row above it,
# guard rings shared between neighbours. The n columns are mirror images of the p ones.
set col [expr {2 * $lna_rx}]
set row [expr {2 * $lna_ry}]
set half [expr {$lna_nf * $pitch / 2.0}]
set outer [expr {-1.5 * $col}]
set inner [expr {-0.5 * $col}]

foreach xc [list $outer $inner] {
    place lna_unit $xc 0
    place lna_unit [expr {-$xc}] 0 h
    place lna_unit $xc $row
    place lna_unit [expr {-$xc}] $row h

    # drains take the even stripes counted from the outside
    for {set k 0} {$k <= $lna_nf} {incr k} {
        set x [expr {$xc - $half + $k * $pitch}]
        if {$k % 2 == 0} {
            viam via1 [expr {$x - 0.13}] 0.2 [expr {$x + 0.13}] 0.86
            viam via1 [expr {$x - 0.13}] [expr {$row + 0.2}] [expr {$x + 0.13}] [expr {$row + 0.86}]
        } else {
            viam via1 [expr {$x - 0.13}] -0.86 [expr {$x + 0.13}] -0.2
            viam via1 [expr {$x - 0.13}] [expr {$row - 0.86}] [expr {$x + 0.13}] [expr {$row - 0.2}]
        }
    }

    # source rail, mid plate, output rail
    set x0 [expr {$xc - $half - 0.2}]
    set x1 [expr {$xc + $half + 0.2}]
    rm m2 $x0 -0.95 $x1 -0.15
    rm m2 $x0 0.15 $x1 [expr {$row - 0.15}]
    rm m2 $x0 [expr {$row + 0.15}] $x1 [expr {$row + 0.95}]

    # input gate bars, joined on the column's outer side
    set side [expr {$xc - $lna_rx}]
    rm m1 [expr {$side - 0.2}] 1.16 [expr {$xc + $half - 0.05}] 1.45
    rm m1 [expr {$side - 0.2}] -1.45 [expr {$xc + $half - 0.05}] -1.16
}

# cascode gate bars, continuous, joined at both ends
set edge [expr {-2 * $col}]
r m1 [expr {$edge - 0.2}] [expr {$row - 1.45}] [expr {-$edge + 0.2}] [expr {$row - 1.16}]
r m1 [expr {$edge - 0.2}] [expr {$row + 1.16}] [expr {-$edge + 0.2}] [expr {$row + 1.45}]
rm m1 [expr {$edge - 0.2}] [expr {$row - 1.45}] [expr {$edge + 0.2}] [expr {$row + 1.45}]

# guard rings to vss on the axis, where no gate wiring runs
via mcon -0.085 -1.3 0.085 1.3

# ROUTING TRACKS BELOW AND ABOVE THE LNA
# Each pair changes tracks at the axis: the p net runs on the upper track on the left and the
# lower one on the right, the n net the other way round, bridged over the p net on metal4.
set gate_tracks {-3.0 -2.5 -3.9 -3.4}
set source_tracks {-5.2 -4.3 -6.5 -5.6}
set out_tracks {6.1 6.7 7.2 7.8}
set lna_left [expr {$edge - 2.0}]

proc pair_tracks {tracks left p_ends n_ends} {
    lassign $tracks a0 a1 b0 b1
    set hw [expr {($a1 - $a0) / 2.0}]
    # p: upper track on the left, lower on the right
    r m3 $left $a0 $hw $a1
    r m3 [expr {-$hw}] [expr {min($a0, $b0)}] $hw [expr {max($a1, $b1)}]
    r m3 [expr {-$hw}] $b0 [lindex $p_ends 1] $b1
    # n: lower track on the left, upper on the right, metal4 over the p jog
    set gap [expr {$hw + 0.6}]
    r m3 [lindex $n_ends 0] $b0 [expr {-$gap}] $b1
    r m3 $gap $a0 [expr {-$left}] $a1
    set xv [expr {$gap + 0.2}]
    via via3 [expr {-$xv - 0.16}] $b0 [expr {-$xv + 0.16}] $b1
    via via3 [expr {$xv - 0.16}] $a0 [expr {$xv + 0.16}] $a1
    r m4 [expr {-$xv - 0.165}] [expr {($b0 + $b1) / 2.0 - 0.165}] [expr {$xv + 0.165}] [expr {($b0 + $b1) / 2.0 + 0.165}]
    r m4 [expr {$xv - 0.165}] [expr {($b0 + $b1) / 2.0 - 0.165}] [expr {$xv + 0.165}] [expr {($a0 + $a1) / 2.0}]
}

pair_tracks $gate_tracks $lna_left [list $lna_left [expr {-$inner + $lna_rx + 0.6}]] \
    [list [expr {$inner - $lna_rx - 0.6}] 0]
pair_tracks $source_tracks $lna_left [list $lna_left [expr {-$inner + 0.6}]] \
    [list [expr {$inner - 0.6}] 0]
pair_tracks $out_tracks $lna_left [list $lna_left [expr {-$inner + 0.6}]] \
    [list [expr {$inner - 0.6}] 0]

# The two columns of each device meet again at the mid node, on metal3 over the mid plates.
set mid_tracks {1.9 2.7 0.6 1.4}
pair_tracks $mid_tracks [expr {$outer - 1.0}] [list 0 [expr {-$inner + 1.0}]] \
    [list [expr {$inner - 1.0}] 0]
foreach {xc track} [list $outer [lindex $mid_tracks 0] $inner [lindex $mid_tracks 2]] {
    set ym [expr {$track + 0.4}]
    viam via2 [expr {$xc - 0.5}] [expr {$ym - 0.2}] [expr {$xc + 0.5}] [expr {$ym + 0.2}]
}

# gate drops: outer columns to the upper track, inner ones to the lower track
foreach {xc track} [list $outer [lindex $gate_tracks 0] $inner [lindex $gate_tracks 2]] {
    set side [expr {$xc - $lna_rx}]
    set yt [expr {$track + 0.25}]
    rm m1 [expr {$side - 0.2}] [expr {$yt - 0.2}] [expr {$side + 0.2}] 1.45
    stack13 $side $yt 1
    stack13 [expr {-$side}] $yt -1
}

# source and output straps
foreach {xc strack otrack} [list $outer [lindex $source_tracks 0] [lindex $out_tracks 0] \
                                 $inner [lindex $source_tracks 2] [lindex $out_tracks 2]] {
    set y_src [expr {$strack + 0.45}]
    rm m2 [expr {$xc - 0.5}] [expr {$y_src - 0.3}] [expr {$xc + 0.5}] -0.5
    viam via2 [expr {$xc - 0.4}] [expr {$y_src - 0.2}] [expr {$xc + 0.4}] [expr {$y_src + 0.2}]
    set yo [expr {$otrack + 0.3}]
    rm m2 [expr {$xc - 0.5}] [expr {$row + 0.5}] [expr {$xc + 0.5}] [expr {$yo + 0.2}]
    viam via2 [expr {$xc - 0.4}] [expr {$yo - 0.15}] [expr {$xc + 0.4}] [expr {$yo + 0.15}]
}

# LNA CAPACITORS
# Cex below the tracks, the tuning capacitors above them, both with the bottom-plate
# contact on the outer side. Each is anchored at its inner and track-side edges, so a
# new size grows away from the devices.
lassign [mim_pair lna_cex [expr {$inner - 2.5}] top -8.0] cx0 cy0 cx1 cy1 csx0 csy0 csx1 csy1
rm m3 [expr {$cx1 - 4.0}] [lindex $source_tracks 0] [expr {$cx1 - 2.0}] [expr {$cy1 + 0.2}]
set xg [expr {$cx0 + 0.5}]
viam via3 [expr {$xg - 0.16}] [lindex $gate_tracks 0] [expr {$xg + 0.16}] [lindex $gate_tracks 1]
rm m4 [expr {$xg - 0.2}] [expr {$cy1 - 1.0}] [expr {$xg + 0.2}] [expr {[lindex $gate_tracks 1] - 0.08}]

lassign [mim_pair lna_tune -2.0 bottom 10.0] tx0 ty0 tx1 ty1 tsx0 tsy0 tsx1 tsy1
set xo [expr {$tx0 + 2.0}]
viam via3 [expr {$xo - 0.16}] [lindex $out_tracks 0] [expr {$xo + 0.16}] [lindex $out_tracks 1]
rm m4 [expr {$xo - 0.2}] [expr {[lindex $out_tracks 0] + 0.08}] [expr {$xo + 0.2}] [expr {$ty0 + 1.0}]

# tuning capacitor bottom plates to the cascode guard ring
set xv [expr {-2.0 - $tune_size / 2.0}]
set yr [expr {$row + $lna_ry}]
viam mcon [expr {$xv - 0.085}] [expr {$yr - 0.085}] [expr {$xv + 0.085}] [expr {$yr + 0.085}]
rm m1 [expr {$xv - 0.15}] [expr {$yr - 0.15}] [expr {$xv + 0.6}] [expr {$yr + 0.15}]
viam via1 [expr {$xv + 0.44}] $yr [expr {$xv + 0.44}] $yr
rm m2 [expr {$xv + 0.28}] [expr {$yr - 0.16}] [expr {$xv + 0.6}] [expr {$ty0 - 0.7}]
rm m3 [expr {$xv + 0.2}] [expr {$ty0 - 1.1}] [expr {$xv + 0.8}] [expr {$ty0 - 0.1}]
viam via2 [expr {$xv + 0.3}] [expr {$ty0 - 1.0}] [expr {$xv + 0.58}] [expr {$ty0 - 0.72}]

# LNA ENABLE
# en inverter and the cascode gate switch, left of the array
set ex [expr {$lna_left - 10.0}]
set ey 0.0
set ep [expr {$ey + 3.8}]
place lna_pull_n $ex $ey
place lna_pull_n [expr {$ex + 4}] $ey
place lna_inv_p $ex $ep
place lna_cas_p [expr {$ex + 4}] $ep

# en and en_b gate columns
foreach x [list $ex [expr {$ex + 4}]] {
    r m1 [expr {$x - 0.145}] [expr {$ey + 0.37}] [expr {$x + 0.145}] [expr {$ep - 0.705}]
}
r m1 [expr {$ex - 1.75}] [expr {$ey + 1.55}] $ex [expr {$ey + 1.85}]
via via1 [expr {$ex - 0.22}] $ey [expr {$ex - 0.22}] $ey
via via1 [expr {$ex - 0.22}] $ep [expr {$ex - 0.22}] $ep
r m2 [expr {$ex - 0.38}] [expr {$ey - 0.16}] [expr {$ex - 0.06}] [expr {$ep + 0.16}]
r m2 [expr {$ex - 0.38}] [expr {$ey + 1.55}] [expr {$ex + 3.76}] [expr {$ey + 1.85}]
via via1 [expr {$ex + 3.6}] [expr {$ey + 1.7}] [expr {$ex + 3.6}] [expr {$ey + 1.7}]
r m1 [expr {$ex + 3.44}] [expr {$ey + 1.54}] [expr {$ex + 4.145}] [expr {$ey + 1.86}]

# the gate contacts on the unused side are widened to the minimum metal1 area
r m1 [expr {$ex - 0.3}] [expr {$ep + 0.625}] [expr {$ex + 0.3}] [expr {$ep + 0.855}]
r m1 [expr {$ex + 3.7}] [expr {$ep + 0.705}] [expr {$ex + 4.3}] [expr {$ep + 0.935}]
foreach x [list $ex [expr {$ex + 4}]] {
    r m1 [expr {$x - 0.3}] [expr {$ey - 0.6}] [expr {$x + 0.3}] [expr {$ey - 0.37}]
}

# cascode gate: drains of the switch pair, to the array and the decoupling capacitor
foreach y [list $ey $ep] {
    r m1 [expr {$ex + 4.105}] [expr {$y - 0.15}] [expr {$ex + 4.81}] [expr {$y + 0.15}]
    via via1 [expr {$ex + 4.65}] $y [expr {$ex + 4.65}] $y
}
set yc [expr {$row + 1.3}]
r m2 [expr {$ex + 4.49}] [expr {$ey - 0.16}] [expr {$ex + 4.81}] 6.2
r m2 [expr {$ex + 4.49}] [expr {$yc - 0.15}] [expr {$edge + 0.16}] [expr {$yc + 0.15}]
via via1 $edge $yc $edge $yc
via via2 [expr {$ex + 4.65}] 5.9 [expr {$ex + 4.65}] 5.9
r m3 [expr {$ex + 4.49}] 5.7 [expr {$ex + 5.3}] 6.1
via via3 [expr {$ex + 5.1}] 5.9 [expr {$ex + 5.1}] 5.9
lassign [mim_pair lna_dec [expr {$ex + 6.0}] bottom 8.0 1] dx0 dy0 dx1 dy1 dsx0 dsy0 dsx1 dsy1
r m4 [expr {$ex + 4.9}] 5.7 [expr {$ex + 5.3}] [expr {$dy0 + 1.0}]

# vcas to the switch's source, vdd to the n-well rings and the inverter's source
via via1 [expr {$ex + 3.78}] $ep [expr {$ex + 3.78}] $ep
r m2 [expr {$ex + 3.2}] [expr {$ep - 0.16}] [expr {$ex + 3.94}] [expr {$ep + 0.16}]
via via2 [expr {$ex + 3.35}] $ep [expr {$ex + 3.35}] $ep
r m1 [expr {$ex + 0.105}] [expr {$ep - 0.15}] [expr {$ex + 0.875}] [expr {$ep + 0.15}]
via mcon [expr {$ex + 0.705}] [expr {$ep - 0.25}] [expr {$ex + 0.875}] [expr {$ep + 0.25}]
via mcon [expr {$ex - 0.3}] [expr {$ep + 1.165}] [expr {$ex + 0.3}] [expr {$ep + 1.335}]
via mcon [expr {$ex + 3.7}] [expr {$ep + 1.245}] [expr {$ex + 4.3}] [expr {$ep + 1.415}]
r m1 [expr {$ex - 6.0}] [expr {$ep + 1.11}] [expr {$ex + 4.36}] [expr {$ep + 1.47}]

# vss to the pull-down sources, their guard rings and the decoupling capacitor
r m1 [expr {$ex + 0.105}] [expr {$ey - 0.15}] [expr {$ex + 0.875}] [expr {$ey + 0.15}]
via mcon [expr {$ex + 0.705}] [expr {$ey - 0.25}] [expr {$ex + 0.875}] [expr {$ey + 0.25}]
r m1 [expr {$ex + 3.125}] [expr {$ey - 0.15}] [expr {$ex + 3.895}] [expr {$ey + 0.15}]
via mcon [expr {$ex + 3.125}] [expr {$ey - 0.25}] [expr {$ex + 3.295}] [expr {$ey + 0.25}]
via mcon [expr {$ex - 0.3}] [expr {$ey - 1.08}] [expr {$ex + 0.3}] [expr {$ey - 0.91}]
r m1 [expr {$ex - 0.36}] [expr {$ey - 1.14}] [expr {$ex + 0.36}] [expr {$ey - 0.85}]
via via1 [expr {$ex + 0.0}] [expr {$ey - 1.0}] [expr {$ex + 0.0}] [expr {$ey - 1.0}]
r m2 [expr {$ex - 3.2}] [expr {$ey - 1.16}] [expr {$ex + 0.16}] [expr {$ey - 0.84}]
via via2 [expr {$ex - 2.9}] [expr {$ey - 1.0}] [expr {$ex - 2.9}] [expr {$ey - 1.0}]
r m3 [expr {$ex - 3.2}] [expr {$ey - 1.2}] [expr {$ex - 2.6}] [expr {$dy0 - 0.1}]
r m3 [expr {$ex - 3.2}] [expr {$dy0 - 0.6}] [expr {$dx0 + 1.0}] [expr {$dy0 - 0.1}]

# the block's vss to the array's guard ring, under the gate tracks
via mcon [expr {$ex + 3.7}] [expr {$ey - 1.08}] [expr {$ex + 4.3}] [expr {$ey - 0.91}]
via via1 [expr {$ex + 4.4}] [expr {$ey - 1.0}] [expr {$ex + 4.4}] [expr {$ey - 1.0}]
r m1 [expr {$ex - 0.36}] [expr {$ey - 1.16}] [expr {$ex + 4.56}] [expr {$ey - 0.85}]
r m2 [expr {$ex + 4.24}] -2.15 [expr {$ex + 4.56}] [expr {$ey - 0.84}]
set x_tie [expr {$edge + 4.3}]
r m2 [expr {$ex + 4.24}] -2.15 [expr {$x_tie + 0.16}] -1.85
via via1 $x_tie -2.0 $x_tie -2.0
r m1 [expr {$x_tie - 0.3}] -2.16 [expr {$x_tie + 0.3}] -1.64
via mcon [expr {$x_tie - 0.3}] [expr {-$lna_ry - 0.085}] [expr {$x_tie + 0.3}] [expr {-$lna_ry + 0.085}]

# MIXER
# Coupling capacitors stacked above the tuning capacitors, switch row above them:
# M5 M7 M1 M3 | M4 M2 M8 M6, so that each quad's two LO phases share a centroid on the
# axis and every switch on the swp node lies left of it.
set mix_bottom [expr {$ty1 + 4.0}]
lassign [mim_pair mixer_cap -2.0 bottom $mix_bottom] mx0 my0 mx1 my1 msx0 msy0 msx1 msy1
rm m4 -10.0 [expr {$ty1 - 1.0}] -4.0 [expr {$my0 + 1.0}]

set ys [expr {$my1 + 4.8}]
set sw_col [expr {2 * $sw_rx}]
set sw_half [expr {$sw_nf * $pitch / 2.0}]
set sw_gate [expr {$sw_w / 2.0}]
set lo_tracks {}
foreach i {4 3 2 1} gate_track {0 1 2 3} {
    set xc [expr {-($i - 0.5) * $sw_col}]
    place mixer_switch $xc $ys
    place mixer_switch [expr {-$xc}] $ys h

    # baseband on the even stripes counted from the outside, swp and swn on the odd ones
    for {set k 0} {$k <= $sw_nf} {incr k} {
        set x [expr {$xc - $sw_half + $k * $pitch}]
        if {$k % 2 == 0} {
            viam via1 [expr {$x - 0.13}] [expr {$ys + 0.25}] [expr {$x + 0.13}] [expr {$ys + $sw_gate - 0.25}]
        } else {
            viam via1 [expr {$x - 0.13}] [expr {$ys - $sw_gate + 0.25}] [expr {$x + 0.13}] [expr {$ys - 0.25}]
        }
    }
    rm m2 [expr {$xc - $sw_half - 0.18}] [expr {$ys + 0.15}] [expr {$xc + $sw_half + 0.18}] [expr {$ys + $sw_gate - 0.1}]

    # gate bars joined on the outer side, up to the LO track
    set side [expr {$xc - $sw_rx}]
    set yt [expr {$ys + 4.2 + 0.9 * $gate_track}]
    rm m1 [expr {$side - 0.2}] [expr {$ys + $sw_gate + 0.16}] [expr {$xc + $sw_half - 0.05}] [expr {$ys + $sw_gate + 0.45}]
    rm m1 [expr {$side - 0.2}] [expr {$ys - $sw_gate - 0.45}] [expr {$xc + $sw_half - 0.05}] [expr {$ys - $sw_gate - 0.16}]
    rm m1 [expr {$side - 0.2}] [expr {$ys - $sw_gate - 0.45}] [expr {$side + 0.2}] [expr {$yt + 0.2}]
    stack13 $side $yt 1
    stack13 [expr {-$side}] $yt -1
    r m3 [expr {$side - 0.2}] [expr {$yt - 0.2}] [expr {-$side + 0.2}] [expr {$yt + 0.2}]
    lappend lo_tracks $yt
}
rm m2 [expr {-3.5 * $sw_col - $sw_half - 0.18}] [expr {$ys - $sw_gate + 0.1}] -0.41 [expr {$ys - 0.15}]

# swp and swn: the capacitors' bottom plates reach up under the switch row
rm m3 [expr {-3.5 * $sw_col - $sw_half}] [expr {$my1 - 1.0}] -0.6 [expr {$ys - 0.2}]
for {set i 1} {$i <= 4} {incr i} {
    set xc [expr {-($i - 0.5) * $sw_col}]
    foreach dx {-1.2 0 1.2} {
        viam via2 [expr {$xc + $dx - 0.3}] [expr {$ys - $sw_gate + 0.3}] [expr {$xc + $dx + 0.3}] [expr {$ys - 0.3}]
    }
}

# baseband tracks: bb_ip, bb_in, bb_qp, bb_qn, each from one left and one right switch
set bb_tracks {}
foreach {name xa xb n} [list bb_ip -1.5 0.5 0 bb_in -0.5 1.5 1 bb_qp -3.5 2.5 2 bb_qn -2.5 3.5 3] {
    set yb [expr {$ys + 8.3 + 1.2 * $n}]
    set xa [expr {$xa * $sw_col}]
    set xb [expr {$xb * $sw_col}]
    r m3 [expr {$xa - 0.5}] [expr {$yb - 0.3}] [expr {$xb + 0.5}] [expr {$yb + 0.3}]
    foreach x [list $xa $xb] {
        r m2 [expr {$x - 0.4}] [expr {$ys + 2.0}] [expr {$x + 0.4}] [expr {$yb + 0.3}]
        via via2 [expr {$x - 0.3}] [expr {$yb - 0.15}] [expr {$x + 0.3}] [expr {$yb + 0.15}]
    }
    lappend bb_tracks $name $xa $xb $yb
}

# guard rings to vss on the axis, and down between the capacitor columns to the LNA's ring
via mcon -0.085 [expr {$ys - $sw_ry + 0.3}] 0.085 [expr {$ys + $sw_ry - 0.3}]
r m1 -0.2 [expr {$row + $lna_ry - 0.15}] 0.2 [expr {$ys + $sw_ry - 0.3}]
via mcon -0.3 [expr {$row + $lna_ry - 0.085}] 0.3 [expr {$row + $lna_ry + 0.085}]

# BALUN AUX
# Every size of the aux stages is set here. The stages fill a band on the left: the devices
# stack up from the supply rails, the input capacitors above them, and the output capacitors
# and the stack resistor below the rails.
set aux_cd_w 1                        ;# CD device: finger width, fingers a row, rows
set aux_cd_nf 45
set aux_cd_rows 4
set aux_cs_w 1                        ;# CS device
set aux_cs_nf 40
set aux_cs_rows 3
set aux_r1_w 1.41                     ;# stack resistor, drain_cs to source_cd
set aux_r1_l 3
set aux_rb_w 0.35                     ;# gate bias resistors
set aux_rb_l 19
set aux_cin 30                        ;# input capacitors, square, units stacked
set aux_cin_units 1
set aux_ccd 10.2                      ;# CD output capacitor, square
set aux_ccs 6.0                       ;# CS output capacitor, square

proc res_generator {w} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
}
# The CD's gates are Magic's nfetlvt type, which writes the lvtn implant over each row.
device aux_cd sky130_fd_pr__nfet_01v8_lvt [list w $aux_cd_w l 0.15 nf $aux_cd_nf]
device aux_cs sky130_fd_pr__nfet_01v8 [list w $aux_cs_w l 0.15 nf $aux_cs_nf]
device aux_r1 [res_generator $aux_r1_w] [list w $aux_r1_w l $aux_r1_l]
device aux_rb [res_generator $aux_rb_w] [list w $aux_rb_w l $aux_rb_l]
device aux_cin sky130_fd_pr__cap_mim_m3_1 [list w $aux_cin l $aux_cin ny $aux_cin_units]
device aux_ccd sky130_fd_pr__cap_mim_m3_1 [list w $aux_ccd l $aux_ccd]
device aux_ccs sky130_fd_pr__cap_mim_m3_1 [list w $aux_ccs l $aux_ccs]
load rf_core

set aux_right [expr {$ex - 14.0}]    ;# band edge, clear of the LNA's enable block
set aux_xc [expr {$aux_right - 24.0}]
set core_left [expr {$aux_right - 48.0}]

# supply rails from the LNA's enable block to the band's left edge
r m1 $core_left [expr {$ep + 1.11}] [expr {$ex - 5.5}] [expr {$ep + 1.47}]
r m2 [expr {$core_left + 1.0}] [expr {$ey - 1.16}] [expr {$ex - 3.0}] [expr {$ey - 0.84}]
set y_vdd [expr {$ep + 1.29}]
set y_vss [expr {$ey - 1.0}]

# CS below CD, gates on the right. CS's straps run just outside the wider of the two
# devices and CD's one track further out, so that CD's reach the rails past CS.
lassign [extent aux_cs psubdiffcont] - - cs_rx cs_ry
lassign [extent aux_cd psubdiffcont] - - cd_rx cd_ry
set reach [expr {max($cs_rx, $cd_rx) + 0.7}]
lassign [device_rows aux_cs $aux_cs_w $aux_cs_nf $aux_cs_rows $aux_xc 9.0 1 1 $reach] \
    cs_xd cs_xs cs_xg cs_y0 cs_y1
set cd_y0 [expr {$cs_y1 + 0.9 + $cd_ry - 0.085}]
lassign [device_rows aux_cd $aux_cd_w $aux_cd_nf $aux_cd_rows $aux_xc $cd_y0 -1 1 [expr {$reach + 0.96}]] \
    cd_xd cd_xs cd_xg cd_yb cd_y1

# rings: CD's to CS's in local interconnect, CS's to its source rail
r li [expr {$aux_xc - 0.5}] [expr {$cs_y1 - 0.085}] [expr {$aux_xc + 0.5}] [expr {$cd_yb + 0.085}]
set xring [expr {$aux_xc - $cs_rx + 0.085}]
via mcon [expr {$xring - 0.085}] [expr {$cs_y0 + 0.3}] [expr {$xring + 0.085}] [expr {$cs_y0 + 0.7}]
r m1 [expr {$cs_xs - 0.16}] [expr {$cs_y0 + 0.24}] [expr {$xring + 0.15}] [expr {$cs_y0 + 0.76}]
via via1 [expr {$cs_xs - 0.13}] [expr {$cs_y0 + 0.37}] [expr {$cs_xs + 0.13}] [expr {$cs_y0 + 0.63}]

# vdd and vss straps down to the rails
r m2 [expr {$cd_xd - 0.2}] [expr {$y_vdd - 0.2}] [expr {$cd_xd + 0.2}] $cd_y0
via via1 $cd_xd $y_vdd $cd_xd $y_vdd
r m2 [expr {$cs_xs - 0.2}] [expr {$y_vss - 0.16}] [expr {$cs_xs + 0.2}] 9.0

# source_cd and drain_cs go down on metal3 to the output capacitors and the stack resistor
set y_sc 6.7
set y_dc 7.3
r m2 [expr {$cd_xs - 0.2}] [expr {$y_sc - 0.2}] [expr {$cd_xs + 0.2}] $cd_y0
via via2 $cd_xs $y_sc $cd_xs $y_sc
r m2 [expr {$cs_xd - 0.2}] [expr {$y_dc - 0.2}] [expr {$cs_xd + 0.2}] 9.0
via via2 $cs_xd $y_dc $cs_xd $y_dc

# input capacitors, bottom-plate contacts to the right
lassign [extent aux_cin mimcap] ax0 ay0 ax1 ay1
lassign [extent aux_cin via3] asx0 asy0 asx1 asy1
set cin_x [expr {$core_left + 3.0 - $ax0}]
set cs_cap_y [expr {$cd_y1 + 4.0 - $ay0}]
set cd_cap_y [expr {$cs_cap_y + ($ay1 - $ay0) + 2.5}]
place aux_cin $cin_x $cs_cap_y
place aux_cin $cin_x $cd_cap_y
set cin_right [expr {$cin_x + $asx1}]

# rf_in: both top plates, joined on the left
set xin [expr {$cin_x + $ax0 + 1.0}]
r m4 $xin [expr {$cs_cap_y + $ay1 - 1.0}] [expr {$xin + 3.0}] [expr {$cd_cap_y + $ay0 + 1.0}]

# gate lines on metal3 from each bottom plate down to its device's gate
set x_gcs [expr {max($cin_right + 3.0, $cd_xs + 1.5)}]
set x_gcd [expr {$x_gcs + 1.5}]
lassign [extent aux_rb metal1] - rb_y0 - rb_y1
set gate_cs_y [expr {9.0 + ($aux_cs_rows > 1 ? $cs_ry - 0.085 : $aux_cs_w / 2.0 + 0.3)}]
set gate_cd_y [expr {$cd_y0 + ($aux_cd_rows > 1 ? $cd_ry - 0.085 : $aux_cd_w / 2.0 + 0.3)}]
foreach {x_line cap_y y_gate xg} [list $x_gcs $cs_cap_y $gate_cs_y $cs_xg $x_gcd $cd_cap_y $gate_cd_y $cd_xg] {
    set yb [expr {$cap_y + $ay0 - 0.2}]
    set ylo [expr {$cap_y + ($ay0 + $ay1) / 2.0 + $rb_y0 + 0.3}]
    r m3 [expr {$cin_right - 0.5}] $yb [expr {$x_line + 0.2}] [expr {$yb + 1.2}]
    r m3 [expr {$x_line - 0.2}] [expr {$y_gate - 0.2}] [expr {$x_line + 0.2}] [expr {max($yb + 1.2, $ylo + 0.2)}]
    via via2 $x_line $y_gate $x_line $y_gate
    r m2 [expr {$x_line - 0.6}] [expr {$y_gate - 0.16}] [expr {$x_line + 0.16}] [expr {$y_gate + 0.16}]
    via via1 [expr {$x_line - 0.45}] $y_gate [expr {$x_line - 0.45}] $y_gate
    r m1 [expr {$xg - 0.2}] [expr {$y_gate - 0.15}] [expr {$x_line - 0.3}] [expr {$y_gate + 0.15}]
}

# gate bias resistors beside the capacitors: the lower pad to the gate line, the upper one
# out to the band's left edge above each capacitor
lassign [extent aux_rb psubdiffcont] rbr_x0 rbr_y0 rbr_x1 rbr_y1
set x_rb [expr {$x_gcd + 2.5}]
set bias_pins {}
foreach {name x_line cap_y} [list vb_cs $x_gcs $cs_cap_y vb_cd $x_gcd $cd_cap_y] {
    set yc [expr {$cap_y + ($ay0 + $ay1) / 2.0}]
    place aux_rb $x_rb $yc
    set ylo [expr {$yc + $rb_y0 + 0.3}]
    set yhi [expr {$yc + $rb_y1 - 0.3}]
    via via1 $x_rb $ylo $x_rb $ylo
    r m2 [expr {$x_line - 0.2}] [expr {$ylo - 0.16}] [expr {$x_rb + 0.16}] [expr {$ylo + 0.16}]
    via via2 $x_line $ylo $x_line $ylo
    via via1 $x_rb $yhi $x_rb $yhi
    set ytop [expr {$cap_y + $ay1 + 1.25}]
    r m2 [expr {$x_rb - 0.16}] $yhi [expr {$x_rb + 0.16}] [expr {$ytop + 0.15}]
    r m2 $core_left [expr {$ytop - 0.15}] [expr {$x_rb + 0.16}] [expr {$ytop + 0.15}]
    lappend bias_pins $name $ytop
    # ring to vss on the band's right edge
    set xrr [expr {$x_rb + $rbr_x1 - 0.085}]
    via mcon [expr {$xrr - 0.085}] [expr {$yc - 0.3}] [expr {$xrr + 0.085}] [expr {$yc + 0.3}]
    r m1 [expr {$xrr - 0.15}] [expr {$yc - 0.36}] [expr {$aux_right + 0.2}] [expr {$yc + 0.36}]
    via via1 $aux_right $yc $aux_right $yc
}
r m2 [expr {$aux_right - 0.2}] [expr {$y_vss - 0.16}] [expr {$aux_right + 0.2}] [expr {$cd_cap_y + ($ay0 + $ay1) / 2.0 + 0.2}]

# output capacitors and the stack resistor below the rails
lassign [extent aux_r1 metal1] - r1_y0 - r1_y1
lassign [extent aux_r1 psubdiffcont] r1r_x0 r1r_y0 r1r_x1 r1r_y1
set y_r1 [expr {$y_vss - 3.0 - $r1r_y1}]
set x_r1 [expr {($cd_xs + $cs_xd) / 2.0}]
place aux_r1 $x_r1 $y_r1
foreach {x_line y_pad} [list $cd_xs [expr {$y_r1 + $r1_y1 - 0.3}] $cs_xd [expr {$y_r1 + $r1_y0 + 0.3}]] {
    r m3 [expr {$x_line - 0.2}] [expr {$y_pad - 0.2}] [expr {$x_line + 0.2}] 7.5
    via via2 $x_line $y_pad $x_line $y_pad
    r m2 [expr {min($x_line, $x_r1) - 0.16}] [expr {$y_pad - 0.16}] [expr {max($x_line, $x_r1) + 0.16}] [expr {$y_pad + 0.16}]
    via via1 $x_r1 $y_pad $x_r1 $y_pad
}
set yrr [expr {$y_r1 + $r1r_y1 - 0.085}]
via mcon [expr {$x_r1 + 0.4}] [expr {$yrr - 0.085}] [expr {$x_r1 + 1.0}] [expr {$yrr + 0.085}]
r m1 [expr {$x_r1 + 0.34}] [expr {$yrr - 0.16}] [expr {$x_r1 + 1.06}] [expr {$yrr + 0.16}]
via via1 [expr {$x_r1 + 0.7}] $yrr [expr {$x_r1 + 0.7}] $yrr
r m2 [expr {$x_r1 + 0.54}] [expr {$yrr - 0.16}] [expr {$x_r1 + 0.86}] $y_vss

lassign [extent aux_ccd mimcap] c3x0 c3y0 c3x1 c3y1
lassign [extent aux_ccs mimcap] c4x0 c4y0 c4x1 c4y1
set ctop [expr {$y_r1 + $r1r_y0 - 2.0}]
set c3x [expr {$cd_xs + 1.5 - $c3x0}]
set c3y [expr {$ctop - $c3y1}]
set c4x [expr {$cs_xd - 1.5 - $c4x1}]
set c4y [expr {$ctop - $c4y1}]
place aux_ccd $c3x $c3y
place aux_ccs $c4x $c4y
foreach {x_line cx cy x0 x1 y1} [list $cd_xs $c3x $c3y $c3x0 $c3x1 $c3y1 $cs_xd $c4x $c4y $c4x0 $c4x1 $c4y1] {
    set xm [expr {$cx + ($x0 + $x1) / 2.0}]
    set yv [expr {$cy + $y1 + 1.6}]
    r m3 [expr {min($x_line, $xm) - 0.2}] [expr {$yv - 0.2}] [expr {max($x_line, $xm) + 0.2}] [expr {$yv + 0.2}]
    r m3 [expr {$x_line - 0.2}] [expr {$yv - 0.2}] [expr {$x_line + 0.2}] 7.5
    via via3 $xm $yv $xm $yv
    r m4 [expr {$xm - 0.2}] [expr {$cy + $y1 - 0.5}] [expr {$xm + 0.2}] [expr {$yv + 0.16}]
}

# PINS
# LNA and aux pins on the bottom edge, bias, supply and rf_in on the left, LO and
# baseband on the top. The pins of each pair are mirror images.
set core_bottom [expr {min($cy0, $c3y + $c3y0, $c4y + $c4y0) - 2.5}]
r m1 -0.2 $core_bottom 0.2 1.7
pin vss m1 -0.2 $core_bottom 0.2 [expr {$core_bottom + 0.5}]
rm m4 [expr {$cx1 - 3.4}] $core_bottom [expr {$cx1 - 2.6}] [expr {$cy0 + 1.0}]
rm m4 [expr {$csx0 - 0.08}] $core_bottom [expr {$csx1 + 0.08}] [expr {$csy0 + 1.0}]
pin sec_p m4 [expr {$cx1 - 3.4}] $core_bottom [expr {$cx1 - 2.6}] [expr {$core_bottom + 0.5}]
pin sec_n m4 [expr {-$cx1 + 2.6}] $core_bottom [expr {-$cx1 + 3.4}] [expr {$core_bottom + 0.5}]
pin deg_p m4 [expr {$csx0 - 0.08}] $core_bottom [expr {$csx1 + 0.08}] [expr {$core_bottom + 0.5}]
pin deg_n m4 [expr {-$csx1 - 0.08}] $core_bottom [expr {-$csx0 + 0.08}] [expr {$core_bottom + 0.5}]

set xq [expr {$lna_left - 1.2}]
rm m3 [expr {$xq - 0.4}] [lindex $out_tracks 0] $lna_left [lindex $out_tracks 1]
viam via3 [expr {$xq - 0.16}] [lindex $out_tracks 0] [expr {$xq + 0.16}] [lindex $out_tracks 1]
rm m4 [expr {$xq - 0.25}] $core_bottom [expr {$xq + 0.25}] [expr {[lindex $out_tracks 1] - 0.1}]
pin lna_p m4 [expr {$xq - 0.25}] $core_bottom [expr {$xq + 0.25}] [expr {$core_bottom + 0.5}]
pin lna_n m4 [expr {-$xq - 0.25}] $core_bottom [expr {-$xq + 0.25}] [expr {$core_bottom + 0.5}]
r m1 [expr {$ex - 1.75}] $core_bottom [expr {$ex - 1.45}] [expr {$ey + 1.85}]
r m3 [expr {$ex + 3.2}] $core_bottom [expr {$ex + 3.5}] [expr {$ep + 0.2}]
pin lna_en m1 [expr {$ex - 1.75}] $core_bottom [expr {$ex - 1.45}] [expr {$core_bottom + 0.5}]
pin vcas m3 [expr {$ex + 3.2}] $core_bottom [expr {$ex + 3.5}] [expr {$core_bottom + 0.5}]

foreach {name cx cy} [list aux_p $c3x $c3y aux_n $c4x $c4y] {
    set cell [expr {$name eq "aux_p" ? "aux_ccd" : "aux_ccs"}]
    lassign [extent $cell via3] vx0 vy0 vx1 vy1
    set x0 [expr {$cx + $vx0 - 0.08}]
    set x1 [expr {$cx + $vx1 + 0.08}]
    r m4 $x0 $core_bottom $x1 [expr {$cy + $vy0 + 0.5}]
    pin $name m4 $x0 $core_bottom $x1 [expr {$core_bottom + 0.5}]
}

set y_in [expr {$cs_cap_y + $ay0 + $aux_cin / 2.0}]
r m4 $core_left [expr {$y_in - 0.5}] [expr {$xin + 0.5}] [expr {$y_in + 0.5}]
pin rf_in m4 $core_left [expr {$y_in - 0.5}] [expr {$core_left + 0.5}] [expr {$y_in + 0.5}]
foreach {name y} $bias_pins {
    pin $name m2 $core_left [expr {$y - 0.15}] [expr {$core_left + 0.5}] [expr {$y + 0.15}]
}
pin vdd m1 $core_left [expr {$ep + 1.11}] [expr {$core_left + 0.5}] [expr {$ep + 1.47}]

set core_top [expr {$ys + 13.5}]
foreach {name track x} {lo_qp 0 -2.4 lo_qn 1 2.4 lo_ip 2 -1.2 lo_in 3 1.2} {
    set yt [lindex $lo_tracks $track]
    via via3 $x $yt $x $yt
    r m4 [expr {$x - 0.2}] $yt [expr {$x + 0.2}] $core_top
    pin $name m4 [expr {$x - 0.2}] [expr {$core_top - 0.5}] [expr {$x + 0.2}] $core_top
}
foreach {name xa xb yb} $bb_tracks {
    set x [expr {$name in {bb_ip bb_qp} ? $xa : $xb}]
    via via3 [expr {$x - 0.16}] [expr {$yb - 0.16}] [expr {$x + 0.16}] [expr {$yb + 0.16}]
    r m4 [expr {$x - 0.3}] $yb [expr {$x + 0.3}] $core_top
    pin $name m4 [expr {$x - 0.3}] [expr {$core_top - 0.5}] [expr {$x + 0.3}] $core_top
}

# OUTPUT
select top cell
gds write rf_core.gds
quit -noprompt
