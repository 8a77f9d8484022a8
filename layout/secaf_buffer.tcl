source [file join [file dirname [info script]] draw.tcl]

# device sizes come from the netlist, so a resize redraws
set BUFFER [read_text netlist/secaf_buffer.sp]
set FOLLOWER [device $BUFFER xfp]
set SINK [device $BUFFER xsp]
foreach {name reference} {xfn FOLLOWER xsn SINK} {
    foreach key {w l nf} {
        if {[dict get [device $BUFFER $name] $key] != [dict get [set $reference] $key]} {
            fail "$name differs from its p side twin in $key"
        }
    }
}
set FOLLOWER_NF [dict get $FOLLOWER nf]
set FOLLOWER_W [expr {double([dict get $FOLLOWER w]) / $FOLLOWER_NF}]
set FOLLOWER_L [dict get $FOLLOWER l]

# both sinks share one row in groups of P N N P, so each side has twice its schematic fingers at
# half their width
set SINK_GROUPS [dict get $SINK nf]

# power-down row: the followers' header, the inverter for en_bar and the two output pulls
set HEAD [device $BUFFER xhead]
set INVP [device $BUFFER xen_invert_p]
set INVN [device $BUFFER xen_invert_n]
set PULL [device $BUFFER xoff_outp]
foreach key {w l nf} {
    if {[dict get [device $BUFFER xoff_outn] $key] != [dict get $PULL $key]} {
        fail "xoff_outn differs from xoff_outp in $key"
    }
}
set SINK_W [expr {double([dict get $SINK w]) / $SINK_GROUPS / 2}]
set SINK_L [dict get $SINK l]

# well and ring margins of the kit's MOS generators
set WELL_MARGIN [expr {[dict get $sky130::ruleset sub_surround] + [dict get $sky130::ruleset contact_size] / 2.0}]

# deep n-well: its n-well ring reaches this far outside and inside its edge, past the rule's 0.4 and 1.03 um
set DNW_OUTSIDE 0.5
set DNW_INSIDE 1.5
# p-well edge of a follower to the n-well around it
set PWELL_GAP 1.0

# generated nfet: finger pitch, bbox half sizes, guard ring centre line, gate row centre and the half
# span of its contact metal1, all from the master
proc nfet_outline {key device w l nf} {
    global WELL_MARGIN MASTER
    lassign [master $key sky130::$device [list w $w l $l nf $nf viagl 100 viagr 100]] x1 y1 x2 y2
    set pitch [expr {$l + 2 * [dict get $sky130::ruleset gate_to_diffcont]}]
    load $MASTER($key)
    set units [units]
    units microns
    box values $x1 0 $x2 $y2
    select area pc
    lassign [select bbox] - ya - yb
    set yg [expr {($ya + $yb) / 2.0}]
    set inside [expr {$x2 - $WELL_MARGIN - 0.3}]
    box values -$inside [expr {$yg - 0.05}] $inside [expr {$yg + 0.05}]
    select area m1
    lassign [select bbox] xa - xb
    units {*}$units
    select clear
    scratch
    return [dict create pitch $pitch x2 $x2 y2 $y2 ring [expr {$x2 - $WELL_MARGIN}] yg $yg \
        span [expr {max(-$xa, $xb)}] w $w nf $nf key $key]
}

