source [file join [file dirname [info script]] draw.tcl]

set BIAS [read_text netlist/secaf_bias.sp]
set WELL_MARGIN [expr {[dict get $sky130::ruleset sub_surround] + [dict get $sky130::ruleset contact_size] / 2.0}]

# rings stand apart by the n-well spacing and their margins, joined on li along the bank side
set RING_GAP 1.7

# bank tracks on m3
set TRACK_PITCH 1.4
set TRACK_W 0.6

# drain, gate, source and body of a device line, then its model
proc nets {text name} {
    if {![regexp -line "^$name \[^\n\]*" $text line]} {fail "no device $name"}
    return [lrange [regexp -all -inline {\S+} $line] 1 5]
}

# one finger of a netlist device: model, finger width, length and nets
proc finger {text name fingers} {
    set params [device $text $name]
    if {[dict get $params nf] != 1} {fail "$name: drawn from single-finger lines only"}
    lassign [nets $text $name] d g s b model
    return [list $model [expr {double([dict get $params w]) / $fingers}] [dict get $params l] $d $g $s $b]
}

# a unit finger of a copy drawn in another block, all its terminals on the rail
proc unit_finger {file name rail} {
    set text [read_text netlist/$file]
    set params [device $text $name]
    set model [lindex [nets $text $name] 4]
    return [list $model [expr {double([dict get $params w]) / [dict get $params nf]}] [dict get $params l] \
        $rail $rail $rail $rail]
}

# rows, left to right; every mirror's reference and copies share one finger width and one centroid
set NROW [list \
    [unit_finger secaf_biquad1.sp xsp vss] \
    [finger $BIAS xref_bottom 2] [finger $BIAS xcasp_feed 1] [finger $BIAS xpfet_feed 1] \
    [finger $BIAS xref_bottom 2] \
    [finger $BIAS xref_cascode 1] [finger $BIAS xcasn_diode 1] [finger $BIAS xvbn_decap 1] \
    [finger $BIAS xoff_iref 1] [finger $BIAS xoff_vbn 1] [finger $BIAS xoff_vcasn 1] [finger $BIAS xen_invert_n 1]]
set PROW [list \
    [unit_finger secaf_biquad2.sp xsp vdd] \
    [finger $BIAS xpfet_bottom 1] [finger $BIAS xcasn_feed 1] \
    [finger $BIAS xpfet_cascode 2] [finger $BIAS xpfet_cascode 2] [finger $BIAS xcasp_diode 1] \
    [finger $BIAS xvbp_decap 1] [finger $BIAS xoff_vbp 1] [finger $BIAS xoff_vcasp 1] [finger $BIAS xen_invert_p 1]]
foreach {row first last} {NROW 1 4 PROW 1 2} {
    set w [lindex [set $row] $first 1]
    foreach item [lrange [set $row] $first $last] {
        if {[lindex $item 1] != $w} {fail "$row: a mirror's fingers differ in width"}
    }
}

set RES [device $BIAS xvbn_filter]
lassign [nets $BIAS xvbn_filter] RES_A RES_B RES_BODY RES_MODEL

