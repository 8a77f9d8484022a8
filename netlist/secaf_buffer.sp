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

* follower p-well junctions to the deep n-well at vdd
* the kit's pw2dn card at 182 um2 and 54 um, with its area and sidewall terms at 1.2 V reverse
* the card itself leaves tens of microamps unresolved at the well node in ngspice, so its
* capacitance stands in, following the corner's junction parameters
cwellp outp vdd {sw_pw_dnw_cj*1e-12*124.66 + 3.743e-16*sw_func_pw_dnw_cj*41.03}
cwelln outn vdd {sw_pw_dnw_cj*1e-12*124.66 + 3.743e-16*sw_func_pw_dnw_cj*41.03}
.ends secaf_buffer
