source [file join [file dirname [info script]] draw.tcl]

# the leaves come from their own GDS as written, so the top cell never redraws them
set LEAVES {secaf_biquad1 secaf_biquad2 secaf_buffer secaf_bias}
gds readonly true
foreach leaf $LEAVES {
    if {![file exists build/layout/$leaf.gds]} {fail "no build/layout/$leaf.gds, run its script first"}
    gds read build/layout/$leaf.gds
}

# leaf boxes and port centres in their own um
units microns
foreach leaf $LEAVES {
    load $leaf
    select top cell
    set LEAF_BOX($leaf) [box values]
    for {set i 1} {$i <= [port last]} {incr i} {
        set net [port $i name]
        findlabel $net
        lassign [box values] x1 y1 x2 y2
        set PORT($leaf,$net) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    select clear
}

# a leaf with its origin at (x, y) in the top cell
proc place_leaf {leaf x y} {
    global PLACE_AT
    set PLACE_AT($leaf) [list $x $y]
    box values 0 0 0 0
    getcell $leaf child 0 0 parent [um $x] [um $y]
}

proc at {leaf net} {
    global PLACE_AT PORT
    lassign $PLACE_AT($leaf) x y
    lassign $PORT($leaf,$net) px py
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

proc at_x {leaf net} {return [lindex [at $leaf $net] 0]}
proc at_y {leaf net} {return [lindex [at $leaf $net] 1]}

proc edge {leaf side} {
    global PLACE_AT LEAF_BOX
    lassign $PLACE_AT($leaf) x y
    lassign $LEAF_BOX($leaf) x1 y1 x2 y2
    return [dict get [dict create left [expr {$x + $x1}] bottom [expr {$y + $y1}] \
        right [expr {$x + $x2}] top [expr {$y + $y2}]] $side]
}

# horizontal runs on metal3, vertical ones on metal4, a via3 at every bend, and at the far end
# where the run stops on a trunk
proc run {points {onto_trunk 0}} {
    set previous ""
    foreach point $points {
        lassign $point x y
        if {$previous ne ""} {
            lassign $previous px py
            if {$px == $x} {
                wire m4 $x $py $x $y
            } else {
                wire m3 $px $y $x $y
            }
        }
        set previous $point
    }
    for {set i 1} {$i < [llength $points] - 1 + $onto_trunk} {incr i} {
        lassign [lindex $points $i] x y
        stack $x $y 3 4
    }
}

set PORTS {vdd vss iref inp inn outp outn t0 t1 t2 t3 en wide}
new_cell secaf
set GAP 16.0
set PITCH 2.5
set MARGIN 3.0

# floorplan: biquad1 on the left, biquad2 to its right with its inputs level with biquad1's outputs,
# the buffer right of biquad2's outputs and the bias block above biquad2's right end, its bias
# outputs facing the gap beside biquad2
place_leaf secaf_biquad1 0 0
lassign $PORT(secaf_biquad2,inp) - b2_inp
set b2_x [expr {[edge secaf_biquad1 right] + $GAP - [lindex $LEAF_BOX(secaf_biquad2) 0]}]
place_leaf secaf_biquad2 $b2_x [expr {[at_y secaf_biquad1 outp] - $b2_inp}]
if {abs([at_y secaf_biquad2 inn] - [at_y secaf_biquad1 outn]) > 0.001} {
    fail "biquad1's outputs and biquad2's inputs differ in pitch"
}

set column_left [expr {[edge secaf_biquad2 right] + $GAP}]
set middle_out [expr {([at_y secaf_biquad2 outp] + [at_y secaf_biquad2 outn]) / 2.0}]
set middle_in [expr {([lindex $PORT(secaf_buffer,inp) 1] + [lindex $PORT(secaf_buffer,inn) 1]) / 2.0}]
place_leaf secaf_buffer [expr {$column_left - [lindex $LEAF_BOX(secaf_buffer) 0]}] [expr {$middle_out - $middle_in}]

lassign $LEAF_BOX(secaf_bias) x1 y1 x2 y2
# the bias block sits closer over biquad2 than the other gaps, since nothing runs between them and
# biquad2's height otherwise takes the cell past its area
place_leaf secaf_bias [expr {[edge secaf_biquad2 right] - $x2}] [expr {[edge secaf_biquad2 top] + 6.0 - $y1}]

# gap columns beside biquad1 and biquad2, and the left margin
set g1 [expr {[edge secaf_biquad1 right] + 4.0}]
set g2 [expr {[edge secaf_biquad2 right] + 3.0}]
set right [expr {[edge secaf_buffer right] + $MARGIN}]
set x_wide [expr {[edge secaf_biquad1 left] - 2.5}]
set left [expr {$x_wide - $MARGIN}]
set top [expr {max([edge secaf_biquad1 top], [edge secaf_bias top]) + $MARGIN}]

# trunks below every leaf, one row a net, the first clear of biquad2's wide drop, which turns
# onto metal4 2 um under its edge
set lowest [expr {min([edge secaf_biquad1 bottom], [edge secaf_buffer bottom], [edge secaf_biquad2 bottom])}]
set k 0
foreach net {vbn vss vdd wide t0 t1 t2 t3} {
    set TRUNK($net) [expr {$lowest - 4.5 - $k * $PITCH}]
    incr k
}
set bottom [expr {$TRUNK(t3) - $MARGIN}]

# channel: biquad1 to biquad2 straight across, biquad2 to the buffer with one equal jog each way
foreach net {outp outn} {
    set y [at_y secaf_biquad1 $net]
    wire m3 [at_x secaf_biquad1 $net] $y [at_x secaf_biquad2 [dict get {outp inp outn inn} $net]] $y
}
set jog_p [expr {$g2 + 3 * $PITCH}]
set jog_n [expr {$jog_p + $PITCH}]
foreach net {outp outn} other {inp inn} jog [list $jog_p $jog_n] {
    set y1 [at_y secaf_biquad2 $net]
    set y2 [at_y secaf_buffer $other]
    set x_end [expr {[edge secaf_buffer left] - 1.0}]
    run [list [list [at_x secaf_biquad2 $net] $y1] [list $jog $y1] [list $jog $y2] [list $x_end $y2]]
    stack $x_end $y2 2 3
    rect m2 $x_end [expr {$y2 - 0.5}] [at_x secaf_buffer $other] [expr {$y2 + 0.5}]
}

# inputs and wide on the left edge, outputs to the right edge
foreach net {inp inn wide} {
    set y [at_y secaf_biquad1 $net]
    wire m3 [expr {$left + 0.5}] $y [at_x secaf_biquad1 $net] $y
    port_label $net m3 [expr {$left + 0.5}] $y
}
foreach net {outp outn} {
    set y [at_y secaf_buffer $net]
    wire m2 [at_x secaf_buffer $net] $y [expr {$right - 0.5}] $y
    port_label $net m2 [expr {$right - 0.5}] $y
}

# bias: vbp across to biquad2, vbn down its own column
set y_vbp [at_y secaf_biquad2 vbp]
run [list [list [at_x secaf_biquad2 vbp] $y_vbp] [list [expr {$g2 + $PITCH}] $y_vbp] \
    [list [expr {$g2 + $PITCH}] [at_y secaf_bias vbp]] [list [at_x secaf_bias vbp] [at_y secaf_bias vbp]]]
run [list [list [at_x secaf_bias vbn] [at_y secaf_bias vbn]] [list [expr {$g2 + 2 * $PITCH}] [at_y secaf_bias vbn]] \
    [list [expr {$g2 + 2 * $PITCH}] $TRUNK(vbn)]] 1
set y_vdd [at_y secaf_biquad2 vdd]
run [list [list [at_x secaf_biquad2 vdd] $y_vdd] [list $g2 $y_vdd] [list $g2 $TRUNK(vdd)]] 1

# biquad1's supply and bias from its right side down the first gap, the bias block's supplies
# across to the same gap, and both supplies up to the upper edge
run [list [list [at_x secaf_biquad1 vdd] [at_y secaf_biquad1 vdd]] [list $g1 [at_y secaf_biquad1 vdd]] [list $g1 $TRUNK(vdd)]] 1
set x [expr {$g1 + $PITCH}]
run [list [list [at_x secaf_biquad1 vbn] [at_y secaf_biquad1 vbn]] [list $x [at_y secaf_biquad1 vbn]] [list $x $TRUNK(vbn)]] 1
set x_vss [expr {$g1 + 2 * $PITCH}]
foreach net {vdd vss} x [list $g1 $x_vss] {
    lassign [at secaf_bias $net] xb yb
    wire m3 $xb $yb $x $yb
    stack $x $yb 3 4
    wire m4 $x [expr {$top - 0.5}] $x $TRUNK($net)
    port_label $net m4 $x [expr {$top - 0.5}]
}
stack $x_vss $TRUNK(vss) 3 4

# reference and enable up to the upper edge, beside the bias block
foreach net {en iref} k {1 2} {
    lassign [at secaf_bias $net] xb yb
    set x [expr {[edge secaf_bias left] - 1.0 - $k * $PITCH}]
    run [list [list $xb $yb] [list $x $yb] [list $x [expr {$top - 0.5}]]]
    port_label $net m4 $x [expr {$top - 0.5}]
    set X_TOP($net) $x
}

# enable on down its column into the gap over biquad2, across it and down onto the buffer's upper
# edge, where its power-down row takes it
set y_gap [expr {([edge secaf_biquad2 top] + [edge secaf_bias bottom]) / 2.0}]
lassign [at secaf_buffer en] x_en_buffer y_en_buffer
if {$x_en_buffer <= $g2 + 5 * $PITCH} {fail "the buffer's en pin lies among the gap's columns"}
run [list [list $X_TOP(en) [at_y secaf_bias en]] [list $X_TOP(en) $y_gap] [list $x_en_buffer $y_gap] \
    [list $x_en_buffer $y_en_buffer]] 1

# wide from the left edge down to its trunk
run [list [list [at_x secaf_biquad1 wide] [at_y secaf_biquad1 wide]] [list $x_wide [at_y secaf_biquad1 wide]] [list $x_wide $TRUNK(wide)]] 1

# spines on the lower edges of the biquads carried down onto their trunks; biquad1's bits go on
# to the lower edge as the top cell's ports
foreach leaf {secaf_biquad1 secaf_biquad2} {
    foreach net {vss t0 t1 t2 t3} {
        lassign [at $leaf $net] x y
        set y_end [expr {$leaf eq "secaf_biquad1" && $net ne "vss" ? $bottom + 0.5 : $TRUNK($net)}]
        wire m4 $x [expr {$y - 0.5}] $x $y_end
        stack $x $TRUNK($net) 3 4
        lappend DROPS($net) $x
    }
}
foreach net {t0 t1 t2 t3} {port_label $net m4 [at_x secaf_biquad1 $net] [expr {$bottom + 0.5}]}

# biquad2's wide leaves its lower edge on metal3: down past the edge, then on metal4
lassign [at secaf_biquad2 wide] x y
wire m3 $x [expr {$y - 0.5}] $x [expr {[edge secaf_biquad2 bottom] - 2.0}]
stack $x [expr {[edge secaf_biquad2 bottom] - 2.0}] 3 4
wire m4 $x [expr {[edge secaf_biquad2 bottom] - 2.0}] $x $TRUNK(wide)
stack $x $TRUNK(wide) 3 4
lappend DROPS(wide) $x $x_wide

# buffer: vss and vbn from its lower edge, vdd from its upper edge over to biquad2's vdd column
lassign [at secaf_buffer vss] x y
wire m3 $x [expr {$y - 0.5}] $x [expr {[edge secaf_buffer bottom] - 1.0}]
stack $x [expr {[edge secaf_buffer bottom] - 1.0}] 3 4
wire m4 $x [expr {[edge secaf_buffer bottom] - 1.0}] $x $TRUNK(vss)
stack $x $TRUNK(vss) 3 4
lappend DROPS(vss) $x
lassign [at secaf_buffer vbn] x y
wire m2 $x [expr {$y - 0.5}] $x [expr {[edge secaf_buffer bottom] - 1.0}]
stack $x [expr {[edge secaf_buffer bottom] - 1.0}] 2 4
wire m4 $x [expr {[edge secaf_buffer bottom] - 1.0}] $x $TRUNK(vbn)
stack $x $TRUNK(vbn) 3 4
lappend DROPS(vbn) $x [expr {$g1 + $PITCH}] [expr {$g2 + 2 * $PITCH}]
lassign [at secaf_buffer vdd] x y
set y_link [expr {[edge secaf_buffer top] + 3.0}]
wire m3 $x [expr {$y - 0.5}] $x $y_link
wire m3 $x $y_link $g2 $y_link
stack $g2 $y_link 3 4
lappend DROPS(vdd) $g1 $g2
lappend DROPS(vss) $x_vss

# trunks from their first drop to their last
foreach net {vbn vss vdd wide t0 t1 t2 t3} {
    set xs [lsort -real $DROPS($net)]
    wire m3 [lindex $xs 0] $TRUNK($net) [lindex $xs end] $TRUNK($net)
}

# inner nets named as in the schematic
foreach {net leaf port} {vbn secaf_bias vbn vbp secaf_bias vbp out1p secaf_biquad1 outp out1n secaf_biquad1 outn
        out2p secaf_biquad2 outp out2n secaf_biquad2 outn} {
    lassign [at $leaf $port] x y
    set x [expr {[edge $leaf right] + 1.5}]
    box values [um [expr {$x - 0.25}]] [um [expr {$y - 0.25}]] [um [expr {$x + 0.25}]] [um [expr {$y + 0.25}]]
    label $net c m3
}

# substrate ring on the cell's edge
ptap_ring $left $bottom $right $top
select clear

file delete build/layout/secaf.lef
write_checked secaf
lef write build/layout/secaf.lef -hide
quit -noprompt