# n+ tap ring on its own li, the ring's centre line on the given box
proc ntap_ring {x1 y1 x2 y2} {
    set h 0.085
    foreach side [list [list $x1 $y1 $x1 $y2 v] [list $x2 $y1 $x2 $y2 v] \
            [list $x1 $y1 $x2 $y1 h] [list $x1 $y2 $x2 $y2 h]] {
        lassign $side a b c d dir
        rect nsd [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
        rect li [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
        if {$dir eq "v"} {
            rect nsc [expr {$a - $h}] [expr {$b + 0.3}] [expr {$c + $h}] [expr {$d - 0.3}]
        } else {
            rect nsc [expr {$a + 0.3}] [expr {$b - $h}] [expr {$c - 0.3}] [expr {$d + $h}]
        }
    }
}

# via1 onto every strip of a generated device whose net is in the band y1 to y2; nets lists one
# net a strip, left to right
proc strips {outline x nets net y1 y2} {
    set pitch [dict get $outline pitch]
    set first [expr {$x - [dict get $outline nf] * $pitch / 2.0}]
    set i 0
    foreach strip $nets {
        if {$strip eq $net} {
            set sx [expr {$first + $i * $pitch}]
            via1 [expr {$sx - 0.13}] [expr {$y1 + 0.1}] [expr {$sx + 0.13}] [expr {$y2 - 0.1}]
        }
        incr i
    }
}

# gate contacts on one row joined on metal1, with a column out past the guard ring to a via1;
# side 1 takes the upper row, -1 the lower; returns the via's centre
proc gate_column {outline x y side {column ""}} {
    if {$column eq ""} {set column $x}
    set yg [expr {$y + $side * [dict get $outline yg]}]
    set span [dict get $outline span]
    set end [expr {$y + $side * ([dict get $outline y2] + 0.9)}]
    set via [expr {$y + $side * ([dict get $outline y2] + 0.6)}]
    rect m1 [expr {$x - $span}] [expr {$yg - 0.115}] [expr {$x + $span}] [expr {$yg + 0.115}]
    rect m1 [expr {$column - 1.0}] [expr {$yg - $side * 0.115}] [expr {$column + 1.0}] $end
    via1 [expr {$column - 0.75}] [expr {$via - 0.2}] [expr {$column + 0.75}] [expr {$via + 0.2}]
    return $via
}

# finger pitch of a generated MOS from two finger counts
proc mos_pitch {device w l} {
    lassign [master [string map {. p} ${device}_${w}_${l}_2] sky130::$device [list w $w l $l nf 2 guard 1]] a1 - a2
    lassign [master [string map {. p} ${device}_${w}_${l}_4] sky130::$device [list w $w l $l nf 4 guard 1]] b1 - b2
    return [expr {(($b2 - $b1) - ($a2 - $a1)) / 2.0}]
}

# a small MOS of the power-down row in its guard ring: master box, finger pitch and ring
proc small_outline {key device params} {
    global WELL_MARGIN
    set nf [dict get $params nf]
    set w [expr {double([dict get $params w]) / $nf}]
    set l [dict get $params l]
    lassign [master $key sky130::$device [list w $w l $l nf $nf guard 1]] x1 y1 x2 y2
    return [dict create key $key w $w l $l nf $nf x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
        pitch [mos_pitch $device $w $l] ring [expr {$x2 - $WELL_MARGIN}]]
}

# x of stripe i of a small MOS centred on x
proc stripe_x {outline x i} {
    set pitch [dict get $outline pitch]
    return [expr {$x - [dict get $outline nf] * $pitch / 2.0 + $i * $pitch}]
}

# via1 over the whole of stripe i, on its metal1, with a metal2 pad
proc stripe_via {outline x y i} {
    set sx [stripe_x $outline $x $i]
    set hw [expr {[dict get $outline w] / 2.0}]
    rect via1 [expr {$sx - 0.13}] [expr {$y - $hw + 0.06}] [expr {$sx + 0.13}] [expr {$y + $hw - 0.06}]
    rect m1 [expr {$sx - 0.13}] [expr {$y - $hw}] [expr {$sx + 0.13}] [expr {$y + $hw}]
    rect m2 [expr {$sx - 0.13}] [expr {$y - $hw}] [expr {$sx + 0.13}] [expr {$y + $hw}]
    return $sx
}

# metal2 from stripe i straight up or down to y_end
proc stripe_to {outline x y i y_end} {
    set sx [stripe_via $outline $x $y $i]
    rect m2 [expr {$sx - 0.13}] $y [expr {$sx + 0.13}] $y_end
    return $sx
}

# both rows of gate contacts joined on metal1 across the stripes, and the upper row carried up past
# the ring to y_end by a narrow column over the first gate
proc gate_up {outline x y y_end} {
    global GATE_PAD
    set pitch [dict get $outline pitch]
    set first [stripe_x $outline $x 0]
    set last [stripe_x $outline $x [dict get $outline nf]]
    foreach side {-1 1} {
        set yg [expr {$y + $side * ([dict get $outline w] / 2.0 + $GATE_PAD)}]
        rect m1 [expr {$first - 0.13}] [expr {$yg - 0.115}] [expr {$last + 0.13}] [expr {$yg + 0.115}]
    }
    set xg [expr {$first + $pitch / 2.0}]
    rect m1 [expr {$xg - 0.15}] [expr {$yg - 0.115}] [expr {$xg + 0.15}] $y_end
    return $xg
}

# the ring's left side onto metal2, down to y_end
proc ring_to {outline x y y_end} {
    set xr [expr {$x - [dict get $outline ring]}]
    set hw [expr {[dict get $outline w] / 2.0}]
    mcon_via1 $xr [expr {$y - $hw}] [expr {$y + $hw}]
    rect m2 [expr {$xr - 0.13}] $y_end [expr {$xr + 0.13}] $y
    return $xr
}

set GATE_PAD [dict get $sky130::ruleset gate_to_polycont]

set F [nfet_outline follower sky130_fd_pr__nfet_01v8_lvt $FOLLOWER_W $FOLLOWER_L $FOLLOWER_NF]
set S [nfet_outline sink sky130_fd_pr__nfet_01v8 $SINK_W $SINK_L [expr {4 * $SINK_GROUPS}]]
set D(head) [small_outline head sky130_fd_pr__pfet_01v8 $HEAD]
set D(invp) [small_outline invp sky130_fd_pr__pfet_01v8 $INVP]
set D(invn) [small_outline invn sky130_fd_pr__nfet_01v8 $INVN]
set D(pull) [small_outline pull sky130_fd_pr__nfet_01v8 $PULL]
scratch

set PORTS {vdd vss vbn en inp inn outp outn}
new_cell secaf_buffer

# followers, p above n, each in its own p-well; the n-well strip between them and the ring around
# both stand on one deep n-well
set fx2 [dict get $F x2]
set fy2 [dict get $F y2]
set hf [expr {$FOLLOWER_W / 2.0}]
if {$hf < 3.0} {fail "follower fingers of $FOLLOWER_W um leave no room for two bands"}
set strip_height 2.0
set y_p 0.0
set y_n [expr {-2 * ($fy2 + $PWELL_GAP) - $strip_height}]
put follower 0 $y_p
put follower 0 $y_n

set well_x [expr {$fx2 + $PWELL_GAP + $DNW_INSIDE}]
set well_top [expr {$y_p + $fy2 + $PWELL_GAP + $DNW_INSIDE}]
set well_bottom [expr {$y_n - $fy2 - $PWELL_GAP - $DNW_INSIDE}]
rect dnwell -$well_x $well_bottom $well_x $well_top
foreach {x1 y1 x2 y2} [list \
        -$well_x $well_bottom [expr {-$well_x + $DNW_INSIDE}] $well_top \
        [expr {$well_x - $DNW_INSIDE}] $well_bottom $well_x $well_top \
        -$well_x $well_bottom $well_x [expr {$well_bottom + $DNW_INSIDE}] \
        -$well_x [expr {$well_top - $DNW_INSIDE}] $well_x $well_top] {
    rect nwell [expr {$x1 - $DNW_OUTSIDE}] [expr {$y1 - $DNW_OUTSIDE}] [expr {$x2 + $DNW_OUTSIDE}] [expr {$y2 + $DNW_OUTSIDE}]
}
set strip_top [expr {$y_p - $fy2 - $PWELL_GAP}]
rect nwell -$well_x [expr {$strip_top - $strip_height}] $well_x $strip_top
set tap_x [expr {$well_x - $DNW_OUTSIDE}]
ntap_ring -$tap_x [expr {$well_bottom + $DNW_OUTSIDE}] $tap_x [expr {$well_top - $DNW_OUTSIDE}]

# follower strips: even ones drains (vdd), odd ones sources (out)
set follower_nets {}
for {set i 0} {$i <= $FOLLOWER_NF} {incr i} {lappend follower_nets [expr {$i % 2 ? "out" : "vdd"}]}

# sink below the deep n-well, clear of its n-well by more than the 4.5 um deep n-well rule asks of
# any other n-well
set sy2 [dict get $S y2]
set hs [expr {$SINK_W / 2.0}]
set y_sink [expr {$well_bottom - $DNW_OUTSIDE - 5.0 - $sy2}]
put sink 0 $y_sink

# edges and tracks: the spine of the followers' drains (the header's net fdrain) beside the deep
# n-well, the vdd spine beyond it
set x_fd [expr {-$well_x - $DNW_OUTSIDE - 2.0}]
set x_vdd [expr {$x_fd - 2.0}]
set left [expr {$x_vdd - 2.5}]
set x_outn [expr {$well_x + $DNW_OUTSIDE + 2.0}]
set x_outp [expr {$x_outn + 2.5}]
set right [expr {$x_outp + 2.0}]
set bottom [expr {$y_sink - $sy2 - 3.5}]

# each follower: drain band above its centre line, out band below it; the p-well ring onto out
set fring [dict get $F ring]
foreach side {p n} y [list $y_p $y_n] input {inp inn} x_out [list $x_outp $x_outn] {
    set vdd1 [expr {$y + 1.0}]
    set vdd2 [expr {$y + $hf - 1.0}]
    set out1 [expr {$y - $hf + 1.0}]
    set out2 [expr {$y - 1.0}]
    strips $F 0 $follower_nets vdd $vdd1 $vdd2
    strips $F 0 $follower_nets out $out1 $out2
    foreach x [list -$fring $fring] {
        via1 [expr {$x - 0.13}] [expr {$out1 + 0.1}] [expr {$x + 0.13}] [expr {$out2 - 0.1}]
    }

    # drain band out to the fdrain spine, over the n-well ring without touching it
    set x_last [expr {$FOLLOWER_NF * [dict get $F pitch] / 2.0 + 0.3}]
    rect m2 [expr {$x_fd - 0.5}] $vdd1 $x_last $vdd2
    via2 [expr {$x_fd - 0.3}] [expr {$vdd1 + 0.2}] [expr {$x_fd + 0.3}] [expr {$vdd2 - 0.2}]
    set Y(drain$side) [expr {($vdd1 + $vdd2) / 2.0}]

    # the n-well ring stays on vdd: tapped beside the p side's out band, which stops short of it
    if {$side eq "p"} {
        mcon_via1 -$tap_x [expr {$out1 + 0.1}] [expr {$out2 - 0.1}]
        rect m2 [expr {$x_vdd - 0.5}] $out1 [expr {-$tap_x + 0.215}] $out2
        via2 [expr {$x_vdd - 0.3}] [expr {$out1 + 0.2}] [expr {$x_vdd + 0.3}] [expr {$out2 - 0.2}]
        set Y(ring) [expr {($out1 + $out2) / 2.0}]
    }

    # out band to the right edge, past its spine
    rect m2 [expr {-$fring - 0.3}] $out1 $right $out2
    via2 [expr {$x_out - 0.3}] [expr {$out1 + 0.2}] [expr {$x_out + 0.3}] [expr {$out2 - 0.2}]
    set Y(out$side) [expr {($out1 + $out2) / 2.0}]

    # gate up past the ring, then left to the edge
    set yv [gate_column $F 0 $y 1]
    wire m2 0 $yv [expr {$left + 0.5}] $yv
    set Y($input) $yv
}

# sink strips: outp, then vss, outn, vss, outp for each group, so the gates read P N N P
set sink_nets {outp}
for {set k 0} {$k < $SINK_GROUPS} {incr k} {lappend sink_nets vss outn vss outp}
set band [expr {(2 * $hs - 1.0 - 2 * 0.8) / 3.0}]
if {$band < 0.8} {fail "sink fingers of $SINK_W um leave no room for three bands"}
set bands {}
foreach net {outp outn vss} k {0 1 2} {
    set y2 [expr {$y_sink + $hs - 0.5 - $k * ($band + 0.8)}]
    lappend bands $net [expr {$y2 - $band}] $y2
}
set sring [dict get $S ring]
foreach {net y1 y2} $bands {
    strips $S 0 $sink_nets $net $y1 $y2
    if {$net eq "vss"} {
        rect m2 [expr {-$sring - 0.3}] $y1 [expr {$sring + 0.3}] $y2
        foreach x [list -$sring $sring] {
            via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
        }
        set Y(vss) [expr {($y1 + $y2) / 2.0}]
    } else {
        set x_out [set x_$net]
        rect m2 [expr {-$sring - 0.3}] $y1 [expr {$x_out + 0.5}] $y2
        via2 [expr {$x_out - 0.3}] [expr {$y1 + 0.2}] [expr {$x_out + 0.3}] [expr {$y2 - 0.2}]
        set Y(sink_$net) [expr {($y1 + $y2) / 2.0}]
    }
}

# power-down row above the deep n-well, clear of its n-well by the same 5 um as the sink: the
# header, the inverter and the two output pulls, left to right, the outp pull's drain over the
# outp spine; sources and rings on rails below the row, gates up past the rings
set GAP_ROW 2.5
set row_y1 0
set row_y2 0
foreach name {head invp invn pull} {
    set row_y1 [expr {min($row_y1, [dict get $D($name) y1])}]
    set row_y2 [expr {max($row_y2, [dict get $D($name) y2])}]
}
set y_row [expr {$well_top + $DNW_OUTSIDE + 5.0 - $row_y1}]
set X(pull_outp) [expr {$x_outp - [dict get $D(pull) pitch] / 2.0}]
set x $X(pull_outp)
foreach {name outline} {pull_outn pull invn invn invp invp head head} {
    set x [expr {$x - ([dict get $D($outline) x2] - [dict get $D($outline) x1]) - $GAP_ROW}]
    set X($name) $x
}
foreach {name outline} {head head invp invp invn invn pull_outn pull pull_outp pull} {
    put [dict get $D($outline) key] $X($name) $y_row
}
if {$X(head) + [dict get $D(head) x1] < $left} {fail "the power-down row runs past the left edge"}

# levels: rails and jogs below the row, gate lines above it
set y_rail [expr {$y_row + $row_y1 - 0.8}]
set y_jog_outn [expr {$y_rail - 1.2}]
set y_jog_vss [expr {$y_rail - 2.4}]
set y_en [expr {$y_row + $row_y2 + 0.6}]
set y_strap $y_en
set y_enb [expr {$y_en + 1.2}]
set top [expr {$y_enb + 1.5}]

# header: sources (even stripes) and ring down to the vdd rail, drains (odd stripes) up to a strap
# that meets the fdrain spine, gate up to the en_bar line
set hd $D(head)
set xs {}
for {set i 0} {$i <= [dict get $hd nf]} {incr i} {
    if {$i % 2 == 0} {
        lappend xs [stripe_to $hd $X(head) $y_row $i $y_rail]
    } else {
        lappend xs [stripe_to $hd $X(head) $y_row $i $y_strap]
    }
}
lappend xs [ring_to $hd $X(head) $y_row $y_rail]
set x_vdd_rail [lindex [lsort -real $xs] end]
rect m2 [expr {$x_fd - 0.3}] [expr {$y_strap - 0.25}] [expr {[stripe_x $hd $X(head) [expr {[dict get $hd nf] - 1}]] + 0.13}] [expr {$y_strap + 0.25}]
via2 [expr {$x_fd - 0.14}] [expr {$y_strap - 0.14}] [expr {$x_fd + 0.14}] [expr {$y_strap + 0.14}]
set xg [gate_up $hd $X(head) $y_row [expr {$y_enb + 0.2}]]
via1 [expr {$xg - 0.13}] [expr {$y_enb - 0.2}] [expr {$xg + 0.13}] [expr {$y_enb + 0.2}]

# inverter: pfet source and ring to the vdd rail, nfet source and ring to the vss rail, both drains
# up to the en_bar line, both gates on a metal1 line that takes en up to the upper edge
lappend xs [stripe_to $D(invp) $X(invp) $y_row 0 $y_rail] [ring_to $D(invp) $X(invp) $y_row $y_rail]
set x_vdd_rail [lindex [lsort -real $xs] end]
rect m2 [expr {$x_vdd - 0.3}] [expr {$y_rail - 0.25}] [expr {$x_vdd_rail + 0.13}] [expr {$y_rail + 0.25}]
via2 [expr {$x_vdd - 0.14}] [expr {$y_rail - 0.14}] [expr {$x_vdd + 0.14}] [expr {$y_rail + 0.14}]
set vss_xs {}
lappend vss_xs [stripe_to $D(invn) $X(invn) $y_row 0 $y_rail] [ring_to $D(invn) $X(invn) $y_row $y_rail]
set enb_xs [list $xg]
foreach name {invp invn} {
    lappend enb_xs [stripe_to $D($name) $X($name) $y_row 1 $y_enb]
    gate_up $D($name) $X($name) $y_row [expr {$y_en + 0.115}]
}
set x_en [expr {$X(invp) - 1.0}]
rect m1 [expr {$x_en - 0.3}] [expr {$y_en - 0.115}] [expr {$X(invn) + 0.15}] [expr {$y_en + 0.115}]
stack $x_en $y_en 1 3

# pulls: sources and rings to the vss rail, gates up to the en_bar line, drains on metal3 down to
# their outputs, outn by a jog to its spine
foreach name {pull_outn pull_outp} {
    lappend vss_xs [stripe_to $D(pull) $X($name) $y_row 0 $y_rail] [ring_to $D(pull) $X($name) $y_row $y_rail]
    set xg [gate_up $D(pull) $X($name) $y_row [expr {$y_enb + 0.2}]]
    via1 [expr {$xg - 0.13}] [expr {$y_enb - 0.2}] [expr {$xg + 0.13}] [expr {$y_enb + 0.2}]
    lappend enb_xs $xg
    set sx [stripe_via $D(pull) $X($name) $y_row 1]
    via2 [expr {$sx - 0.14}] [expr {$y_row - 0.2}] [expr {$sx + 0.14}] [expr {$y_row + 0.2}]
    set X(drain_$name) $sx
}
set x_outn_drain $X(drain_pull_outn)
if {abs($X(drain_pull_outp) - $x_outp) > 0.001} {fail "the outp pull's drain is off the outp spine"}
rect m3 [expr {$x_outp - 0.5}] $Y(outp) [expr {$x_outp + 0.5}] $y_row
rect m3 [expr {$x_outn_drain - 0.3}] $y_jog_outn [expr {$x_outn_drain + 0.3}] $y_row
via2 [expr {$x_outn_drain - 0.3}] [expr {$y_jog_outn - 0.2}] [expr {$x_outn_drain + 0.3}] [expr {$y_jog_outn + 0.2}]
rect m2 [expr {$x_outn_drain - 0.385}] [expr {$y_jog_outn - 0.285}] [expr {$x_outn + 0.385}] [expr {$y_jog_outn + 0.285}]
via2 [expr {$x_outn - 0.3}] [expr {$y_jog_outn - 0.2}] [expr {$x_outn + 0.3}] [expr {$y_jog_outn + 0.2}]

# en_bar line across the row
set enb_xs [lsort -real $enb_xs]
rect m2 [expr {[lindex $enb_xs 0] - 0.3}] [expr {$y_enb - 0.25}] [expr {[lindex $enb_xs end] + 0.3}] [expr {$y_enb + 0.25}]

# vss rail, fed by a column from the sink's vss band that jogs under the rail
set vss_xs [lsort -real $vss_xs]
set x_vss_up [lindex $vss_xs 0]
rect m2 [expr {$x_vss_up - 0.3}] [expr {$y_rail - 0.25}] [expr {[lindex $vss_xs end] + 0.13}] [expr {$y_rail + 0.25}]
via2 [expr {$x_vss_up - 0.14}] [expr {$y_rail - 0.14}] [expr {$x_vss_up + 0.14}] [expr {$y_rail + 0.14}]
rect m3 [expr {$x_vss_up - 0.3}] $y_jog_vss [expr {$x_vss_up + 0.3}] $y_rail

# output spines down to the sink, outp's on up to its pull
foreach net {outp outn} {
    set x [set x_$net]
    rect m3 [expr {$x - 0.5}] $Y(sink_$net) [expr {$x + 0.5}] $Y($net)
    grown m3 $x $Y(sink_$net) $x $Y(sink_$net) 0.5
}
rect m3 [expr {$x_outn - 0.5}] $Y(outn) [expr {$x_outn + 0.5}] $y_jog_outn

# vdd spine from the ring's tap up to the top edge, fdrain spine from the lower drain band up to
# the header's strap
rect m3 [expr {$x_vdd - 0.5}] [expr {$Y(ring) - 0.5}] [expr {$x_vdd + 0.5}] $top
rect m3 [expr {$x_fd - 0.5}] [expr {$Y(drainn) - 0.5}] [expr {$x_fd + 0.5}] [expr {$y_strap + 0.5}]
box values [um [expr {$x_fd - 0.25}]] [um [expr {$Y(drainp) - 0.25}]] [um [expr {$x_fd + 0.25}]] [um [expr {$Y(drainp) + 0.25}]]
label fdrain c m3

# en from its inverter's gate line to the top edge
rect m3 [expr {$x_en - 0.3}] $y_en [expr {$x_en + 0.3}] $top

# sink gates down past the ring to vbn, vss band down on metal3, both to the bottom edge
set x_vbn 1.5
set x_vss -1.5
set yv [gate_column $S 0 $y_sink -1 $x_vbn]
wire m2 $x_vbn $yv $x_vbn [expr {$bottom + 0.5}]
via2 [expr {$x_vss - 0.3}] [expr {$Y(vss) - $band / 2 + 0.2}] [expr {$x_vss + 0.3}] [expr {$Y(vss) + $band / 2 - 0.2}]
wire m3 $x_vss $Y(vss) $x_vss [expr {$bottom + 0.5}]

# vss up from the sink's band to the power-down row, jogging on metal2 under its rail
wire m3 $x_vss $Y(vss) $x_vss $y_jog_vss
rect m2 [expr {min($x_vss, $x_vss_up) - 0.5}] [expr {$y_jog_vss - 0.285}] [expr {max($x_vss, $x_vss_up) + 0.5}] [expr {$y_jog_vss + 0.285}]
foreach x [list $x_vss $x_vss_up] {
    via2 [expr {$x - 0.3}] [expr {$y_jog_vss - 0.2}] [expr {$x + 0.3}] [expr {$y_jog_vss + 0.2}]
}

# ports on the edges: inputs left and outputs right in signal order, supplies and bias top and bottom
port_label vdd m3 $x_vdd [expr {$top - 0.5}]
port_label en m3 $x_en [expr {$top - 0.5}]
port_label vss m3 $x_vss [expr {$bottom + 0.5}]
port_label vbn m2 $x_vbn [expr {$bottom + 0.5}]
foreach net {inp inn} {
    port_label $net m2 [expr {$left + 0.5}] $Y($net)
}
foreach net {outp outn} {
    port_label $net m2 [expr {$right - 0.5}] $Y($net)
}
select clear

write_checked secaf_buffer
quit -noprompt
