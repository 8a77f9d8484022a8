source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] trim_bank.tcl]

# device sizes come from the netlists, so a refit or a resize redraws
set BIQUAD [read_text netlist/secaf_biquad2.sp]
set FOLLOWER [device $BIQUAD xfp]
set SOURCE [device $BIQUAD xsp]
set FOLLOWER_W [dict get $FOLLOWER w]
set FOLLOWER_L [dict get $FOLLOWER l]
set FOLLOWER_NF [dict get $FOLLOWER nf]
set SOURCE_W [dict get $SOURCE w]
set SOURCE_L [dict get $SOURCE l]
set SOURCE_NF [dict get $SOURCE nf]

# each resistor in two equal halves, R1's and R2's halves each drawn alike on p and n
foreach name {xr1ap xr2ap} {
    set RES_DEVICE($name) [lindex [regexp -inline -line "^$name \\S+ \\S+ \\S+ (\\S+)" $BIQUAD] 1]
    foreach half {a b} side {p n} {
        set other [string map [list a $half p $side] $name]
        if {[device $BIQUAD $other] ne [device $BIQUAD $name]} {fail "$other differs from $name, the halves are drawn alike"}
    }
}
# wide-mode switches, w the total over nf fingers as in the banks
set WIDE [device $BIQUAD xw1p]
foreach name {xw2p xw1n xw2n} {
    foreach key {w l nf} {
        if {[dict get [device $BIQUAD $name] $key] != [dict get $WIDE $key]} {fail "$name differs from xw1p in $key"}
    }
}
set WIDE_NF [dict get $WIDE nf]
set WIDE_W [expr {double([dict get $WIDE w]) / $WIDE_NF}]
set WIDE_L [dict get $WIDE l]

# p+ rings: n-well edge to ring
set PGAP 0.6

# top level tracks
set TRACK 2.5

# pfet outline from its generated master: finger pitch, guard ring centerline box, n-well half size,
# the master, and the centre line and half span of the upper gate contacts' metal1
proc pfet_outline {device w l nf} {
    global WELL_MARGIN MASTER
    set key $device[string map {. p} _${w}_${l}_$nf]
    lassign [master $key sky130::$device [list w $w l $l nf $nf viagl 100 viagr 100]] x1 y1 x2 y2
    set pitch [expr {$l + 2 * [dict get $sky130::ruleset gate_to_diffcont]}]
    load $MASTER($key)
    set units [units]
    units microns
    box values $x1 0 $x2 $y2
    select area polycont
    lassign [select bbox] - ya - yb
    set yg [expr {($ya + $yb) / 2.0}]
    set inside [expr {$x2 - $WELL_MARGIN - 0.3}]
    box values -$inside [expr {$yg - 0.05}] $inside [expr {$yg + 0.05}]
    select area m1
    lassign [select bbox] xa - xb
    units {*}$units
    select clear
    scratch
    return [list $pitch [expr {2 * ($x2 - $WELL_MARGIN)}] [expr {2 * ($y2 - $WELL_MARGIN)}] $x2 $y2 $key \
        $yg [expr {max(-$xa, $xb)}]]
}

