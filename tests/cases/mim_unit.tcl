# one trim unit of each biquad2 bank drawn alone by the kit's generator, at the coverage that
# layout/secaf_biquad2.tcl uses and at the generator's default, extracted for capacitance only;
# run from the project's root (make mim-unit)

proc fail {message} {
    puts stderr $message
    exit 1
}

proc text_of {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

if {![regexp -line {^set MIM_COVERAGE (\d+)} [text_of layout/secaf_biquad2.tcl] -> coverage]} {
    fail "layout/secaf_biquad2.tcl sets no MIM_COVERAGE"
}
set banks [text_of netlist/secaf_trim_bank.sp]
set sides {}
foreach bank {secaf_trim_bank_c1q2 secaf_trim_bank_c2q2} {
    if {![regexp "\.subckt $bank .*?\nxcu0_0 \[^\n\]* w=(\[\\d.\]+) " $banks -> side]} {
        fail "no unit of $bank in netlist/secaf_trim_bank.sp"
    }
    lappend sides $side
}

file mkdir build/mim_unit
cd build/mim_unit

# the banks' own law, netlist/gen_trim_banks.py: 2 fF/um2 over the side plus 0.15 um
proc device_ff {side} {
    return [expr {2.0 * ($side + 0.15) ** 2}]
}

proc extract_unit {name side coverage} {
    cellname create draw_$name
    load draw_$name
    box values 0 0 0 0
    if {$coverage eq "default"} {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w $side l $side
    } else {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w $side l $side ccov $coverage
    }
    select top cell
    flatten $name
    load $name
    extract all
    ext2spice cthresh 0
    ext2spice
    set device 0
    set term ""
    foreach line [split [text_of $name.spice] "\n"] {
        if {[regexp {^X\S* (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 } $line -> top bottom]} {incr device}
    }
    if {$device != 1} {fail "$name: $device mim devices extracted"}
    foreach line [split [text_of $name.spice] "\n"] {
        if {[regexp {^C\S* (\S+) (\S+) ([\d.]+)f} $line -> a b value]} {
            if {[lsort [list $a $b]] eq [lsort [list $top $bottom]]} {set term $value}
        }
    }
    if {$term eq ""} {fail "$name: no capacitor between the plates"}
    return $term
}

puts [format "%-8s %-9s %10s %10s %8s" side coverage device_fF term_fF term_pct]
set index 0
foreach side $sides {
    foreach cover [list $coverage default] {
        set term [extract_unit unit$index $side $cover]
        set device [device_ff $side]
        puts [format "%-8s %-9s %10.1f %10.2f %8.2f" $side $cover $device $term [expr {100.0 * $term / $device}]]
        incr index
    }
}
quit -noprompt
