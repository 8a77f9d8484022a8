source [file join [file dirname [info script]] draw.tcl]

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

# Magic extracts the bar as drawn l, which the generator draws as l - 0.16 between its end contacts
set RES_L [dict get [device $BIQUAD xr1ap] l]
foreach name {xr1bp xr2ap xr2bp xr1an xr1bn xr2an xr2bn} {
    if {[dict get [device $BIQUAD $name] l] != $RES_L} {fail "$name differs from xr1ap, the halves are drawn alike"}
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

# the kit's mim generator clamps a larger side to 30 um without a warning
proc bank_sizes {subckt} {
    if {![regexp "\.subckt $subckt \[^\n\]*\n(.*?)\.ends $subckt" [read_text netlist/secaf_trim_bank.sp] -> body]} {
        fail "no subcircuit $subckt in netlist/secaf_trim_bank.sp"
    }
    set fixed [dict get [device $body xcf0] w]
    set unit [dict get [device $body xcu0_0] w]
    if {[llength [regexp -all -inline -line {^xcf\d+ } $body]] != 16} {fail "$subckt: the arrays hold 16 fixed squares"}
    foreach side [list $fixed $unit] {
        if {$side > [dict get [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] wmax]} {
            fail "$subckt: square side $side um exceeds the kit's mim generator"
        }
    }
    set switch [device $body xsw0]
    set nf [dict get $switch nf]
    set finger [expr {[dict get $switch w] / $nf}]
    for {set k 0} {$k < 4} {incr k} {
        set count [llength [regexp -all -inline -line "^xcu${k}_\\d+ " $body]]
        set sw [device $body xsw$k]
        if {$count != (1 << $k) || [dict get $sw nf] != ($nf << $k) || [dict get $sw w] / [dict get $sw nf] != $finger} {
            fail "$subckt: bit $k is not binary in units and switch fingers"
        }
    }
    set tie [device $body xtie0]
    return [list $fixed $unit $finger [dict get $switch l] $nf [dict get $tie w] [dict get $tie l]]
}
set C1_SIZES [bank_sizes secaf_trim_bank_c1q2]
set C2_SIZES [bank_sizes secaf_trim_bank_c2q2]
puts "banks: c1 $C1_SIZES, c2 $C2_SIZES (fixed, unit, finger, length, fingers of bit 0, tie w and l)"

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

# two rows of six bars end to end, each dummy, r1p, r1n, r2n, r2p, dummy: the lower row holds the
# first halves of R1 and the second halves of R2, so every pair of halves meets across the middle
proc front_res {spacing {cell secaf_biquad2_res}} {
    global RES_L WELL_MARGIN MASTER
    set device sky130_fd_pr__res_high_po_1p41
    set bars 6

    # bar pitch, ring and end contacts from generated masters
    foreach n [list 1 2 $bars] {
        set BOX($n) [master res$n sky130::$device [list l $RES_L nx $n viagl 100 viagr 100]]
    }
    set pitch [expr {2 * ([lindex $BOX(2) 2] - [lindex $BOX(1) 2])}]
    set bar [dict get [sky130::${device}_defaults] w]
    set corex [expr {$bars * $pitch - ($pitch - $bar)}]
    lassign $BOX($bars) x1 y1 x2 y2
    set ringx [expr {$x2 - $WELL_MARGIN}]
    set ringy [expr {$y2 - $WELL_MARGIN}]
    load $MASTER(res$bars)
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
    put res$bars 0 -$y2
    put res$bars 0 $y2
    for {set k 0} {$k < $bars} {incr k} {
        lappend x [expr {-$corex / 2.0 + $bar / 2.0 + $k * $pitch}]
    }

    # dummies to the guard rings
    foreach k {0 5} edge [list -$ringx $ringx] {
        foreach y [list -$outer -$inner $inner $outer] {
            rect m1 $edge [expr {$y - 0.5}] [lindex $x $k] [expr {$y + 0.5}]
        }
    }

    set ybot [expr {-$y2 - $ringy - 0.265 - 1.0}]
    set yjump [expr {$outer + 1.5}]
    set ytop [expr {$yjump + 3.0}]
    set left [expr {-$ringx - 0.265 - 1.0}]

    # lower ends: in and y
    foreach k {1 2 3 4} net {inp inn yn yp} {
        set xb [lindex $x $k]
        via1 [expr {$xb - 0.3}] [expr {-$outer - 0.5}] [expr {$xb + 0.3}] [expr {-$outer + 0.5}]
        terminal $cell $net m2 [expr {$xb - 0.5}] $ybot [expr {$xb + 0.5}] [expr {-$outer + 0.585}]
    }

    # upper ends: xp jumps over xn on m2, xn rises on m1 and turns to m2 above the jump
    foreach k {1 4} {
        set xb [lindex $x $k]
        via1 [expr {$xb - 0.3}] [expr {$outer - 0.5}] [expr {$xb + 0.3}] [expr {$outer + 0.5}]
        rect m2 [expr {$xb - 0.5}] [expr {$outer - 0.585}] [expr {$xb + 0.5}] [expr {$yjump + 1.0}]
    }
    set x1 [lindex $x 1]
    rect m2 [expr {$x1 - 0.5}] $yjump [expr {[lindex $x 4] + 0.5}] [expr {$yjump + 1.0}]
    terminal $cell xp m2 [expr {$x1 - 0.5}] $yjump [expr {$x1 + 0.5}] $ytop
    rect m1 [lindex $x 2] [expr {$outer - 1.0}] [lindex $x 3] [expr {$outer + 1.0}]
    rect m1 -0.4 $outer 0.4 [expr {$yjump + 1.8}]
    via1 -0.3 [expr {$yjump + 1.4}] 0.3 [expr {$yjump + 1.7}]
    terminal $cell xn m2 -0.5 [expr {$yjump + 1.315}] 0.5 $ytop

    # middle: each first half joined to its second half
    foreach k {1 2 3 4} {
        set xb [lindex $x $k]
        rect m1 [expr {$xb - 0.5}] -$inner [expr {$xb + 0.5}] $inner
    }

    # switch taps, one switch a first half, in a row along the +x side spaced by spacing: the mid
    # node follows its join on m1 and leaves on m2, the far end runs on m3 over the half itself and
    # leaves on m4
    foreach j {0 1 2 3} k {1 2 3 4} mid {m1p m1n m2n m2p} end {inp inn xn xp} {
        set xb [lindex $x $k]
        set side [expr {$j < 2 ? -1 : 1}]
        set ys [expr {($j - 1.5) * $spacing}]
        set ym [expr {$ys - $side * 0.6}]
        set ye [expr {$ys + $side * 0.6}]

        rect m1 [expr {$xb - 0.5}] [expr {min($ym - 0.3, -$inner)}] [expr {$xb + 0.5}] [expr {max($ym + 0.3, $inner)}]
        via1 [expr {$xb - 0.13}] [expr {$ym - 0.13}] [expr {$xb + 0.13}] [expr {$ym + 0.13}]
        rect m2 $xb [expr {$ym - 0.15}] $x2 [expr {$ym + 0.15}]
        terminal $cell $mid m2 [expr {$x2 - 0.5}] [expr {$ym - 0.15}] $x2 [expr {$ym + 0.15}]

        set yh [expr {$side * $outer}]
        stack $xb $yh [expr {$end eq "xn" ? 1 : 2}] 3
        rect m3 [expr {$xb - 0.3}] $yh [expr {$xb + 0.3}] $ye
        stack $xb $ye 3 4
        rect m4 $xb [expr {$ye - 0.3}] $x2 [expr {$ye + 0.3}]
        terminal $cell $end m4 [expr {$x2 - 0.6}] [expr {$ye - 0.3}] $x2 [expr {$ye + 0.3}]
    }

    # substrate: left guard ring sides out to the edge where the rows meet
    via1 [expr {-$ringx - 0.13}] -0.5 [expr {-$ringx + 0.13}] 0.5
    terminal $cell vss m2 $left -0.585 [expr {-$ringx + 0.215}] 0.585
    select clear
}

set MIM sky130_fd_pr__cap_mim_m3_1
set MIM_GAP [generator_rule $MIM cap_spacing]
set MIM_BOTTOM [generator_rule $MIM bot_surround]
set MIM_CAP_SURROUND [generator_rule $MIM cap_surround]
set MIM_TOP_SURROUND [generator_rule $MIM top_surround]
set MIM_CUT [generator_rule $MIM contact_size]
set MIM_CUT_SURROUND [generator_rule $MIM metal_surround]
set MIM_END_SURROUND [generator_rule $MIM end_surround]
set MIM_MIN_WIDTH [generator_default $MIM wmin]

# Magic extracts the m4 over a top plate as capacitance to the bottom plate, although capm screens
# it. At 3 % the contact strip, and the m4 over it, sit at or near the kit's minimum cut, which
# leaves that term near 0.4 % of a C1 unit and 1.3 % of a C2 unit (make mim-unit).
set MIM_COVERAGE 3

# well and ring margins of the kit's MOS generators
set WELL_MARGIN [expr {[dict get $sky130::ruleset sub_surround] + [dict get $sky130::ruleset contact_size] / 2.0}]
set GATE_PAD [dict get $sky130::ruleset gate_to_polycont]

# strip rows: pitch and width of the m3 rows beside a bank array
set ROW_PITCH 1.2
set ROW_W 0.6

proc mim_key {side anchor} {
    return mim[string map {. p} $side]$anchor
}

# mim with its capm centred on (x, y), contact strip centred or on the left (anchor +)
proc put_mim {side anchor x y} {
    global MIM MIM_BOTTOM MIM_COVERAGE
    set key [mim_key $side $anchor]
    lassign [master $key sky130::$MIM [list w $side l $side ccov $anchor$MIM_COVERAGE]] bx1
    put $key [expr {$x - ($bx1 + $MIM_BOTTOM + $side / 2.0)}] $y
}

# x range of the contact strip and of the end line, relative to the capm centre
proc mim_strip {side anchor} {
    global MIM_CAP_SURROUND MIM_TOP_SURROUND MIM_CUT MIM_COVERAGE
    set full [expr {$side - 2 * $MIM_CAP_SURROUND}]
    set cut [expr {max($full * $MIM_COVERAGE / 100.0, $MIM_CUT)}]
    if {$anchor eq "+"} {
        set x1 [expr {-$side / 2.0 + $MIM_CAP_SURROUND - $MIM_TOP_SURROUND}]
    } else {
        set x1 [expr {-$cut / 2.0 - $MIM_TOP_SURROUND}]
    }
    return [list $x1 [expr {$x1 + $cut + 2 * $MIM_TOP_SURROUND}]]
}

proc mim_end {side} {
    global MIM MIM_BOTTOM MIM_CUT MIM_CUT_SURROUND MIM_END_SURROUND
    lassign [master [mim_key $side ""] sky130::$MIM [list w $side l $side ccov $::MIM_COVERAGE]] bx1 by1 bx2
    set right [expr {$bx2 - ($bx1 + $MIM_BOTTOM + $side / 2.0) - ($MIM_END_SURROUND - $MIM_CUT_SURROUND)}]
    return [list [expr {$right - $MIM_CUT - 2 * $MIM_CUT_SURROUND}] $right]
}

# bank nets: centre (top plate) and end (bottom plate) of a role in one half
proc plate_nets {bank role half} {
    if {$bank eq "c1"} {
        switch $role {
            F {return [list x$half out$half]}
            D {return [list out$half out$half]}
            default {return [list u$role$half out$half]}
        }
    }
    switch $role {
        F {return [list y$half vss]}
        D {return [list y$half y$half]}
        default {return [list y$half u$role$half]}
    }
}

# net of each strip row: the common plate, then the four bits
proc row_index {net} {
    if {[regexp {^(out|y)} $net]} {return 0}
    if {[regexp {^u(\d)} $net -> k]} {return [expr {$k + 1}]}
    return -1
}

# switch of one bit, u stripes toward the array (direction -d), b stripes away from it
proc put_switch {x y d w l nf xu yu xb yb yt yv} {
    global WELL_MARGIN GATE_PAD FINGER_PITCH
    set key [nfet_key $w $l $nf]
    lassign [master $key sky130::sky130_fd_pr__nfet_01v8 [list w $w l $l nf $nf guard 1]] bx1 by1 bx2 by2
    put $key $x $y
    set hw [expr {$w / 2.0}]
    set ring [expr {$bx2 - $WELL_MARGIN}]
    set first [expr {$x - $nf / 2.0 * $FINGER_PITCH}]
    set last [expr {$x + $nf / 2.0 * $FINGER_PITCH}]

    # stripes onto straps
    set ys_u [expr {$y - $d * ($hw + 1.0)}]
    set ys_b [expr {$y + $d * ($hw + 1.0)}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$first + $i * $FINGER_PITCH}]
        rect via1 [expr {$sx - 0.13}] [expr {$y - $hw + 0.06}] [expr {$sx + 0.13}] [expr {$y + $hw - 0.06}]
        rect m1 [expr {$sx - 0.13}] [expr {$y - $hw}] [expr {$sx + 0.13}] [expr {$y + $hw}]
        set strap [expr {$i % 2 == 0 ? $ys_u : $ys_b}]
        rect m2 [expr {$sx - 0.13}] [expr {min($strap, $y - $hw)}] [expr {$sx + 0.13}] [expr {max($strap, $y + $hw)}]
    }
    foreach strap [list $ys_u $ys_b] {
        rect m2 [expr {$first - 0.13}] [expr {$strap - 0.25}] [expr {$last + 0.13}] [expr {$strap + 0.25}]
    }

    # u down to its track, b up to its bus
    rect m2 [expr {$xu - 0.15}] $ys_u [expr {$xu + 0.15}] $yu
    stack $xu $yu 2 3
    rect m2 [expr {$xb - 0.15}] $ys_b [expr {$xb + 0.15}] $yb
    stack $xb $yb 2 3

    # gates: pads on both sides joined beyond the ring, riser on m4 to the bit line
    set xj [expr {$x + $ring + 0.435}]
    set gate0 [expr {$first + $FINGER_PITCH / 2.0 - [dict get $sky130::ruleset gate_to_diffcont]}]
    foreach s {-1 1} {
        set yg [expr {$y + $s * ($hw + $GATE_PAD)}]
        rect m1 $gate0 [expr {$yg - 0.115}] [expr {$xj + 0.15}] [expr {$yg + 0.115}]
    }
    rect m1 [expr {$xj - 0.15}] [expr {$y - $hw - $GATE_PAD - 0.115}] [expr {$xj + 0.15}] [expr {$y + $hw + $GATE_PAD + 0.115}]
    set yg [expr {$y + $d * ($hw + $GATE_PAD)}]
    stack $xj $yg 1 4
    rect m4 [expr {$xj - 0.3}] $yg [expr {$xj + 0.3}] $yt
    stack $xj $yt 3 4

    # guard ring to vss
    set xr [expr {$x - $ring}]
    mcon_via1 $xr [expr {$y - $hw}] [expr {$y + $hw}]
    rect m2 [expr {$xr - 0.15}] $y [expr {$xr + 0.15}] $yv
    stack $xr $yv 2 3
    return [list [expr {$x + $bx1}] [expr {$x + $bx2 + 0.9}]]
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