# one half of the MOS pair, side -1 for p (left) and 1 for n (right)
proc mos_half {side suffix} {
    global FOLLOWER_W FOLLOWER_L FOLLOWER_NF SOURCE_W SOURCE_L SOURCE_NF PGAP TAP
    global mos_geometry

    set wf [expr {double($FOLLOWER_W) / $FOLLOWER_NF}]
    set ws [expr {double($SOURCE_W) / $SOURCE_NF}]
    lassign $mos_geometry(follower) pf gxf gyf hxf hyf follower ygf spanf
    lassign $mos_geometry(source) ps gxs gys hxs hys source ygs spans
    set hf [expr {$wf / 2.0}]
    set hs [expr {$ws / 2.0}]

    # follower next to the axis, source outside, rings share their facing sides
    set xf [expr {$side * ($TAP / 2.0 + $PGAP + $hxf)}]
    set ringf [expr {$hxf + $PGAP + $TAP}]
    set shared [expr {$xf + $side * $ringf}]
    set xs [expr {$shared + $side * ($PGAP + $hxs)}]
    set rings [expr {$hxs + $PGAP + $TAP}]
    set outer [expr {$xs + $side * $rings}]
    set yf [expr {$hyf + $PGAP + $TAP}]
    set ys [expr {$hys + $PGAP + $TAP}]

    put $follower $xf 0
    put $source $xs 0
    ptap_ring [expr {$xf - $ringf}] -$yf [expr {$xf + $ringf}] $yf
    ptap_ring [expr {$xs - $rings}] -$ys [expr {$xs + $rings}] $ys

    # buses: out below the center line, vss and vdd above it
    set out1 [expr {-($hf - 1.0)}]
    set out2 -1.0
    set vss1 1.0
    set vss2 [expr {$hf - 1.0}]
    set vdd1 1.0
    set vdd2 [expr {$hs - 1.0}]
    rect m2 $outer $out1 \
        [expr {$xf - $side * ($gxf / 2.0 + 0.3)}] $out2
    rect m2 [expr {$xf - $ringf - 0.1}] $vss1 [expr {$xf + $ringf + 0.1}] $vss2
    rect m2 [expr {$xs - $gxs / 2.0 - 0.3}] $vdd1 [expr {$xs + $gxs / 2.0 + 0.3}] $vdd2

    # follower fingers: even strips are drains (vss), odd strips sources (out)
    for {set i 0} {$i <= $FOLLOWER_NF} {incr i} {
        set x [expr {$xf - $FOLLOWER_NF * $pf / 2.0 + $i * $pf}]
        if {$i % 2 == 0} {
            via1 [expr {$x - 0.13}] [expr {$vss1 + 0.1}] [expr {$x + 0.13}] [expr {$vss2 - 0.1}]
        } else {
            via1 [expr {$x - 0.13}] [expr {$out1 + 0.1}] [expr {$x + 0.13}] [expr {$out2 - 0.1}]
        }
    }

    # source fingers: even strips are drains (out), odd strips sources (vdd)
    for {set i 0} {$i <= $SOURCE_NF} {incr i} {
        set x [expr {$xs - $SOURCE_NF * $ps / 2.0 + $i * $ps}]
        if {$i % 2 == 0} {
            via1 [expr {$x - 0.13}] [expr {$out1 + 0.1}] [expr {$x + 0.13}] [expr {$out2 - 0.1}]
        } else {
            via1 [expr {$x - 0.13}] [expr {$vdd1 + 0.1}] [expr {$x + 0.13}] [expr {$vdd2 - 0.1}]
        }
    }

    # bodies: follower n-well to out, source n-well to vdd, p+ rings to vss
    foreach x [list [expr {$xf - $gxf / 2.0}] [expr {$xf + $gxf / 2.0}]] {
        via1 [expr {$x - 0.13}] [expr {$out1 + 0.1}] [expr {$x + 0.13}] [expr {$out2 - 0.1}]
    }
    foreach x [list [expr {$xs - $gxs / 2.0}] [expr {$xs + $gxs / 2.0}]] {
        via1 [expr {$x - 0.13}] [expr {$vdd1 + 0.1}] [expr {$x + 0.13}] [expr {$vdd2 - 0.1}]
    }
    foreach x [list [expr {$xf - $ringf + $TAP / 2.0}] [expr {$xf + $ringf - $TAP / 2.0}]] {
        mcon_via1 $x [expr {$vss1 + 0.1}] [expr {$vss2 - 0.1}]
    }

    # gates: bar along the top contact row, then a column up past the rings
    set top [expr {max($yf, $ys)}]
    foreach {x yg span} [list $xf $ygf $spanf $xs $ygs $spans] {
        rect m1 [expr {$x - $span}] [expr {$yg - 0.115}] [expr {$x + $span}] [expr {$yg + 0.115}]
        rect m1 [expr {$x - 1.0}] [expr {$yg - 0.115}] [expr {$x + 1.0}] [expr {$top + 0.9}]
        via1 [expr {$x - 0.75}] [expr {$top + 0.4}] [expr {$x + 0.75}] [expr {$top + 0.8}]
    }

    set mos_geometry(top) $top
    set mos_geometry(out) [list $out1 $out2]
    set mos_geometry(band$suffix) [expr {$shared - $side * $TAP}]
    set mos_geometry(band_top) [expr {-$yf}]
    set mos_geometry(outer$suffix) $outer
    set mos_geometry(xf$suffix) $xf
    set mos_geometry(xs$suffix) $xs
    set mos_geometry(vdd$suffix) [expr {$xs + $side * $gxs / 2.0}]
}

