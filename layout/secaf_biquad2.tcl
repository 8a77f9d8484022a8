# follower and current source
set FOLLOWER_W 1000
set FOLLOWER_L 1.5
set FOLLOWER_NF 50
set SOURCE_W 600
set SOURCE_L 2
set SOURCE_NF 12

# Magic extracts the bar as drawn l, which the generator draws as l - 0.16 between its end contacts
set RES_L 154.86

# trim banks: square sides and switch finger width come from the banks' netlist, which the
# capacitor fit rewrites, so a refit redraws the arrays; the arrays below hold 16 fixed squares
# and 1 + 2 + 4 + 8 units a half
set MIM_SIDE_MAX 30.0

# Magic in batch ends with status 0 after a Tcl error, so a stop must exit 1
proc fail {message} {
    puts stderr $message
    exit 1
}

proc bank_sizes {subckt} {
    global MIM_SIDE_MAX
    set f [open netlist/secaf_trim_bank.sp]
    set text [read $f]
    close $f
    if {![regexp "\.subckt $subckt \[^\n\]*\n(.*?)\.ends $subckt" $text -> body]} {
        fail "no subcircuit $subckt in netlist/secaf_trim_bank.sp"
    }
    set fixed [regexp -all -inline -line {^xcf\d+ .* w=([\d.]+) l=\1$} $body]
    set units [regexp -all -inline -line {^xcu\d+_\d+ .* w=([\d.]+) l=\1$} $body]
    if {[llength $fixed] != 32 || [llength $units] != 30} {
        fail "$subckt: the arrays hold 16 fixed squares and 15 units"
    }
    # the kit's mim generator clamps a larger side to 30 um without a warning
    foreach {match side} [concat $fixed $units] {
        if {$side > $MIM_SIDE_MAX} {
            fail "$subckt: square side $side um exceeds the $MIM_SIDE_MAX um bound of the kit's mim generator"
        }
    }
    if {![regexp -line {^xsw0 .* w=([\d.]+) l=([\d.]+)} $body -> finger length]} {
        fail "$subckt: no switch of bit 0"
    }
    set nf 1
    if {[regexp -line {^xsw0 .* nf=(\d+)} $body -> nf]} {set finger [expr {$finger / $nf}]}
    return [list [lindex $fixed 1] [lindex $units 1] $finger $length $nf]
}
lassign [bank_sizes secaf_trim_bank_c1q2] SIDE_FIX_C1 SIDE_UNIT_C1 FINGER_W_C1 SWITCH_L FINGERS_C1
lassign [bank_sizes secaf_trim_bank_c2q2] SIDE_FIX_C2 SIDE_UNIT_C2 FINGER_W_C2 switch_l FINGERS_C2
puts "banks: c1 fixed $SIDE_FIX_C1 unit $SIDE_UNIT_C1 finger $FINGER_W_C1 x $FINGERS_C1, c2 fixed $SIDE_FIX_C2 unit $SIDE_UNIT_C2 finger $FINGER_W_C2 x $FINGERS_C2"

# p+ rings: n-well edge to ring, ring width
set PGAP 0.6
set TAP 0.17

# bank arrays, the gap is metal3 to metal3 and held by capm.11 and the via4 tab room
set GAP 1.6
set M5_PITCH 3.2
set M2_PITCH 0.8
set BUS_OFFSET 3.0
set BUS_PITCH 2.4
set BUS_W 1.6
set LINE_PITCH 2.0

# the kit's mim generator draws metal3 0.2 beyond capm on three sides and 1.66 on the contact side
set MIM_BOT 0.2
set MIM_END 1.66

# the kit's nfet generator puts fingers on a 0.48 pitch, guard li 0.485 outside the last stripe
set FINGER_PITCH 0.48
set GUARD_IN 0.485

# top level wires
set WIRE 1.0
set TRACK 2.5

# drawing helpers, all in um
proc um {v} {return "[expr {round($v * 200.0) / 200.0}]um"}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc grown {layer x1 y1 x2 y2 d} {
    rect $layer [expr {min($x1, $x2) - $d}] [expr {min($y1, $y2) - $d}] \
        [expr {max($x1, $x2) + $d}] [expr {max($y1, $y2) + $d}]
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x1 y1 x2 y2} {
    grown m1 $x1 $y1 $x2 $y2 0.085
    grown m2 $x1 $y1 $x2 $y2 0.085
    rect via1 $x1 $y1 $x2 $y2
}

proc via2 {x1 y1 x2 y2} {
    grown m2 $x1 $y1 $x2 $y2 0.085
    grown m3 $x1 $y1 $x2 $y2 0.085
    rect via2 $x1 $y1 $x2 $y2
}

