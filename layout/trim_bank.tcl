set MIM sky130_fd_pr__cap_mim_m3_1
set MIM_GAP [generator_rule $MIM cap_spacing]
set MIM_BOTTOM [generator_rule $MIM bot_surround]
set MIM_CAP_SURROUND [generator_rule $MIM cap_surround]
set MIM_TOP_SURROUND [generator_rule $MIM top_surround]
set MIM_CUT [generator_rule $MIM contact_size]
set MIM_CUT_SURROUND [generator_rule $MIM metal_surround]
set MIM_END_SURROUND [generator_rule $MIM end_surround]
set MIM_MIN_WIDTH [generator_default $MIM wmin]
set MIM_MAX_WIDTH [generator_default $MIM wmax]

# Magic extracts the m4 over a top plate as capacitance to the bottom plate, although capm screens
# it. At 3 % the contact strip, and the m4 over it, sit at or near the kit's minimum cut, which
# leaves that term near 0.4 % of a C1 unit and 0.9 % of a C2 unit of biquad2 (make mim-unit).
set MIM_COVERAGE 3

# well and ring margins of the kit's MOS generators
set WELL_MARGIN [expr {[dict get $sky130::ruleset sub_surround] + [dict get $sky130::ruleset contact_size] / 2.0}]
set GATE_PAD [dict get $sky130::ruleset gate_to_polycont]

# strip rows: pitch and width of the m3 rows beside a bank array
set ROW_PITCH 1.2
set ROW_W 0.6

# sizes of one bank: fixed and unit square sides, squares an element, switch finger, length and
# fingers of bit 0, tie width and length; the kit's mim generator clamps a larger side to 30 um
# without a warning, so a larger side stops here
proc bank_sizes {subckt} {
    if {![regexp "\.subckt $subckt \[^\n\]*\n(.*?)\.ends $subckt" [read_text netlist/secaf_trim_bank.sp] -> body]} {
        fail "no subcircuit $subckt in netlist/secaf_trim_bank.sp"
    }
    set squares [llength [regexp -all -inline -line {^xcu0_0_\d+ } $body]]
    if {$squares < 1} {fail "$subckt: no unit of bit 0"}
    set fixed [dict get [device $body xcf0_0] w]
    set unit [dict get [device $body xcu0_0_0] w]
    if {[llength [regexp -all -inline -line {^xcf\d+_\d+ } $body]] != 16 * $squares} {
        fail "$subckt: the arrays hold 16 fixed elements of $squares squares"
    }
    foreach side [list $fixed $unit] {
        if {$side > $::MIM_MAX_WIDTH} {fail "$subckt: square side $side um exceeds the kit's mim generator"}
    }
    set switch [device $body xsw0]
    set nf [dict get $switch nf]
    set finger [expr {[dict get $switch w] / $nf}]
    for {set k 0} {$k < 4} {incr k} {
        set count [llength [regexp -all -inline -line "^xcu${k}_\\d+_\\d+ " $body]]
        set sw [device $body xsw$k]
        if {$count != ((1 << $k) * $squares) || [dict get $sw nf] != ($nf << $k) || [dict get $sw w] / [dict get $sw nf] != $finger} {
            fail "$subckt: bit $k is not binary in units and switch fingers"
        }
    }
    set tie [device $body xtie0]
    return [list $fixed $unit $squares $finger [dict get $switch l] $nf [dict get $tie w] [dict get $tie l]]
}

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

# one element: squares of one side in a column downward from the centre y, each strap (contact strip
# and end line) joined to the next square's on m4 across the gap; returns the centres
proc put_element {side anchor x y pitch squares} {
    lassign [mim_strip $side $anchor] s1 s2
    lassign [mim_end $side] e1 e2
    set centres {}
    for {set q 0} {$q < $squares} {incr q} {
        set cy [expr {$y - $q * $pitch}]
        put_mim $side $anchor $x $cy
        if {$q > 0} {
            rect m4 [expr {$x + $s1}] [expr {$cy + $pitch}] [expr {$x + $s2}] $cy
            rect m4 [expr {$x + $e1}] [expr {$cy + $pitch}] [expr {$x + $e2}] $cy
        }
        lappend centres $cy
    }
    return $centres
}

# plate nets of a role in one half, top plate first: a and b are the bank's terminals, bottom the
# one on the bottom plates, units on the other plate
proc plate_nets {a b bottom role half} {
    set a $a$half
    set b [expr {$b eq "vss" ? "vss" : "$b$half"}]
    switch $role {
        D {return [list $a $a]}
        F {set other $b}
        default {set other u$role$half}
    }
    return [expr {$bottom eq "a" ? [list $other $a] : [list $a $other]}]
}

# strip row of a net: the common plate, then the four bits
proc row_index {net common} {
    if {$net eq $common} {return 0}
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

# a bank of terminals a and b (b vss or a net), bottom the terminal on the bottom plates; every
# element is squares squares tall in its column, so each unit is strapped where it stands
proc draw_bank {cell a b bottom fixed unit squares w l nf tie_w tie_l} {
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
    set rows [expr {4 * $squares}]
    set bottom_edge [expr {-$rows * $py}]

    # contents of every column, one role a square
    foreach {i slots} $COLUMNS {
        set content {}
        foreach role $slots {lappend content {*}[lrepeat $squares $role]}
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
            # a unit on the top plates leaves along its left edge, past the units between it and the strip
            set anchor [expr {$bottom eq "a" && $role eq "0" ? "+" : ""}]
            set cy [expr {-($r + 0.5) * $py}]
            if {$r % $squares == 0} {put_element $side $anchor $cx $cy $py $squares}
            lassign [plate_nets $a $b $bottom $role $half] centre end
            lassign [mim_strip $side $anchor] s1 s2
            lassign [mim_end $side] e1 e2
            set cap [list $r $cy $centre $end $s1 $s2 $e1 $e2 $side]
            if {$previous ne "" && $r % $squares == 0} {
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
        set yv [expr {$b ne "vss" ? $ybus + $d * $ROW_PITCH * 5 : $ybus}]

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
                    set k [row_index $net $a$half]
                    if {$bottom eq "b" && $net eq "u0$half"} {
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
                    if {$net eq [expr {$b eq "vss" ? "vss" : "$b$half"}]} {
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
        set full [list [list [lindex $row_y 0] $a$half] [list $ybus [expr {$b eq "vss" ? "vss" : "$b$half"}]]]
        for {set k 0} {$k < 4} {incr k} {lappend full [list [lindex $yt $k] t$k]}
        if {$b ne "vss"} {lappend full [list $yv vss]}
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