proc front_mos {{cell secaf_biquad2_mos}} {
    global mos_geometry FOLLOWER_W FOLLOWER_L FOLLOWER_NF SOURCE_W SOURCE_L SOURCE_NF
    set mos_geometry(follower) [pfet_outline sky130_fd_pr__pfet_01v8_lvt \
        [expr {double($FOLLOWER_W) / $FOLLOWER_NF}] $FOLLOWER_L $FOLLOWER_NF]
    set mos_geometry(source) [pfet_outline sky130_fd_pr__pfet_01v8 \
        [expr {double($SOURCE_W) / $SOURCE_NF}] $SOURCE_L $SOURCE_NF]
    new_cell $cell
    mos_half -1 p
    mos_half 1 n

    # channel above the devices: vbp and vdd bars on m3, signal risers on m2
    set top $mos_geometry(top)
    set bar [expr {$top + 1.5}]
    set ytop [expr {$bar + 4.2}]
    set left $mos_geometry(outerp)
    set right $mos_geometry(outern)
    foreach s {p n} {
        set xs $mos_geometry(xs$s)
        set xv $mos_geometry(vdd$s)
        rect m2 [expr {$xs - 1.0}] [expr {$top + 0.3}] [expr {$xs + 1.0}] [expr {$bar + 1.0}]
        via2 [expr {$xs - 0.6}] [expr {$bar + 0.2}] [expr {$xs + 0.6}] [expr {$bar + 0.8}]
        rect m2 [expr {$xv - 1.0}] 1.0 [expr {$xv + 1.0}] [expr {$bar + 3.6}]
        via2 [expr {$xv - 0.6}] [expr {$bar + 1.8}] [expr {$xv + 0.6}] [expr {$bar + 3.4}]
    }

    terminal $cell vbp m3 $left $bar $right [expr {$bar + 1.0}]
    terminal $cell vdd m3 $left [expr {$bar + 1.6}] $right [expr {$bar + 3.6}]
    terminal $cell vss m2 -1.0 1.0 1.0 $ytop
    foreach s {p n} {
        set xf $mos_geometry(xf$s)
        terminal $cell y$s m2 [expr {$xf - 1.0}] [expr {$top + 0.3}] [expr {$xf + 1.0}] $ytop
        set outer $mos_geometry(outer$s)
        terminal $cell out$s m2 $outer [lindex $mos_geometry(out) 0] \
            [expr {$outer + ($s eq "p" ? 2.0 : -2.0)}] [lindex $mos_geometry(out) 1]
    }
    select clear
}