# li to m2 on a 0.17 wide li band
proc mcon_via1 {xc y1 y2} {
    rect mcon [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
    via1 [expr {$xc - 0.13}] $y1 [expr {$xc + 0.13}] $y2
}

# via stack between metal levels from and to, pads first so the cuts are kept
proc stack {x y from to} {
    set pad {0 0.5 0.5 0.6 0.6 1.6}
    set cut {0 {via1 0.26} {via2 0.28} {via3 0.32} {via4 1.18}}
    for {set i $from} {$i <= $to} {incr i} {
        set size [lindex $pad $i]
        if {$i == 4 && $to == 5} {set size 1.3}
        square m$i $x $y $size
    }
    for {set i $from} {$i < $to} {incr i} {
        lassign [lindex $cut $i] layer size
        square $layer $x $y $size
    }
}

# plain label on a piece, the top cell makes the ports
proc terminal {cell net layer x1 y1 x2 y2} {
    global TERM
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    lappend TERM($cell,$net) [list $layer {*}[lmap v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {format %.3f $v}]]
}

proc new_cell {cell} {
    global TERM
    array unset TERM $cell,*
    cellname create $cell
    load $cell
    box values 0 0 0 0
}

# place a kit device with its center at (x, y)
proc place {device name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set units [units]
    units microns
    lassign [box values] bx1 by1 bx2 by2
    units {*}$units
    move to [um [expr {$x - ($bx2 - $bx1) / 2.0}]] [um [expr {$y - ($by2 - $by1) / 2.0}]]
    select clear
}

# one generated master per parameter set, copies placed by origin
proc place_device {key gencell params x y} {
    global MASTER
    if {![info exists MASTER($key)]} {
        box values 0 0 0 0
        magic::gencell $gencell tmp_$key {*}$params
        select cell tmp_$key
        set MASTER($key) [lindex [lindex [lindex [what -list] 2] 0] 1]
        delete
    }
    box values 0 0 0 0
    getcell $MASTER($key) child 0 0 parent [um $x] [um $y]
}

# p+ substrate ring with its outer edge on the given box
proc ptap_ring {x1 y1 x2 y2} {
    global TAP
    set sides [list \
        [list $x1 $y1 [expr {$x1 + $TAP}] $y2 v] \
        [list [expr {$x2 - $TAP}] $y1 $x2 $y2 v] \
        [list $x1 $y1 $x2 [expr {$y1 + $TAP}] h] \
        [list $x1 [expr {$y2 - $TAP}] $x2 $y2 h]]
    foreach side $sides {
        lassign $side a b c d dir
        rect psd $a $b $c $d
        rect li $a $b $c $d
        if {$dir eq "v"} {
            rect psc $a [expr {$b + 0.385}] $c [expr {$d - 0.385}]
        } else {
            rect psc [expr {$a + 0.385}] $b [expr {$c - 0.385}] $d
        }
    }
}

# pfet outline from the generator rules: finger pitch, guard ring centerline box, nwell half size
proc pfet_outline {w l nf} {
    set pitch [expr {$l + 0.29}]
    set ringx [expr {$nf * $pitch + 0.29 + 0.85}]
    set ringy [expr {$w + 1.66}]
    return [list $pitch $ringx $ringy [expr {$ringx / 2.0 + 0.265}] [expr {$ringy / 2.0 + 0.265}]]
}

# one half of the MOS pair, side -1 for p (left) and 1 for n (right)
proc mos_half {side suffix} {
    global FOLLOWER_W FOLLOWER_L FOLLOWER_NF SOURCE_W SOURCE_L SOURCE_NF PGAP TAP
    global mos_geometry

    set wf [expr {double($FOLLOWER_W) / $FOLLOWER_NF}]
    set ws [expr {double($SOURCE_W) / $SOURCE_NF}]
    lassign [pfet_outline $wf $FOLLOWER_L $FOLLOWER_NF] pf gxf gyf hxf hyf
    lassign [pfet_outline $ws $SOURCE_L $SOURCE_NF] ps gxs gys hxs hys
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

    place sky130_fd_pr__pfet_01v8_lvt xf$suffix $xf 0 \
        w $wf l $FOLLOWER_L nf $FOLLOWER_NF viagl 100 viagr 100
    place sky130_fd_pr__pfet_01v8 xs$suffix $xs 0 \
        w $ws l $SOURCE_L nf $SOURCE_NF viagl 100 viagr 100
    ptap_ring [expr {$xf - $ringf}] -$yf [expr {$xf + $ringf}] $yf
    ptap_ring [expr {$xs - $rings}] -$ys [expr {$xs + $rings}] $ys

    # buses: out below the center line, vss and vdd above it
    set out1 [expr {-($hf - 1.0)}]
    set out2 -1.0
    set vss1 1.0
    set vss2 [expr {$hf - 1.0}]
    set vdd1 1.0
    set vdd2 [expr {$hs - 1.0}]
    rect m2 [expr {$xs + $side * ($SOURCE_NF * $ps / 2.0 + 0.3)}] $out1 \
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
    foreach {x l nf h} [list $xf $FOLLOWER_L $FOLLOWER_NF $hf $xs $SOURCE_L $SOURCE_NF $hs] {
        set p [expr {$l + 0.29}]
        set span [expr {($nf - 1) * $p / 2.0 + ($l - 0.16) / 2.0 + 0.06}]
        set yg [expr {$h + 0.32}]
        rect m1 [expr {$x - $span}] [expr {$yg - 0.115}] [expr {$x + $span}] [expr {$yg + 0.115}]
        rect m1 [expr {$x - 1.0}] [expr {$yg - 0.115}] [expr {$x + 1.0}] [expr {$top + 0.9}]
        via1 [expr {$x - 0.75}] [expr {$top + 0.4}] [expr {$x + 0.75}] [expr {$top + 0.8}]
    }

    set mos_geometry(top) $top
    set mos_geometry(outer$suffix) $outer
    set mos_geometry(xf$suffix) $xf
    set mos_geometry(xs$suffix) $xs
    set mos_geometry(vdd$suffix) [expr {$xs + $side * $gxs / 2.0}]
}

proc front_mos {{cell secaf_biquad2_mos}} {
    global mos_geometry
    new_cell $cell
    mos_half -1 p
    mos_half 1 n

    # channel above the devices: vbp and vdd bars on m3, signal risers on m2
    set top $mos_geometry(top)
    set bar [expr {$top + 1.5}]
    set ytop [expr {$bar + 4.2}]
    set ybot [expr {-$top - 0.5}]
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
        terminal $cell out$s m2 [expr {$xf - 1.0}] $ybot [expr {$xf + 1.0}] -1.0
    }
    select clear
}

