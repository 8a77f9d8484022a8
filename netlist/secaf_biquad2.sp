* secaf_biquad2: Sallen-Key section, pfet followers, fitted Q 1.276 in the trimmed channel
.subckt secaf_biquad2 vdd vss vbp inp inn outp outn xp xn yp yn t0 t1 t2 t3

* p side
xr1p inp xp vss sky130_fd_pr__res_high_po_1p41 l=154.86
xr2p xp yp vss sky130_fd_pr__res_high_po_1p41 l=154.86
xc1p outp xp t0 t1 t2 t3 vss secaf_trim_bank_c1q2
xc2p yp vss t0 t1 t2 t3 vss secaf_trim_bank_c2q2
* 100 uA and l=1.5 hold the gain near 0.988 and 1/gm near 650 ohm, body on its own n-well at the source
* its cgs of about 4 pF sets the floor at 30 MHz to -30.3 dB (tt), -31.5 dB (slow), -29.3 dB (fast) and the
* notch to 2.95, 3.41 and 2.67 MHz; l=0.6 would give about 4.5 dB more floor but a gain of 0.967 and Q2 near 1.16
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
