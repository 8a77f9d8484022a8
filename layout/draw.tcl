# p+ ring width and top level wire width, in um
set TAP 0.17
set WIRE 1.0

# Magic in batch ends with status 0 after a Tcl error, so a stop must exit 1
proc fail {message} {
    puts stderr $message
    exit 1
}

proc read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# parameters of one device line, nf 1 unless given
proc device {text name} {
    if {![regexp -line "^$name \[^\n\]*" $text line]} {
        fail "no device $name"
    }
    set params [dict create nf 1]
    foreach {match key value} [regexp -all -inline {(\w+)=([\d.]+)} $line] {
        dict set params $key $value
    }
    return $params
}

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

# an empty cell to return to after looking into a generated master, so the next master is not made
# inside it
proc scratch {} {
    catch {cellname create secaf_biquad2_scratch}
    load secaf_biquad2_scratch
}

# kit generator figures
proc generator_rule {device key} {
    if {![regexp "\[\{\\s\]$key\\s+(\[\\d.\]+)" [info body sky130::${device}_draw] -> value]} {
        fail "no $key in the kit's $device generator"
    }
    return $value
}

proc generator_default {device key} {
    return [dict get [sky130::${device}_defaults] $key]
}

# generated master with its bounding box in its own coordinates
proc master {key gencell params} {
    global MASTER MASTER_BOX
    if {![info exists MASTER($key)]} {
        box values 0 0 0 0
        magic::gencell $gencell tmp_$key {*}$params
        select cell tmp_$key
        set MASTER($key) [lindex [lindex [lindex [what -list] 2] 0] 1]
        delete
        box values 0 0 0 0
        getcell $MASTER($key) child 0 0 parent 0 0
        set units [units]
        units microns
        set MASTER_BOX($key) [box values]
        units {*}$units
        select cell
        delete
        select clear
    }
    return $MASTER_BOX($key)
}

proc put {key x y} {
    global MASTER
    box values 0 0 0 0
    getcell $MASTER($key) child 0 0 parent [um $x] [um $y]
    select clear
}

proc nfet_key {w l nf} {
    return nf[string map {. p} "${w}_${l}_$nf"]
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

# a piece with its origin at (x, y), turned a quarter clockwise if turn is set
proc place_piece {cell x y turn} {
    global PLACE
    set PLACE($cell) [list $x $y $turn]
    box values 0 0 0 0
    if {$turn} {
        getcell $cell 90 child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
}

# terminal i of a placed piece: layer x1 y1 x2 y2 in the top cell
proc pin {cell net {i 0}} {
    global PLACE TERM
    lassign $PLACE($cell) x y turn
    lassign [lindex $TERM($cell,$net) $i] layer x1 y1 x2 y2
    if {$turn} {
        return [list $layer [expr {$x + $y1}] [expr {$y - $x2}] [expr {$x + $y2}] [expr {$y - $x1}]]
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

# a row of a piece carried on at its own width to x
proc extend {cell net i x} {
    lassign [pin $cell $net $i] layer x1 y1 x2 y2
    rect $layer [expr {min($x1, $x)}] $y1 [expr {max($x2, $x)}] $y2
}

proc pin_edge {cell net i side} {
    lassign [pin $cell $net $i] layer x1 y1 x2 y2
    return [dict get [dict create left $x1 bottom $y1 right $x2 top $y2] $side]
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

# GDS before DRC: once Magic has generated CIF layers in a session, it writes no RPM over the
# resistors; the file keeps its final name only after a clean DRC, so a broken run leaves none behind
proc write_checked {cell} {
    load $cell
    file mkdir build/layout
    file delete build/layout/$cell.gds
    gds write build/layout/${cell}_unchecked.gds

    drc style drc(full)
    select top cell
    expand
    drc check
    drc catchup
    set errors [drc list count total]
    puts "DRC $cell: $errors"
    set units [units]
    units microns
    puts "bbox $cell: [box values]"
    if {$errors != 0} {
        foreach {rule boxes} [drc listall why] {puts "  $rule: [llength $boxes] [lrange $boxes 0 2]"}
        exit 1
    }
    units {*}$units
    file rename build/layout/${cell}_unchecked.gds build/layout/$cell.gds
}
