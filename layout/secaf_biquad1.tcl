source [file join [file dirname [info script]] draw.tcl]

# device sizes come from the netlists, so a refit or a resize redraws
set BIQUAD [read_text netlist/secaf_biquad1.sp]
foreach {p n} {xfp xfn xsp xsn xm1p xm1n xm2p xm2n xh1p xh1n xh2p xh2n xr1p xr1n xr2p xr2n} {
    if {[device $BIQUAD $p] ne [device $BIQUAD $n]} {fail "$n differs from $p, the halves are drawn alike"}
}
if {[dict get [device $BIQUAD xr1p] l] != [dict get [device $BIQUAD xr2p] l]} {fail "xr2p differs from xr1p"}
set RES_L [dict get [device $BIQUAD xr1p] l]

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

# bank nets: centre (top plate) and end (bottom plate) of a role in one half; terminal a is the top
# plate throughout, as the bank netlists order it
proc plate_nets {common bus role half} {
    set a $common$half
    set b [expr {$bus eq "vss" ? "vss" : "$bus$half"}]
    switch $role {
        F {return [list $a $b]}
        D {return [list $a $a]}
        default {return [list $a u$role$half]}
    }
}

# net of each strip row: the common plate, then the four bits
proc row_index {net common} {
    if {[string match $common? $net]} {return 0}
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

proc draw_bank {cell common bus fixed unit w l nf tie_w tie_l} {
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
            set anchor ""
            set cy [expr {-($r + 0.5) * $py}]
            put_mim $side $anchor $cx $cy
            lassign [plate_nets $common $bus $role $half] centre end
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
        set yv [expr {$bus ne "vss" ? $ybus + $d * $ROW_PITCH * 5 : $ybus}]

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
                    set k [row_index $net $common]
                    if {$net eq "u0$half"} {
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
                    if {$net eq [expr {$bus eq "vss" ? "vss" : "$bus$half"}]} {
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
        set full [list [list [lindex $row_y 0] $common$half] [list $ybus [expr {$bus eq "vss" ? "vss" : "$bus$half"}]]]
        for {set k 0} {$k < 4} {incr k} {lappend full [list [lindex $yt $k] t$k]}
        if {$bus ne "vss"} {lappend full [list $yv vss]}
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

# finger pitch of a generated MOS from two widths
proc mos_pitch {device w l} {
    lassign [master [string map {. p} ${device}_${w}_${l}_2] sky130::$device [list w $w l $l nf 2 guard 1]] a1 - a2
    lassign [master [string map {. p} ${device}_${w}_${l}_4] sky130::$device [list w $w l $l nf 4 guard 1]] b1 - b2
    return [expr {(($b2 - $b1) - ($a2 - $a1)) / 2.0}]
}

# MOS centred on (x, y) in its guard ring, even stripes strapped above and odd stripes below; returns
# the m4 stack of each terminal as net x y, in the order even, odd, gate, ring
proc put_mos {device w l nf x y nets {xe ""}} {
    global WELL_MARGIN GATE_PAD
    set key [string map {. p} ${device}_${w}_${l}_$nf]
    lassign [master $key sky130::$device [list w $w l $l nf $nf guard 1]] bx1 by1 bx2 by2
    set pitch [mos_pitch $device $w $l]
    put $key $x $y
    set hw [expr {$w / 2.0}]
    set ring [expr {$bx2 - $WELL_MARGIN}]
    set first [expr {$x - $nf / 2.0 * $pitch}]
    set last [expr {$x + $nf / 2.0 * $pitch}]
    set xr [expr {$x - $ring}]
    set xj [expr {$x + $ring + 0.435}]
    if {$xe eq ""} {set xe [expr {$xr - 1.0}]}
    set xo [expr {$xj + 1.0}]
    lassign $nets even odd gate body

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
    rect m2 $xe [expr {$upper - 0.25}] [expr {$last + 0.13}] [expr {$upper + 0.25}]
    rect m2 [expr {$first + $pitch - 0.13}] [expr {$lower - 0.25}] $xo [expr {$lower + 0.25}]
    stack $xe $upper 2 4
    stack $xo $lower 2 4

    # gates: pads on both sides joined beyond the ring
    set gate0 [expr {$first + $pitch / 2.0 - [dict get $sky130::ruleset gate_to_diffcont]}]
    foreach s {-1 1} {
        set yg [expr {$y + $s * ($hw + $GATE_PAD)}]
        rect m1 $gate0 [expr {$yg - 0.115}] [expr {$xj + 0.15}] [expr {$yg + 0.115}]
    }
    rect m1 [expr {$xj - 0.15}] [expr {$y - $hw - $GATE_PAD - 0.115}] [expr {$xj + 0.15}] [expr {$y + $hw + $GATE_PAD + 0.115}]
    set yg [expr {$y + $hw + $GATE_PAD}]
    stack $xj $yg 1 4

    # ring on its left side
    mcon_via1 $xr [expr {$y - $hw}] [expr {$y + $hw}]
    stack $xr $y 2 4
    return [list [list $even $xe $upper] [list $odd $xo $lower] [list $gate $xj $yg] [list $body $xr $y]]
}

# n+ ring in an n-well ring around a deep n-well whose outer edge is the given box, n-well out by
# 0.4 um and in by 1.03 um as the kit's rules ask; returns the ring's centre line on the left
proc dnwell_ring {x1 y1 x2 y2} {
    rect dnwell $x1 $y1 $x2 $y2
    set out 0.4
    set in 1.03
    foreach {a b c d} [list \
        [expr {$x1 - $out}] [expr {$y1 - $out}] [expr {$x1 + $in}] [expr {$y2 + $out}] \
        [expr {$x2 - $in}] [expr {$y1 - $out}] [expr {$x2 + $out}] [expr {$y2 + $out}] \
        [expr {$x1 - $out}] [expr {$y1 - $out}] [expr {$x2 + $out}] [expr {$y1 + $in}] \
        [expr {$x1 - $out}] [expr {$y2 - $in}] [expr {$x2 + $out}] [expr {$y2 + $out}]] {
        rect nwell $a $b $c $d
    }
    set c [expr {($in - $out) / 2.0}]
    set xl [expr {$x1 + $c}]
    set xr [expr {$x2 - $c}]
    set yb [expr {$y1 + $c}]
    set yt [expr {$y2 - $c}]
    foreach {a b cc d dir} [list $xl $yb $xl $yt v $xr $yb $xr $yt v $xl $yb $xr $yb h $xl $yt $xr $yt h] {
        grown nsd $a $b $cc $d 0.25
        grown li $a $b $cc $d 0.085
        if {$dir eq "v"} {
            rect nsc [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$a + 0.085}] [expr {$d - 0.3}]
        } else {
            rect nsc [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$cc - 0.3}] [expr {$d + 0.085}]
        }
    }
    return $xl
}

# one row of six bars, dummy, r1p, r1n, r2n, r2p, dummy: lower ends in and y, upper ends x
proc front_res {{cell secaf_biquad1_res}} {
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

    new_cell $cell
    put res$bars 0 0
    for {set k 0} {$k < $bars} {incr k} {
        lappend x [expr {-$corex / 2.0 + $bar / 2.0 + $k * $pitch}]
    }

    # dummies to the guard ring
    foreach k {0 5} edge [list -$ringx $ringx] {
        foreach y [list -$head $head] {
            rect m1 $edge [expr {$y - 0.5}] [lindex $x $k] [expr {$y + 0.5}]
        }
    }

    set ybot [expr {-$ringy - 1.5}]
    set ytop [expr {$ringy + 1.5}]
    foreach k {1 2 3 4} low {inp inn yn yp} high {xp xn xn xp} {
        set xb [lindex $x $k]
        via1 [expr {$xb - 0.3}] [expr {-$head - 0.5}] [expr {$xb + 0.3}] [expr {-$head + 0.5}]
        terminal $cell $low m2 [expr {$xb - 0.5}] $ybot [expr {$xb + 0.5}] [expr {-$head + 0.585}]
        via1 [expr {$xb - 0.3}] [expr {$head - 0.5}] [expr {$xb + 0.3}] [expr {$head + 0.5}]
        terminal $cell $high m2 [expr {$xb - 0.5}] [expr {$head - 0.585}] [expr {$xb + 0.5}] $ytop
    }

    # substrate: left ring side near the lower ends
    set yv [expr {-$head + 3.0}]
    via1 [expr {-$ringx - 0.13}] [expr {$yv - 0.5}] [expr {-$ringx + 0.13}] [expr {$yv + 0.5}]
    terminal $cell vss m2 [expr {-$ringx - 1.5}] [expr {$yv - 0.585}] [expr {-$ringx + 0.215}] [expr {$yv + 0.585}]
    select clear
}

# top level tracks
set TRACK 2.5

# pieces: the four banks of both halves, each one common-centroid array
set BANKS {c1a x out secaf_trim_bank_c1q1a c1b x c1b secaf_trim_bank_c1q1b c2a y vss secaf_trim_bank_c2q1a c2b y c2b secaf_trim_bank_c2q1b}
foreach {bank common bus subckt} $BANKS {
    set sizes [bank_sizes $subckt]
    puts "bank $bank: $sizes (fixed, unit, finger, length, fingers of bit 0, tie w and l)"
    draw_bank secaf_biquad1_$bank $common $bus {*}$sizes
    set BBOX(secaf_biquad1_$bank) [cell_bbox secaf_biquad1_$bank]
    scratch
}
front_res
set BBOX(secaf_biquad1_res) [cell_bbox secaf_biquad1_res]
scratch

set PORTS {vdd vss vbn inp inn outp outn t0 t1 t2 t3 wide}
new_cell secaf_biquad1

# banks stacked down the left, their bit and vss rows to spines on the left, plates to spines on the right
set y 0
set bank_right 0
foreach {bank common bus subckt} $BANKS {
    set cell secaf_biquad1_$bank
    lassign $BBOX($cell) x0 y0 x1 y1
    place_piece $cell [expr {-$x0}] [expr {$y - $y1}] 0
    set y [expr {$y - ($y1 - $y0) - 4.0}]
    set bank_right [expr {max($bank_right, $x1 - $x0)}]
}
set bank_bottom [expr {$y + 4.0}]

# channel under the banks, one m3 track a net
set TRACKS {xp xn c1bp c1bn outp outn yp yn c2bp c2bn narrow vdd vbn vss wide inp inn}
set k 0
foreach net $TRACKS {
    set Y($net) [expr {$bank_bottom - 3.0 - $k * $TRACK}]
    incr k
}
set channel_bottom [expr {$Y(inn) - 2.0}]

# devices in a row under the channel, the inverter between the halves
set MOS_P {
    xsp sky130_fd_pr__nfet_01v8 {vss outp vbn vss}
    xfp sky130_fd_pr__nfet_01v8_lvt {vdd outp yp outp}
    xm1p sky130_fd_pr__nfet_01v8 {c1bp outp narrow vss}
    xm2p sky130_fd_pr__nfet_01v8 {c2bp vss narrow vss}
    xh1p sky130_fd_pr__pfet_01v8_lvt {c1bp xp narrow xp}
    xh2p sky130_fd_pr__pfet_01v8_lvt {c2bp yp narrow yp}
}
set MOS_ROW $MOS_P
lappend MOS_ROW xinvn sky130_fd_pr__nfet_01v8 {narrow vss wide vss}
lappend MOS_ROW xinvp sky130_fd_pr__pfet_01v8 {narrow vdd wide vdd}
foreach {nets device name} [lreverse $MOS_P] {
    lappend MOS_ROW [regsub {p$} $name n] $device [lmap net $nets {regsub {p$} $net n}]
}

# gap between guard rings, and the room a follower's deep n-well ring takes with its spacing to
# other wells
set GAP 4.5
set DEEP [expr {0.5 + 1.03 + 0.4 + 6.0}]
set x 4.0
set top [expr {$channel_bottom - 2.0}]
set low $top
set RISERS {}
foreach {name device nets} $MOS_ROW {
    set params [device $BIQUAD $name]
    set nf [dict get $params nf]
    set w [expr {double([dict get $params w]) / $nf}]
    set l [dict get $params l]
    set key [string map {. p} ${device}_${w}_${l}_$nf]
    lassign [master $key sky130::$device [list w $w l $l nf $nf guard 1]] bx1 by1 bx2 by2
    set deep [string match xf* $name]
    set margin [expr {$deep ? $DEEP : 0}]
    set xc [expr {$x + $margin - $bx1}]
    set yc [expr {$top - $margin - $by2 - 1.5}]
    if {$deep} {
        # follower: own p-well on its source inside a deep n-well at vdd
        set xe [dnwell_ring [expr {$xc - $bx2 - 1.53}] [expr {$yc - $by2 - 1.53}] \
            [expr {$xc + $bx2 + 1.53}] [expr {$yc + $by2 + 1.53}]]
        mcon_via1 $xe [expr {$yc - $w / 2.0}] [expr {$yc + $w / 2.0 + 1.0}]
        lappend RISERS {*}[put_mos $device $w $l $nf $xc $yc $nets $xe]
    } else {
        lappend RISERS {*}[put_mos $device $w $l $nf $xc $yc $nets]
    }
    set x [expr {$xc + $bx2 + $margin + $GAP}]
    set low [expr {min($low, $yc + $by1 - $margin)}]
}
set mos_right $x

# resistors turned under the device row, risers of their ends beside them
lassign $BBOX(secaf_biquad1_res) x0 y0 x1 y1
set res_top [expr {$low - 3.0}]
place_piece secaf_biquad1_res [expr {4.0 - $y0}] [expr {$res_top + $x0}] 1
set bottom [expr {$res_top - ($x1 - $x0) - 2.0}]
set xl [pin_edge secaf_biquad1_res inp 0 left]
foreach net {inp inn yn yp vss} k {1 2 3 4 5} {
    set xr [expr {$xl - 2.0 * $k - 1.0}]
    lassign [pin secaf_biquad1_res $net] layer a b c d
    set yr [expr {($b + $d) / 2.0}]
    rect m2 $xr [expr {$yr - 0.5}] $c [expr {$yr + 0.5}]
    stack $xr $yr 2 4
    lappend RISERS [list $net $xr $yr]
}
set xr0 [expr {max([pin_edge secaf_biquad1_res xp 0 right], $mos_right)}]
set k 0
foreach net {xp xn xn xp} i {0 0 1 1} {
    incr k
    set xr [expr {$xr0 + 2.0 * $k}]
    lassign [pin secaf_biquad1_res $net $i] layer a b c d
    set yr [expr {($b + $d) / 2.0}]
    rect m2 $a [expr {$yr - 0.5}] $xr [expr {$yr + 0.5}]
    stack $xr $yr 2 4
    lappend RISERS [list $net $xr $yr]
}
set res_right [expr {$xr0 + 2.0 * $k}]

# spines: bits and vss on the left, the banks' plates on the right
foreach net {vss t0 t1 t2 t3} k {0 1 2 3 4} {set SPINE($net) [expr {-13.0 - $k * $TRACK}]}
set left [expr {$SPINE(t3) - 2.0}]
set right [expr {max($bank_right, $mos_right, $res_right) + 3.0}]
foreach net {xp xn c1bp c1bn outp outn yp yn c2bp c2bn} k {0 1 2 3 4 5 6 7 8 9} {
    set SPINE($net) [expr {$right + $k * $TRACK}]
}
set edge_right [expr {$SPINE(c2bn) + 2.0}]

foreach {bank common bus subckt} $BANKS {
    set cell secaf_biquad1_$bank
    foreach net {vss t0 t1 t2 t3} {
        foreach i {0 2} {
            set y [pin_y $cell $net $i]
            extend $cell $net $i $SPINE($net)
            stack $SPINE($net) $y 3 4
            lappend SPAN($net) $y
        }
    }
    foreach half {p n} {
        foreach net [list $common$half $bus$half] {
            if {![info exists SPINE($net)]} continue
            set y [pin_y $cell $net 1]
            extend $cell $net 1 $SPINE($net)
            stack $SPINE($net) $y 3 4
            lappend SPAN($net) $y
        }
    }
}

# left spines run to the lower edge, right spines down to their tracks
lappend SPAN(vss) $Y(vss)
stack $SPINE(vss) $Y(vss) 3 4
lappend TRACK_X(vss) $SPINE(vss)
foreach net {vss t0 t1 t2 t3} {
    rect m4 [expr {$SPINE($net) - 0.5}] $bottom [expr {$SPINE($net) + 0.5}] [lindex [lsort -real $SPAN($net)] end]
}
foreach net {xp xn c1bp c1bn outp outn yp yn c2bp c2bn} {
    set ys [lsort -real $SPAN($net)]
    wire m4 $SPINE($net) $Y($net) $SPINE($net) [lindex $ys end]
    stack $SPINE($net) $Y($net) 3 4
    lappend TRACK_X($net) $SPINE($net)
}

# risers from the devices and the resistors up to their tracks, on m4 and never on a shared column
set columns {}
foreach riser $RISERS {
    lassign $riser net xr yr
    foreach other $columns {
        if {abs($other - $xr) < 0.9} {fail "risers at x $other and $xr collide"}
    }
    lappend columns $xr
    rect m4 [expr {$xr - 0.3}] $yr [expr {$xr + 0.3}] $Y($net)
    stack $xr $Y($net) 3 4
    lappend TRACK_X($net) $xr
}

# tracks, with the ports' nets carried on to their edges
foreach net {inp inn wide} {lappend TRACK_X($net) $left}
foreach net {outp outn vdd vbn} {lappend TRACK_X($net) $edge_right}
foreach net $TRACKS {
    set xs [lsort -real $TRACK_X($net)]
    wire m3 [lindex $xs 0] $Y($net) [lindex $xs end] $Y($net)
}

# ports: inputs and wide on the left, outputs and supplies on the right, bits and vss below
foreach net {inp inn wide} {port_label $net m3 [expr {$left + 0.5}] $Y($net)}
foreach net {outp outn vdd vbn} {port_label $net m3 [expr {$edge_right - 0.5}] $Y($net)}
foreach net {t3 t2 t1 t0 vss} {port_label $net m4 $SPINE($net) [expr {$bottom + 0.5}]}
select clear

write_checked secaf_biquad1
quit -noprompt