# the four ties of one bank in one n-well, stripes toward the array
proc put_ties {x0 y d w l rows ya yt} {
    global WELL_MARGIN
    set key tie[string map {. p} ${w}_$l]
    lassign [master $key sky130::sky130_fd_pr__pfet_01v8_lvt [list w $w l $l nf 1 guard 1]] bx1 by1 bx2 by2
    set ring [expr {$bx2 - $WELL_MARGIN}]
    set pitch [expr {2 * $ring}]
    set hw [expr {$w / 2.0}]
    set half_pitch [expr {$bx2 - $::MOS_MARGIN}]
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$x0 - $bx1 + $k * $pitch}]
        put $key $x $y
        foreach i {0 1} yr [list $ya [lindex $rows $k]] {
            set sx [expr {$x + ($i - 0.5) * $half_pitch * 2}]
            rect via1 [expr {$sx - 0.13}] [expr {$y - $hw + 0.06}] [expr {$sx + 0.13}] [expr {$y + $hw - 0.06}]
            rect m1 [expr {$sx - 0.13}] [expr {$y - $hw}] [expr {$sx + 0.13}] [expr {$y + $hw}]
            rect m2 [expr {$sx - 0.13}] [expr {$y + $d * $hw}] [expr {$sx + 0.13}] $yr
            stack $sx $yr 2 3
        }
        set ypad [expr {$y + $d * ($hw + 0.2)}]
        set yout [expr {$y + $d * ($by2 + 0.6)}]
        rect m1 [expr {$x - 0.115}] $ypad [expr {$x + 0.115}] $yout
        stack $x $yout 1 4
        rect m4 [expr {$x - 0.3}] $yout [expr {$x + 0.3}] [lindex $yt $k]
        stack $x [lindex $yt $k] 3 4
    }

    # n-well to terminal a
    set xr [expr {$x0 - $bx1 - $ring}]
    mcon_via1 $xr [expr {$y - $hw}] [expr {$y + $hw}]
    rect m2 [expr {$xr - 0.6}] $y $xr $ya
    stack [expr {$xr - 0.3}] $ya 2 3
    return [expr {$x0 + 4 * $pitch + 2 * $WELL_MARGIN}]
}