# six bars: dummy, r1p, r1n, r2n, r2p, dummy
proc front_res {{cell secaf_biquad2_res}} {
    global RES_L
    new_cell $cell

    set bars 6
    set pitch [expr {1.41 + 0.48}]
    set corex [expr {$bars * $pitch - 0.48}]
    set ringx [expr {($corex + 0.96 + 0.17) / 2.0}]
    set ringy [expr {($RES_L - 0.16 + 2 * 2.16 + 0.96 + 0.17) / 2.0}]
    set head [expr {$RES_L / 2.0 - 0.08 + 1.08}]
    place sky130_fd_pr__res_high_po_1p41 xr 0 0 l $RES_L nx $bars viagl 100 viagr 100
    for {set k 0} {$k < $bars} {incr k} {
        lappend x [expr {-$corex / 2.0 + 0.705 + $k * $pitch}]
    }

    # dummies to the guard ring
    foreach k {0 5} edge [list -$ringx $ringx] {
        foreach y [list -$head $head] {
            rect m1 $edge [expr {$y - 0.5}] [lindex $x $k] [expr {$y + 0.5}]
        }
    }

    set ybot [expr {-$ringy - 0.265 - 1.0}]
    set yjump [expr {$head + 1.5}]
    set ytop [expr {$yjump + 3.0}]
    set left [expr {-$ringx - 0.265 - 1.0}]

    # lower ends: in and y
    foreach k {1 2 3 4} net {inp inn yn yp} {
        set xb [lindex $x $k]
        via1 [expr {$xb - 0.3}] [expr {-$head - 0.5}] [expr {$xb + 0.3}] [expr {-$head + 0.5}]
        terminal $cell $net m2 [expr {$xb - 0.5}] $ybot [expr {$xb + 0.5}] [expr {-$head + 0.585}]
    }

    # upper ends: xp jumps over xn on m2, xn rises on m1 and turns to m2 above the jump
    foreach k {1 4} {
        set xb [lindex $x $k]
        via1 [expr {$xb - 0.3}] [expr {$head - 0.5}] [expr {$xb + 0.3}] [expr {$head + 0.5}]
        rect m2 [expr {$xb - 0.5}] [expr {$head - 0.585}] [expr {$xb + 0.5}] [expr {$yjump + 1.0}]
    }
    set x1 [lindex $x 1]
    rect m2 [expr {$x1 - 0.5}] $yjump [expr {[lindex $x 4] + 0.5}] [expr {$yjump + 1.0}]
    terminal $cell xp m2 [expr {$x1 - 0.5}] $yjump [expr {$x1 + 0.5}] $ytop
    rect m1 [lindex $x 2] [expr {$head - 1.0}] [lindex $x 3] [expr {$head + 1.0}]
    rect m1 -0.4 $head 0.4 [expr {$yjump + 1.8}]
    via1 -0.3 [expr {$yjump + 1.4}] 0.3 [expr {$yjump + 1.7}]
    terminal $cell xn m2 -0.5 [expr {$yjump + 1.315}] 0.5 $ytop

    # substrate: left guard ring side out to the edge
    via1 [expr {-$ringx - 0.13}] -0.5 [expr {-$ringx + 0.13}] 0.5
    terminal $cell vss m2 $left -0.585 [expr {-$ringx + 0.215}] 0.585
    select clear
}

proc place_cap {side x y} {
    place_device cap[string map {. p} $side] sky130::sky130_fd_pr__cap_mim_m3_1 \
        [list w $side l $side] $x $y
}

proc half_x {side} {
    global MIM_BOT MIM_END
    return [expr {($side + $MIM_BOT + $MIM_END) / 2.0}]
}

proc half_y {side} {
    global MIM_BOT
    return [expr {$side / 2.0 + $MIM_BOT}]
}

# top plate first
proc bank_nets {bank role half} {
    if {$bank eq "c1"} {
        if {$role eq "F"} {return [list x$half out$half]}
        return [list u$role$half out$half]
    }
    if {$role eq "F"} {return [list y$half vss]}
    return [list y$half u$role$half]
}

proc track_nets {bank half} {
    if {$bank eq "c1"} {
        return [list [list x$half u0$half u1$half u2$half u3$half] [list out$half vss]]
    }
    return [list [list y$half] [list vss u0$half u1$half u2$half u3$half]]
}

proc track_offset {i n pitch} {
    return [expr {($i - ($n - 1) / 2.0) * $pitch}]
}

