* secaf_buffer: nfet source followers into the 2 pF load
.subckt secaf_buffer vdd vss vbn inp inn outp outn

xfp vdd inp outp outp sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6
* 40 uA sink, same density as the biquad sinks
xsp outp vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=2 ad=23.2 as=23.2 pd=161.2 ps=161.2

xfn vdd inn outn outn sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6
xsn outn vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=2 ad=23.2 as=23.2 pd=161.2 ps=161.2

* estimated wire loads
cwop outp vss 30f
cwon outn vss 30f
* follower p-well to deep n-well, about 220 um2
cwellp outp vdd 105f
cwelln outn vdd 105f
.ends secaf_buffer