# column contents of the P half, top row first; the N half holds each turned upside down in the
# column mirrored about the array's centre, so both halves share one centroid
set COLUMNS {0 {F F F F} 3 {F F F F} 5 {3 3 3 3} 6 {3 3 3 3} 8 {1 1 0 D} 11 {2 2 2 2} 13 {F F F F} 14 {F F F F}}
set COLUMN_COUNT 16

proc draw_bank {bank cell fixed unit w l nf tie_w tie_l} {
    global MIM MIM_GAP MIM_BOTTOM MIM_CAP_SURROUND MIM_MIN_WIDTH MIM_COVERAGE ROW_PITCH ROW_W
    global COLUMNS COLUMN_COUNT FINGER_PITCH MOS_MARGIN
    new_cell $cell

    # finger pitch and ring margin of the switch from two generated widths
    lassign [master [nfet_key $w $l 2] sky130::sky130_fd_pr__nfet_01v8 [list w $w l $l nf 2 guard 1]] a1 - a2
    lassign [master [nfet_key $w $l 4] sky130::sky130_fd_pr__nfet_01v8 [list w $w l $l nf 4 guard 1]] b1 - b2
    set FINGER_PITCH [expr {(($b2 - $b1) - ($a2 - $a1)) / 2.0}]
    set MOS_MARGIN [expr {(($a2 - $a1) - 2 * $FINGER_PITCH) / 2.0}]

    # slots from the unit's master
    set big [expr {max($fixed, $unit)}]
    lassign [master [mim_key $big ""] sky130::$MIM [list w $big l $big ccov $MIM_COVERAGE]] ux1 uy1 ux2 uy2
    set left [expr {$MIM_BOTTOM + $big / 2.0}]
    set right [expr {$ux2 - $ux1 - $left}]
    set px [expr {$ux2 - $ux1 + $MIM_GAP}]
    set py [expr {$uy2 - $uy1 + $MIM_GAP}]
    set rows 4
    set bottom_edge [expr {-$rows * $py}]

    # contents of every column
    foreach {i content} $COLUMNS {
        set COL($i) [list p $content]
        set COL([expr {$COLUMN_COUNT - 1 - $i}]) [list n [lreverse $content]]
    }

    # caps and their joins
    for {set i 0} {$i < $COLUMN_COUNT} {incr i} {
        lassign $COL($i) half content
        set cx [expr {$i * $px}]
        set previous {}
        for {set r 0} {$r < $rows} {incr r} {
            set role [lindex $content $r]
            set side [expr {$role eq "F" ? $fixed : $unit}]
            set anchor [expr {$bank eq "c1" && $role eq "0" ? "+" : ""}]
            set cy [expr {-($r + 0.5) * $py}]
            put_mim $side $anchor $cx $cy
            lassign [plate_nets $bank $role $half] centre end
            lassign [mim_strip $side $anchor] s1 s2
            lassign [mim_end $side] e1 e2
            set cap [list $r $cy $centre $end $s1 $s2 $e1 $e2 $side]
            if {$previous ne ""} {
                lassign $previous pr pcy pcentre pend ps1 ps2 pe1 pe2
                if {$pcentre eq $centre && $ps1 == $s1} {
                    rect m4 [expr {$cx + $s1}] $pcy [expr {$cx + $s2}] $cy
                }
                if {$pend eq $end && $pe1 == $e1} {
                    rect m4 [expr {$cx + $e1}] $pcy [expr {$cx + $e2}] $cy
                }
            }
            set previous $cap
            lappend CAPS($i) $cap

            # dummy: top plate onto its own bottom plate on the side away from its half's strip
            if {$role eq "D"} {
                set ys [expr {$half eq "p" ? -1 : 1}]
                set yj [expr {$cy + $ys * ($side / 2.0 - $MIM_CAP_SURROUND)}]
                rect m4 [expr {$cx + $s1}] $yj [expr {$cx + $e2}] [expr {$yj - $ys * 0.5}]
            }
        }
    }

    # dummy strips on both sides, both plates on vss
    set dw $MIM_MIN_WIDTH
    lassign [master dummy[mim_key $unit ""] sky130::$MIM [list w $dw l $unit ccov $MIM_COVERAGE]] dx1 dy1 dx2 dy2
    set dleft [expr {$MIM_BOTTOM + $dw / 2.0}]
    set dright [expr {$dx2 - $dx1 - $dleft}]
    set dcut [expr {max(($dw - 2 * $MIM_CAP_SURROUND) * $MIM_COVERAGE / 100.0, $::MIM_CUT) / 2.0 + $::MIM_TOP_SURROUND}]
    set dend [expr {$dright - ($::MIM_END_SURROUND - $::MIM_CUT_SURROUND)}]
    set dends [list [expr {$dend - $::MIM_CUT - 2 * $::MIM_CUT_SURROUND}] $dend]
    set xdl [expr {-$left - $MIM_GAP - $dright}]
    set xdr [expr {($COLUMN_COUNT - 1) * $px + $right + $MIM_GAP + $dleft}]
    set dummy_lines {}
    foreach xd [list $xdl $xdr] {
        for {set r 0} {$r < $rows} {incr r} {
            set cy [expr {-($r + 0.5) * $py}]
            box values 0 0 0 0
            getcell $::MASTER(dummy[mim_key $unit ""]) child 0 0 parent [um [expr {$xd - ($dx1 + $dleft)}]] [um $cy]
            select clear
        }
        set ytop [expr {-0.5 * $py}]
        for {set r 1} {$r < $rows} {incr r} {
            set y1 [expr {-($r - 0.5) * $py - $unit / 2.0 + 0.3}]
            set y2 [expr {-($r + 0.5) * $py + $unit / 2.0 - 0.3}]
            rect m4 [expr {$xd - $dcut}] $y1 [expr {$xd + $dcut}] $y2
            rect m4 [expr {$xd + [lindex $dends 0]}] $y1 [expr {$xd + [lindex $dends 1]}] $y2
        }
        set yj [expr {$ytop + $unit / 2.0 - $MIM_CAP_SURROUND}]
        rect m4 [expr {$xd - $dcut}] $yj [expr {$xd + [lindex $dends 1]}] [expr {$yj - 0.5}]
        lappend dummy_lines [expr {$xd + ([lindex $dends 0] + [lindex $dends 1]) / 2.0}] $ytop
    }
    set x_left [expr {$xdl - $dleft - 1.0}]
    set x_right [expr {$xdr + $dright + 1.0}]

    # strips: p above the array, n below
    foreach half {p n} d {1 -1} edge [list 0 $bottom_edge] {
        set row_y {}
        for {set k 0} {$k < 5} {incr k} {lappend row_y [expr {$edge + $d * $ROW_PITCH * ($k + 2)}]}

        # device heights
        set hmax 0
        for {set k 0} {$k < 4} {incr k} {
            set fingers [expr {$nf << $k}]
            lassign [master [nfet_key [expr {$w}] $l $fingers] sky130::sky130_fd_pr__nfet_01v8 \
                [list w $w l $l nf $fingers guard 1]] bx1 by1 bx2 by2
            set hmax [expr {max($hmax, $by2)}]
            set width($k) [expr {$bx2 - $bx1}]
        }
        lassign [master tie[string map {. p} ${tie_w}_$tie_l] sky130::sky130_fd_pr__pfet_01v8_lvt [list w $tie_w l $tie_l nf 1 guard 1]] tx1 ty1 tx2 ty2
        set hmax [expr {max($hmax, $ty2)}]
        set yc [expr {[lindex $row_y 4] + $d * ($hmax + 0.8)}]
        set ybus [expr {$yc + $d * ($hmax + 1.8)}]
        set yt {}
        for {set k 0} {$k < 4} {incr k} {lappend yt [expr {$ybus + $d * $ROW_PITCH * ($k + 1)}]}
        set yv [expr {$bank eq "c1" ? $ybus + $d * $ROW_PITCH * 5 : $ybus}]

        # cluster centred on the array: switches of bits 3 to 0, then the ties
        set total [expr {$width(0) + $width(1) + $width(2) + $width(3) + 4 * 1.6 + 4 * 2 * ($tx2 - $::WELL_MARGIN) + 0.6}]
        set x [expr {($COLUMN_COUNT - 1) * $px / 2.0 - $total / 2.0}]
        set cluster_left $x
        for {set k 3} {$k >= 0} {incr k -1} {
            set fingers [expr {$nf << $k}]
            set xc [expr {$x + $width($k) / 2.0}]
            put_switch $xc $yc $d $w $l $fingers $xc [lindex $row_y [expr {$k + 1}]] $xc $ybus \
                [lindex $yt $k] $yv
            lappend span($half,$k) $xc
            set x [expr {$x + $width($k) + 1.6}]
        }
        set tie_rows [lrange $row_y 1 4]
        put_ties $x $yc $d $tie_w $tie_l $tie_rows [lindex $row_y 0] $yt
        for {set k 0} {$k < 4} {incr k} {
            lappend span($half,$k) [expr {$x - $tx1 + $k * 2 * ($tx2 - $::WELL_MARGIN) + ($tx2 - $::MOS_MARGIN)}]
        }
        set cluster_right [expr {$x + 4 * 2 * ($tx2 - $::WELL_MARGIN) + 0.6}]

        # column lines of this half up to their rows
        for {set i 0} {$i < $COLUMN_COUNT} {incr i} {
            lassign $COL($i) h content
            if {$h ne $half} continue
            set cx [expr {$i * $px}]
            set caps $CAPS($i)
            if {$half eq "n"} {set caps [lreverse $caps]}
            set seen {}
            foreach cap $caps role [expr {$half eq "n" ? [lreverse $content] : $content}] {
                if {$role eq "D"} continue
                lassign $cap r cy centre end s1 s2 e1 e2 side
                foreach net [list $centre $end] x1 [list $s1 $e1] x2 [list $s2 $e2] {
                    if {[lsearch $seen $net,$x1] >= 0} continue
                    lappend seen $net,$x1
                    set xm [expr {$cx + ($x1 + $x2) / 2.0}]
                    set k [row_index $net]
                    if {$bank eq "c2" && $net eq "u0$half"} {
                        # the single unit's bottom plate leaves under the plates of bit 1 on m2
                        set xe [expr {$cx + $side / 2.0 + 0.55}]
                        stack $xe $cy 2 3
                        set yj [expr {$edge + $d * $ROW_PITCH}]
                        set ye [lindex $row_y 1]
                        rect m2 [expr {$xe - 0.15}] $cy [expr {$xe + 0.15}] $yj
                        stack $xe $yj 2 4
                        rect m4 [expr {$xe - 0.3}] $yj [expr {$xe + 0.3}] $ye
                        stack $xe $ye 3 4
                        lappend span($half,0) $xe
                        continue
                    }
                    if {$net eq "vss" || [string match x* $net]} {
                        if {$xm > $cluster_left - 1.0 && $xm < $cluster_right + 1.0} {
                            fail "$cell: a fixed column's strap would cross the switches"
                        }
                        set ye $ybus
                    } elseif {$k >= 0} {
                        set ye [lindex $row_y $k]
                        if {$k > 0} {lappend span($half,[expr {$k - 1}]) $xm}
                    } else {
                        continue
                    }
                    rect m4 [expr {$cx + $x1}] $cy [expr {$cx + $x2}] $ye
                    stack $xm $ye 3 4
                }
            }
        }

        # dummy strips to vss on the p side
        if {$half eq "p"} {
            foreach {xd yd} $dummy_lines {
                rect m4 [expr {$xd - 0.24}] [expr {$yd + $unit / 2.0}] [expr {$xd + 0.24}] $yv
                stack $xd $yv 3 4
            }
        }

        # rows: common plate and bus across, bit tracks between their ends, bit and vss lines across
        lassign [expr {$bank eq "c1" ? [list out$half x$half] : [list y$half vss]}] common bus
        set full [list [list [lindex $row_y 0] $common] [list $ybus $bus]]
        for {set k 0} {$k < 4} {incr k} {lappend full [list [lindex $yt $k] t$k]}
        if {$bank eq "c1"} {lappend full [list $yv vss]}
        foreach item $full {
            lassign $item y net
            rect m3 $x_left [expr {$y - $ROW_W / 2}] $x_right [expr {$y + $ROW_W / 2}]
            terminal $cell $net m3 $x_left [expr {$y - $ROW_W / 2}] [expr {$x_left + 1.0}] [expr {$y + $ROW_W / 2}]
            terminal $cell $net m3 [expr {$x_right - 1.0}] [expr {$y - $ROW_W / 2}] $x_right [expr {$y + $ROW_W / 2}]
        }
        for {set k 0} {$k < 4} {incr k} {
            set xs [lsort -real $span($half,$k)]
            set y [lindex $row_y [expr {$k + 1}]]
            rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $ROW_W / 2}] [expr {[lindex $xs end] + 0.3}] [expr {$y + $ROW_W / 2}]
        }
    }
    select clear
}