# array with a ring of dummies, core rows bottom first, entries "role half" or D
# via4 can't sit on the generator's mimcc, so each top plate is tapped from a tab in the gap on its left
proc draw_array {bank x0 y0 rows} {
    global GAP M5_PITCH M2_PITCH SIDE_FIX_C1 SIDE_UNIT_C1 SIDE_FIX_C2 SIDE_UNIT_C2 ARR
    if {$bank eq "c1"} {
        set fixed $SIDE_FIX_C1
        set unit $SIDE_UNIT_C1
    } else {
        set fixed $SIDE_FIX_C2
        set unit $SIDE_UNIT_C2
    }
    set big [expr {max($fixed, $unit)}]
    set px [expr {2 * [half_x $big] + $GAP}]
    set py [expr {2 * [half_y $big] + $GAP}]
    set ncol [llength [lindex $rows 0]]
    set nrow [llength $rows]
    set hxd [half_x $unit]
    set hyd [half_y $unit]
    set x1 [expr {$x0 + ($ncol + 2) * $px}]
    set tracks {}

    for {set j 0} {$j < $nrow + 2} {incr j} {
        set cy [expr {$y0 + ($j + 0.5) * $py}]
        set row {}
        if {$j > 0 && $j <= $nrow} {set row [lindex $rows [expr {$j - 1}]]}
        set half ""
        foreach entry $row {
            if {$entry ne "D"} {set half [lindex $entry 1]}
        }
        if {$half ne ""} {lassign [track_nets $bank $half] nets5 nets2}

        for {set i 0} {$i < $ncol + 2} {incr i} {
            set cx [expr {$x0 + ($i + 0.5) * $px}]
            set ring [expr {$i == 0 || $j == 0 || $i == $ncol + 1 || $j == $nrow + 1}]
            set entry D
            if {!$ring} {set entry [lindex $row [expr {$i - 1}]]}

            # dummy, both plates on vss
            if {$entry eq "D"} {
                place_cap $unit $cx $cy
                rect m4 [expr {$cx - $hxd}] [expr {$cy - $hyd}] [expr {$cx + $hxd}] [expr {$cy + $hyd}]
                if {$ring && $i < $ncol + 1 && ($j == 0 || $j == $nrow + 1)} {
                    rect m4 [expr {$cx + $hxd}] [expr {$cy - 2}] [expr {$cx + $px - $hxd}] [expr {$cy + 2}]
                }
                if {$ring && $j < $nrow + 1 && ($i == 0 || $i == $ncol + 1)} {
                    rect m4 [expr {$cx - 2}] [expr {$cy + $hyd}] [expr {$cx + 2}] [expr {$cy + $py - $hyd}]
                }
                if {$half ne ""} {
                    set k [lsearch $nets2 vss]
                    stack [expr {$cx + $hxd - 1.32}] [expr {$cy + [track_offset $k [llength $nets2] $M2_PITCH]}] 2 3
                }
                continue
            }

            # active unit
            lassign $entry role
            set side [expr {$role eq "F" ? $fixed : $unit}]
            place_cap $side $cx $cy
            lassign [bank_nets $bank $role $half] top bottom
            set k [lsearch $nets5 $top]
            set y [expr {$cy + [track_offset $k [llength $nets5] $M5_PITCH]}]
            set xv [expr {$cx - [half_x $side] - 0.39}]
            rect m4 $xv [expr {$y - 0.65}] [expr {$xv + 1.5}] [expr {$y + 0.65}]
            stack $xv $y 4 5
            set k [lsearch $nets2 $bottom]
            stack [expr {$cx + [half_x $side] - 1.32}] [expr {$cy + [track_offset $k [llength $nets2] $M2_PITCH]}] 2 3
        }

        # tracks, vss on m2 stays inside the array
        if {$half ne ""} {
            set n [llength $nets5]
            for {set k 0} {$k < $n} {incr k} {
                lappend tracks [list $half [lindex $nets5 $k] m5 [expr {$cy + [track_offset $k $n $M5_PITCH]}]]
            }
            set n [llength $nets2]
            for {set k 0} {$k < $n} {incr k} {
                set y [expr {$cy + [track_offset $k $n $M2_PITCH]}]
                if {[lindex $nets2 $k] eq "vss"} {
                    rect m2 [expr {$x0 + $px / 2}] [expr {$y - 0.2}] [expr {$x1 - $px / 2}] [expr {$y + 0.2}]
                } else {
                    lappend tracks [list $half [lindex $nets2 $k] m2 $y]
                }
            }
        }
    }

    # ring tabs down to the vss line
    set ARR(tabs) [list [expr {$x0 + 1.5 * $px}] [expr {$x1 - 1.5 * $px}]]
    set ARR(tabtop) [expr {$y0 + $py / 2 - $hyd + 0.5}]
    return [list $x0 $y0 $x1 [expr {$y0 + ($nrow + 2) * $py}] $tracks]
}

proc switch_params {bank k} {
    global FINGER_W_C1 FINGER_W_C2 FINGERS_C1 FINGERS_C2
    if {$bank eq "c1"} {return [list $FINGER_W_C1 [expr {$FINGERS_C1 << $k}]]}
    return [list $FINGER_W_C2 [expr {$FINGERS_C2 << $k}]]
}

proc guard_half {nf} {
    global FINGER_PITCH GUARD_IN
    return [expr {$nf / 2.0 * $FINGER_PITCH + $GUARD_IN}]
}