# generated finger with its ring's outer half sizes, contact stripes and gate bar, gate on top (n) or
# at the bottom (p)
proc mos_master {model w l side} {
    global MASTER WELL_MARGIN GEOMETRY
    if {[info exists GEOMETRY($model,$w,$l,$side)]} {return $GEOMETRY($model,$w,$l,$side)}
    set key [string map {. p} ${model}_${w}_${l}_$side]
    set contacts [expr {$side eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    lassign [master $key sky130::$model [list w $w l $l nf 1 guard 1 {*}$contacts]] x1 y1 x2 y2
    load $MASTER($key)
    set units [units]
    units microns
    select top cell
    select area polycont
    lassign [select bbox] - gy1 - gy2
    select clear
    select top cell
    select area [expr {[string match *nfet* $model] ? "ndiffc" : "pdiffc"}]
    lassign [select bbox] dx1 dy1 dx2 dy2
    units {*}$units
    select clear
    scratch
    set GEOMETRY($model,$w,$l,$side) [list $key [expr {$x2 - $WELL_MARGIN + $::TAP / 2.0}] \
        [expr {$y2 - $WELL_MARGIN + $::TAP / 2.0}] \
        $gy1 $gy2 [expr {$dx2 - 0.085}] $dy1 $dy2]
    return $GEOMETRY($model,$w,$l,$side)
}

# a row of fingers whose rings line up on the edge facing the gate bank; returns, for each finger,
# its nets and the x and y of its terminals, and the row's right edge
proc draw_row {row side x0 yedge} {
    global TAP RING_GAP
    set x $x0
    set out {}
    set band [expr {$side eq "n" ? $yedge - $TAP : $yedge + $TAP}]
    set rail [expr {$side eq "n" ? "vss" : "vdd"}]
    foreach item $row {
        lassign $item model w l d g s b
        if {$b ne $rail} {fail "a body off $rail in the $side row, where the rings are on $rail"}
        lassign [mos_master $model $w $l $side] key hx hy gy1 gy2 sx dy1 dy2
        set xc [expr {$x + $hx}]
        set yc [expr {$side eq "n" ? $yedge - $hy : $yedge + $hy}]
        put $key $xc $yc
        if {$x > $x0} {rect li [expr {$x - $RING_GAP - $TAP}] $band [expr {$x + $TAP}] $yedge}
        set x [expr {$xc + $hx + $RING_GAP}]

        # stripes: vias on the ends away from the gate bar
        set ypad [expr {$side eq "n" ? $yc + $dy1 + 0.1 : $yc + $dy2 - 0.1}]
        set xs [list [expr {$xc - $sx}] [expr {$xc + $sx}]]
        foreach xv $xs {stack $xv $ypad 1 2}

        # gate bar: pad flush with its inner edge, clear of the stripes
        set ygate [expr {$side eq "n" ? $yc + $gy1 + 0.25 : $yc + $gy2 - 0.25}]
        if {$d eq $g && $g eq $s} {
            # dummy: gate onto both stripes
            set ya [expr {$side eq "n" ? $yc + $dy2 - 0.3 : $yc + $dy1 + 0.3}]
            rect m1 [expr {[lindex $xs 0] - 0.115}] $ya [expr {[lindex $xs 1] + 0.115}] $ygate
        }
        lappend out [list $d $s $g $xs $ypad $xc $ygate [expr {$yc - $hy}] [expr {$yc + $hy}]]
    }
    return [list $out [expr {$x - $RING_GAP}]]
}

# tracks of one bank, first track nearest the rows
proc bank {nets y0 dir} {
    global TRACK_PITCH
    set k 0
    set out {}
    foreach net $nets {
        dict set out $net [expr {$y0 + $dir * $k * $TRACK_PITCH}]
        incr k
    }
    return $out
}

proc riser {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

# every track's x reach, so each is drawn once from its first to its last joint
proc reach {bank net x} {
    global REACH
    lappend REACH($bank,$net) $x
}

# generated masters first, each made and read in an empty cell
scratch
foreach item $NROW {mos_master {*}[lrange $item 0 2] n}
foreach item $PROW {mos_master {*}[lrange $item 0 2] p}
set res_key res[string map {. p} [dict get $RES l]]
lassign [master $res_key sky130::$RES_MODEL [list l [dict get $RES l]]] rx1 ry1 rx2 ry2
load $MASTER($res_key)
set units [units]
units microns
box values $rx1 0 $rx2 $ry2
select area xpc
lassign [select bbox] - head1 - head2
units {*}$units
select clear
scratch

set PORTS {vdd vss iref en vbn vbp}
new_cell secaf_bias

# rows start right of the rings' risers
set X0 3.0

# banks: p drains and sources on top, gates in the middle, n drains and sources below
set TOP_NETS {vdd pfet_mid vcasn vcasp vbp vbn en_bar}
set GATE_NETS {iref en vbn vbp vcasn vcasp en_bar}
set BOTTOM_NETS {vss ref_mid iref vcasn vcasp vbp vbn en_bar}

# the n row hangs from y = 0, the gate bank above it, the p row above that
set n_top 0.0
set gate_first [expr {$n_top + 1.5}]
set GATE [bank $GATE_NETS [expr {$gate_first + ([llength $GATE_NETS] - 1) * $TRACK_PITCH}] -1]
set p_bottom [expr {$gate_first + ([llength $GATE_NETS] - 1) * $TRACK_PITCH + 1.5}]

lassign [draw_row $NROW n $X0 $n_top] NFINGERS n_right
lassign [draw_row $PROW p $X0 $p_bottom] PFINGERS p_right

set n_bottom [tcl::mathfunc::min {*}[lmap f $NFINGERS {lindex $f 7}]]
set p_top [tcl::mathfunc::max {*}[lmap f $PFINGERS {lindex $f 8}]]
set BOTTOM [bank $BOTTOM_NETS [expr {$n_bottom - 1.5}] -1]
set TOP [bank $TOP_NETS [expr {$p_top + 1.5}] 1]

# n fingers: stripes down on m2, gate up on m2
foreach f $NFINGERS {
    lassign $f d s g xs ypad xc ygate
    foreach xv $xs net [list $d $s] {
        set yt [dict get $BOTTOM $net]
        riser m2 $xv $ypad $yt
        stack $xv $yt 2 3
        reach bottom $net $xv
    }
    if {$g ne $d || $g ne $s} {
        stack $xc $ygate 1 2
        set yt [dict get $GATE $g]
        riser m2 $xc $ygate $yt
        stack $xc $yt 2 3
        reach gate $g $xc
    }
}

# p fingers: stripes up on m2, gate down on m4 past the n gate risers
foreach f $PFINGERS {
    lassign $f d s g xs ypad xc ygate
    foreach xv $xs net [list $d $s] {
        set yt [dict get $TOP $net]
        riser m2 $xv $ypad $yt
        stack $xv $yt 2 3
        reach top $net $xv
    }
    if {$g ne $d || $g ne $s} {
        stack $xc $ygate 1 4
        set yt [dict get $GATE $g]
        riser m4 $xc $ygate $yt
        stack $xc $yt 3 4
        reach gate $g $xc
    }
}

# rings: the left side of each row to its rail, on a riser set out to the left of the stripe risers
set xr [expr {$X0 + $TAP / 2.0}]
set xt [expr {$X0 - 1.0}]
foreach f [list [lindex $NFINGERS 0] [lindex $PFINGERS 0]] name {bottom top} rail {vss vdd} {
    lassign $f - - - - - - - y1 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    mcon_via1 $xr [expr {$ym - 1.0}] [expr {$ym + 1.0}]
    rect m2 $xt [expr {$ym - 0.5}] $xr [expr {$ym + 0.5}]
    set yt [dict get [expr {$name eq "top" ? $TOP : $BOTTOM}] $rail]
    riser m2 $xt $ym $yt
    stack $xt $yt 2 3
    reach $name $rail $xt
}

# filter resistor upright beside the rows, centred on the gate bank, its ends to the outer banks
set res_x [expr {max($n_right, $p_right) + 3.0 + $rx2}]
set res_y [expr {($n_top + $p_bottom) / 2.0}]
put $res_key $res_x $res_y
set head [expr {($head1 + $head2) / 2.0}]
foreach net [list $RES_A $RES_B] y [list [expr {$res_y - $head}] [expr {$res_y + $head}]] \
    bank {bottom top} {
    set yt [dict get [expr {$bank eq "top" ? $TOP : $BOTTOM}] $net]
    stack $res_x $y 1 2
    riser m2 $res_x $y $yt
    stack $res_x $yt 2 3
    reach $bank $net $res_x
}
set xg [expr {$res_x - ($rx2 - $WELL_MARGIN)}]
mcon_via1 $xg [expr {$res_y - 2.0}] [expr {$res_y + 2.0}]
set yt [dict get $BOTTOM $RES_BODY]
riser m2 $xg $res_y $yt
stack $xg $yt 2 3
reach bottom $RES_BODY $xg

# right of the resistor: one m4 column for each net held in more than one bank
set column [expr {$res_x + $rx2 + 2.0}]
set NET_BANKS {}
foreach {name tracks} [list top $TOP gate $GATE bottom $BOTTOM] {
    foreach net [dict keys $tracks] {
        if {[info exists REACH($name,$net)]} {dict lappend NET_BANKS $net [dict get $tracks $net]}
    }
}
dict for {net ys} $NET_BANKS {
    if {[llength $ys] < 2} continue
    riser m4 $column [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    foreach y $ys {stack $column $y 3 4}
    foreach name {top gate bottom} {
        if {[info exists REACH($name,$net)]} {reach $name $net $column}
    }
    set column [expr {$column + 1.5}]
}
set left 0.0
set right [expr {$column + 1.0}]

# ports: inputs and supplies on the left edge, outputs on the right
foreach {name net} {top vdd bottom vss gate iref gate en} {reach $name $net [expr {$left + 0.3}]}
foreach net {vbn vbp} {reach gate $net [expr {$right - 0.3}]}

# tracks
foreach {name tracks} [list top $TOP gate $GATE bottom $BOTTOM] {
    dict for {net y} $tracks {
        if {![info exists REACH($name,$net)]} continue
        set xs [lsort -real $REACH($name,$net)]
        rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $TRACK_W / 2}] [expr {[lindex $xs end] + 0.3}] \
            [expr {$y + $TRACK_W / 2}]
    }
}

foreach {net y} [list vdd [dict get $TOP vdd] vss [dict get $BOTTOM vss] iref [dict get $GATE iref] \
    en [dict get $GATE en]] {
    port_label $net m3 [expr {$left + 0.5}] $y
}
foreach net {vbn vbp} {
    port_label $net m3 [expr {$right - 0.5}] [dict get $GATE $net]
}
select clear

write_checked secaf_bias
quit -noprompt