# wide-mode switch: finger pitch from two generated widths, as in the banks
foreach nf [list 2 4 $WIDE_NF] {
    set WIDE_BOX($nf) [master [nfet_key $WIDE_W $WIDE_L $nf] sky130::sky130_fd_pr__nfet_01v8 \
        [list w $WIDE_W l $WIDE_L nf $nf guard 1]]
}
set WIDE_PITCH [expr {(([lindex $WIDE_BOX(4) 2] - [lindex $WIDE_BOX(4) 0]) - ([lindex $WIDE_BOX(2) 2] - [lindex $WIDE_BOX(2) 0])) / 2.0}]
lassign $WIDE_BOX($WIDE_NF) wx1 wy1 wx2 wy2

# pieces
front_mos
front_res [expr {$wx2 - $wx1 + 2.5}]
draw_bank c1 secaf_biquad2_c1 {*}$C1_SIZES
draw_bank c2 secaf_biquad2_c2 {*}$C2_SIZES
foreach cell {secaf_biquad2_c1 secaf_biquad2_c2 secaf_biquad2_mos secaf_biquad2_res} {
    set BBOX($cell) [cell_bbox $cell]
}

# floorplan: c1 across the top, c2 and the MOS row below it with a channel between, the resistors
# turned into the band under the followers and their switches under them; bit and vss spines on the
# left, outputs on the right, wide on the lower edge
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