# switch of bit k with its straps, d pointing away from the array
proc draw_switch {bank k x y d lane gate_lane gate_y_list ubus sbus} {
    global SWITCH_L FINGER_PITCH
    lassign [switch_params $bank $k] w nf
    place_device nf${bank}_$k sky130::sky130_fd_pr__nfet_01v8 \
        [list w $w l $SWITCH_L nf $nf guard 1] $x $y
    set gx [guard_half $nf]
    set hw [expr {$w / 2.0}]
    set xin [expr {$x - $d * ($gx + 0.67)}]

    # stripes to straps, drains up and sources down
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * $FINGER_PITCH}]
        rect m1 [expr {$sx - 0.13}] [expr {$y - $hw}] [expr {$sx + 0.13}] [expr {$y + $hw}]
        rect via1 [expr {$sx - 0.13}] [expr {$y - $hw + 0.06}] [expr {$sx + 0.13}] [expr {$y + $hw - 0.06}]
        if {$i % 2 == 0} {
            rect m2 [expr {$sx - 0.13}] [expr {$y - $hw}] [expr {$sx + 0.13}] [expr {$y + $hw + 1.5}]
        } else {
            rect m2 [expr {$sx - 0.13}] [expr {$y - $hw - 1.5}] [expr {$sx + 0.13}] [expr {$y + $hw}]
        }
    }
    set xs0 [expr {$x - $nf / 2.0 * $FINGER_PITCH}]
    set xs1 [expr {$x + $nf / 2.0 * $FINGER_PITCH}]
    set yd [expr {$y + $hw + 1.25}]
    set ys [expr {$y - $hw - 1.25}]
    rect m2 [expr {$d < 0 ? $xs0 - 0.13 : $xs1 + 0.13}] [expr {$yd - 0.25}] $xin [expr {$yd + 0.25}]
    stack $xin $yd 2 3
    rect m3 $xin [expr {$yd - 0.25}] $ubus [expr {$yd + 0.25}]
    stack $ubus $yd 3 4
    if {$sbus eq ""} {
        rect m2 [expr {$d < 0 ? $xs0 - 0.13 : $xs1 + 0.13}] [expr {$ys - 0.25}] $lane [expr {$ys + 0.25}]
        stack $lane $ys 1 2
    } else {
        rect m2 [expr {$d < 0 ? $xs0 - 0.13 : $xs1 + 0.13}] [expr {$ys - 0.25}] $xin [expr {$ys + 0.25}]
        stack $xin $ys 2 3
        rect m3 $xin [expr {$ys - 0.25}] $sbus [expr {$ys + 0.25}]
        stack $sbus $ys 3 4
    }

    # gates, pads alternate top and bottom
    set xg0 [expr {$x - ($nf - 1) / 2.0 * $FINGER_PITCH - 0.145}]
    set xg1 [expr {$x + ($nf - 1) / 2.0 * $FINGER_PITCH + 0.145}]
    set xj [expr {$x + $d * ($gx + 0.52)}]
    set xgin [expr {$d < 0 ? $xg1 : $xg0}]
    rect m1 $xgin [expr {$y + $hw + 0.16}] $gate_lane [expr {$y + $hw + 0.39}]
    rect m1 $xgin [expr {$y - $hw - 0.39}] [expr {$xj + $d * 0.15}] [expr {$y - $hw - 0.16}]
    rect m1 [expr {$xj - 0.15}] [expr {$y - $hw - 0.39}] [expr {$xj + 0.15}] [expr {$y + $hw + 0.39}]
    set yg [expr {$y + $hw + 0.275}]
    stack $gate_lane $yg 1 3
    set yt [lindex $gate_y_list $k]
    rect m3 [expr {$gate_lane - 0.2}] $yt [expr {$gate_lane + 0.2}] $yg
    stack $gate_lane $yt 2 3

    # guard tie on the inner side
    set xt [expr {$x - $d * ($gx + 0.085)}]
    rect viali [expr {$xt - 0.085}] [expr {$y - $hw - 0.3}] [expr {$xt + 0.085}] [expr {$y + $hw + 0.3}]
    rect m1 [expr {$xt - 0.115}] [expr {$y - $hw - 0.36}] [expr {$xt + 0.115}] [expr {$y + $hw + 0.36}]
    rect m1 $xt [expr {$y - 0.15}] $lane [expr {$y + 0.15}]
}

proc switch_height {bank k} {
    lassign [switch_params $bank $k] w nf
    return [expr {$w + 3.0}]
}