# one resistor of both sides: two rows of four bars end to end, each dummy, p, n, dummy, the upper
# row the first halves and the lower row the second halves, joined where the rows meet; upper ends
# first, lower ends last and mid the joins, each p and n
proc front_res {cell device length first last mid spacing} {
    global WELL_MARGIN MASTER
    set bars 4

    # bar pitch, ring and end contacts from generated masters
    foreach n [list 1 2 $bars] {
        set BOX($n) [master res$device$n[string map {. p} $length] sky130::$device \
            [list l $length nx $n viagl 100 viagr 100]]
    }
    set key res$device$bars[string map {. p} $length]
    set pitch [expr {2 * ([lindex $BOX(2) 2] - [lindex $BOX(1) 2])}]
    set bar [dict get [sky130::${device}_defaults] w]
    set corex [expr {$bars * $pitch - ($pitch - $bar)}]
    lassign $BOX($bars) x1 y1 x2 y2
    set ringx [expr {$x2 - $WELL_MARGIN}]
    set ringy [expr {$y2 - $WELL_MARGIN}]
    load $MASTER($key)
    set units [units]
    units microns
    box values $x1 0 $x2 $y2
    select area xpc
    lassign [select bbox] - ya - yb
    units {*}$units
    select clear
    scratch
    set head [expr {($ya + $yb) / 2.0}]

    # rows abut at y = 0, their rings' facing sides stay apart by the margins outside the taps
    set outer [expr {$y2 + $head}]
    set inner [expr {$y2 - $head}]
    new_cell $cell
    put $key 0 -$y2
    put $key 0 $y2
    for {set k 0} {$k < $bars} {incr k} {
        lappend x [expr {-$corex / 2.0 + $bar / 2.0 + $k * $pitch}]
    }

    # dummies to the guard rings
    foreach k {0 3} edge [list -$ringx $ringx] {
        foreach y [list -$outer -$inner $inner $outer] {
            rect m1 $edge [expr {$y - 0.5}] [lindex $x $k] [expr {$y + 0.5}]
        }
    }

    # ends out past the rings
    set ybot [expr {-$y2 - $ringy - 1.5}]
    set ytop [expr {$y2 + $ringy + 1.5}]
    foreach k {1 2} low $last high $first {
        set xb [lindex $x $k]
        via1 [expr {$xb - 0.3}] [expr {-$outer - 0.5}] [expr {$xb + 0.3}] [expr {-$outer + 0.5}]
        terminal $cell $low m2 [expr {$xb - 0.5}] $ybot [expr {$xb + 0.5}] [expr {-$outer + 0.585}]
        via1 [expr {$xb - 0.3}] [expr {$outer - 0.5}] [expr {$xb + 0.3}] [expr {$outer + 0.5}]
        terminal $cell $high m2 [expr {$xb - 0.5}] [expr {$outer - 0.585}] [expr {$xb + 0.5}] $ytop
    }

    # middle: each first half joined to its second half
    foreach k {1 2} {
        set xb [lindex $x $k]
        rect m1 [expr {$xb - 0.5}] -$inner [expr {$xb + 0.5}] $inner
    }

    # switch taps along the +x side spaced by spacing: the mid node follows its join on m1 and
    # leaves on m2, the upper end runs on m3 over the half itself and leaves on m4
    foreach j {0 1} k {1 2} net $mid end $first {
        set xb [lindex $x $k]
        set ys [expr {($j - 0.5) * $spacing}]
        set ym [expr {$ys - 0.6}]
        set ye [expr {$ys + 0.6}]

        rect m1 [expr {$xb - 0.5}] [expr {min($ym - 0.3, -$inner)}] [expr {$xb + 0.5}] [expr {max($ym + 0.3, $inner)}]
        via1 [expr {$xb - 0.13}] [expr {$ym - 0.13}] [expr {$xb + 0.13}] [expr {$ym + 0.13}]
        rect m2 $xb [expr {$ym - 0.15}] $x2 [expr {$ym + 0.15}]
        terminal $cell $net m2 [expr {$x2 - 0.5}] [expr {$ym - 0.15}] $x2 [expr {$ym + 0.15}]

        stack $xb $outer 2 3
        rect m3 [expr {$xb - 0.3}] $ye [expr {$xb + 0.3}] $outer
        stack $xb $ye 3 4
        rect m4 $xb [expr {$ye - 0.3}] $x2 [expr {$ye + 0.3}]
        terminal $cell $end m4 [expr {$x2 - 0.6}] [expr {$ye - 0.3}] $x2 [expr {$ye + 0.3}]
    }

    # substrate: left guard ring side out to the edge where the rows meet
    set left [expr {-$ringx - 0.265 - 1.0}]
    via1 [expr {-$ringx - 0.13}] -0.5 [expr {-$ringx + 0.13}] 0.5
    terminal $cell vss m2 $left -0.585 [expr {-$ringx + 0.215}] 0.585
    select clear
}