lassign $BBOX(secaf_biquad2_mos) x0 y0 x1 y1
set mos_left [expr {$c2_right + 4.0}]
set mos_x [expr {$mos_left - $x0}]
set mos_y [expr {$row_top - $y1}]
place_piece secaf_biquad2_mos $mos_x $mos_y 0
set mos_right [expr {$mos_left + $x1 - $x0}]

# resistors in the band between the follower rings, with room for their four risers on the left
# and two on the right
lassign $BBOX(secaf_biquad2_res) x0 y0 x1 y1
set band_left [expr {$mos_x + $mos_geometry(bandp)}]
set band_right [expr {$mos_x + $mos_geometry(bandn)}]
set room_left [expr {4 * 2.0 + $WIRE}]
set room_right [expr {2 * 2.0 + $WIRE}]
set spare [expr {$band_right - $band_left - $room_left - $room_right - ($y1 - $y0)}]
if {$spare < 1.0} {fail "the resistors do not fit beside the followers"}
set res_top [expr {$mos_y + $mos_geometry(band_top) - 0.4}]
place_piece secaf_biquad2_res [expr {$band_left + $room_left + $spare / 2.0 - $y0}] [expr {$res_top + $x0}] 1
set res_bottom [expr {$res_top - ($x1 - $x0)}]