# buses, switches and lanes of one half, returning the outer x of that side
proc draw_side {cell bank half d xedge tracks ysw ylines ybottom} {
    global BUS_OFFSET BUS_PITCH BUS_W ARR
    if {$bank eq "c1"} {
        set buses [list out$half x$half u0$half u1$half u2$half u3$half]
        set ports [list out$half x$half]
    } else {
        set buses [list y$half u0$half u1$half u2$half u3$half]
        set ports [list y$half]
    }
    set i 0
    foreach net $buses {
        set BX($net) [expr {$xedge + $d * ($BUS_OFFSET + $i * $BUS_PITCH)}]
        incr i
    }
    set lane [expr {$xedge + $d * ($BUS_OFFSET + ($i - 1) * $BUS_PITCH + $BUS_W / 2 + 1.5)}]
    set gmax [guard_half [lindex [switch_params $bank 3] 1]]
    set xouter [expr {$lane + $d * (3.0 + 2 * ($gmax + 0.17) + 1.5)}]

    # tracks onto buses
    foreach t $tracks {
        lassign $t h net layer y
        if {$h ne $half} continue
        if {$layer eq "m5"} {
            rect m5 $BX($net) [expr {$y - 0.8}] $ARR(far,$half) [expr {$y + 0.8}]
            stack $BX($net) $y 4 5
        } else {
            rect m2 $BX($net) [expr {$y - 0.2}] $ARR(far,$half) [expr {$y + 0.2}]
            stack $BX($net) $y 2 4
        }
        if {![info exists TOP($net)] || $y > $TOP($net)} {set TOP($net) [expr {$y + 1.0}]}
    }

    # switches, lane and gate lanes
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$lane + $d * (1.5 + [guard_half [lindex [switch_params $bank $k] 1]] + 0.17)}]
        set gate_lane [expr {$xouter + $d * (1.0 + $k * 1.2)}]
        set sbus [expr {$bank eq "c1" ? $BX(x$half) : ""}]
        draw_switch $bank $k $x [lindex $ysw $k] $d $lane $gate_lane $ylines $BX(u$k$half) $sbus
        set BOT(u$k$half) [expr {[lindex $ysw $k] + [switch_height $bank $k] / 2.0 - 2.0}]
    }
    rect m1 [expr {$lane - 0.25}] [lindex $ylines 4] [expr {$lane + 0.25}] [expr {[lindex $ysw 0] + 0.15}]
    stack $lane [lindex $ylines 4] 1 2

    # buses, port buses run to the bottom edge
    foreach net $buses {
        set yb [expr {[lsearch $ports $net] >= 0 ? $ybottom : $BOT($net)}]
        rect m4 [expr {$BX($net) - $BUS_W / 2}] $yb [expr {$BX($net) + $BUS_W / 2}] $TOP($net)
        label $net c m4
        if {[lsearch $ports $net] >= 0} {
            terminal $cell $net m4 [expr {$BX($net) - $BUS_W / 2}] $ybottom \
                [expr {$BX($net) + $BUS_W / 2}] [expr {$ybottom + 2.0}]
        }
    }
    return [expr {$xouter + $d * (1.0 + 3 * 1.2 + 1.5)}]
}

proc switch_stack {bank ytop} {
    set ysw {}
    set y [expr {$ytop - 3.0}]
    for {set k 0} {$k < 4} {incr k} {
        set h [switch_height $bank $k]
        lappend ysw [expr {$y - $h / 2.0}]
        set y [expr {$y - $h - 2.0}]
    }
    return [list $ysw $y]
}

# sides, bit and vss lines and ring ties of a bank cell
proc finish_cell {cell bank arrays} {
    global LINE_PITCH
    set xl [lindex [lindex $arrays 0] 0]
    set xr [lindex [lindex $arrays end] 2]
    set yb [lindex [lindex $arrays 0] 1]
    lassign [switch_stack $bank $yb] ysw ylow
    set ylines {}
    for {set k 0} {$k < 4} {incr k} {lappend ylines [expr {$ylow - 2.0 - $k * $LINE_PITCH}]}
    set yvss [expr {$ylow - 2.0 - 4 * $LINE_PITCH - 0.5}]
    lappend ylines $yvss
    set ybottom [expr {$yvss - 1.0}]

    set tracks {}
    foreach a $arrays {set tracks [concat $tracks [lindex $a 4]]}
    set x0 [draw_side $cell $bank p -1 $xl $tracks $ysw $ylines $ybottom]
    set x1 [draw_side $cell $bank n 1 $xr $tracks $ysw $ylines $ybottom]

    # gate and vss lines, terminals at both edges
    for {set k 0} {$k < 4} {incr k} {
        set y [lindex $ylines $k]
        rect m2 $x0 [expr {$y - 0.5}] $x1 [expr {$y + 0.5}]
        terminal $cell t$k m2 $x0 [expr {$y - 0.5}] [expr {$x0 + 2.0}] [expr {$y + 0.5}]
        terminal $cell t$k m2 [expr {$x1 - 2.0}] [expr {$y - 0.5}] $x1 [expr {$y + 0.5}]
    }
    rect m2 $x0 [expr {$yvss - 1.0}] $x1 [expr {$yvss + 1.0}]
    terminal $cell vss m2 $x0 [expr {$yvss - 1.0}] [expr {$x0 + 2.0}] [expr {$yvss + 1.0}]
    terminal $cell vss m2 [expr {$x1 - 2.0}] [expr {$yvss - 1.0}] $x1 [expr {$yvss + 1.0}]
    foreach a $arrays {
        foreach x [lindex $a 5] {
            rect m3 [expr {$x - 1.0}] $yvss [expr {$x + 1.0}] [lindex $a 6]
            stack $x $yvss 2 3
        }
    }
}

proc mirror_row {row} {
    return [lreverse $row]
}

proc with_half {row half} {
    set out {}
    foreach role $row {lappend out [expr {$role eq "D" ? "D" : [list $role $half]}]}
    return $out
}