# wide-mode switch under the resistors: even stripes to the upper strap and the mid node at xm,
# odd stripes to the lower strap and the far end, whose m4 comes down at xe past the device;
# returns the x of the gate column, which carries a pad on m3
proc put_wide_switch {x y w l nf pitch xm xe ytop yring} {
    global WELL_MARGIN GATE_PAD
    set key [nfet_key $w $l $nf]
    lassign [master $key sky130::sky130_fd_pr__nfet_01v8 [list w $w l $l nf $nf guard 1]] bx1 by1 bx2 by2
    put $key $x $y
    set hw [expr {$w / 2.0}]
    set ring [expr {$bx2 - $WELL_MARGIN}]
    set first [expr {$x - $nf / 2.0 * $pitch}]
    set last [expr {$x + $nf / 2.0 * $pitch}]

    # stripes onto straps
    set upper [expr {$y + $hw + 1.0}]
    set lower [expr {$y - $hw - 1.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$first + $i * $pitch}]
        rect via1 [expr {$sx - 0.13}] [expr {$y - $hw + 0.06}] [expr {$sx + 0.13}] [expr {$y + $hw - 0.06}]
        rect m1 [expr {$sx - 0.13}] [expr {$y - $hw}] [expr {$sx + 0.13}] [expr {$y + $hw}]
        set strap [expr {$i % 2 == 0 ? $upper : $lower}]
        rect m2 [expr {$sx - 0.13}] [expr {min($strap, $y - $hw)}] [expr {$sx + 0.13}] [expr {max($strap, $y + $hw)}]
    }
    foreach strap [list $upper $lower] {
        rect m2 [expr {$first - 0.13}] [expr {$strap - 0.25}] [expr {$last + 0.13}] [expr {$strap + 0.25}]
    }

    # mid node and far end
    rect m2 [expr {$xm - 0.15}] $upper [expr {$xm + 0.15}] $ytop
    rect m4 [expr {$xe - 0.3}] $lower [expr {$xe + 0.3}] $ytop
    stack $xe $lower 2 4

    # gates: pads on both sides joined beyond the ring
    set xj [expr {$x + $ring + 0.435}]
    set gate0 [expr {$first + $pitch / 2.0 - [dict get $sky130::ruleset gate_to_diffcont]}]
    foreach s {-1 1} {
        set yg [expr {$y + $s * ($hw + $GATE_PAD)}]
        rect m1 $gate0 [expr {$yg - 0.115}] [expr {$xj + 0.15}] [expr {$yg + 0.115}]
    }
    rect m1 [expr {$xj - 0.15}] [expr {$y - $hw - $GATE_PAD - 0.115}] [expr {$xj + 0.15}] [expr {$y + $hw + $GATE_PAD + 0.115}]
    stack $xj $y 1 3

    # guard ring onto the resistors' ring on li
    rect li [expr {$x - 0.5}] [expr {$y + $by2 - $WELL_MARGIN}] [expr {$x + 0.5}] $yring
    return $xj
}

# wide-mode switch: finger pitch from two generated widths, as in the banks
foreach nf [list 2 4 $WIDE_NF] {
    set WIDE_BOX($nf) [master [nfet_key $WIDE_W $WIDE_L $nf] sky130::sky130_fd_pr__nfet_01v8 \
        [list w $WIDE_W l $WIDE_L nf $nf guard 1]]
}
set WIDE_PITCH [expr {(([lindex $WIDE_BOX(4) 2] - [lindex $WIDE_BOX(4) 0]) - ([lindex $WIDE_BOX(2) 2] - [lindex $WIDE_BOX(2) 0])) / 2.0}]
lassign $WIDE_BOX($WIDE_NF) wx1 wy1 wx2 wy2

# pieces
set C1_SIZES [bank_sizes secaf_trim_bank_c1q2]
set C2_SIZES [bank_sizes secaf_trim_bank_c2q2]
puts "banks: c1 $C1_SIZES, c2 $C2_SIZES (fixed, unit, squares, finger, length, fingers of bit 0, tie w and l)"
set spacing [expr {$wx2 - $wx1 + 2.5}]
front_mos
scratch
front_res secaf_biquad2_r1 $RES_DEVICE(xr1ap) [dict get [device $BIQUAD xr1ap] l] {inp inn} {xp xn} {m1p m1n} $spacing
scratch
front_res secaf_biquad2_r2 $RES_DEVICE(xr2ap) [dict get [device $BIQUAD xr2ap] l] {xp xn} {yp yn} {m2p m2n} $spacing
scratch
draw_bank secaf_biquad2_c1 out x a {*}$C1_SIZES
scratch
draw_bank secaf_biquad2_c2 y vss b {*}$C2_SIZES
scratch
foreach cell {secaf_biquad2_c1 secaf_biquad2_c2 secaf_biquad2_mos secaf_biquad2_r1 secaf_biquad2_r2} {
    set BBOX($cell) [cell_bbox $cell]
}

