* secaf_biquad1: Sallen-Key section, nfet followers, fitted Q 0.448 in the trimmed channel
.subckt secaf_biquad1 vdd vss vbn inp inn outp outn t0 t1 t2 t3 wide

* p side
xr1p inp xp vss sky130_fd_pr__res_high_po_1p41 l=154.86
xr2p xp yp vss sky130_fd_pr__res_high_po_1p41 l=154.86
xc1p xp outp t0 t1 t2 t3 vss secaf_trim_bank_c1q1
xc2p yp vss t0 t1 t2 t3 vss secaf_trim_bank_c2q1
* 100 uA in a narrow device keeps gm near 1.5 mS and the floor 1/(gm R1) near -34 dB, and lifts vgs
* to about 0.6 V, which keeps out2 clear of the supply at sf, -40 C
xfp vdd yp outp outp sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* 100 uA sink, vdsat about 0.09 V
xsp outp vbn vss vss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=4 ad=58 as=58 pd=402.32 ps=402.32

* n side
xr1n inn xn vss sky130_fd_pr__res_high_po_1p41 l=154.86
xr2n xn yn vss sky130_fd_pr__res_high_po_1p41 l=154.86
xc1n xn outn t0 t1 t2 t3 vss secaf_trim_bank_c1q1
xc2n yn vss t0 t1 t2 t3 vss secaf_trim_bank_c2q1
xfn vdd yn outn outn sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xsn outn vbn vss vss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=4 ad=58 as=58 pd=402.32 ps=402.32

* estimated wire loads
cwxp xp vss 20f
cwyp yp vss 15f
cwop outp vss 30f
cwxn xn vss 20f
cwyn yn vss 15f
cwon outn vss 30f

* follower p-well junctions to the deep n-well at vdd
* the kit's pw2dn card at 128 um2 and 48 um, with its area and sidewall terms at 1.2 V reverse
* the card itself leaves tens of microamps unresolved at the well node in ngspice, so its
* capacitance stands in, following the corner's junction parameters
cwellp outp vdd {sw_pw_dnw_cj*1e-12*87.67 + 3.743e-16*sw_func_pw_dnw_cj*36.47}
cwelln outn vdd {sw_pw_dnw_cj*1e-12*87.67 + 3.743e-16*sw_func_pw_dnw_cj*36.47}
.ends secaf_biquad1