# both c1 banks in one common-centroid array, p rows 0 3 5 6 and n rows point-mirrored
proc draw_c1_array {{cell secaf_biquad2_c1}} {
    global ARR
    new_cell $cell
    set prows {
        0 {F 3 F 2 1 F 3 F}
        3 {3 F F 0 2 F F 3}
        5 {F F 3 2 D 3 F F}
        6 {3 F F 1 2 F F 3}
    }
    foreach {r row} $prows {
        set ROW($r) [with_half $row p]
        set ROW([expr {7 - $r}]) [with_half [mirror_row $row] n]
    }
    set rows {}
    for {set r 0} {$r < 8} {incr r} {lappend rows $ROW($r)}
    set a [draw_array c1 0 0 $rows]
    set ARR(far,p) [lindex $a 2]
    set ARR(far,n) [lindex $a 0]
    lappend a $ARR(tabs) $ARR(tabtop)
    finish_cell $cell c1 [list $a]
}

# each c2 bank in its own array with a ring, n mirrored beside p
proc draw_c2_array {{cell secaf_biquad2_c2}} {
    global ARR
    new_cell $cell
    set rows {
        {F 3 F 2 2 F 3 F}
        {3 F F 1 0 F F 3}
        {F F 3 D 1 3 F F}
        {F 3 F 2 2 F 3 F}
    }
    set prows {}
    set nrows {}
    foreach row $rows {
        lappend prows [with_half $row p]
        lappend nrows [with_half [mirror_row $row] n]
    }
    set a [draw_array c2 0 0 $prows]
    lappend a $ARR(tabs) $ARR(tabtop)
    set ARR(far,p) [lindex $a 2]
    set b [draw_array c2 [expr {[lindex $a 2] + 4.0}] 0 $nrows]
    lappend b $ARR(tabs) $ARR(tabtop)
    set ARR(far,n) [lindex $b 0]
    finish_cell $cell c2 [list $a $b]
}

proc cell_bbox {cell} {
    load $cell
    select top cell
    set units [units]
    units microns
    set bbox [box values]
    units {*}$units
    select clear
    return $bbox
}