# floorplan: c1 across the top, c2 and the MOS row below it with a channel between, the resistors
# turned end to end under them (R2 under c2, R1 under the MOS row, x where they meet) and their
# switches under them; bit and vss spines on the left, outputs on the right, wide on the lower edge
set PORTS {vdd vss vbp inp inn outp outn xp xn yp yn t0 t1 t2 t3 wide}
new_cell secaf_biquad2
set channel [expr {7 * $TRACK + 2.0}]

lassign $BBOX(secaf_biquad2_c1) x0 y0 x1 y1
place_piece secaf_biquad2_c1 [expr {-$x0}] [expr {-$y1}] 0
set c1_right [expr {$x1 - $x0}]
set c1_bottom [expr {$y0 - $y1}]
set row_top [expr {$c1_bottom - $channel}]
for {set k 0} {$k < 7} {incr k} {lappend channel_y [expr {$c1_bottom - $TRACK * ($k + 0.8)}]}
lassign $channel_y y_xn y_xp y_vss y_yp y_yn y_inp y_inn

lassign $BBOX(secaf_biquad2_c2) x0 y0 x1 y1
place_piece secaf_biquad2_c2 [expr {-$x0}] [expr {$row_top - $y1}] 0
set c2_right [expr {$x1 - $x0}]
set c2_bottom [expr {$row_top - $y1 + $y0}]

# resistors: R2 ends where c2 ends, R1 starts past the two x risers, the MOS row past those
lassign $BBOX(secaf_biquad2_r2) x0 y0 x1 y1
set r2_length [expr {$y1 - $y0}]
set junction [expr {max($r2_length, $c2_right + 1.0)}]
set X(xn) [expr {$junction + 2.5}]
set X(xp) [expr {$junction + 4.5}]
set r1_left [expr {$junction + 7.0}]

lassign $BBOX(secaf_biquad2_r1) x0 y0 x1 y1
set r1_right [expr {$r1_left + $y1 - $y0}]

# the MOS row past the x risers, and far enough right that R1 and its in risers end under it
lassign $BBOX(secaf_biquad2_mos) x0 y0 x1 y1
set mos_left [expr {max($c2_right + 4.0, $X(xp) + 3.5, $r1_right + 6.5 - ($x1 - $x0))}]
set mos_x [expr {$mos_left - $x0}]
set mos_y [expr {$row_top - $y1}]
place_piece secaf_biquad2_mos $mos_x $mos_y 0
set mos_right [expr {$mos_left + $x1 - $x0}]
set mos_bottom [expr {$mos_y + $y0}]

set res_top [expr {min($c2_bottom, $mos_bottom) - 3.0}]
lassign $BBOX(secaf_biquad2_r2) x0 y0 x1 y1
place_piece secaf_biquad2_r2 [expr {$junction - $y1}] [expr {$res_top + $x0}] 1
set res_bottom [expr {$res_top - ($x1 - $x0)}]
lassign $BBOX(secaf_biquad2_r1) x0 y0 x1 y1
place_piece secaf_biquad2_r1 [expr {$r1_left - $y0}] [expr {$res_top + $x0}] 1

# wide-mode switches in a row under the resistors, their gates on one m3 line
set y_wide [expr {$res_bottom - 0.4 - $wy2}]
set centres {}
set gates {}
foreach piece {r2 r2 r1 r1} mid {m2p m2n m1p m1n} end {xp xn inp inn} {
    set xm [pin_x secaf_biquad2_$piece $mid]
    set xe [pin_x secaf_biquad2_$piece $end 1]
    lappend centres [expr {($xm + $xe) / 2.0}]
    lappend gates [put_wide_switch [lindex $centres end] $y_wide $WIDE_W $WIDE_L $WIDE_NF $WIDE_PITCH \
        $xm $xe [expr {$res_bottom + 0.5}] [expr {$res_bottom + $WELL_MARGIN}]]
}
rect m3 [lindex $gates 0] [expr {$y_wide - 0.3}] [lindex $gates end] [expr {$y_wide + 0.3}]
set x_wide [expr {([lindex $centres 1] + [lindex $centres 2]) / 2.0}]