# wide-mode switches in a row under the resistors, their gates on one m3 line
set y_wide [expr {$res_bottom - 0.4 - $wy2}]
set centres {}
set gates {}
foreach mid {m1p m1n m2n m2p} end {inp inn xn xp} {
    set xm [pin_x secaf_biquad2_res $mid]
    set xe [pin_x secaf_biquad2_res $end 1]
    lappend centres [expr {($xm + $xe) / 2.0}]
    lappend gates [put_wide_switch [lindex $centres end] $y_wide $WIDE_W $WIDE_L $WIDE_NF $WIDE_PITCH \
        $xm $xe [expr {$res_bottom + 0.5}] [expr {$res_bottom + $WELL_MARGIN}]]
}
rect m3 [lindex $gates 0] [expr {$y_wide - 0.3}] [lindex $gates end] [expr {$y_wide + 0.3}]
set x_wide [expr {([lindex $centres 1] + [lindex $centres 2]) / 2.0}]

# output tracks under the switches
set y_outp [expr {$y_wide - $WIDE_W / 2.0 - 1.0 - 0.8 - $WIRE / 2.0}]
set y_outn [expr {$y_outp - $WIRE - 1.0}]

set right [expr {max($c1_right, $mos_right)}]
set bottom [expr {min($c2_bottom, $y_outn - $WIRE / 2.0)}]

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

