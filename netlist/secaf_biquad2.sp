* secaf_biquad2: Sallen-Key section of Q 1.3066, pfet followers
.subckt secaf_biquad2 vdd vss vbp inp inn outp outn xp xn yp yn t0 t1 t2 t3

* p side
xr1p inp xp vss sky130_fd_pr__res_high_po_1p41 l=154.86
xr2p xp yp vss sky130_fd_pr__res_high_po_1p41 l=154.86
xc1p outp xp t0 t1 t2 t3 vss secaf_trim_bank_c1q2
xc2p yp vss t0 t1 t2 t3 vss secaf_trim_bank_c2q2
* 100 uA and l=1.5 hold the gain near 0.988 and 1/gm near 650 ohm, body on its own n-well at the source
* its cgs of about 4 pF sets the floor at 30 MHz to -29.0 dB (tt), -30.6 dB (slow), -27.9 dB (fast) and the
* notch to 2.95, 3.46 and 2.63 MHz; l=0.6 would give -33.5 dB and 4.3 MHz but a gain of 0.967 and Q2 near 1.16
xfp vss yp outp outp sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.5 nf=50 ad=290 as=290 pd=2029 ps=2029
* 100 uA source at the vbp density of 6 um/uA
xsp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=2 nf=12 ad=174 as=174 pd=1207 ps=1207

* n side
xr1n inn xn vss sky130_fd_pr__res_high_po_1p41 l=154.86
xr2n xn yn vss sky130_fd_pr__res_high_po_1p41 l=154.86
xc1n outn xn t0 t1 t2 t3 vss secaf_trim_bank_c1q2
xc2n yn vss t0 t1 t2 t3 vss secaf_trim_bank_c2q2
xfn vss yn outn outn sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.5 nf=50 ad=290 as=290 pd=2029 ps=2029
xsn outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=2 nf=12 ad=174 as=174 pd=1207 ps=1207
.ends secaf_biquad2