# output tracks under the switches
set y_outp [expr {$y_wide - $WIDE_W / 2.0 - 1.0 - 0.8 - $WIRE / 2.0}]
set y_outn [expr {$y_outp - $WIRE - 1.0}]

# in risers beside R1's outer end
set xr [pin_edge secaf_biquad2_r1 inp 0 right]
foreach net {inp inn} k {1 2} {set X($net) [expr {$xr + 2.0 * $k}]}
if {$X(inn) > $mos_right - 2.5} {fail "the in risers reach the MOS row's outputs"}

set right [expr {max($c1_right, $mos_right)}]
set bottom [expr {$y_outn - $WIRE / 2.0}]

# left: y risers next to the block, then vss and the bit spines
set x_yp -1.5
set x_yn -3.5
foreach net {vss t0 t1 t2 t3} k {0 1 2 3 4} {set SPINE($net) [expr {-6.0 - $k * $TRACK}]}
set left [expr {$SPINE(t3) - 2.0}]

# right: outputs and xp
foreach net {outp outn xp} k {0 1 2} {set SPINE($net) [expr {$right + 4.0 + $k * $TRACK}]}
set edge_right [expr {$SPINE(xp) + 2.0}]

# bit and vss lines of both banks, both strips, to the left spines
foreach cell {secaf_biquad2_c1 secaf_biquad2_c2} {
    foreach net {vss t0 t1 t2 t3} {
        foreach i {0 2} {
            set y [pin_y $cell $net $i]
            extend $cell $net $i $SPINE($net)
            stack $SPINE($net) $y 3 4
            lappend SPAN($net) $y
        }
    }
}

# MOS vss and R1's guard on the channel's vss track, R2's guard across to the vss spine
lappend SPAN(vss) $y_vss
stack $SPINE(vss) $y_vss 3 4
set xm [pin_x secaf_biquad2_mos vss]
wire m3 $SPINE(vss) $y_vss $xm $y_vss
wire m2 $xm [pin_edge secaf_biquad2_mos vss 0 top] $xm $y_vss
stack $xm $y_vss 2 3
set x [pin_x secaf_biquad2_r1 vss]
set y [pin_y secaf_biquad2_r1 vss]
stack $x $y 2 4
wire m4 $x $y $x $y_vss
stack $x $y_vss 3 4
set x [pin_x secaf_biquad2_r2 vss]
set y [pin_y secaf_biquad2_r2 vss]
stack $x $y 2 3
wire m3 $SPINE(vss) $y $x $y
stack $SPINE(vss) $y 3 4
lappend SPAN(vss) $y
foreach net {vss t0 t1 t2 t3} {
    set ys [lsort -real $SPAN($net)]
    wire m4 $SPINE($net) [expr {$bottom + 0.5}] $SPINE($net) [lindex $ys end]
}

# x: R2's upper ends onto R1's lower ends, a riser each up to the channel
foreach net {xp xn} {
    set y [pin_y secaf_biquad2_r1 $net]
    if {abs($y - [pin_y secaf_biquad2_r2 $net]) > 0.001} {fail "R1 and R2 meet at different heights"}
    wire m2 [pin_edge secaf_biquad2_r2 $net 0 left] $y [pin_edge secaf_biquad2_r1 $net 0 right] $y
    stack $X($net) $y 2 4
    wire m4 $X($net) $y $X($net) [set y_$net]
    stack $X($net) [set y_$net] 3 4
}

# in: from R1's outer end up across the MOS row to the channel, then out to the left edge
foreach net {inp inn} {
    set y [pin_y secaf_biquad2_r1 $net]
    set xl [pin_edge secaf_biquad2_r1 $net 0 left]
    wire m2 $xl $y $X($net) $y
    stack $X($net) $y 2 4
    wire m4 $X($net) $y $X($net) [set y_$net]
    stack $X($net) [set y_$net] 3 4
    wire m3 $left [set y_$net] $X($net) [set y_$net]
}

