* secaf_buffer: nfet source followers into the 2 pF load
.subckt secaf_buffer vdd vss vbn inp inn outp outn

* wide and at 15 uA, so vgs stays near 0.37 V at fs, 85 C, where out2 sits lowest
xfp vdd inp outp outp sky130_fd_pr__nfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
* 15 uA sink, same density as the biquad sinks
xsp outp vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

xfn vdd inn outn outn sky130_fd_pr__nfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xsn outn vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends secaf_buffer