# MOS vss and the resistors' guard on the channel's vss track
lappend SPAN(vss) $y_vss
stack $SPINE(vss) $y_vss 3 4
set xm [pin_x secaf_biquad2_mos vss]
wire m3 $SPINE(vss) $y_vss $xm $y_vss
wire m2 $xm [pin_edge secaf_biquad2_mos vss 0 top] $xm $y_vss
stack $xm $y_vss 2 3
set x [pin_x secaf_biquad2_res vss]
set y [pin_y secaf_biquad2_res vss]
stack $x $y 2 4
wire m4 $x $y $x $y_vss
stack $x $y_vss 3 4
foreach net {vss t0 t1 t2 t3} {
    set ys [lsort -real $SPAN($net)]
    wire m4 $SPINE($net) [expr {$bottom + 0.5}] $SPINE($net) [lindex $ys end]
}

# resistor ends: risers on m4 beside the bars, up across the followers to the channel
set xl [pin_edge secaf_biquad2_res inp 0 left]
foreach net {inp inn yn yp} k {1 2 3 4} {
    set X($net) [expr {$xl - 2.0 * $k}]
    set y [pin_y secaf_biquad2_res $net]
    wire m2 $xl $y $X($net) $y
    stack $X($net) $y 2 4
}
set xr [pin_edge secaf_biquad2_res xp 0 right]
foreach net {xp xn} k {1 2} {
    set X($net) [expr {$xr + 2.0 * $k}]
    set y [pin_y secaf_biquad2_res $net]
    wire m2 $xr $y $X($net) $y
    stack $X($net) $y 2 4
}
foreach net {inp inn yn yp xp xn} {
    set ytrack [set y_$net]
    wire m4 $X($net) [pin_y secaf_biquad2_res $net] $X($net) $ytrack
    stack $X($net) $ytrack 3 4
}