# y: from R2's outer end left to its riser, which carries it past the c2 strips up to the channel,
# and on to the follower gate
foreach net {yp yn} x [list $x_yp $x_yn] {
    set ytrack [set y_$net]
    set y [pin_y secaf_biquad2_r2 $net]
    wire m2 $x $y [pin_edge secaf_biquad2_r2 $net 0 right] $y
    stack $x $y 2 4
    set xm [pin_x secaf_biquad2_mos $net]
    wire m3 $left $ytrack $xm $ytrack
    stack $xm $ytrack 2 3
    wire m2 $xm $ytrack $xm [pin_edge secaf_biquad2_mos $net 0 top]
    set yb [pin_y secaf_biquad2_c2 $net 0]
    extend secaf_biquad2_c2 $net 0 $x
    stack $x $yb 3 4
    wire m4 $x $y $x $ytrack
    stack $x $ytrack 3 4
}

# x on to c1: xn rises into c1's lower strip beside the dummies, xp runs to the right spine and up
# to c1's upper strip
set yb [pin_y secaf_biquad2_c1 xn 0]
set x_rise [expr {[pin_edge secaf_biquad2_c1 xn 0 left] + 3.0}]
wire m3 $x_rise $y_xn $edge_right $y_xn
stack $x_rise $y_xn 3 4
wire m4 $x_rise $y_xn $x_rise $yb
stack $x_rise $yb 3 4
wire m3 $X(xp) $y_xp $SPINE(xp) $y_xp
stack $SPINE(xp) $y_xp 3 4
set yb [pin_y secaf_biquad2_c1 xp 1]
extend secaf_biquad2_c1 xp 1 $SPINE(xp)
stack $SPINE(xp) $yb 3 4
wire m4 $SPINE(xp) $y_xp $SPINE(xp) $yb

# out: follower sources leave the MOS row at its sides, run under the switches to the right spines
# and up to c1's strips
foreach net {outp outn} yo [list $y_outp $y_outn] side {-1 1} {
    set y [pin_y secaf_biquad2_mos $net]
    set x [expr {[pin_edge secaf_biquad2_mos $net 0 [expr {$side < 0 ? "left" : "right"}]] + $side * 1.5}]
    extend secaf_biquad2_mos $net 0 $x
    # outp comes down on m4 past the switches' gate line, outn on m3 across outp's track
    if {$side < 0} {
        stack $x $y 2 4
        wire m4 $x $y $x $yo
    } else {
        stack $x $y 2 3
        wire m3 $x $y $x $yo
        stack $x $yo 3 4
    }
    wire m4 $x $yo $SPINE($net) $yo
    stack $SPINE($net) $yo 3 4
    set yb [pin_y secaf_biquad2_c1 $net 1]
    extend secaf_biquad2_c1 $net 1 $SPINE($net)
    stack $SPINE($net) $yb 3 4
    wire m4 $SPINE($net) $yo $SPINE($net) $yb

    # the port leaves the spine beside the MOS row, so the buffer in the top cell sits level with it
    set YOUT($net) [expr {$mos_bottom + ($net eq "outp" ? 6.0 : 3.5)}]
    stack $SPINE($net) $YOUT($net) 3 4
    wire m3 $SPINE($net) $YOUT($net) $edge_right $YOUT($net)
}

# supplies: MOS bars out to the right edge
foreach net {vdd vbp} {
    lassign [pin secaf_biquad2_mos $net] layer x1 y1 x2 y2
    rect m3 $x2 $y1 $edge_right $y2
}

# ports on the edges: inputs left, outputs right, both in signal order
foreach net {inp inn yp yn} {
    port_label $net m3 [expr {$left + 0.5}] [set y_$net]
}
foreach net {t3 t2 t1 t0 vss} k {0 1 2 3 4} {
    port_label $net m4 $SPINE($net) [expr {$bottom + 0.5 + 2.0 * $k}]
}
foreach net {outp outn} {
    port_label $net m3 [expr {$edge_right - 0.5}] $YOUT($net)
}
port_label xn m3 [expr {$edge_right - 0.5}] $y_xn
port_label xp m4 $SPINE(xp) $y_xp
foreach net {vdd vbp} {
    port_label $net m3 [expr {$edge_right - 0.5}] [pin_y secaf_biquad2_mos $net]
}
rect m3 [expr {$x_wide - 0.3}] $bottom [expr {$x_wide + 0.3}] $y_wide
port_label wide m3 $x_wide [expr {$bottom + 0.5}]
select clear

write_checked secaf_biquad2
quit -noprompt
