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

set F [nfet_outline follower sky130_fd_pr__nfet_01v8_lvt $FOLLOWER_W $FOLLOWER_L $FOLLOWER_NF]
set S [nfet_outline sink sky130_fd_pr__nfet_01v8 $SINK_W $SINK_L [expr {4 * $SINK_GROUPS}]]

set PORTS {vdd vss vbn inp inn outp outn}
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

# edges and tracks
set x_vdd [expr {-$well_x - $DNW_OUTSIDE - 2.0}]
set left [expr {$x_vdd - 2.5}]
set x_outn [expr {$well_x + $DNW_OUTSIDE + 2.0}]
set x_outp [expr {$x_outn + 2.5}]
set right [expr {$x_outp + 2.0}]
set top [expr {$well_top + $DNW_OUTSIDE + 1.0}]
set bottom [expr {$y_sink - $sy2 - 3.5}]

# each follower: vdd band above its centre line, out band below it; the p-well ring onto out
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

    # vdd band out to the spine over the n-well ring, which it takes along
    set x_last [expr {$FOLLOWER_NF * [dict get $F pitch] / 2.0 + 0.3}]
    rect m2 [expr {$x_vdd - 0.5}] $vdd1 $x_last $vdd2
    mcon_via1 -$tap_x [expr {$vdd1 + 0.1}] [expr {$vdd2 - 0.1}]
    via2 [expr {$x_vdd - 0.3}] [expr {$vdd1 + 0.2}] [expr {$x_vdd + 0.3}] [expr {$vdd2 - 0.2}]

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

# output spines down to the sink
foreach net {outp outn} {
    set x [set x_$net]
    rect m3 [expr {$x - 0.5}] $Y(sink_$net) [expr {$x + 0.5}] $Y($net)
    grown m3 $x $Y(sink_$net) $x $Y(sink_$net) 0.5
}

# vdd spine from the lower band up to the top edge
rect m3 [expr {$x_vdd - 0.5}] [expr {$y_n + $hf / 2.0}] [expr {$x_vdd + 0.5}] $top

# sink gates down past the ring to vbn, vss band down on metal3, both to the bottom edge
set x_vbn 1.5
set x_vss -1.5
set yv [gate_column $S 0 $y_sink -1 $x_vbn]
wire m2 $x_vbn $yv $x_vbn [expr {$bottom + 0.5}]
via2 [expr {$x_vss - 0.3}] [expr {$Y(vss) - $band / 2 + 0.2}] [expr {$x_vss + 0.3}] [expr {$Y(vss) + $band / 2 - 0.2}]
wire m3 $x_vss $Y(vss) $x_vss [expr {$bottom + 0.5}]

# ports on the edges: inputs left and outputs right in signal order, supplies and bias top and bottom
port_label vdd m3 $x_vdd [expr {$top - 0.5}]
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
