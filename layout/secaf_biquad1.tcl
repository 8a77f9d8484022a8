source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] trim_bank.tcl]

# device sizes come from the netlists, so a refit or a resize redraws
set BIQUAD [read_text netlist/secaf_biquad1.sp]
foreach {p n} {xfp xfn xsp xsn xm1p xm1n xm2p xm2n xh1p xh1n xh2p xh2n xr1p xr1n xr2p xr2n} {
    if {[device $BIQUAD $p] ne [device $BIQUAD $n]} {fail "$n differs from $p, the halves are drawn alike"}
}
if {[dict get [device $BIQUAD xr1p] l] != [dict get [device $BIQUAD xr2p] l]} {fail "xr2p differs from xr1p"}
set RES_L [dict get [device $BIQUAD xr1p] l]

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
    puts "bank $bank: $sizes (fixed, unit, squares, finger, length, fingers of bit 0, tie w and l)"
    draw_bank secaf_biquad1_$bank $common $bus b {*}$sizes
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
