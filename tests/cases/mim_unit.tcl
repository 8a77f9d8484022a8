# one trim unit of each biquad2 bank drawn alone as the banks draw it, its squares strapped by the
# banks' own procedure, at the coverage of layout/trim_bank.tcl and at the generator's default,
# extracted for capacitance only; run from the project's root (make mim-unit)

source layout/draw.tcl
source layout/trim_bank.tcl
set drawn $MIM_COVERAGE

set banks [read_text netlist/secaf_trim_bank.sp]
set units {}
foreach bank {secaf_trim_bank_c1q2 secaf_trim_bank_c2q2} {
    if {![regexp "\\.subckt $bank \[^\n\]*\n(.*?)\\.ends $bank" $banks -> body]} {
        fail "no subcircuit $bank in netlist/secaf_trim_bank.sp"
    }
    set squares [llength [regexp -all -inline -line {^xcu0_0_\d+ } $body]]
    if {$squares < 1} {fail "no unit of $bank in netlist/secaf_trim_bank.sp"}
    lappend units [dict get [device $body xcu0_0_0] w] $squares
}

file mkdir build/mim_unit
cd build/mim_unit

# the banks' own law, netlist/gen_trim_banks.py: 2 fF/um2 over the side plus 0.15 um
proc device_ff {side squares} {
    return [expr {$squares * 2.0 * ($side + 0.15) ** 2}]
}

# the masters are kept by side alone, so each coverage starts with none
proc extract_unit {name side squares coverage} {
    global MIM MIM_GAP MASTER MASTER_BOX
    set ::MIM_COVERAGE $coverage
    array unset MASTER
    array unset MASTER_BOX
    scratch
    lassign [master [mim_key $side ""] sky130::$MIM [list w $side l $side ccov $coverage]] x1 y1 x2 y2
    cellname create draw_$name
    load draw_$name
    put_element $side "" 0 0 [expr {$y2 - $y1 + $MIM_GAP}] $squares
    select top cell
    flatten $name
    load $name
    extract all
    ext2spice cthresh 0
    ext2spice
    set devices 0
    set plates {}
    foreach line [split [read_text $name.spice] "\n"] {
        if {[regexp {^X\S* (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 } $line -> top bottom]} {
            incr devices
            lappend plates [lsort [list $top $bottom]]
        }
    }
    if {$devices != $squares} {fail "$name: $devices mim devices extracted for $squares squares"}
    if {[llength [lsort -unique $plates]] != 1} {fail "$name: the squares are not strapped into one unit"}
    set term ""
    foreach line [split [read_text $name.spice] "\n"] {
        if {[regexp {^C\S* (\S+) (\S+) ([\d.]+)f} $line -> a b value]} {
            if {[lsort [list $a $b]] eq [lindex $plates 0]} {set term [expr {($term eq "" ? 0 : $term) + $value}]}
        }
    }
    if {$term eq ""} {fail "$name: no capacitor between the plates"}
    return $term
}

puts [format "%-8s %-7s %-9s %10s %10s %8s" side squares coverage device_fF term_fF term_pct]
set index 0
foreach {side squares} $units {
    foreach cover [list $drawn default] {
        set term [extract_unit unit$index $side $squares [expr {$cover eq "default" ? 100 : $cover}]]
        set device [device_ff $side $squares]
        puts [format "%-8s %-7s %-9s %10.1f %10.2f %8.2f" $side $squares $cover $device $term [expr {100.0 * $term / $device}]]
        incr index
    }
}
quit -noprompt