# inputs: straight out to the left edge
foreach net {inp inn} {
    wire m3 $left [set y_$net] $X($net) [set y_$net]
}

# y: to the follower gates, and down the left side to the c2 strips
foreach net {yp yn} x [list $x_yp $x_yn] {
    set ytrack [set y_$net]
    set xm [pin_x secaf_biquad2_mos $net]
    wire m3 $left $ytrack [expr {max($xm, $X($net))}] $ytrack
    stack $xm $ytrack 2 3
    wire m2 $xm $ytrack $xm [pin_edge secaf_biquad2_mos $net 0 top]
    set yb [pin_y secaf_biquad2_c2 $net 0]
    extend secaf_biquad2_c2 $net 0 $x
    stack $x $yb 3 4
    wire m4 $x $yb $x $ytrack
    stack $x $ytrack 3 4
}

# x: xn rises into c1's lower strip beside the dummies, xp runs to the right spine and up to c1's
# upper strip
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

# out: follower sources leave the MOS row at its sides, run under it to the right spines and up
# to c1's strips
foreach net {outp outn} yo [list $y_outp $y_outn] side {-1 1} {
    set y [pin_y secaf_biquad2_mos $net]
    set x [expr {[pin_edge secaf_biquad2_mos $net 0 [expr {$side < 0 ? "left" : "right"}]] + $side * 1.5}]
    extend secaf_biquad2_mos $net 0 $x
    stack $x $y 2 3
    wire m3 $x $y $x $yo
    stack $x $yo 3 4
    wire m4 $x $yo $SPINE($net) $yo
    stack $SPINE($net) $yo 3 4
    wire m3 [expr {$SPINE($net) - 0.5}] $yo $edge_right $yo
    set yb [pin_y secaf_biquad2_c1 $net 1]
    extend secaf_biquad2_c1 $net 1 $SPINE($net)
    stack $SPINE($net) $yb 3 4
    wire m4 $SPINE($net) $yo $SPINE($net) $yb
    set YOUT($net) $yo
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