# a piece with its origin at (x, y), flipped upside down if flip is set
proc place_piece {cell x y flip} {
    global PLACE
    set PLACE($cell) [list $x $y $flip]
    box values 0 0 0 0
    if {$flip} {
        getcell $cell v child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
}

# terminal i of a placed piece: layer x1 y1 x2 y2 in the top cell
proc pin {cell net {i 0}} {
    global PLACE TERM
    lassign $PLACE($cell) x y flip
    lassign [lindex $TERM($cell,$net) $i] layer x1 y1 x2 y2
    if {$flip} {
        return [list $layer [expr {$x + $x1}] [expr {$y - $y2}] [expr {$x + $x2}] [expr {$y - $y1}]]
    }
    return [list $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc pin_x {cell net {i 0}} {
    lassign [pin $cell $net $i] layer x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

proc pin_y {cell net {i 0}} {
    lassign [pin $cell $net $i] layer x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# straight wire of the top level width along x or y
proc wire {layer x1 y1 x2 y2} {
    global WIRE
    set h [expr {$WIRE / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# port label on a wire end, numbered in the schematic's order
proc port_label {net layer x y} {
    global PORTS
    square $layer $x $y 1.0
    label $net c $layer
    port make [expr {[lsearch $PORTS $net] + 1}]
}

# pieces
front_mos
front_res
draw_c1_array
draw_c2_array

# top cell, from the top: c1, resistors, MOS flipped, c2 flipped
set PORTS {vdd vss vbp inp inn outp outn xp xn yp yn t0 t1 t2 t3}
foreach cell {secaf_biquad2_c1 secaf_biquad2_c2 secaf_biquad2_mos secaf_biquad2_res} {
    set BBOX($cell) [cell_bbox $cell]
}
new_cell secaf_biquad2

lassign $BBOX(secaf_biquad2_c1) x0 y0 x1 y1
place_piece secaf_biquad2_c1 [expr {-($x0 + $x1) / 2.0}] [expr {-$y0}] 0
set yout [expr {-$TRACK}]
set yx [expr {-2 * $TRACK}]

lassign $BBOX(secaf_biquad2_res) x0 y0 x1 y1
place_piece secaf_biquad2_res 0 [expr {$yx - 3.0 - $y1}] 0
set yres [expr {$yx - 3.0 - $y1 + $y0}]

lassign $BBOX(secaf_biquad2_mos) x0 y0 x1 y1
place_piece secaf_biquad2_mos 0 [expr {$yres - 4.0 + $y0}] 1
set yvss [expr {$yres - 4.0 + $y0 - $y1 - 2.0}]
set yp [expr {$yvss - $TRACK}]
set yn [expr {$yp - $TRACK}]

lassign $BBOX(secaf_biquad2_c2) x0 y0 x1 y1
place_piece secaf_biquad2_c2 [expr {-($x0 + $x1) / 2.0}] [expr {$yn - 3.0 + $y0}] 1

# x: resistor junction up to the c1 bank
foreach half {p n} {
    set xr [pin_x secaf_biquad2_res x$half]
    set xb [pin_x secaf_biquad2_c1 x$half]
    lassign [pin secaf_biquad2_res x$half] layer a b c top
    stack $xr [expr {$top - 0.5}] 2 3
    wire m3 $xr [expr {$top - 0.5}] $xr $yx
    wire m3 $xr $yx $xb $yx
    stack $xb $yx 3 4
    wire m4 $xb $yx $xb [pin_y secaf_biquad2_c1 x$half]
}

# out: follower source up to the c1 bank
foreach half {p n} {
    set xm [pin_x secaf_biquad2_mos out$half]
    set xb [pin_x secaf_biquad2_c1 out$half]
    wire m2 $xm [pin_y secaf_biquad2_mos out$half] $xm $yout
    stack $xm $yout 2 3
    wire m3 $xm $yout $xb $yout
    stack $xb $yout 3 4
    wire m4 $xb $yout $xb [pin_y secaf_biquad2_c1 out$half]
}

# y: resistor end down across the MOS to the follower gate and the c2 bank
foreach half {p n} line [list $yp $yn] {
    set xr [pin_x secaf_biquad2_res y$half]
    set xm [pin_x secaf_biquad2_mos y$half]
    set xb [pin_x secaf_biquad2_c2 y$half]
    lassign [pin secaf_biquad2_res y$half] layer a bottom
    stack $xr [expr {$bottom + 0.5}] 2 4
    wire m4 $xr [expr {$bottom + 0.5}] $xr $line
    stack $xr $line 3 4
    wire m3 $xr $line $xb $line
    wire m2 $xm [pin_y secaf_biquad2_mos y$half] $xm $line
    stack $xm $line 2 3
    stack $xb $line 3 4
    wire m4 $xb $line $xb [pin_y secaf_biquad2_c2 y$half]
}

# bit and vss spines on both sides, vss innermost
set edge [expr {max(-[lindex [pin secaf_biquad2_c1 vss 0] 1], -[lindex [pin secaf_biquad2_c2 vss 0] 1])}]
foreach side {-1 1} i {0 1} {
    set k 0
    foreach net {vss t3 t2 t1 t0} {
        set xs [expr {$side * ($edge + 2.0 + $k * $TRACK)}]
        foreach cell {secaf_biquad2_c1 secaf_biquad2_c2} {
            set yb($cell) [pin_y $cell $net $i]
            wire m2 [pin_x $cell $net $i] $yb($cell) $xs $yb($cell)
            stack $xs $yb($cell) 2 3
        }
        wire m3 $xs $yb(secaf_biquad2_c1) $xs $yb(secaf_biquad2_c2)
        set spine($net,$side) $xs
        incr k
    }
}

# vss: MOS rings and resistor guard onto the line between the MOS and c2
wire m3 $spine(vss,-1) $yvss $spine(vss,1) $yvss
set xm [pin_x secaf_biquad2_mos vss]
wire m2 $xm [pin_y secaf_biquad2_mos vss] $xm $yvss
stack $xm $yvss 2 3
set xr [pin_x secaf_biquad2_res vss]
set yr [pin_y secaf_biquad2_res vss]
stack $xr $yr 2 4
wire m4 $xr $yr $xr $yvss
stack $xr $yvss 3 4

# in: resistor ends out to either side below the resistors
set yin [expr {$yres - 2.0}]
foreach net {inp inn} side {-1 1} {
    set xr [pin_x secaf_biquad2_res $net]
    stack $xr [expr {$yres + 0.5}] 2 3
    wire m3 $xr [expr {$yres + 0.5}] $xr $yin
    wire m3 $xr $yin [expr {$side * 20.0}] $yin
    set xin($net) [expr {$side * 20.0}]
}

# ports, spread out so that the labels stay apart
lassign [pin secaf_biquad2_mos vdd] layer x0 y0 x1 y1
port_label vdd m3 [expr {$x1 - 0.5}] [expr {($y0 + $y1) / 2.0}]
port_label vss m3 $spine(vss,-1) $yvss
lassign [pin secaf_biquad2_mos vbp] layer x0 y0 x1 y1
port_label vbp m3 [expr {$x0 + 0.5}] [expr {($y0 + $y1) / 2.0}]
foreach net {inp inn} {
    port_label $net m3 $xin($net) $yin
}
foreach half {p n} line [list $yp $yn] {
    port_label out$half m3 [pin_x secaf_biquad2_mos out$half] $yout
    port_label x$half m3 [pin_x secaf_biquad2_c1 x$half] $yx
    port_label y$half m3 [pin_x secaf_biquad2_c2 y$half] $line
}
foreach net {t0 t1 t2 t3} k {0 1 2 3} {
    port_label $net m3 $spine($net,-1) [expr {$yres + 20.0 * $k}]
}
select clear

# GDS before DRC: once Magic has generated CIF layers in a session, it writes no RPM over the resistors
# the file keeps its final name only after a clean DRC, so a broken run leaves none behind
load secaf_biquad2
file mkdir build/layout
file delete build/layout/secaf_biquad2.gds
gds write build/layout/secaf_biquad2_unchecked.gds

drc style drc(full)
select top cell
expand
drc check
drc catchup
set errors [drc list count total]
puts "DRC secaf_biquad2: $errors"
set units [units]
units microns
puts "bbox secaf_biquad2: [box values]"
units {*}$units
if {$errors != 0} {exit 1}
file rename build/layout/secaf_biquad2_unchecked.gds build/layout/secaf_biquad2.gds
quit -noprompt
